# CSA layout

The cell `csa` is drawn by layout/csa.tcl, a Magic script that reads the device table design/csa/sizes.yaml itself. Every device comes from Magic's sky130 generators, and the devices are placed in rows by their group and wired by a fixed channel scheme, so a change of a size or a net in the table redraws the layout without an edit of the script. The input node `in` is the exception to the channel scheme: it runs on its own trunk in a corridor left of the rows. The script sources two helpers: layout_lib.tcl (geometry in um, vias, taps, generator cells, terminals read back from the cells' files, the routing checks) and rows.tcl (the pieces, the floorplan, the router and the drawing).

## Running

From the repository root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa.tcl

`make layout` runs it and is the usual way. The script works in build/csa/magic/, which it empties of `.mag` and `.ext` files first, and writes there:

| File | Content |
|---|---|
| csa.mag, csa.gds | the top cell; the GDS holds the generated cells and the kit's pnp cell |
| sky130_fd_pr__*.mag | one file for each generated device cell |

`make layout` checks the device table (`python3 -m inigm.devices --check`) before Magic starts, and moves csa.gds to build/csa/csa.gds only once Magic has written it whole. A table that fails its check or cannot be drawn therefore leaves the last good build/csa/csa.gds in place, which signoff reads.

The log lists the block size, the content and track count of each row, how each device was drawn, and the routed length and extent of `in`. A run takes about 8 s. An error (a size or segment count that cannot be drawn, a device that no floorplan row takes, a routing conflict) is printed and ends Magic with status 1. Kit cells are never saved.

## Floorplan

The block is a stack of rows. Each row has a strap along its bottom and a routing channel above it. An n row carries nfets, resistors and the pnp units on a vss strap, a p row carries pfets on a vdd strap under one n-well, and MIM arrays may sit in either. The rows start 5.6 um from the block's left edge, and the corridor of `in` lies in front of them.

The floorplan in csa.tcl lists the rows from the bottom up. Each entry is the row's polarity, a dict of options and then selectors in order from left to right. A selector is a group (`trim`), a group with a pattern on device names (`pair:MN2`, `ptat:MS1*`) or `|3`, which leaves 3 um of room. A device is taken by the first selector with a pattern that matches it, else by the first group selector, always in a row of its polarity. A floorplan entry wider than `rows::maxwidth` (122 um) continues in further rows. Every device of the table must be taken, and a piece on `in` must come before every other piece of its row.

| Option | Meaning | Default |
|---|---|---|
| wmax | widest MOS finger the row takes (um); a wider finger of the table is an error | 4 |
| cmax | the same for a MOS capacitor (drain, source and body on one net) | as long as the gate |
| lmax | longest resistor segment the row takes (um); a longer segment in the table is an error | 10 |

With the current table the rows are, from the bottom:

| Row | Strap | Content |
|---|---|---|
| 0 | vss | follower: the R1 string, its switches MNSWF, MNSW1, MNSW2 and MNSWS, the sink MNPS |
| 1 | vss | the slow-mode sink MNSKS and the logic nfets, which no longer fit in row 0 |
| 2 | vdd | CF; follower: MPPS, MPSRC; logic pfets |
| 3 | vss | MN10, MN2, MN1; fold MNC1, MNC2; follower MNSF, MNSFC; compensation CC1; fold MNM1, MNM2, RM1, RM2; MNCFO, MNCFP, MN10R, MCD_nb10 |
| 4 | vdd | MP9; attenuator MP5, MPVS; fold MPC1, MPC2; compensation MPCC; fold MPS1, MPS2; MP10R |
| 5 to 9 | vss | CF2; compensation CC2, MNCC; the long devices on `nt`: MNVS, then trim MNT, MNU0 to MNU16 and the switches MNS0 to MNS3 |
| 10 | vdd | trim MPT, MPM, MCD_pm; reference MPR; bias pfets |
| 11 | vdd | ptat pfets |
| 12, 13 | vss | MCD_nt; bias and reference nfets, resistors and MOS capacitors; ptat RP, MNA, MNB, MS3, MS6 |
| 14 | vss | the nine pnp units |
| 15 | vss | the start-up string MS1_0 to MS1_7 |

The block is 128.15 um by 178.78 um (signoff run of 2026-12-22 03:03). The rows 3 and 4 hold every device on the high-impedance node `hz` (MNC2, MPC2, the gate of MNSF, CC1 and MPCC), so that its trunk crosses one row only and its tracks stay short; in an earlier floorplan `hz` ran along the whole of row 0 and up to row 3 and carried about 70 fF of wiring, against about 27 fF in the signoff run of 2026-12-22 03:03 (Magic's extraction through signoff's pex), of which about 6 fF are to vss.

## Devices

| Kind | Drawn as |
|---|---|
| MOS | one generator cell without a guard ring (`guard 0`, `topc 1 botc 0`). The table's nf fingers of w/nf each, which must be at most wmax wide and on a 0.01 um grid; `w` is the total width. A cell wider than 36 um is split into equal cells. |
| res_high_po_0p35, res_xhigh_po_0p35 | exactly the table's `segments` (default 1) of length `l`, side by side in one generator cell (`nx`, no guard ring, `vias 0`), in series through li jumpers at alternate ends. |
| cap_mim_m3_1 | units of the table's size with equal nets as one generator array (`nx`, `ny`), drawn through `gencell_makecell` because the generator's check refuses sides under 2 um. The script stops if a drawn capm square differs from the table. |
| pnp_05v5_W3p40L3p40 | the kit's fixed cell, nine in one row at the kit's step of 6.44 um by `magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40`, Q1 in the middle |

Magic writes extracted sizes with two decimals, hence the 0.01 um grid for fingers and segments. signoff's lvs merges the parallel fingers, split cells and series segments, so the extracted netlist matches the table's devices. The schematic (`python3 -m inigm.devices`) lists the same segments, each with its own head resistance, and the same fingers, each as its own device, because the kit's MOS models are binned by the finger's width.

The MOS generator is called with contacts over part of the gate pads (`polycov 30`) and the S/D strips (`diffcov 50`). Sources and MOS capacitor plates on the row's supply run down on m1 to the strap. Gate pads are joined on m1 and leave by a via left of the first strip. At l = 0.15 um the generator puts every other gate contact below the channel, and those pads come round on m2; such a device takes all its S/D strips up as pins.

A resistor's count of segments must be odd when one end is on the body's net, where that end runs down to the strap on m1, and even otherwise. A wrong parity, a segment longer than the row's lmax, under 0.5 um or off the 0.01 um grid stops the script. Only the two ends of a string take an mcon and m1. Heads and jumpers stay on li, because m1 over every head gave about a dozen wiring resistors for each junction of a string.

The pnp units stand in one row. In a 3 by 3 array, Magic's resistance extraction gave the collector (the substrate) of one or two units a node that no resistor reaches, and pex failed, in most placements that were tried; one row passed wherever it was placed. Each base ring takes one mcon, and the shared collector ring one for the whole row. A tap of the row strap under the units is an error.

## Taps and wells

The devices have no guard rings. Each strap lies on tap islands (0.5 um of p+ or n+ diffusion with one licon and one mcon) spread evenly along the row's devices, at most 28 um apart, so that every diffusion is within the kit's 15 um latch-up distance of a tap. A p row's n-well covers its pfets and its taps. Between two n rows, an n-well strip in the channel, tied to the vdd rail through one tap at its left end, splits the substrate. It keeps 0.4 um from the pieces below and 1.4 um from a row of pnp units, whose bases are n-wells.

Magic's resistance extraction ties the body of every device to the taps of its substrate region, so the count of wiring resistors on the supplies grows with the taps and with the size of each region. Wiring resistors in the extracted netlist (signoff extract, rc):

| Net | Guard rings on every device (before) | Now |
|---|---|---|
| vss | 8 574 | 1 039 |
| vdd | 1 612 | 454 |
| all other nets | 2 186 | 1 341 |
| all | 12 372 | 2 834 |

While the layout was reworked, the well strips took about 600 resistors off vss, the li jumpers of the resistor strings about 600 off the strings' inner nets, and the single collector contact of the pnp row about 100 off vss. 554 nodes of the supplies are device terminals (a body and a source for each finger, and the pnp and resistor bodies), which bounds what a change of taps or straps can still take off.

## Routing

Every piece brings each terminal that is not on its row's supply up to a pin on m2. The pin's stub rises into the channel above the row and ends in a via2 on the net's m3 track. A net with pins in several channels joins its tracks with one vertical m4 trunk, placed as near as it can be to the median of its pins. Trunks keep clear of each other and of the MIM arrays, which use m4. Tracks are packed by the left-edge rule.

| Level | Use | Width (um) |
|---|---|---|
| m1 | inside pieces; supply straps under the rows | 0.8 (straps) |
| m2 | pin stubs; jumpers of `in` from MOS terminals | 0.26; 0.4 |
| m3 | channel tracks at a 0.7 um pitch; supply rails at the block's edges | 0.4; 1.6 (rails) |
| m4 | trunks; MIM plates and their exits; the trunk of `in` | 0.4 |

vdd runs on the rail at the left, vss on the rail at the right, and each strap reaches its rail through a via stack. A supply pin in a channel takes a track out to its rail.

A MIM column's top plates and bottom plates leave upwards on m4 to a via stack whose m3 pad keeps 1.34 um from the capm (Magic's capm.11), and the channel's m3 keeps 1.4 um from the bottom plates.

## The input node

`in` is the quiet net. It has no pins in the channels. Its trunk runs on m4 at x = 3.4 um, between the vdd rail and the rows, from its lowest to its highest jumper, and every device on `in` is reached by a jumper at the height of its terminal:

| Device | Row | Terminal on `in` | Jumper |
|---|---|---|---|
| CF, CF2 | 2, 5 | top plate (one column) | m4 from the plate's left edge |
| MN10 | 3 | first S/D strip | m2 from a via1 1.2 um left of the strip |
| MN2 | 3 | gate | m2 from a via1 at the left end of the gate bar, over MN10 |
| MP9 | 4 | first S/D strip | m2 from a via1 1.2 um left of the strip |

A quiet S/D strip is drawn first, swapping drain and source where the table puts `in` on the source, and the gate of that device leaves right of its last strip, so that the gate's pin stands away from `in`. A device with its gate on `in`, and the devices of its group with the same model and size (MN1 with MN2), have all their gate contacts below the channel: at l = 0.15 um each finger is its own cell (`nf 1 botc 1`), and the bar that joins the pads runs under them, so no S/D pin crosses the gate's wiring. No other trunk comes within 8 um of the trunk of `in` or of its jumpers in the rows it spans, and only vdd tracks, on their way to the left rail, cross the corridor.

Capacitance from `in` to other nets, summed over the C elements between pieces of `in` and pieces of the other net in the extracted netlist (rc). "Before" is the extraction of an earlier layout, before `in` had its corridor; "now" is the tt pulse bench's netlist of the signoff run of 2026-12-22 03:03. Both include what each device cell draws by itself.

| Net | Before (fF) | Now (fF) | Part drawn by the device cell alone (fF) |
|---|---|---|---|
| va | 1.30 | 0.044 | 0.026 (MP9) |
| out | 1.29 | 0.385 | 0.274 (CF) |
| f2 | 1.05 | 0.272 | 0.205 (MN2, 4 x 0.051) |
| f1 | 0.35 | none | |
| vs | 0.34 | 0.024 | |
| hz | 0.002 | none | |
| trim and mode nets | 0.001 (hg_b) | none | |
| cfb2, nb10, tail, vdd | not listed | 0.362, 0.299, 0.257, 0.823 | |
| vss | 3.29 | 6.39 | |
| all nets | 10.40 | 8.96 | |

The last column was measured by extracting the generated cell of the device by itself with Magic (`extract all`, `ext2spice cthresh 0`). For MN2 it is the sidewall capacitance that Magic's extraction puts between each gate and its drain diffusion, about 16 aF per um of width, which no routing can remove.

## Ports

Every port of the table is labelled in the top cell with the table's name and in its order: vdd and vss on their rails near the top, `in` on the top end of its trunk (m4), a net with a trunk on the trunk's top end (m4), any other on its track (m3). The labels are inside the block, not on its edge.

## Checks made by the script

Before writing, the script compares every routing shape it drew (stubs, tracks, trunks, straps, rails, jumpers and the wires inside pieces) with the others. Two shapes of different nets on one level closer than the level's spacing, or any shape of a net other than vdd and vss over a shape of `in`, stop the script. It also stops when a piece on `in` is not at the start of its row, when `in` would need a pin in a channel, when a MOS has `in` on more than the first strip of a single finger, or on a bottom plate or an array of MIMs. Device geometry is left to signoff's drc and lvs.
