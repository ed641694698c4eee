==================================
Range crossings, blocks A and B
==================================

1. Cases
========

Sign-off holds each block at each process corner over -20 to 100 C and 3.0 to 3.6 V, bench by
bench. The crossings below combine the ends of the process, temperature and supply ranges where a
self-biased loop is most likely to lose its on state or be slow to start: every corner at -20 and
100 C and at 3.0 and 3.6 V, 20 cases a block. They include slow and cold and fast and hot at low
supply, and each skewed corner's ends at 3.0 and 3.6 V.

Each case ran once, outside CI, on the netlist that sign-off extracts with parasitics = "rc" from
the layout of the sized point (blocks/NAME/sizes.toml), with ngspice's KLU solver from the
simulator options of the project. Both sized points are those of the search with its step gain
(doc/sizing.rst, section 16): block A with M2 1.5/1.715, M3 0.565/2.01, M4 7.2 and M4C 5.335 um,
and block B from its start table with MBP of 24 units (doc/sizing.rst, section 17), M2P 8.87/2.8,
M3P 4.2/2.195, M4N 4.0, M4NC 4.8 and MBN 0.42 um. The start-up transient runs at reltol 3e-6
(doc/runtime.rst, section 5).

Two benches ran at each case. The current bench solves one operating point with the loop nodes
seeded, and prints idd_ua only when the supply current is 20 nA or more and the block's held node
is 0.3 V or more: OUT on block A, VO3P from VSS on block B. The startup bench ramps VDD from 0 V in
10 us with every node at 0 V, checks the same on state over the last 100 us of a 300 us transient,
and prints settle_us, the last time at which OUT leaves a 0.5 mV band around its operating point,
counted from the start of the ramp. ``make crossings`` runs the 80 cases of both blocks, each as
one command of the form

``signoff sim signoff/NAME.toml BENCH --corner C --at temp=T --at vdd=V --samples 0 -j 1 --out build/crossings/NAME/BENCH_C_T_V``

with its printed lines kept in build/crossings/NAME/BENCH_C_T_V.txt. signoff sim exits 1 when a
row is missed at the case; make keeps such a run only when ``lirtas crossings --check --missed``
reads every line of it, finds the bench's figure line with its on state and the closing line, and
finds a row that says missed. A run that stopped partway, or printed a line that is not one of
signoff sim's, stops make. ``lirtas crossings build/crossings/NAME`` prints the tables below from
the run files. Block A's cases ran on 2026-12-26 in the work tree on top of main 5ba6968 with
``taskset -c 0,1,6 make -j3 crossings`` (132 s for both blocks), and block B's again the same day
on its point of section 17, with ``make -j2`` on two cores.

2. Block A
==========

The supply current and the settling time of each case of block A are listed below from that run,
with the on state that both benches reported and the rows that signoff sim marked missed. The
startup row of the specification is 100 us.

=====  ========  =======  ==========  ============  ============  ==========  ============================
case   corner    T (C)    VDD (V)     idd (uA)      settle (us)   on state    rows missed
=====  ========  =======  ==========  ============  ============  ==========  ============================
1      tt        -20      3.0         3.974         33.7          on          supply_current_stretch
2      tt        -20      3.6         4.011         21.4          on          supply_current, supply_current_stretch
3      tt        100      3.0         1.486         33.1          on          supply_current_stretch
4      tt        100      3.6         1.695         24.8          on          supply_current_stretch
5      ss        -20      3.0         3.571         41.5          on          supply_current_stretch
6      ss        -20      3.6         3.590         24.5          on          supply_current_stretch
7      ss        100      3.0         1.381         38.3          on          supply_current_stretch
8      ss        100      3.6         1.538         27.7          on          supply_current_stretch
9      ff        -20      3.0         4.305         28.3          on          supply_current, supply_current_stretch
10     ff        -20      3.6         4.374         19.1          on          supply_current, supply_current_stretch
11     ff        100      3.0         1.569         29.1          on          supply_current_stretch
12     ff        100      3.6         1.838         22.4          on          supply_current_stretch
13     sf        -20      3.0         3.260         35.0          on          supply_current_stretch
14     sf        -20      3.6         3.336         22.2          on          supply_current_stretch
15     sf        100      3.0         1.187         35.2          on          supply_current_stretch
16     sf        100      3.6         1.439         26.4          on          supply_current_stretch
17     fs        -20      3.0         4.730         34.4          on          supply_current, supply_current_stretch
18     fs        -20      3.6         4.746         21.2          on          supply_current, supply_current_stretch
19     fs        100      3.0         1.826         31.5          on          supply_current_stretch
20     fs        100      3.6         1.989         23.1          on          supply_current_stretch
=====  ========  =======  ==========  ============  ============  ==========  ============================

No case leaves its on state or misses the startup row. The block settles slowest at ss, -20 C,
3.0 V (41.5 us, 58.5 us inside the row), then at ss, 100 C, 3.0 V (38.3 us). Every pair of cases
settles later at 3.0 V than at 3.6 V. The lowest current, 1.187 uA at sf, 100 C, 3.0 V, is 59
times the 20 nA floor, and the current falls with temperature at every corner.

signoff sim applies a row's limit at whatever condition it is given. The 4 uA of supply_current is
stated at tt and 27 C only, where block A draws 2.668 uA after extraction (sign-off in a copy of
the work tree, 2026-12-26), so no row of the specification binds the current at -20 C. Five cases
there draw 4.011 to 4.746 uA, tt at 3.6 V and ff and fs at both supplies, and are marked missed;
4 uA is not a bound on block A's current over the range. The case is kept as the listed miss
lirtas:misses:crossings_current_a. Every case misses supply_current_stretch, the project's 1 uA
stretch row, which block A also misses at tt, 27 C. Against the point of c7858e7 (a run of the
same day) the current at tt, -20 C, 3.0 V fell from 4.064 to 3.974 uA, and the settling there
moved from 33.5 to 33.7 us.

3. Block B
==========

The supply current and the settling time of each case of block B are listed below from the same
run.

=====  ========  =======  ==========  ============  ============  ==========  ============================
case   corner    T (C)    VDD (V)     idd (uA)      settle (us)   on state    rows missed
=====  ========  =======  ==========  ============  ============  ==========  ============================
1      tt        -20      3.0         1.307         32.1          on          supply_current_stretch
2      tt        -20      3.6         1.338         19.7          on          supply_current_stretch
3      tt        100      3.0         0.538         24.0          on          none
4      tt        100      3.6         0.662         18.2          on          none
5      ss        -20      3.0         1.256         38.5          on          supply_current_stretch
6      ss        -20      3.6         1.270         22.1          on          supply_current_stretch
7      ss        100      3.0         0.514         26.6          on          none
8      ss        100      3.6         0.607         19.6          on          none
9      ff        -20      3.0         1.344         27.4          on          supply_current_stretch
10     ff        -20      3.6         1.403         17.8          on          supply_current_stretch
11     ff        100      3.0         0.560         21.9          on          none
12     ff        100      3.6         0.721         17.1          on          none
13     sf        -20      3.0         1.498         34.2          on          supply_current_stretch
14     sf        -20      3.6         1.513         20.0          on          supply_current_stretch
15     sf        100      3.0         0.635         24.4          on          none
16     sf        100      3.6         0.739         18.2          on          none
17     fs        -20      3.0         1.123         30.9          on          supply_current_stretch
18     fs        -20      3.6         1.177         18.9          on          supply_current_stretch
19     fs        100      3.0         0.451         23.9          on          none
20     fs        100      3.6         0.595         18.7          on          none
=====  ========  =======  ==========  ============  ============  ==========  ============================

No case leaves its on state or misses a row of the specification; block B's highest current,
1.513 uA at sf, -20 C, 3.6 V, is within 4 uA at every crossing. It misses supply_current_stretch
at the ten cases at -20 C, where it draws 1.123 to 1.513 uA against 1 uA. The two crossings where
it settles slowest are ss, -20 C, 3.0 V (38.5 us, 61.5 us inside the row) and sf, -20 C, 3.0 V
(34.2 us), against 75.0 and 65.3 us with MBP of 48 units and 82.5 and 71.1 us at the point of
930901f. Every pair settles later at 3.0 V than at 3.6 V, by 5 to 16 us against block A's 7 to
17 us. The lowest current, 0.451 uA at fs, 100 C, 3.0 V, is 22 times the 20 nA floor.

4. What the crossings do not cover
==================================

The current bench shows that the loop is on, not how well it senses. INL, the error after
calibration and the supply shift at these ends come from the tempsweep and supply benches of
sign-off, which sweep -20 to 100 C at every corner and VDD from 3.0 to 3.6 V at each 10 C step.

The cases run without mismatch. The searches bounded the sized points by headroom at the slow and
cold ends under a 3 sigma threshold shift of M1 and M3, and no shift is applied here. Mismatch is
covered by the cal_error_mc and startup_mc rows of sign-off. Settling from the powered zero state
under mismatch is the draw of ``make draws`` on both blocks (doc/sizing.rst, section 17).

The start-up cases begin from a 10 us ramp. Start-up from the powered zero state at constant VDD
and after a 10 ms ramp are the startup_zero and startup_slow rows of sign-off, which run at every
corner at -20 and 100 C and at 3.0 and 3.6 V, and were not run again here.

Neither block holds a resistor or capacitor device, so there is no case of passive corners against
transistor corners. The extracted wiring is simulated at the kit's nominal resistance and
capacitance.
