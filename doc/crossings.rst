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
simulator options of the project. Block A is the searched point with its start-up detector MSN
of two 0.6/15 units (doc/sizing.rst, section 8.5); block B is its searched point (doc/sizing.rst,
section 9).

Two benches ran at each case. The current bench solves one operating point with the loop nodes
seeded, and prints idd_ua only when the supply current is 20 nA or more and the block's held node
is 0.3 V or more: OUT on block A, VO3P from VSS on block B. The startup bench ramps VDD from 0 V in 10 us with every node at
0 V, checks the same on state over the last 100 us of a 300 us transient, and prints settle_us,
the last time at which OUT leaves a 0.5 mV band around its operating point, counted from the start
of the ramp. ``make crossings`` runs the 80 cases of both blocks, each as one command of the form

``signoff sim signoff/NAME.toml BENCH --corner C --at temp=T --at vdd=V --samples 0 -j 1 --out build/crossings/NAME/BENCH_C_T_V``

with its printed lines kept in build/crossings/NAME/BENCH_C_T_V.txt. The run of 2026-12-25, in a
copy of the work tree on top of main 930901f with ``taskset -c 2,3,4 make -j3 crossings``, took
about 3 minutes. Every run repeats the extraction and LVS, about 1.6 s of each in the runs of
2026-12-24.

2. Block A
==========

The supply current and the settling time of each case of block A are listed below from that run,
with the on state that both benches reported. The startup row of the specification is 100 us.

=====  ========  =======  ==========  ============  ============  ==========
case   corner    T (C)    VDD (V)     idd (uA)      settle (us)   on state
=====  ========  =======  ==========  ============  ============  ==========
1      tt        -20      3.0         4.137         34.1          on
2      tt        -20      3.6         4.169         21.7          on
3      tt        100      3.0         1.500         32.7          on
4      tt        100      3.6         1.708         24.2          on
5      ss        -20      3.0         3.668         41.9          on
6      ss        -20      3.6         3.686         24.9          on
7      ss        100      3.0         1.371         38.0          on
8      ss        100      3.6         1.530         27.2          on
9      ff        -20      3.0         4.552         28.5          on
10     ff        -20      3.6         4.609         19.3          on
11     ff        100      3.0         1.613         28.6          on
12     ff        100      3.6         1.876         21.8          on
13     sf        -20      3.0         3.538         35.3          on
14     sf        -20      3.6         3.598         22.4          on
15     sf        100      3.0         1.247         35.2          on
16     sf        100      3.6         1.491         26.4          on
17     fs        -20      3.0         4.758         34.7          on
18     fs        -20      3.6         4.775         21.5          on
19     fs        100      3.0         1.780         32.4          on
20     fs        100      3.6         1.950         23.8          on
=====  ========  =======  ==========  ============  ============  ==========

No case leaves its on state or misses the startup row. The block settles slowest at ss, -20 C,
3.0 V (41.9 us, 58.1 us inside the row), then at ss, 100 C, 3.0 V (38.0 us). Every pair of cases
settles later at 3.0 V than at 3.6 V. The lowest current, 1.247 uA at sf, 100 C, 3.0 V, is 62
times the 20 nA floor, and the current falls with temperature at every corner.

The 4 uA row of the specification is stated at tt and 27 C only, and signoff sim, which applies a
row's limit at whatever condition it is given, marks six cases missed: tt, ff and fs at -20 C draw
4.137 to 4.775 uA. No row binds the current there, so this fails nothing, but 4 uA is not a bound
on block A's current over the range.

The runs of 2026-12-25 before MSN was widened (MSN two 0.42/15 units, ten of these cases) settled
within 19.7 to 35.9 us, slowest at ss, -20 C, 3.0 V, and drew the same currents to the digits
shown. With the wider MSN case 5 settles 6.0 us later (41.9 against 35.9 us), as doc/sizing.rst,
section 8.5 found on the schematic. With MSP as four 0.42/20 units (runs of 2026-12-24)
the same ten cases settled within 30.5 to 68.2 us.

3. Block B
==========

The supply current and the settling time of each case of block B are listed below from the same
run.

=====  ========  =======  ==========  ============  ============  ==========
case   corner    T (C)    VDD (V)     idd (uA)      settle (us)   on state
=====  ========  =======  ==========  ============  ============  ==========
1      tt        -20      3.0         1.199         66.7          on
2      tt        -20      3.6         1.235         37.1          on
3      tt        100      3.0         0.481         53.1          on
4      tt        100      3.6         0.613         38.0          on
5      ss        -20      3.0         1.155         82.5          on
6      ss        -20      3.6         1.172         43.3          on
7      ss        100      3.0         0.459         60.9          on
8      ss        100      3.6         0.558         42.5          on
9      ff        -20      3.0         1.230         55.3          on
10     ff        -20      3.6         1.298         32.5          on
11     ff        100      3.0         0.502         47.1          on
12     ff        100      3.6         0.673         34.5          on
13     sf        -20      3.0         1.381         71.1          on
14     sf        -20      3.6         1.400         37.3          on
15     sf        100      3.0         0.569         50.0          on
16     sf        100      3.6         0.681         35.7          on
17     fs        -20      3.0         1.024         66.8          on
18     fs        -20      3.6         1.085         37.9          on
19     fs        100      3.0         0.402         58.0          on
20     fs        100      3.6         0.555         40.9          on
=====  ========  =======  ==========  ============  ============  ==========

No case leaves its on state or misses a row; block B's highest current, 1.400 uA at sf, -20 C,
3.6 V, is within the 4 uA row at every crossing. The two crossings where it settles slowest are
ss, -20 C, 3.0 V (82.5 us, 17.5 us inside the row) and sf, -20 C, 3.0 V (71.1 us). Every pair
settles later at 3.0 V than at 3.6 V, by 13 to 39 us against block A's 7 to 17 us; block B's
core carries about a third of block A's current (0.836 against 2.751 uA at tt, 27 C, in the
sign-offs of doc/sizing.rst, section 10). The lowest current,
0.402 uA at fs, 100 C, 3.0 V, is 20 times the 20 nA floor.

The startup bench ran at all 20 crossings rather than at the two slowest alone, since each run
takes about 4 s. The slowest, ss, -20 C, 3.0 V, is also where sign-off's startup row finds its
worst (82.5 us in the sign-off of doc/sizing.rst, section 9.4), and where block B's start-up from
the powered zero state has its least margin (startup_zero, 97.1 us there).

4. What the crossings do not cover
==================================

The current bench shows that the loop is on, not how well it senses. INL, the error after
calibration and the supply shift at these ends come from the tempsweep and supply benches of
sign-off, which sweep -20 to 100 C at every corner and VDD from 3.0 to 3.6 V at each 10 C step.

The cases run without mismatch. The searches bounded the sized points by headroom at the slow and
cold ends under a 3 sigma threshold shift of M1 and M3, and no shift is applied here. Mismatch is
covered by the cal_error_mc and startup_mc rows of sign-off.

The start-up cases begin from a 10 us ramp. Start-up from the powered zero state at constant VDD
and after a 10 ms ramp are the startup_zero and startup_slow rows of sign-off, which run at every
corner at -20 and 100 C and at 3.0 and 3.6 V, and were not run again here.

Neither block holds a resistor or capacitor device, so there is no case of passive corners against
transistor corners. The extracted wiring is simulated at the kit's nominal resistance and
capacitance. No crossing case left its on state or missed a row of its block's specification at
the condition where the row is stated, so none was added as a bench row or to signoff/pending.
