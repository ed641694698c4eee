==================================
tsense_n crossings, block A
==================================

1. Cases
========

Sign-off holds block A at each process corner over -20 to 100 C and 3.0 to 3.6 V, bench by
bench. The crossings below combine the ends of the process, temperature and supply ranges where a
self-biased loop is most likely to lose its on state or be slow to start. Each case ran
once, outside CI, on the netlist that sign-off extracts with parasitics = "rc" from the layout of
the sized point of blocks/tsense_n/sizes.toml (W2 3.685 um, W3 0.525 um, mirror unit 8 um, cascode
unit 5.27 um, MBP 1.335 um), searched again with the KLU solver and the seeded dc benches in the work
tree on top of main 26b9fa4. ngspice ran with the KLU solver in the simulator options of the
project.

Two benches were run at each case. The current bench solves one operating point with the loop
nodes seeded, and prints idd_ua only when the supply current is 20 nA or more and OUT is 0.3 V or
more. The startup bench ramps VDD from 0 V in 10 us with every node at 0 V, checks the same on
state over the last 100 us of a 300 us transient, and prints settle_us, the last time at which OUT
leaves a 0.5 mV band around its operating point, counted from the start of the ramp. Each run is
one command of the form

``signoff sim signoff/tsense_n.toml BENCH --corner C --at temp=T --at vdd=V --samples 0 -j 1 --out build/crossings/BENCH_N``

on 2026-12-24, three runs at a time, and again on 2026-12-25, two at a time, each in its own
folder. A run of 2026-12-24 took 2.6 to 3.3 s with the current bench and 3.7 to 4.1 s with the
startup bench. About 1.6 s of each is the extraction and LVS that every run repeats.

2. Results
==========

The supply current and the settling time of each case are listed below, with the on state that both
benches reported, from the runs of 2026-12-25 on the layout whose start-up holder MSP is five
0.42/3.5 units in series ("lirtas design review table, release 1", section 12, S2). The startup row
of the specification is 100 us.

=====  ========  =======  ==========  ============  ============  ==========
case   corner    T (C)    VDD (V)     idd (uA)      settle (us)   on state
=====  ========  =======  ==========  ============  ============  ==========
1      ss        -20      3.0         3.668         35.9          on
2      ff        100      3.0         1.613         26.8          on
3      sf        -20      3.0         3.538         31.4          on
4      sf        -20      3.6         3.598         20.5          on
5      sf        100      3.0         1.247         32.6          on
6      sf        100      3.6         1.491         24.8          on
7      fs        -20      3.0         4.758         30.9          on
8      fs        -20      3.6         4.775         19.7          on
9      fs        100      3.0         1.780         30.0          on
10     fs        100      3.6         1.950         22.3          on
=====  ========  =======  ==========  ============  ============  ==========

No case leaves its on state or misses the startup row. The block settles slowest at ss, -20 C,
3.0 V (35.9 us, 64.1 us inside the row). Every pair of cases settles later at 3.0 V than at 3.6 V.
The lowest current, 1.247 uA at sf, 100 C, 3.0 V, is 62 times the 20 nA floor, and the current
falls with temperature at every corner.

With MSP as four 0.42/20 units (runs of 2026-12-24, same sized core) the same cases settled within
30.5 to 68.2 us, slowest at ss and sf, -20 C, 3.0 V, and drew 1.202 to 4.769 uA. The short units
pull SN up harder while VO2 is low, and the block starts in about half the time; in the on state
they add up to 0.24 uA at 100 C and 3.6 V (case 6), which MSN sinks.

The 4 uA row of the specification is stated at tt and 27 C only. At fs and -20 C the sized block
draws more than 4 uA (4.758 uA at 3.0 V and 4.775 uA at 3.6 V). No row binds the current there, so
this fails nothing, but 4 uA is not a bound on the current over the range. At the unsized start
point of main 5a244a1 the same cases drew 0.779 to 2.984 uA.

3. What the crossings do not cover
==================================

The current bench shows that the loop is on, not how well it senses. INL, the error after
calibration and the supply shift at these ends come from the tempsweep and supply benches of
sign-off, which sweep -20 to 100 C at every corner and VDD from 3.0 to 3.6 V at each 10 C step.

The cases run without mismatch. The search bounded the sized point by the headroom of M1 at ss and
fs, -20 C, 3.0 V under a 3 sigma threshold shift of M1 and M3, and no shift is applied here. Mismatch is covered by the cal_error_mc and startup_mc rows of
sign-off.

The start-up cases begin from a 10 us ramp. Start-up from the powered zero state at constant VDD
and after a 10 ms ramp are the startup_zero and startup_slow rows of sign-off, and were not run at
these cases.

Block A holds no resistor or capacitor device, so there is no case of passive corners against
transistor corners. Its extracted wiring is simulated at the kit's nominal resistance and
capacitance. No crossing case failed, so none was added as a bench row or to signoff/pending.
