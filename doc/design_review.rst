Design review
=============

This table keeps every finding of the reviews of the CSA plan, with the fix and the test, run or
pending row that covers it. A pending row is a key of ``signoff/pending``.

First review of the plan
------------------------

The plan's own review record says that three readers reviewed the plan before any design work,
and it holds their findings. The fixes below are those of the block as built.

== ========================================= ======== ================================================ ==========================================================
No Finding and failing case                  Severity Fix                                              Covered by
== ========================================= ======== ================================================ ==========================================================
1  Diode-replica reference put the tail at   serious  Pair replica at the pair's density on a          spec rows on the extracted netlist at tt, ss, ff; the
   45 mV and starved it                               res_xhigh_po drop of about 0.2 V, RC-filtered    tail headroom check of the sizing model is pending
                                                      near 60 kHz                                      (``project:sizing``)
2  ENC budget did not close (91.6 to 93.4 e  serious  Output branch near 0.4 nA, parked C_f on vss,    rows ``enc`` and ``enc_mc``; the noise tables of the
   at ss)                                             degenerated NMOS mirror, filtered bias lines     sizing tool are pending (``project:sizing``)
3  Tail-only trim starved the folded         serious  The code scales the master current that feeds    rows ``supply_current_modes``, ``rise_time``; the trim
   branches                                           tail, folding sources and cascode biases         search and its two-search test are pending
                                                                                                       (``project:trim``)
4  Folded branches too weak for the phase    serious  Branches of about 12 uA, compensation built      rows ``phase_margin``, ``phase_margin_modes``,
   margin at 30 fF                                    from the MIM unit of C_f                         ``phase_margin_mc``
5  CACE and batch corners differed from      serious  ``inigm/corners.py`` writes build/models the     ``tests/test_corners.py``; the CACE datasheet is pending
   sign-off's                                         way signoff builds its header                    (``project:cace``)
6  Passive spreads understated               serious  Step window set against the MIM spread; PTAT     rows ``output_step`` at ss and ff
                                                      resistor of res_high_po
7  Trim keyed by corner name                 serious  ``trim/csa.csv`` keyed by process and passive    ``tests/test_trim.py``, ``tests/test_bench.py``
                                                      level; a missing key exits non-zero              (missing key); the search over crossings is pending
                                                                                                       (``project:trim``)
8  PTAT headroom cold; start-up never        serious  150 mV on the core at ss, 0 C, 1.62 V; the       row ``start_up`` at tt, ss, ff; the cold crossing is
   tested                                             powerup bench and row ``start_up``               crossings in ``make crossings`` and the row
                                                                                                       ``start_up_ss_high_1v62_0c``
9  CI time on two cores                      serious  One ngspice session per bench, noise bench only  times printed by ``make test`` and recorded with the
                                                      to the peak, 1 us pulse window                   issue
10 Wrapped phase passed an unstable loop     serious  Phase unwrapped from 0.1 Hz, first point within  ``tests/test_measure.py`` (models of 54 and -50
                                                      10 degrees of zero                               degrees)
11 Quarter-width fault may not fail ENC      serious  Listed as a miss with its figures                fault ``input_quarter_width``
12 Reversal of a three-row trim table left   serious  ``trim/csa.csv`` lists ss high first, ff low     ``tests/test_trim.py``; the fault ``trim_codes_reversed``
   ss in place                                        last                                             is pending (``project:trim``)
== ========================================= ======== ================================================ ==========================================================

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification; nothing was simulated there.
Each was checked against the block as built.

== ========================================= ================================================ ==========================================================
No Case                                       Outcome                                          Covered by
== ========================================= ================================================ ==========================================================
1  The tail ignored undershoot, so an        fixed: the tail runs to the last time the        ``tests/test_measure.py`` (an undershoot of damping 0.5
   output far below its baseline passed      absolute deviation exceeds 10 % of the step      that must report the later time)
2  The start-up figure was a plain           fixed: the figure is the absolute difference     ``tests/test_measure.py`` (a core that stays off gives
   difference, so a dead core passed                                                          100 % and fails)
3  At 0.5 nA the attenuator's own input      fixed by the topology: R1 returns to vss and     row ``tail`` at every corner; ``doc/csa.rst``
   resistance exceeded the feedback          the attenuator senses the follower's drain
   resistance                                current, so its input resistance is in series
                                             with a current source and adds nothing
== ========================================= ================================================ ==========================================================

Review of the changed plan
--------------------------

After the block was built, one fresh reviewer who saw only the specification, the plan and the
departures in ``doc/csa.rst`` hunted for faults with small ngspice runs of the device table at
code 8. The figures below are the reviewer's.

== ========================================= ======== ================================================ ==========================================================
No Finding and failing case                  Severity Outcome                                          Covered by
== ========================================= ======== ================================================ ==========================================================
1  Start-up at ss, 0 C, 1.62 V with a 1 us   serious  fixed: MPVS four times wider keeps ``vs`` high    row ``start_up_ss_high_1v62_0c``; ``make crossings``
   ramp: 13.8 % off 20 us later (80.5                 while the supply ramps, so MP9 and the
   against 93.3 uA)                                   follower's cascode keep their headroom
                                                      (doc/csa.rst, Mending at the crossings)
2  The attenuator ratio K spreads about 9x   serious  fixed by the trim: ``rtap1`` halves K (MP5K      rows ``tail_ss_high_1v62_0c`` and
   between ff hot and ss cold; 8 of 30                and MPSWK), and ss with high passives takes      ``tail_mc_ss_high_1v62_0c``
   mismatch samples at ss, 0 C exceed the             rtap code 2. A K set by geometry alone, a
   500 ns tail (up to 667 ns)                         series stack of the output's unit, was built;
                                                      its internal nodes settle in microseconds on
                                                      the extracted netlist (doc/attenuator_study.rst)
3  Few trim codes meet both the supply       serious  open: the trim search must take it up; at the    ``project:trim``
   current and the rise time at ff, 100 C             CI corners codes 7, 8 and 9 hold
   (only code 2 at ff)
4  The attenuator sinks at most its bias of  moderate listed as a departure in ``doc/csa.rst``;        ``project:attenuator``; ``doc/csa.rst``, section Ports
   about 0.4 nA, so an opposite charge                open as a design item; the wait after a change
   settles in 351 ns (tt) to 734 ns; a                from high to low gain is documented
   change from high to low gain takes 2.9 us
5  Folding sources at the edge of            moderate fixed: the PMOS cascode bias is 0.1 V lower      rows ``rise_time`` and ``output_step``; margins of 65 to
   saturation (17 mV at ss, -4 mV at ff               (MPBC 4 um long)                                 108 mV at tt, ss, ff and ff at 100 C in the team's own
   100 C 1.62 V)                                                                                       operating-point runs
6  The output branch is biased at 0.21 to    minor    open: a mirror with equal lengths spread more     row ``enc`` at every corner
   0.85 nA, above the plan's 0.5 nA at ff             (0.32 to 1.5 nA) through the narrow-width
                                                      effect of the 0.42 um device, so it was not kept
7  Little headroom on the slow-mode sink     minor    MP9 fixed: 165 mV at ss, high passives, 0 C,      ``doc/margins.rst``; ``project:sizing``
   (37 to 46 mV) and on MP9 at ss, 0 C                1.62 V with the wider MPVS (doc/margins.rst);
   (63 to 90 mV)                                      the sink is open, in triode in slow mode
                                                      (review of the mended circuit, finding 3)
== ========================================= ======== ================================================ ==========================================================

Review of the mended circuit
----------------------------

After the changes of doc/csa.rst, section Mending at the crossings, one fresh reviewer who saw only
the specification, the plan, the circuit sections and departures of doc/csa.rst and the device
table hunted for faults on 2026-12-22 with small ngspice runs of the schematic netlist, with 27 fF added on
``hz`` and no other wiring, at nominal models and the trim table's codes. The figures below are the
reviewer's; the reviewer ran no mismatch samples and not the extracted netlist.

== ========================================= ======== ================================================ ==========================================================
No Finding and failing case                  Severity Outcome                                          Covered by
== ========================================= ======== ================================================ ==========================================================
1  Rise time over 5 ns at 1.62 V with the    serious  open: the third CC1 unit lowers the crossover;   rows kept at the tt and ff points, the pending keys
   table's codes (ss low 0 C 5.45 ns, ss              a higher bias code helps but costs supply        ``crossing:POINT:rise_time``; ``project:trim``
   typ 0 C 5.35 ns, ff typ 0 C 5.44 ns)               current at 100 C (finding 2)
2  Supply current over 150 uA at 100 C, and  serious  open: the PTAT bias is about 30 % higher at      rows kept at tt typ and ff low 100 C, the pending keys
   for ss low, tt low, tt typ and ff typ no           100 C than at 0 C, and one code must serve both  ``crossing:POINT:supply_current``; ``project:trim``
   bias code holds both rows                          ends; a flatter temperature slope of the bias
                                                      or more gain-bandwidth a microampere is needed
3  Slow-mode sink MNSKS in triode (V_DS      serious  open: the sink acts as about 11 kOhm, so the     ``project:sizing`` (the slow-mode sink);
   85 mV against V_dsat 180 mV at tt), so             follower current differs between the modes;      ``doc/csa.rst`` corrected
   slow mode rises slower (ss low 0 C                 doc/csa.rst said it was a current source
   5.98 ns)
4  The wider MPVS puts MPSRC in triode at    moderate open: listed for the sizing search with its      ``doc/margins.rst``; ``project:sizing``
   ff, 100 C (margin -53 to -65 mV), and the          margin; doc/csa.rst corrected
   tail there is about three times as long
   (361 against 103 ns at ff high, 1.98 V)
5  MNM1, MNM2 with no drain headroom at ff,  moderate open: listed for the sizing search               ``doc/margins.rst``; ``project:sizing``
   0 C (-8 mV at ff high, 1.62 V)
6  MPC1 and MPBNC short of headroom hot at   moderate open: listed for the sizing search;              ``doc/margins.rst``; ``project:sizing``
   1.62 V (MPC1 -41 mV at ff low, 100 C)              doc/csa.rst corrected, the lvt mirror helps
                                                      only part of the way
7  Output step near its 40 mV limit with     moderate open: margin only                            row ``output_step`` at every point of ``make crossings``
   low passives at 100 C, 1.98 V (38.3 mV
   at ss low)
8  Low gain crosses over higher than high    minor    doc/csa.rst corrected                            row ``phase_margin_modes``
   gain (111.9 against 89.7 MHz at ss high,
   100 C, 1.98 V)
9  ``vsk`` floats while rtap1 = 1 (reasoned, minor    open: the charge of that node reaches ``va``     ``project:attenuator``
   not run)                                           when MP5K turns on; not simulated
== ========================================= ======== ================================================ ==========================================================

Review of the mended CSA on a clean clone
-----------------------------------------

The review's own account says that it ran ``.ci/run`` on a clean clone with an empty HOME,
reproduced the crossings table on the extracted netlist with ngspice decks of its own, and tried
every file and option with bad inputs as a new user would. Those runs were not repeated here. The
figures of the cases are the review's; the outcomes name the project's own runs.

== ========================================= ================================================ ==========================================================
No Case                                      Outcome                                          Covered by
== ========================================= ================================================ ==========================================================
1  No row judged the rise time over mismatch listed: the row is kept and misses in samples 11 row ``rise_time_mc_ss_high_1v62_0c`` and its pending row
   at ss, high passives, 1.62 V, 0 C; 5 of   and 17 (5.174 and 5.022 ns, signoff run of
   100 samples over 5 ns                     2026-12-22 21:38 UTC)
2  Sample 395 of the pulse bench at tt at    listed beside samples 86 and 161                 pending row ``mismatch:rise_time_mc:tt_sample_395``
   5.002 ns
3  A drain or gate on a net that no other    fixed: the table check refuses a net that one    ``tests/test_devices.py`` (garbled tables); xschem's error
   device touches passed the table check     device alone touches, or that only gates and     line in ``tests/test_inputs.py``
                                             capacitor plates touch, and names net and device
4  A length below the kit's minimum passed,  fixed: each MOS length and finger width is held  ``tests/test_devices.py``; ``tests/test_inputs.py`` (the
   and ngspice's cause was only in the logs  to the bins of the kit's model, and a failed run ngspice line)
                                             names the log line of its cause
5  ``inigm run --dut README.md`` ran ngspice fixed: the DUT must hold ``.subckt csa`` with    ``tests/test_inputs.py``
   for 20 minutes                            the table's ports before any run starts
6  Bad inputs emptied the last run's folders fixed: every input is checked before a folder is ``tests/test_inputs.py``
                                             emptied
7  A changed PDK_ROOT went unnoticed         fixed: the model files name their kit library,   ``tests/test_inputs.py``; the Makefile's
                                             make writes them again, and a run refuses a file ``build/models/pdk_root``
                                             of another
8  ``-j 0`` and points outside the ranges    fixed: counts below 1 fail, and ``inigm          ``tests/test_inputs.py``
   were accepted                             margins`` refuses such a point without
                                             ``--outside-ranges``
9  Runs of two netlists shared a folder      fixed: run folders are keyed by netlist          ``tests/test_inputs.py``
10 The README left set-up, PATH, JOBS and    fixed in the README                              README
   the schematic's ENC unexplained
11 ``inigm run`` had no description, no list fixed, with a progress line for each bench case  ``tests/test_inputs.py``
   of corners and no progress
12 Documents contradicted each other         fixed from the runs they name                    ``doc/csa.rst``, ``signoff/pending``
13 No table of the worst figure of each row  fixed: ``make worst`` writes ``doc/worst.rst``,  ``tests/test_worst.py``
                                             which doc/csa.rst includes
== ========================================= ================================================ ==========================================================
