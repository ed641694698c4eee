==================================
tsense_n start point, block A
==================================

1. Circuit and sizes
====================

This document holds the first start point of block A (1:1 mirror, M1 of two units), which the
search could not size; the start point was redrawn for the search on 2026-12-24 (doc/sizing.rst,
section 7.1), and tests/cases/mirror_1_1.toml keeps the first one.

Block A is the NMOS threshold-extraction sensor with a cascoded PMOS mirror. M1 senses VO2 and sets
I1, the diode stack M2 over M3 carries I2 = I1 from the mirror, and OUT is VO1, the gate-source
voltage of M3. M2 sits in its own p-well over deep n-well with its bulk on OUT. MBN copies I1 at a
quarter into the diode MBP, whose VSG sets VBP for the cascodes M4C and M5C. The start-up branch
drives VO2 through MSI while VO2 is low, and MSN turns MSI off once the core runs.

The hand-chosen start sizes of blocks/tsense_n/start.toml are listed below. Series devices are equal
units of one gate, because nfet_g5v0d10v5 has no model bin above 20 um. The mirror devices are
parallel fingers of one unit: M4 of a fingers and M5 of b, so that I2/I1 = a/b, with the cascodes at
the same counts (section 6).

=======  ======  ==========  ==========  ==============  =====================================
device   type    W (um)      L (um)      units           role
=======  ======  ==========  ==========  ==============  =====================================
M1       nfet    0.42        15          2 in series     senses VO2, sets I1
M2       nfet    1.0         2.5         1               upper diode, own p-well
M3       nfet    1.0         2.5         1               lower diode, OUT
M4, M5   pfet    2.0         4           2 fingers each  mirror, 1:1, ABBA
M4C, M5C pfet    2.0         4           2 fingers each  cascodes
MBN      nfet    0.42        15          8 in series     I1/4 copy into the bias diode
MBP      pfet    0.42        17.5        1               bias diode, sets VBP
MSI      nfet    0.42        2           1               start-up injector into VO2
MSN      nfet    0.42        15          1               holds SN low in the on state
MSP      pfet    0.42        20          4 in series     pulls SN high while VO2 is low
=======  ======  ==========  ==========  ==============  =====================================

The cascodes are 4 um long because at 2 um their impact-ionisation current into VO2 reached 15 nA
at ff, 100 C, 3.6 V and moved OUT by 5 mV between 3.0 and 3.6 V. At 4 um the same move is 0.2 mV.

2. Operating point
==================

The branch currents and the overdrive of M2 and M3 at 3.3 V are listed below, from
``lirtas op tsense_n --corner C --temp T --vdd 3.3`` (run 2026-12-23). The same runs on the netlist
with the mirror in 2 um fingers (2026-12-24) gave the same currents and overdrives to the digits
shown. M2 and M3 carry the same current at the same size and M2 has no body effect, so their
VGS - Vth agree.

======  =========  =========  =========  ==========  ==========  ==============  ===============
corner  I1 (nA)    I2 (nA)    bias (nA)  start (nA)  total (uA)  M2, M3 27 C     M2, M3 100 C
======  =========  =========  =========  ==========  ==========  ==============  ===============
tt      771        771        186        12.8        1.741       0.187 V         0.146 V
ss      690        690        168        7.7         1.557       0.179 V         0.141 V
ff      841        841        201        20.1        1.904       0.192 V         0.148 V
sf      655        655        157        19.9        1.486       0.169 V         0.124 V
fs      893        893        216        7.2         2.009       0.204 V         0.166 V
======  =========  =========  =========  ==========  ==========  ==============  ===============

The bias branch runs at I1/4.1 and the start-up branch draws at most 20 nA at 27 C, against budgets
of I1/4 and 0.2 uA. At ff, 100 C the injector MSI carries no channel current that ngspice resolves
(below 1e-20 A against the 0.1 % of I2 allowed).

3. Headroom at the slow and cold corners
========================================

VDS - VDSAT of the devices held to saturation at -20 C and 3.0 V is listed below, from
``lirtas op tsense_n --corner ss|fs --temp -20 --vdd 3.0`` (run 2026-12-24, on the netlist that
writes each mirror finger as its own 2 um device). For M1 the row gives VO3 - (Vov1 + 0.2 V), with
Vov1 the overdrive of its bottom unit. For a fingered device the row gives its least finger.

=======================  ==========  ==========  ==========  ===========================
device                   ss (V)      fs (V)      budget (V)  run 2026-12-23, 4 um (ss, fs)
=======================  ==========  ==========  ==========  ===========================
M4                       0.174       0.196       0.05        0.164, 0.186
M5                       0.176       0.199       0.05        0.165, 0.189
M4C                      0.230       0.040       0.05        0.250, 0.058
M5C                      0.733       0.575       0.05        0.773, 0.613
M2, M3                   0.926       0.975       0.05        0.926, 0.975
M1 (VO3 - Vov1 - 0.2 V)  0.177       0.189       0           0.157, 0.171
=======================  ==========  ==========  ==========  ===========================

Up to 2026-12-23 the netlist wrote M4, M5 and their cascodes as one 4 um device each, while the
layout drew two 2 um fingers. The kit's 5 V PMOS is not the same device in the two forms: in a
probe at tt, 27 C, VSG 1.3 V and VSD 0.5 V (2026-12-24), two 2/4 fingers drew 13 % more current
than one 4/4 device, with a threshold 25 mV lower and VDSAT 20 mV higher. At the same branch
currents this moves each margin by up to 40 mV. As drawn, M4C at fs,
-20 C keeps 0.040 V, which misses the 0.05 V budget by 10 mV. The start point is not sized, and the
budget belongs to the search's feasibility test (lirtas:search, lirtas:tool_sized_a). At sf,
125 C and 3.0 V, which is outside the specified range, M4 kept only 0.041 V above VDSAT in the
run of 2026-12-23.

4. Figures at the five corners
==============================

The worst figure of each bench at each corner is listed below, on the schematic
(``signoff sim signoff/tsense_n.toml BENCH --schematic --samples 0``) and on the netlist that
sign-off extracts with parasitics = "rc" (``signoff run signoff/tsense_n.toml``), both of 2026-12-24
on the netlist with the mirror in 2 um fingers, at 3.3 V unless the bench sweeps VDD. The start-up
figures are the worst over -20 and 100 C and the supplies of each row.

=========================  ======  =========  =========  =========  =========  =========  ========
figure                     netlist tt         ss         ff         sf         fs         limit
=========================  ======  =========  =========  =========  =========  =========  ========
inl_c, -20 to 100 C (C)    schem.  1.721      1.791      1.683      2.060      1.489      0.5 tt, 1.0
..                         extr.   1.719      1.762      1.713      2.058      1.487      0.5 tt, 1.0
slope_mv_c (mV/C)          schem.  -1.779     -1.733     -1.823     -1.817     -1.748     -0.4
..                         extr.   -1.779     -1.742     -1.814     -1.817     -1.748     -0.4
shift_c (C)                schem.  0.145      0.154      0.135      0.134      0.168      0.5
..                         extr.   0.145      0.157      0.133      0.134      0.168      0.5
settle_us, startup (us)    schem.  21.3       24.2       19.1       21.9       21.2       100
..                         extr.   21.5       24.5       19.2       22.3       21.2       100
settle_us, startup_zero    schem.  12.1       14.6       10.4       12.5       11.9       100
..                         extr.   13.7       16.8       11.3       14.4       13.3       100
inl_c, -40 to 125 C (C)    schem.  3.397      3.515      3.350      4.104      2.921      stretch
..                         extr.   3.394      3.461      3.406      4.100      2.917      stretch
=========================  ======  =========  =========  =========  =========  =========  ========

The supply current at tt, 27 C is 1.741 uA on both netlists (limit 4 uA, stretch 1 uA). The 40
mismatch samples at each corner on the extracted netlist give inl_c of 1.41 to 2.17 C (cal_error_mc,
worst at sf). The start point meets the supply, slope, current and start-up rows and misses the INL
rows, which the sizing stages address. Every row that is missed stands on signoff/pending.

5. Start-up
===========

Three start-up benches hold the block. The startup row of the specification ramps VDD from 0 V in
10 us with every node at 0 V. The project's own startup_zero row starts at constant VDD from the
powered zero state (VO3, VBP, X4 and X5 at VDD, VO2 and OUT at 0 V), where a branch that starts the
loop only through supply coupling would stay dead. The startup_slow row ramps VDD in 10 ms and
requires OUT settled within 100 us of the end of the ramp. On every corner the block is settled
before the slow ramp ends (it starts at about 2.5 V), so that figure is 0 us and shows only that the
block is on and settled at full supply. The startup_mc row runs the 10 us ramp on 10 mismatch
samples at every corner, -20 and 100 C, 3.0 and 3.6 V. Its worst settling on the extracted netlist
is 25.3 us in the sign-off run of 2026-12-24 (25.5 us, ss, in that of 2026-12-23).

Every bench prints its figures only when the supply current stays at 20 nA or more and OUT at
0.3 V or more. OUT is the gate-source voltage of M3, which carries the core current, so the second
check catches a dead core while the start-up branch still draws current. In the sign-off runs of
2026-12-23 and 2026-12-24 the lowest OUT of the on state over -20 to 100 C was 0.769 V (sf) at the
corners and 0.744 V over the mismatch samples. The zero state holds OUT at a few mV.

6. Layout
=========

The layout (build/layout/tsense_n.gds, written by ``python -m layout.tsense_n``) measures
31.58 um by 31.75 um, 1002.8 um2 against the 2500 um2 stretch row. It is clean in the kit's
KLayout DRC deck and in Magic's full rules, and matches blocks/tsense_n/tsense_n.spice in LVS, in
the sign-off runs of 2026-12-23 and 2026-12-24. The PMOS row holds M4 and M5 as fingers in ABBA order with a dummy at
each end, under one closed N+ ring to VDD. M2 lies in a p-well hole over deep n-well inside the same
n-well. The NMOS devices lie inside one closed P+ ring to VSS, which is the only substrate tie.
``make rules`` runs rules/guard_ring.py, in KLayout Python, which fails unless every tap ring is
closed and every gate lies inside the hole of one. On this layout it finds the closed P+ and N+
rings and all 31 gates inside them.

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

The kit's ngspice set-up asserts ``ngbehavior=hsa``, and sign-off and the tool's own runs keep it.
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
