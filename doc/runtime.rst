===========================
CI run time, blocks A and B
===========================

1. Limits
=========

.ci/run must end within 60 minutes on 2 cores, and each block's share, its sizing, its sign-off
spec check and its faults check, within 20 minutes (shared/architecture.md, section 6). Every run
below is .ci/run on a fresh clone, pinned to 2 cores with ``taskset -c 0,1`` and an empty HOME,
on this host unless a row says otherwise. README section 5 gives the latest run alone; this
document keeps the earlier ones and what was tried.

2. Runs
=======

The parts of each run are listed below, newest first. A share adds the block's sizing, spec check
and faults check; where both sizings ran at once on the 2 cores, each sizing's own time is given
and the two overlap. From b5c8891 they run in turn, each on both cores.

========  ==========  =======  ======================  =======  ==============  ==============  ================  ================
commit    date        whole    sizings                 pytest   A spec, faults  B spec, faults  A share           B share
========  ==========  =======  ======================  =======  ==============  ==============  ================  ================
eef7980   2026-12-26  1927 s   in turn: A 391 s,       342 s    392, 79 s       323, 82 s       862 s, 14.4 min   665 s, 11.1 min
                               B 260 s
b5c8891   2026-12-26  2287 s   in turn: A 360 s,       363 s    417, 77 s       468, 107 s      854 s, 14.2 min   1017 s, 17.0 min
                               B 442 s
f7e2ea9   2026-12-26  2891 s   at once: A 933 s,       405 s    478, 83 s       548, 120 s      1494 s, 24.9 min  1866 s, 31.1 min
                               B 1198 s
4de6b8b   2026-12-25  4745 s   at once: 1161 s         357 s    485, 790 s      568, 1337 s     about 2436 s      about 3066 s
c7858e7   2026-12-25  4443 s   at once: A 1093 s,      323 s    459, 755 s      528, 1236 s     2307 s, 38.5 min  2760 s, 46.0 min
                               B 996 s
d106409   2026-12-25  4092 s   at once: A 955 s,       363 s    477, 507 s      499, 964 s      1939 s            2690 s
                               B 1227 s
50291d8   2026-12-25  4725 s   at once: A 1148 s,      496 s    554, 595 s      573, 905 s      2297 s, 38.3 min  2998 s, 50.0 min
                               B 1520 s
8512d18   2026-12-24  2961 s   block A only, 598 s     366 s    561, 617 s      641, 107 s      1776 s            B not sized in CI
========  ==========  =======  ======================  =======  ==============  ==============  ================  ================

The run of 4de6b8b is the one that the review of the engine point measured again (4564 s on its
host, design review, section 8); its shares are the sum of the parts above, with the sizings' time
at once counted in each. From c7858e7 each sizing solves the engine point within the budgets, and
up to 4de6b8b each k22_sign_flip fault sized its block again under the flipped engine (832 and
1299 s of the faults checks of 4de6b8b); from f7e2ea9 that rebuild stops at the engine's check
before the solve. The run of 8512d18 ran on a faster host: the CI run of
6513b2e on this host the same day, stopped after block A's sign-off, took 726 s for block A's
search, 418 s for pytest and 850 s for block A's faults check, against 598, 366 and 617 s.

3. Bench cost in sign-off
=========================

The cost of each bench in the sign-off runs of 50291d8, by ``lirtas times``, is listed below. Both
blocks run on their extraction.

================  ============  =======  ====================  ============  =======  ====================
bench             block A runs  s a run  gmin steppings a run  block B runs  s a run  gmin steppings a run
================  ============  =======  ====================  ============  =======  ====================
tempsweep         215           1.46     0.4                   215           1.40     0.1
tempsweep_wide    5             1.73     1.2                   5             1.75     0.2
supply            5             3.12     11.0                  5             2.59     0.2
current           1             0.36     0.0                   1             0.43     0.0
startup           230           2.40     0.6                   230           2.66     0.6
startup_zero      20            2.13     0.6                   20            2.30     0.7
startup_slow      20            7.34     0.6                   20            7.04     0.7
================  ============  =======  ====================  ============  =======  ====================

The start-up benches are two thirds of a spec check. Block B's supply bench places its nodesets at
3.0 V (seed_vdd of its deck) and took 2.59 s a run, against 10.45 s and 25.6 steppings a run at
its start point in the run of a223543. Block A's keeps its nodesets at the corner supply, since no
single supply for them clears its sweeps ("lirtas design review table, release 1", section 12,
S3). The spec check of block A fell from 1735 s at 26b9fa4 to 321 s in the CI run of ee10ff3,
with ``klu`` in the options line and the dc decks seeded from the block's own operating point at
0 C, both held to the figures of the old setting by the study of doc/solver.rst.

4. What was tried
=================

The changes made for run time, and what each gave, are listed below.

====================================  ===========================================================
change                                measured effect
====================================  ===========================================================
KLU and seeded dc decks (ee10ff3)     block A's spec check 1735 to 321 s (doc/solver.rst)
largest transient step doubled        nothing: settle_us within 0.005 us, no time saved
                                      (doc/solver.rst, section 6); not taken
bench cache keyed by the whole deck   a fault's sizing reuses the runs of CI's own sizing
engine point within a count of 90     the solve took 605 s of block A's sizing in the run of
                                      c7858e7; the searches from it ended sooner
engine check before the solve         k22_sign_flip's rebuild stops within seconds: faults
(f7e2ea9)                             checks 755 to 83 s and 1236 to 120 s
search: objective first, then the     fewer runs, more time: block A's search 509 to 576 s of one
working set one run at a time         core (doc/sizing.rst, section 16.2); not kept
search: the working set two at a      block A's search 509 to 282 s of one core, block B's 879 to
time before the other figures, and    337 s; block B's gain is the step gain's alone
a step gain of 0.1 %
sizings one after the other           each share counts a sizing on 2 cores
start-up transient at reltol 1e-5     settle_us 0.2051 us off at one point, past its 0.2 us
                                      bound (section 5); not taken
start-up transient at reltol 3e-6     every figure within its bound; 12 to 17 % less time on the
                                      clean start-up runs (section 5); taken
block B's bias branch at twice its    made for its settling (doc/sizing.rst, section 17); measured
current (eef7980)                     with it, block B's spec check 468 to 323 s and its sizing
                                      442 to 260 s (33 and 43 evaluations against 42 and 81)
====================================  ===========================================================

5. Start-up benches at a looser transient tolerance
===================================================

The start-up benches, startup, startup_zero and startup_slow, are two thirds of each spec check
(section 3). benchmarks/startup_study.py runs each of them twice, with the decks as they stood at
f7e2ea9 and with one control line put in ahead of the transient of benches/common/settle.sp, and
holds every printed figure against bounds fixed before the first run: settle_us within 0.2 us,
on_state equal, and each run's verdict against the 100 us row equal. The dc reference of the
settling stays at the options line's reltol of 1e-6. The runs are on the sized extractions of both
blocks of this change at the five corners, at -20 and 100 C and at 3.0 and 3.6 V (the points of
sign-off's start-up rows), on 20 mismatch samples of startup and startup_zero at ss, -20 C, 3.0 V,
and on the extraction of each block with the fault startup_open at every corner and point, where
that fault fails its row at 65 points before the change (every point of both benches on block A;
startup at -20 C, 3.0 V at the five corners and startup_zero everywhere on block B). Each study
ran 560 runs on 2 cores, 2026-12-26.

The tolerance 1e-5 was tried first and missed one bound; 3e-6 held every bound. The worst
difference of settle_us and the summed run time of each group are listed below.

======  ============  ============  =====  ===============  ===============  ========  ========  ========
block   cell          bench         runs   worst, 1e-5      worst, 3e-6      before s  1e-5 s    3e-6 s
======  ============  ============  =====  ===============  ===============  ========  ========  ========
A       clean         startup       40     0.2051 us,       0.0842 us        88.6      58.5      75.0
                                           missed
A       clean         startup_zero  40     0.1077 us        0.0456 us        144.9     109.6     125.1
A       clean         startup_slow  20     0                0                128.1     104.5     112.2
B       clean         startup       40     0.0379 us        0.0268 us        103.5     76.6      85.5
B       clean         startup_zero  40     0.0679 us        0.0284 us        90.7      66.7      75.7
B       clean         startup_slow  20     0                0                132.6     103.0     124.8
A       startup_open  startup       20     0                0                24.1      25.7      22.9
A       startup_open  startup_zero  20     0                0                19.6      21.6      19.4
B       startup_open  startup       20     0.0486 us        0.0204 us        47.8      39.6      40.7
B       startup_open  startup_zero  20     0                0                32.8      34.3      32.8
======  ============  ============  =====  ===============  ===============  ========  ========  ========

Every on state and every verdict was equal in both studies; 1e-5 missed only the settle_us bound,
at block A's startup at ff, 100 C, 3.0 V (0.2051 against 0.2 us), so it is not taken. 3e-6 is
taken: settle.sp sets it ahead of its transient. The "before" times are those of the 3e-6 study;
the 1e-5 study's own took 85.0, 149.4, 132.3, 102.7, 89.9 and 118.4 s for the clean rows. With
3e-6 the clean start-up runs took 12 to 17 % less time on each bench, except startup_slow on
block B, 6 %. startup_slow prints settle_us 0 at every point, since each block settles within its 10 ms
ramp, so its rows compare only that clip and the on state.
