Attenuator ratio: trimmed against tracking
==========================================

The attenuator of the discharge path mirrors the follower's excess current from MP5 (diode on
``va``) into ``in`` through MP9 at a ratio K, so the feedback resistance is K R1 and the tail
after a pulse scales with K. In the design studied here, an early state of the mended block (the
wider MPVS, the lvt mirror and a nulling resistor of res_xhigh_po in series with CC1), MP5 and MP5K are
pfet_01v8_lvt W 12 L 0.5 in 3 fingers each and MP9 is pfet_01v8_lvt W 0.42 L 2. The two lengths
put the devices at different points of the kit's short-channel model, so K moves with process and
temperature, and ``rtap1`` halves K at ss with high passives (MPSWK turns MP5K off) to hold the
tail there. This note compares that design, called today's below, with an attenuator built from one
unit device, whose ratio tracks.

Tracking attenuator
-------------------

Every device of the mirror is a pfet_01v8_lvt unit of W 0.42 L 1 with its bulk on vdd. MP5 is
P units in parallel and MP9 is S units in series, so K is close to P S, because a series stack
of equal devices acts as one device S times as long. The table ``design/csa/sizes.yaml`` holds:

========== ============================ ===========================================================
Device     Units                        Nets
========== ============================ ===========================================================
MP5        27 fingers, w 11.34, nf 27   d ``va``, g ``va``, s ``vs``
MP5K       27 fingers, w 11.34, nf 27   d ``va``, g ``va``, s ``vsk`` (MPSWK to ``vs``, gate ``rtap1``)
MP9_0      1 unit                       d ``in``, g ``va``, s ``s9_1``
MP9_1..10  1 unit each                  chained through ``s9_2`` to ``s9_11``
MP9_11     1 unit                       d ``s9_11``, g ``va``, s ``vs``
========== ============================ ===========================================================

With P = 54 and S = 12, P S is 648, and the measured small-signal K at tt is 754, 16 % above
P S. The unit on ``in`` is numbered first because the layout script draws the device on the quiet
net first in its row. MPSWK and MP5K are kept, so ``rtap1`` still halves K.

The sizes were chosen from four candidates, measured as described under Runs:

=================== ======================= ========================= ==========================
Units (P x S, unit) K_gm over the points    Worst tail, all points    Tail at tt typ 1.62 V 100 C
=================== ======================= ========================= ==========================
28 x 23, 0.42 x 1   706 to 820 (32 points)  322 ns                    224.6 ns
54 x 12, 0.42 x 1   670 to 842 (36 points)  256 ns                    172.7 ns
80 x 8, 0.42 x 1    640 to 835 (4 points)   248.3 ns                  149.5 ns
64 x 12, 0.42 x 0.5 873 to 1422 (4 points)  not run                   not run
=================== ======================= ========================= ==========================

K_gm is taken at rtap code 0. The 32 points of the first line leave out ss with high passives,
which was measured there at rtap code 2 only. The four points of the short lists are tt typical
at 1.8 V and 27 C, ss typical at 1.62 V and 0 C, tt typical at 1.62 V and 100 C, and ff high at
1.98 V and 100 C.

- The unit length is 1 um. At L 0.5 the lvt diode keeps only 40 mV of V_SG at ff and 100 C, where
  it leaves saturation, and K spreads almost as far as it does today.
- The unit width is the minimum, 0.42 um. The overlap capacitance between the gate and the drain
  on ``in`` is that of today's MP9 (the model's cgdo is about 0.02 fF per um), and the intrinsic
  drain-gate capacitance of the last unit is 13 aF against 41 aF for today's MP9 (BSIM4 cdg at the
  tt operating point). The gate area on ``va`` stays as small as the unit allows.
- The stack is 12 units long. Each internal node of a stack stores channel charge that follows
  ``va`` and reaches ``in`` through the rest of the stack at the sub-nA current of MP9. With 23
  units the tail at tt, typical passives, 1.62 V and 100 C was 224.6 ns against 116.1 ns today,
  and ``out`` fell 0.5 mV below its baseline after 700 ns. A shorter stack needs more parallel
  units for the same K. At 8 units against 80 the tail improves a little, but K spreads more over
  the same four points (640 to 835 against 670 to 842 over all 36), and the gate area on ``va``
  grows to 37 um2.

Runs
----

All figures come from the schematic netlist that ``make netlist`` writes, which lacks the wiring
of the layout, and from the model files that ``inigm.crossings.write_models`` writes for each
process and passive level. ``build/study/base_csa.spice`` was the netlist of that state and
``build/study/final_csa.spice`` that of the tracking table; neither is committed. The trim codes are those of
``trim/csa.csv``, except that the tracking design runs ss with high passives at rtap code 0 (a copy
of the table with that one entry changed); both codes are given for that key below.

The bench figures come from ``python3 -m inigm.crossings --rows output_step,rise_time,tail,enc
-j 2`` with ``--dut`` set to the netlist, runs of 2026-12-22 14:32 UTC (today's design) and
15:09 UTC (tracking design), and, for ss with high passives at the other rtap code, ``--codes``
runs of 15:00 and of 15:19 UTC. These rows run two bench cases at each point: the pulse bench and
the noise bench at C_D = 50 fF, 160 aC, 30 fF of load, high gain and fast mode. The report files
of these runs name ``make crossings`` and an extracted netlist in their text, because the command
then wrote that text whatever netlist it was given; it now names its own command line.

K was measured by a study script kept out of the repository. An ngspice op of the whole block
gives the voltages of ``va``, ``vs`` and ``in``. The attenuator devices (MP5, MP5K, MPSWK, MP9)
are then copied from the netlist into a replica whose ``va``, ``vs``, ``in`` and ``rtap1`` are
held by sources at those voltages, and ``va`` is swept over +-1 mV. K_I is the ratio of the
current drawn by MP5 and MP5K to the current of MP9 at the operating point, and K_gm is the
ratio of their changes over the sweep, so it includes the drain conductance of the diode.

Ratio
-----

The table gives the codes (bias, rtap) and both ratios at every point. The last four lines repeat
ss with high passives at rtap code 0.

================= ===== ========= ========== ============ =============
point             codes today K_I today K_gm tracking K_I tracking K_gm
================= ===== ========= ========== ============ =============
tt_typ_1v8_27c    8 0   785       752        768          754
ss_high_1v62_0c   9 2   886       806        436          431
ss_high_1v62_100c 9 2   587       561        380          387
ss_high_1v98_0c   9 2   794       724        428          423
ss_high_1v98_100c 9 2   543       521        376          383
ss_typ_1v62_0c    5 0   1727      1526       858          836
ss_typ_1v62_100c  5 0   1163      1087       752          757
ss_typ_1v98_0c    5 0   1565      1401       846          827
ss_typ_1v98_100c  5 0   1082      1019       746          753
ss_low_1v62_0c    4 0   1719      1510       857          830
ss_low_1v62_100c  4 0   1168      1084       754          756
ss_low_1v98_0c    4 0   1558      1388       844          821
ss_low_1v98_100c  4 0   1087      1018       748          753
tt_high_1v62_0c   8 0   930       881        798          777
tt_high_1v62_100c 8 0   546       565        699          711
tt_high_1v98_0c   8 0   852       813        790          772
tt_high_1v98_100c 8 0   510       531        694          708
tt_typ_1v62_0c    8 0   934       881        796          774
tt_typ_1v62_100c  8 0   555       569        701          712
tt_typ_1v98_0c    8 0   856       814        789          770
tt_typ_1v98_100c  8 0   519       535        697          710
tt_low_1v62_0c    8 0   938       881        794          772
tt_low_1v62_100c  8 0   566       575        704          713
tt_low_1v98_0c    8 0   860       815        787          768
tt_low_1v98_100c  8 0   529       541        700          711
ff_high_1v62_0c   7 0   528       534        734          726
ff_high_1v62_100c 7 0   155       310        622          672
ff_high_1v98_0c   7 0   487       495        729          724
ff_high_1v98_100c 7 0   143       292        620          670
ff_typ_1v62_0c    5 0   535       538        734          727
ff_typ_1v62_100c  5 0   178       314        629          674
ff_typ_1v98_0c    5 0   493       500        729          725
ff_typ_1v98_100c  5 0   165       296        627          673
ff_low_1v62_0c    7 0   542       544        734          728
ff_low_1v62_100c  7 0   204       320        637          678
ff_low_1v98_0c    7 0   501       506        729          727
ff_low_1v98_100c  7 0   190       302        635          677
ss_high_1v62_0c   9 0   1734      1540       860          842
ss_high_1v62_100c 9 0   1159      1089       751          758
ss_high_1v98_0c   9 0   1571      1412       847          832
ss_high_1v98_100c 9 0   1078      1020       744          754
================= ===== ========= ========== ============ =============

At rtap code 0, today's K_gm runs from 292 (ff, high passives, 1.98 V, 100 C) to 1540 (ss, high
passives, 1.62 V, 0 C), a factor of 5.3, and K_I by a factor of 12. The tracking design runs from
670 to 842, a factor of 1.26, and it still falls about 10 % from 0 C to 100 C. At tt, 1.8 V and
27 C, today's design measures 752 here, and the ratio of the BSIM4 gm of the MP5 and MP5K
fingers to that of MP9 is 718. doc/csa.rst quotes about 810 for the MP5 of W 24 in 6 fingers that
it still describes.

Bench figures
-------------

"T" marks the tracking design. A figure in bold misses its limit (step 20 to 40 mV, rise time
5 ns at most, tail 500 ns at most, ENC 90 e at most). The codes column gives the bias code, then
the rtap code of today's design and of the tracking design.

================= ======= ========= ====== ===== ====== ===== ====== ========= =========
point             codes   step      step T rise  rise T tail  tail T enc       enc T
================= ======= ========= ====== ===== ====== ===== ====== ========= =========
ss_high_1v62_0c   9 2 / 0 25.12     24.97  2.361 2.343  180.9 198.4  79.11     79.49
ss_high_1v62_100c 9 2 / 0 24.58     24.29  2.33  2.298  140.3 229.3  **95.43** **96.24**
ss_high_1v98_0c   9 2 / 0 25.88     25.79  2.107 2.095  156   196.4  80.31     80.63
ss_high_1v98_100c 9 2 / 0 26.74     26.49  2.053 2.03   118.5 212.3  **99.09** **99.86**
ss_typ_1v62_0c    5 0 / 0 30.47     30.08  2.618 2.564  247.5 139.7  74        74.44
ss_typ_1v62_100c  5 0 / 0 29.55     29.18  2.457 2.409  203.4 170.7  **91.01** **91.73**
ss_typ_1v98_0c    5 0 / 0 31.57     31.36  2.289 2.267  221.8 137.8  74.81     74.92
ss_typ_1v98_100c  5 0 / 0 32.69     32.26  2.205 2.171  171.7 156.3  **92.04** **92.89**
ss_low_1v62_0c    4 0 / 0 37.61     36.22  2.639 2.486  163.9 94.23  68.6      70.89
ss_low_1v62_100c  4 0 / 0 34.59     33.92  2.526 2.443  144.7 128.1  84.74     86
ss_low_1v98_0c    4 0 / 0 39.4      38.96  2.316 2.279  146.6 93.22  68.83     69.43
ss_low_1v98_100c  4 0 / 0 **40.73** 39.84  2.247 2.186  114.5 111.4  84.33     85.74
tt_high_1v62_0c   8 0 / 0 24.88     24.74  2.454 2.432  214.8 201.1  80.85     81.08
tt_high_1v62_100c 8 0 / 0 24.56     24.24  2.408 2.369  157.5 224.5  **97.15** **98.14**
tt_high_1v98_0c   8 0 / 0 25.55     25.42  2.19  2.173  193.8 197.2  82.13     82.39
tt_high_1v98_100c 8 0 / 0 26.38     26.11  2.125 2.097  138.4 210.4  **100.9** **101.9**
tt_typ_1v62_0c    8 0 / 0 30.7      30.43  2.401 2.367  150.6 141.7  74.73     75.24
tt_typ_1v62_100c  8 0 / 0 29.07     28.48  2.44  2.379  116.1 172.7  89.08     **90.35**
tt_typ_1v98_0c    8 0 / 0 31.66     31.4   2.147 2.122  136   139.3  75.82     76.32
tt_typ_1v98_100c  8 0 / 0 32.58     32.08  2.102 2.062  97.97 156.1  **92.67** **93.87**
tt_low_1v62_0c    8 0 / 0 38.14     37.58  2.362 2.31   101.2 97.64  68.87     69.74
tt_low_1v62_100c  8 0 / 0 33.05     31.98  2.539 2.433  86.91 135.2  81.73     83.43
tt_low_1v98_0c    8 0 / 0 39.6      39.08  2.111 2.074  91.22 95.61  69.77     70.6
tt_low_1v98_100c  8 0 / 0 **40.59** 39.55  2.104 2.037  66.76 112.9  84.33     85.94
ff_high_1v62_0c   7 0 / 0 24.58     24.38  2.609 2.574  137   201.1  82.66     83.35
ff_high_1v62_100c 7 0 / 0 24.38     23.85  2.57  2.527  361.8 256    **101.4** **100.7**
ff_high_1v98_0c   7 0 / 0 25.18     25.01  2.331 2.304  124.6 197.2  84.2      84.91
ff_high_1v98_100c 7 0 / 0 25.81     25.6   2.247 2.211  350.9 241.9  **105.5** **105**
ff_typ_1v62_0c    5 0 / 0 29.99     29.58  2.704 2.643  97.4  145    77.2      78.1
ff_typ_1v62_100c  5 0 / 0 29.37     28.47  2.589 2.531  227.5 192.9  **95.29** **95.37**
ff_typ_1v98_0c    5 0 / 0 30.83     30.47  2.4   2.354  88.72 142.4  78.46     79.32
ff_typ_1v98_100c  5 0 / 0 31.53     31.16  2.296 2.25   215.8 179.3  **97.97** **97.94**
ff_low_1v62_0c    7 0 / 0 37.53     36.8   2.491 2.414  66.17 101.5  71        72.09
ff_low_1v62_100c  7 0 / 0 33.69     31.79  2.626 2.531  150.8 152.8  85.62     86.61
ff_low_1v98_0c    7 0 / 0 38.9      38.21  2.232 2.172  60.03 99.28  72.1      73.17
ff_low_1v98_100c  7 0 / 0 39.25     38.58  2.188 2.122  127.3 130.5  88.08     89.12
================= ======= ========= ====== ===== ====== ===== ====== ========= =========

The tail of ss with high passives at both rtap codes:

================= ============ ============ =============== ===============
Point             Today rtap 0 Today rtap 2 Tracking rtap 0 Tracking rtap 2
================= ============ ============ =============== ===============
ss_high_1v62_0c   355.2 ns     180.9 ns     198.4 ns        102 ns
ss_high_1v62_100c 286.4 ns     140.3 ns     229.3 ns        130 ns
ss_high_1v98_0c   318 ns       156 ns       196.4 ns        98.79 ns
ss_high_1v98_100c 245.2 ns     118.5 ns     212.3 ns        119.6 ns
================= ============ ============ =============== ===============

Over the 36 points the tail of today's design runs from 60.0 to 361.8 ns and that of the tracking
design from 93.2 to 256 ns. The longest tail of the tracking design is at ff with high passives,
1.62 V and 100 C, as it is today. Because K no longer falls with temperature, the tail of the
tracking design is longer at 100 C than at 0 C at every process, passive level and supply, by 7
to 51 %. Today's tail at 100 C ranges from 29 % shorter than at 0 C to 2.8 times as long (ff).
Against today's design, the tracking tail ranges from 0.56 times (ss, typical passives, 1.62 V,
0 C) to 1.79 times (ss, high passives, 1.98 V, 100 C, where today runs rtap code 2).

The step falls by 0.09 to 1.9 mV at every point, most at ff with low passives, 1.62 V and
100 C (33.69 to 31.79 mV), and the step of ss and tt with low passives at 1.98 V and 100 C comes
back under 40 mV. The rise time falls by 0.01 to 0.15 ns. The ENC changes by -0.7 to +2.3 e. It
rises most at ss with low passives, 1.62 V and 0 C (68.6 to 70.89 e), where the step falls, and
at tt with typical passives, 1.62 V and 100 C it crosses the limit (90.35 against 89.08 e). The
other ENC misses of the table are misses of today's design as well, on this schematic netlist.

Mismatch
--------

The kit's threshold mismatch of pfet_01v8_lvt is the parameter
``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt`` = 1.089e-2 V um in
``libs.tech/combined/continuous/models_global.spice``. The device's ``delvto`` in
``models_fet.spice`` adds that value times AGAUSS(0, 1, 1) over sqrt(l w mult) when MC_MM_SWITCH
is 1, so the sigma of V_T is 10.89 mV um over the square root of the gate area. The oxide
mismatch term of the same line is commented out. Each unit of a series stack has its own V_T,
and in weak inversion the stack follows their mean to first order, so its sigma is that of its
whole gate area. The spread of K follows from the weak-inversion gm/I of each side at ss, high passives, 1.62 V,
0 C (rtap code 0), taken from the replica sweep.

========= ============ ============ ============ =========== ======= ======= ==========
Design    MP5 + MP5K   MP9          sigma V_T    sigma V_T   gm/I    gm/I    sigma K/K
          (um2)        (um2)        MP5 (mV)     MP9 (mV)    MP5     MP9
========= ============ ============ ============ =========== ======= ======= ==========
Today     12.0         0.84         3.1          11.9        23.2/V  26.1/V  32 %
Tracking  22.7         5.04         2.3          4.9         22.3/V  22.8/V  12 %
========= ============ ============ ============ =========== ======= ======= ==========

The pulse bench was also run with the kit's ss_mm section, written by
``inigm.corners.model_lines(mismatch=True)`` with high passives, at 1.62 V and 0 C, on 20 samples
(ngspice ``rndseed`` 1 to 20, set in each run's .spiceinit). These samples vary every device of
the block, not only the attenuator.

========= ===== ======= ========= ======== ======== ======== ==============
Design    rtap  Samples Mean tail Std dev  Shortest Longest  Over 500 ns
========= ===== ======= ========= ======== ======== ======== ==============
Today     0     20      387.9 ns  84.9 ns  227.6 ns 589.2 ns 1
Today     2     20      178.6 ns  48.4 ns  119.4 ns 300.2 ns 0
Tracking  0     20      222.2 ns  21.6 ns  188.9 ns 272.6 ns 0
Tracking  2     20      113.7 ns  10.3 ns  96.8 ns  138.7 ns 0
========= ===== ======= ========= ======== ======== ======== ==============

The relative spread of the tail falls from 22 to 27 % to 9 to 10 %, near the ratio of the Pelgrom
estimates.

Area
----

The gate area of the attenuator grows from 12.84 um2 (MP5 and MP5K 12.0, MP9 0.84) to
27.72 um2 (MP5 and MP5K 22.68, MP9 5.04). ``layout/csa.tcl``, with its row selector changed from
``attenuator:MP9`` to ``attenuator:MP9*``, draws the block 126.59 x 182.26 um against
123.98 x 180.98 um (23073 against 22438 um2, 2.8 % more). Row 4 then holds the stack, MP5, MP5K
and MPSWK, and MPVS with the rest of that row moves up beside MP10R. Each unit of the stack is
drawn as a device of its own with contacts on every internal node. That layout has not been
through DRC, LVS or extraction.

Findings
--------

- The tracking attenuator holds K_gm within 670 to 842 at every point against 292 to 1540 today,
  and the Pelgrom estimate of its spread over mismatch is 12 % against 32 %.
- At ss with high passives, 1.62 V and 0 C it needs no halving: rtap code 0 gives 198.4 ns,
  against 355.2 ns today at code 0 and 180.9 ns at code 2, and the longest of 20 mismatch samples
  is 272.6 ns against 300.2 ns today at code 2.
- The longest tail over the 36 points falls from 361.8 to 256 ns, but the tail now grows with
  temperature, and the shortest tails grow (60.0 to 93.2 ns).
- ENC rises at most points, and tt with typical passives at 1.62 V and 100 C misses 90 e on
  this netlist. Phase margin, supply current and the low-gain and slow modes were not run.

On the schematic the tracking attenuator is the better design for the tail over process and
mismatch.

On the extracted netlist
------------------------

The tracking design was then laid out, extracted with ``signoff extract`` and run through the
crossings (``python3 -m inigm.crossings --out build/study/v6.rst -j 6`` of 2026-12-22 15:32 UTC,
with the nulling resistor of that time and ss high at rtap code 0; the run was stopped after the
points of ss). Its tail is far longer there than on the schematic:

==================== ========================= ========================= =========================
Point                High gain, fast           High gain, slow           Low gain, slow
==================== ========================= ========================= =========================
ss high 1.62 V 0 C   762.2 ns                  1152 ns                   2344 ns
ss high 1.62 V 100 C still 2.36 mV below the   1671 ns                   2489 ns
                     baseline after 1 us
ss typ 1.98 V 0 C    480.1 ns                  787.7 ns                  1728 ns
ss low 1.62 V 100 C  541.7 ns                  1014 ns                   1622 ns
==================== ========================= ========================= =========================

Every internal node of the stack carries the wiring of its own contacts, a few fF each, and it
is charged through the rest of the stack by the output current of about 0.4 nA. Each node then
settles in C n V_T / I, about 90 ns a femtofarad, and eleven such nodes in series take
microseconds. The schematic has only the junctions of those nodes, so it showed none of this.
This is the settling that the review of the changed plan (finding 2) foresaw for a ratio set by
geometry alone.

The tracking stack is therefore not used. The attenuator stays MP5 and MP5K (lvt W 12 L 0.5 in 3
fingers each) against MP9 (lvt W 0.42 L 2), and ``rtap1`` halves K through MPSWK, which the trim
table uses for ss with high passives (rtap code 2).
