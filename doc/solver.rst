======================================
tsense_n sign-off solver and dc seeds
======================================

1. Settings
===========

Every bench of block A (tsense_n) was run in two settings, and each printed figure of one was
held to the same figure of the other.

The before setting takes the options line and the dc decks of commit 26b9fa4. Its options line is
``reltol=1e-6 vntol=1e-9 abstol=1e-15``, so ngspice factors the circuit matrix with its own sparse
solver. The dc decks (tempsweep, tempsweep_wide, supply and search_feasible) seed OUT, VO2 and VO3
with a fixed nodeset. Under ngbehavior=hsa, which the kit asserts, every point of a dc sweep is a
fresh operating point, and a point whose nodeset misses falls back to gmin stepping.

The after setting is the work tree on top of 26b9fa4. The options line adds ``klu``, so the matrix
is factored by KLU, which is meant to shorten the runs on the extracted netlist and its wiring
resistors. The same dc decks first solve the block's own operating point at 0 C, carry OUT, VO2,
VO3, VBP, X4 and X5 into the nodeset (op, alterparam, reset), and then run the sweep. Only the seeds
and the solver change, so every printed figure should stay where it was.

2. Bounds
=========

The bounds below were fixed before the first run of the study. A comparison passes when the
magnitude of after minus before is no more than the bound. A figure printed in one setting and not
in the other fails, and so does a figure with no bound.

==============  ==========  ===============================================
figure          bound       note
==============  ==========  ===============================================
inl_c           1e-4 C
shift_c         1e-4 C
slope_mv_c      1e-4 mV/C
settle_us       0.2 us
idd_ua          1e-4 uA
idd_min_ua      1e-4 uA
idd_min_na      0.1 nA
shift_mv        1e-4 mV
out_min_v       1e-4 V
room_*          1e-4 V      every headroom figure of search_feasible
noise_uv        0.01 uV     and at most 0.1 uV in the after run
on_state        equal
==============  ==========  ===============================================

3. Runs
=======

The point studied is the re-searched sized point of blocks/tsense_n/sizes.toml in the work tree
(W2 3.685 um, W3 0.525 um, mirror unit 8 um, cascode unit 5.27 um, MBP 1.335 um), which the block
reached when it was searched again with KLU and the seeded dc decks. The figures below come from one
run of

``PDK_ROOT=/opt/pdk PDK=sky130A .venv/bin/python benchmarks/solver_study.py``

at 22:34 UTC on 2026-12-24, work tree on top of 26b9fa4, after the extraction of the layout of this
point had been written at 22:34 the same day. Every deck was assembled as sign-off assembles it, in
a run folder of its own under build/solver_study/runs, with three runs of ngspice-45 side by side at
one thread each. Every bench ran on the schematic (blocks/tsense_n/tsense_n.spice, sha256 beginning
b51286a4e1f8) and on the extraction (build/extracted/tsense_n.spice, sha256 beginning ea8b209852f9),
except search_feasible. That bench reads device parameters by schematic instance names, so it ran
on the schematic only. The dc benches and current ran at the corner's 27 C and 3.3 V, and the
start-up benches at -20 C and 3.0 V, the slowest point of sign-off.

Each bench ran at tt and at its worst corner, and with mismatch sample 11 (the kit's CORNER_mm
section) at the worst corner, in both settings. The worst corner is the one whose figure in the
after setting, without mismatch, lies worst against its limit over the five process corners, taken
for each netlist. The screen that chose it is listed below.

================  ===========  ==========  =======  =======  =======  =======  =======  =====
bench             figure       netlist     tt       ss       ff       sf       fs       worst
================  ===========  ==========  =======  =======  =======  =======  =======  =====
tempsweep         inl_c (C)    schematic   0.4291   0.6574   0.2647   0.5902   0.3575   ss
tempsweep         inl_c (C)    extraction  0.4213   0.6493   0.2575   0.5857   0.3463   ss
tempsweep_wide    inl_c (C)    schematic   0.9165   1.3291   0.6384   1.2846   0.7397   ss
tempsweep_wide    inl_c (C)    extraction  0.9044   1.3159   0.6274   1.2785   0.7212   ss
supply            shift_c (C)  schematic   0.2428   0.2805   0.2114   0.2384   0.2740   ss
supply            shift_c (C)  extraction  0.2411   0.2787   0.2099   0.2385   0.2705   ss
current           idd_ua       schematic   2.7531   2.4791   2.9882   2.3184   3.2130   fs
current           idd_ua       extraction  2.7388   2.4647   2.9747   2.3084   3.1941   fs
startup           settle_us    schematic   54.545   66.423   45.601   58.050   52.598   ss
startup           settle_us    extraction  55.829   68.157   46.547   59.675   53.721   ss
startup_zero      settle_us    schematic   45.803   57.440   37.062   48.085   44.281   ss
startup_zero      settle_us    extraction  46.916   59.285   37.755   42.365   48.152   ss
startup_slow      settle_us    schematic   0        0        0        0        0        tt
startup_slow      settle_us    extraction  0        0        0        0        0        tt
search_feasible   room_m1 (V)  schematic   0.5342   0.4833   0.5915   0.5726   0.4977   ss
================  ===========  ==========  =======  =======  =======  =======  =======  =====

startup_slow prints 0 at every corner, because the block settles before the 10 ms ramp ends and the
bench stops the figure at 0. The tie goes to tt, the first corner of the list.

4. Comparison
=============

Of the 149 comparisons, 145 lie within their bounds and 4 miss, so the script exits with 1. The
largest difference (after minus before) of each figure is listed below. A difference of 0 means
that the two settings printed the same six significant digits.

===============  ===========  ==========  =========================================  =========  ======
figure           comparisons  largest     at (bench, netlist, corner, sample)        bound      misses
===============  ===========  ==========  =========================================  =========  ======
on_state         40           0                                                      equal      0
inl_c            12           +5e-5 C     tempsweep_wide, schematic, ss, none        1e-4 C     0
slope_mv_c       12           0                                                      1e-4 mV/C  0
noise_uv         12           +0.0208 uV  tempsweep_wide, schematic, ss, 11          0.01 uV    4
idd_min_ua       6            0                                                      1e-4 uA    0
out_min_v        9            0                                                      1e-4 V     0
shift_c          6            0                                                      1e-4 C     0
shift_mv         6            0                                                      1e-4 mV    0
idd_ua           6            0                                                      1e-4 uA    0
settle_us        16           +0.0072 us  startup_zero, extraction, ss, 11           0.2 us     0
idd_min_na       3            0                                                      0.1 nA     0
room_* (seven)   21           0                                                      1e-4 V     0
===============  ===========  ==========  =========================================  =========  ======

The four misses are the noise estimate of the tempsweeps with mismatch sample 11 at ss, on both
netlists. They are listed below.

================  ==========  ======  ==========  =========  ==========  =======  ====
bench             netlist     corner  sample      before uV  after uV    diff uV  pass
================  ==========  ======  ==========  =========  ==========  =======  ====
tempsweep         schematic   ss      11          0.000944   0.01432     0.0134   no
tempsweep_wide    schematic   ss      11          0.000803   0.02160     0.0208   no
tempsweep         extraction  ss      11          0.001071   0.01733     0.0163   no
tempsweep_wide    extraction  ss      11          0.000918   0.02152     0.0206   no
================  ==========  ======  ==========  =========  ==========  =======  ====

The noise estimate rose in every tempsweep run of the after setting, from 0.0008 to 0.0011 uV
before to 0.0046 to 0.0068 uV after without mismatch. It stays below its 0.1 uV limit in every run,
so inl_c is printed in both settings, and inl_c moved by at most 5e-5 C. No deck or option was
changed after the misses.

The run of 22:21 UTC the same day on the earlier sized point of commit 26b9fa4 gave the same
verdict on every figure but noise_uv, with 147 of 149 comparisons within bounds. Its two misses were
noise_uv of the schematic tempsweeps with sample 11 at ss.

5. Time and gmin steppings
==========================

The time and the gmin steppings of each bench, summed over its runs in the comparison, are listed
below. The ratio is the before time over the after time. Each time is one run with two other runs
beside it, and the times on this point come from the one run of section 3.

================  ==========  ====  ========  ========  =====  ===========  ==========
bench             netlist     runs  before s  after s   ratio  gmin before  gmin after
================  ==========  ====  ========  ========  =====  ===========  ==========
tempsweep         schematic   3     1.42      1.98      0.72   0            0
tempsweep         extraction  3     6.86      2.80      2.45   0            0
tempsweep_wide    schematic   3     1.75      2.19      0.80   0            4
tempsweep_wide    extraction  3     8.53      2.97      2.87   0            0
supply            schematic   3     3.84      2.80      1.37   164          48
supply            extraction  3     29.90     5.89      5.07   166          38
current           schematic   3     0.86      0.86      1.00   0            0
current           extraction  3     0.84      0.88      0.95   0            0
startup           schematic   3     2.29      2.24      1.02   3            3
startup           extraction  3     11.38     4.95      2.30   3            3
startup_zero      schematic   3     2.37      2.26      1.05   3            3
startup_zero      extraction  3     11.58     4.64      2.49   3            3
startup_slow      schematic   2     3.02      3.35      0.90   2            2
startup_slow      extraction  2     39.46     10.72     3.68   1            1
search_feasible   schematic   3     1.26      1.65      0.76   0            0
================  ==========  ====  ========  ========  =====  ===========  ==========

On the extraction the after setting took 32.9 s against 108.6 s (ratio 3.30). On the schematic it
took 17.3 s against 16.8 s (ratio 0.97), and the tempsweeps, startup_slow and search_feasible ran
slower after. No tempsweep run took a gmin stepping before. The one stepping that appeared is
tempsweep_wide on the schematic with sample 11 at ss (four after, none before). Supply still takes
9 to 18 steppings a run after, against 52 to 59 before. The start-up benches take one stepping a
run in either setting, except startup_slow on the extraction with sample 11, which takes none.

6. Wider transient step
=======================

The start-up decks were also run with the largest step of the tran line doubled (0.5 us to 1 us in
startup and startup_zero, 2 us to 4 us in startup_slow), in the after setting otherwise, at the
worst corner without mismatch. These rows are for information only.

================  ==========  ======  =========  =========  ==========  =======  =========
bench             netlist     corner  settle_us  doubled    difference  after s  doubled s
================  ==========  ======  =========  =========  ==========  =======  =========
startup           schematic   ss      66.4232    66.4186    -0.0046     0.72     0.79
startup           extraction  ss      68.1570    68.1545    -0.0025     1.65     1.66
startup_zero      schematic   ss      57.4396    57.4396    0           0.67     0.77
startup_zero      extraction  ss      59.2854    59.2848    -0.0006     1.45     1.57
startup_slow      schematic   tt      0          0          0           1.66     1.10
startup_slow      extraction  tt      0          0          0           5.41     3.96
================  ==========  ======  =========  =========  ==========  =======  =========

7. Not studied
==============

The study ran one point of each bench, tt and one worst corner, and one mismatch sample. Sign-off's
other temperatures and supplies, its other samples and the remaining process corners were not run.
The script does not run the two changes apart, so it does not tell which part of the time each
saves, and only a hand check outside it bears on which of them raises noise_uv (section 8). The
settling of startup_slow is hidden by the figure's clip at 0, so its rows compare only the clip and
the on state. The times on this point were taken in one run, and a whole sign-off run was not timed
in either setting.

8. Settings taken
=================

KLU is taken. In this run every figure other than noise_uv lies within its bound with both changes
in place. An earlier hand check, run outside the script with the old decks and klu, left noise_uv at
0.0008 to 0.0011 uV, the range of the before setting, so the rise of noise_uv comes with the seeds
rather than with KLU.

The seeds are kept, so that each dc sweep starts its loop nodes from the block's own operating point
at its corner rather than from one fixed guess. With them, inl_c and every other figure lie within
their bounds, except noise_uv of the tempsweeps with mismatch sample 11 at ss, which rises past its
0.01 uV bound on both netlists, to 0.0216 uV at most (+0.0208 uV, tempsweep_wide on the
schematic). That is just over a fifth of the 0.1 uV limit of the bench, and inl_c of the same four
runs moved by at most 2.3e-5 C. This miss stands in signoff/pending as
lirtas:misses:seed_noise_ss_sample.

The doubled transient step is not taken, because the start-up benches already run in 0.67 to 5.41 s
a run at their worst corner, and the doubled step saved time only on startup_slow (1.66 s to 1.10 s
on the schematic, 5.41 s to 3.96 s on the extraction) while startup and startup_zero ran 0.01 to
0.12 s slower.
