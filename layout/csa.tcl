# run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here layout_lib.tcl]
source [file join $here rows.tcl]
package require yaml

# floorplan, rows from the bottom up
set rows::maxwidth 122
set floorplan {
    {n {lmax 13 cmax 4} follower:R1* follower:MNSW* follower:MNPS* follower:MNSKS* logic}
    {p {} feedback:CF follower:MPPS follower logic}
    {n {lmax 13 cmax 4} attenuator:MN10 pair:MN2 pair:MN1 |3 fold:MNC* follower:MNSF* compensation:CC1* fold:MNM* fold:RM* feedback attenuator:MN10R attenuator:MCD_nb10}
    {p {} attenuator:MP9 |3 attenuator:MP5 attenuator:MP5K attenuator:MPSWK attenuator:MPVS fold:MPC* compensation:MPCC fold attenuator:MP10R}
    {n {} feedback:CF2 compensation attenuator:MNVS trim:MNT* trim:MNU* trim:MNS*}
    {p {} trim reference bias}
    {p {} ptat}
    {n {lmax 12.5 cmax 7} trim bias reference ptat:RP ptat:MNA ptat:MNB ptat:MS3 ptat:MS6 ptat:Q*}
    {n {} ptat:MS1*}
}

# the input node, which runs alone in the corridor left of the rows
set quiet {in}

proc build {root floorplan quiet} {
    set table [yaml::yaml2dict -file [file join $root design csa sizes.yaml]]
    set cell [dict get $table cell]
    lay::begin $cell [file join $root build $cell magic]

    rows::plan $table $floorplan $quiet
    rows::route
    rows::draw

    # ports in the table's order
    set index 1
    foreach port [dict get $table ports] {
        lassign [rows::label_spot $port] layer x1 y1 x2 y2
        lay::pin $port $layer $x1 $y1 $x2 $y2 $index
        incr index
    }

    # spacing of the routing drawn here, and no other net but the supplies
    # over the input
    set errors [lay::check_spacing]
    set others {}
    foreach s $lay::shapes {
        set n [lindex $s 0]
        if {$n ni $quiet && $n ni [rows::supplies] && $n ni $others} {lappend others $n}
    }
    foreach e [lay::crossings $others $quiet] {lappend errors "over the input: $e"}
    if {[llength $errors]} {
        foreach e [lrange $errors 0 40] {puts stderr "routing: $e"}
        error "[llength $errors] routing conflicts"
    }

    # kit cells are never saved
    select top cell
    save $cell
    gds write $cell.gds
    puts "wrote [file join [pwd] $cell.gds]\n[rows::summary]"
}

# Magic ends with status 0 after an error in a script, so the error is
# caught here and ends it with status 1
if {[catch {build $root $floorplan $quiet} message]} {
    puts stderr "layout/csa.tcl: $message"
    exit 1
}
quit -noprompt
