==================================
tsense_n start point, block A
==================================

1. Circuit and sizes
====================

This document holds the start point of blocks/tsense_n/start.toml, from which the tool's search
sizes block A. It replaces the first start point (a 1:1 mirror on M1 of two units), which the
search could not size (doc/sizing.rst, section 7.1); tests/cases/mirror_1_1.toml keeps that one.
Every figure below is of the current start table, but for the study of section 7, which ran on
the first one.

Block A is the NMOS threshold-extraction sensor with a cascoded PMOS mirror. M1 senses VO2 and sets
I1, the mirror returns I2 = 4 I1 into the diode stack M2 over M3, and OUT is VO1, the gate-source
voltage of M3. M2 sits in its own p-well over deep n-well with its bulk on OUT. MBN copies I1 at a
quarter into the diode MBP, whose VSG sets VBP for the cascodes M4C and M5C. The start-up branch
drives VO2 through MSI while VO2 is low, and MSN turns MSI off once the core runs.

The hand-chosen start sizes are listed below. Series devices are equal units of one gate, because
nfet_g5v0d10v5 has no model bin above 20 um. The mirror devices are parallel fingers of one unit:
M4 of a fingers and M5 of b, so that I2/I1 = a/b, with the cascodes at the same counts.

=========  ======  ==========  ==========  ==============  =====================================
device     type    W (um)      L (um)      units           role
=========  ======  ==========  ==========  ==============  =====================================
M1         nfet    0.42        15          4 in series     senses VO2, sets I1
M2         nfet    1.0         2.5         1               upper diode, own p-well
M3         nfet    0.6         2.5         1               lower diode, OUT
M4, M5     pfet    8.0         4           8 and 2         mirror, 4:1, fingers
M4C, M5C   pfet    8.0         4           8 and 2         cascodes, fingers
MBN        nfet    0.42        15          16 in series    I1/4 copy into the bias diode
MBP        pfet    1.2         17.5        1               bias diode, sets VBP
MSI        nfet    0.42        2           1               start-up injector into VO2
MSN        nfet    0.6         15          2 in series     holds SN low in the on state
MSP        pfet    0.42        3.5         5 in series     pulls SN high while VO2 is low
=========  ======  ==========  ==========  ==============  =====================================

The comments of start.toml give the reason for each choice. The cascodes are 4 um long because at
2 um their impact-ionisation current into VO2 moved OUT by 5 mV between 3.0 and 3.6 V at ff,
100 C; MSN and MSP are those of doc/sizing.rst, section 8.5, and of the design review, section 12.

2. Operating point
==================

The branch currents and the overdrive of M2 and M3 at 3.3 V are listed below, from
``lirtas op tsense_n --sizes blocks/tsense_n/start.toml --corner C --temp T --vdd 3.3`` (run
2026-12-25, tree of 930901f). The start-up columns give the current of the branch MSP, MSN from
VDD to VSS; MSI carries no channel current that ngspice resolves (below 1e-32 of I2).

======  ========  ========  =========  =========  ==========  ==========  ============  ============
corner  I1 (nA)   I2 (nA)   bias (nA)  start-up   start-up    total (uA)  M2, M3        M2, M3
                                       27 C (nA)  100 C (nA)              27 C (V)      100 C (V)
======  ========  ========  =========  =========  ==========  ==========  ============  ============
tt      823       3293      202        0.07       24.6        4.319       0.419, 0.529  0.358, 0.452
ss      722       2886      178        0.02       12.2        3.786       0.399, 0.517  0.346, 0.449
ff      915       3659      224        0.34       46.1        4.798       0.435, 0.535  0.366, 0.450
sf      685       2740      168        1.47       57.9        3.595       0.379, 0.478  0.316, 0.399
fs      968       3873      238        0.00       6.6         5.079       0.458, 0.579  0.399, 0.503
======  ========  ========  =========  =========  ==========  ==========  ============  ============

The bias branch runs at I1/4.1 and the mirror at I2/I1 = 4.0. The supply current at tt, 27 C is
4.319 uA, past the tool's budget of 3.0 uA and the specification's 4 uA; the start point is not
sized, and its narrow M3 (0.6 against 1.0 um of M2) gives M3 the larger overdrive.

3. Headroom at the cold end
===========================

The margins held by the search's feasibility at -20 C and 3.0 V are listed below, from
``lirtas op tsense_n --sizes blocks/tsense_n/start.toml --corner C --temp -20 --vdd 3.0`` (same
day and tree). Each row is VDS - VDSAT of the device's least unit, against a budget of 0.05 V,
except M1, whose row is VO3 - (Vov1 + 0.2 V) against 0, and the room of VO2 for the mirror,
VO2 - VDSAT4 - VDSAT4C against 0.1 V.

========================  ==========  ==========  ==========  ==========  ==========
margin                    ss (V)      fs (V)      ff (V)      sf (V)      budget (V)
========================  ==========  ==========  ==========  ==========  ==========
M4                        0.075       -0.010      0.098       0.111       0.05
M5                        0.120       0.137       0.139       0.113       0.05
M4C                       -0.106      -0.243      -0.104      0.144       0.05
M5C                       0.897       0.754       0.791       0.945       0.05
M2                        1.002       1.049       0.966       0.904       0.05
M3                        1.012       1.058       0.952       0.891       0.05
M1                        -0.325      -0.271      -0.273      -0.222      0
VO2 - VDSAT4 - VDSAT4C    -0.031      -0.253      -0.005      0.255       0.1
========================  ==========  ==========  ==========  ==========  ==========

The start point misses the M1 budget at all four corners, and those of M4C and of the room of VO2
at three. These are the margins that the search restores first, by widening M2 (doc/sizing.rst,
section 7.3).

4. Figures at the five corners
==============================

The worst figure of each bench at each corner is listed below, on the schematic
(``signoff sim signoff/start.toml BENCH --schematic --samples 0 -D block=tsense_n``) and on the
netlist that sign-off extracts with parasitics = "rc" (``signoff run signoff/start.toml -D
block=tsense_n``), both of 2026-12-25 in a copy of the work tree on top of main 930901f, at 3.3 V
unless the bench sweeps VDD. The start-up figures are the worst over -20 and 100 C and the
supplies of each row.

=========================  ========  =========  =========  =========  =========  =========  ========
figure                     netlist   tt         ss         ff         sf         fs         limit
=========================  ========  =========  =========  =========  =========  =========  ========
inl_c, -20 to 100 C (C)    schem.    0.294      0.134      0.645      0.373      0.652      0.5 tt, 1.0
..                         extr.     0.335      0.102      0.686      0.411      0.656      0.5 tt, 1.0
slope_mv_c (mV/C)          schem.    -2.313     -2.179     -2.436     -2.333     -2.268     -0.4
..                         extr.     -2.319     -2.192     -2.434     -2.338     -2.273     -0.4
shift_c (C)                schem.    2.683      2.984      2.035      0.424      33.395     0.5
..                         extr.     2.752      3.503      1.811      0.426      33.796     0.5
settle_us, startup (us)    schem.    40.3       50.1       33.5       41.4       39.4       100
..                         extr.     41.0       50.9       34.0       42.0       40.2       100
settle_us, startup_zero    schem.    34.0       44.4       26.8       35.1       33.0       100
..                         extr.     36.6       47.7       28.9       37.7       36.0       100
inl_c, -40 to 125 C (C)    schem.    0.573      0.309      1.236      0.709      2.995      stretch
..                         extr.     0.652      0.252      1.316      0.782      3.034      stretch
=========================  ========  =========  =========  =========  =========  =========  ========

The supply current at tt, 27 C is 4.319 uA on the schematic and 4.324 uA extracted, past the 4 uA
row. The 40 mismatch samples at each corner on the extracted netlist give inl_c of 0.058 to
3.458 C, worst at fs, where 14 of the 40 samples are above 1.0 C; the worst of the other corners
is 0.820 C at ff. The start point meets the inl_tt, cal_error, slope and start-up rows and misses
supply_current, supply_shift, cal_error_mc, inl_tt_supply and cal_error_supply: at 3.0 V and -20 C
M1 and the cascode M4C leave their budgets (section 3). doc/sizing.rst, section 10.1, sets these
rows beside the sized point.

5. Start-up
===========

Three start-up benches hold the block. The startup row of the specification ramps VDD from 0 V in
10 us with every node at 0 V. The project's own startup_zero row starts at constant VDD from the
powered zero state (VO3, VBP, X4 and X5 at VDD, VO2 and OUT at 0 V), where a branch that starts the
loop only through supply coupling would stay dead. The startup_slow row ramps VDD in 10 ms and
requires OUT settled within 100 us of the end of the ramp. On every corner the block is settled
before the slow ramp ends, so that figure is 0 us and shows only that the block is on and settled
at full supply. The startup_mc row runs the 10 us ramp on 10 mismatch samples at every corner,
-20 and 100 C, 3.0 and 3.6 V. Its worst settling on the extracted netlist is 51.4 us (ss, -20 C,
3.0 V, sample 4) in the run of section 4.

Every bench prints its figures only when the supply current stays at 20 nA or more and OUT at
0.3 V or more. OUT is the gate-source voltage of M3, which carries the core current, so the second
check catches a dead core while the start-up branch still draws current. In the schematic runs of
section 4 the lowest OUT of the on state over -20 to 100 C was 1.034 V (sf). The zero state holds
OUT at a few mV.

6. Layout
=========

The start table is drawn by the same writer as the sized one (``make start``, into
build/start/tsense_n/). The layout measures 61.58 um by 56.63 um, 3487 um2 against the 2500 um2
stretch row, in the run of section 4. It is
clean in the kit's KLayout DRC deck and in Magic's full rules, and matches the start netlist in
LVS (51 devices, 3 ports). The PMOS row holds M4 and M5 as fingers in common centroid with a dummy
at each end, under one closed N+ ring to VDD. M2 lies in a p-well hole over deep n-well inside the
same n-well. The NMOS devices lie inside one closed P+ ring to VSS, which is the only substrate
tie. rules/guard_ring.py, in KLayout Python, fails unless every tap ring is closed and every gate
lies inside the hole of one; on this layout it finds the closed P+ and N+ rings and passes
(2026-12-25).

The layout writer draws any mirror that the size table can state: M4 of a and M5 of b fingers of
one unit, a and b from 1 to 8. The row is a palindrome, so both centroids lie on the row centre,
with the fingers of the rarer device spread evenly and a dummy at each end. Where a and b are both
odd no palindrome exists, so each unit is drawn, and netlisted, as two fingers of half its width.
Each cascode finger lies under its mirror finger. The inner nodes X4 and X5 join on one
second-metal rail each, and VO3 from the cascode drains joins on a second-metal bar, so that the
VO2 drains of any order cross it on first metal. The ring widens with the row, or with the
start-up stack and the M2 island where they need more room. The drawn orders and areas of the size
tables in tests/cases are listed below, from ``make cases`` (2026-12-24).

==============  ==========  ==============================  ===========
case            M4 : M5     drawn row (A is M4, B is M5)    area (um2)
==============  ==========  ==============================  ===========
mirror_1_1      2 : 2       ABBA                            1002.8
mirror_2_1      4 : 2       ABAABA                          1320.4
mirror_3_2      3 : 2       ABABA                           1161.6
mirror_3_1      3 : 1       AABAABAA, 1 um halves           1534.8
mirror_8_7      8 : 7       ABABABABABABABA                 2749.3
==============  ==========  ==============================  ===========

mirror_8_7 is above the 2500 um2 stretch row: a row of 2 um by 4 um fingers grows by 5 um a finger.

7. Simulation cost of the dc benches
====================================

The study of this section ran on 2026-12-24 on the first start point (tests/cases/mirror_1_1.toml,
a 1:1 mirror on M1 of two units), and its figures are of that circuit. The kit's ngspice set-up asserts ``ngbehavior=hsa``, and sign-off and the tool's own runs keep it.
Under that setting ngspice 45 solves every point of a ``dc`` sweep as a fresh operating point from
the devices' junction start values, instead of starting Newton from the previous point. A point
whose direct Newton does not converge within 100 iterations (itl1) falls back to dynamic gmin
stepping, which costs about 300 iterations. The probe runs below show this on the schematic
tempsweep run deck at tt, each with one change (2026-12-24). They ran side by side, one thread
each, so their times are rough. Nodesets other than OUT at 0.9 V take the on-state values at tt,
27 C (OUT 0.99 V, VO2 1.98 V, VO3 2.10 V).

==========================================  ====================  =================
change to the run deck                      gmin steppings        time (s)
==========================================  ====================  =================
none (nodeset OUT at 0.9 V only)            70 of 121 points      1.01
``ngbehavior`` left out, or ps or lt        1                     0.26 to 0.43
sweep from 100 down to -20 C                70                    1.08
step of 0.5 C (241 points)                  139                   1.69
itl2 = 500                                  70                    1.13
default tolerances                          70                    0.96
option noopiter                             121                   0.88
itl1 = 1000                                 2                     1.11
no nodeset                                  76                    1.00
nodesets OUT and VO2                        78                    0.98
nodeset VO3 only                            26                    0.78
nodesets OUT and VO3                        13                    0.70
nodesets VO2 and VO3                        0                     0.30
==========================================  ====================  =================

The sweep direction, the step, itl2 and the tolerances leave the count as it is, while noopiter,
which sends every operating point straight to gmin stepping, gives one stepping at each of the 121
points, so each point is solved afresh. The same deck took 21564 Newton iterations in all under
hsa and 657 without it. The failing points converge slowly rather than not at all, as itl1 = 1000
shows. The node that decides is VO3, the gate of the mirror M4 and M5, which sits one VSG below
VDD, and with VO2 it closes the loop. At sf, -40 C, with OUT and VO2 seeded at their on-state
values, a fresh operating point took 13 to 27 iterations for nodesets of VO3 from 1.7 to 2.3 V,
but 146 at 2.1 V, beyond itl1. The nodesets must therefore land close to the on state.

The dc benches (tempsweep, tempsweep_wide, supply and current) therefore seed OUT at 1.1 V, VO2 at
2.2 V and VO3 at VDD - 1.25 V. These values were chosen from a grid of operating points at every
corner from -40 to 125 C in 5 C steps, at 3.3 V, where they left no point to gmin stepping. The
start-up decks keep the nodeset of OUT alone, because their transient starts every node from its
nodeset, and they solve only one or two operating points a run.

The tempsweep run decks of two sign-off runs, re-run alone with ``taskset -c 6 python
benchmarks/sweep_cost.py RUN ...`` (median of 3), are compared below. "Before" is the sign-off run
of main at 2209fa2 and "after" the sign-off run of this change, both of 2026-12-24, with the
schematic runs from ``signoff sim signoff/tsense_n.toml tempsweep --schematic --samples 0`` of each.

=========  ======  ===============  ===============  ===================  =================
netlist    corner  before: gmin, s  after: gmin, s   no hsa, after: s     inl_c before/after
=========  ======  ===============  ===============  ===================  =================
schematic  tt      70, 1.20         0, 0.33          0.29                 1.72030 / 1.72032
schematic  sf      59, 1.04         0, 0.36          0.28                 2.05680 / 2.05681
extracted  tt      73, 7.07         0, 1.11          0.75                 1.71942 / 1.71944
extracted  sf      74, 6.47         0, 1.06          0.53                 2.05829 / 2.05830
=========  ======  ===============  ===============  ===================  =================

The figures agree within 3e-5 C. noise_uv at tt fell from 0.0101 to 0.0028 uV on the schematic
and from 0.0062 to 0.0029 uV extracted. Without hsa the same decks run faster still,
because a fresh operating point still needs more iterations than a step from the last point.
They take 0.5 to 0.9 times as long.
That remainder lies in the setting and stays.

The time of each bench in the two sign-off runs, on 2 cores (``taskset -c 0,1``), is listed below
from ``lirtas times build/signoff/tsense_n``. Each run's time is summed over its runs, which go two
at a time.

==============  =====  ==================  =================  =========================
bench           runs   before (s)          after (s)          gmin steppings a run
==============  =====  ==================  =================  =========================
tempsweep       205    1599.5              215.9              72.6 before, 0 after
tempsweep_wide  5      48.8                6.5                98.6 before, 0 after
supply          5      52.1                13.1               113.4 before, 12.0 after
current         1      0.4                 0.3                1 before, 0 after
startup         230    305.1               329.8              0.6, unchanged deck
startup_zero    20     27.7                27.5               0.6, unchanged deck
startup_slow    20     155.8               165.4              0.6, unchanged deck
==============  =====  ==================  =================  =========================

The spec check took 1105 s before and 390 s after, nearly all of each sign-off run.

The supply bench sweeps VDD from 3.0 to 3.6 V, while a nodeset holds one value, so its points at
3.0 V still fall to gmin stepping at times.
