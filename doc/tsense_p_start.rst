==================================
tsense_p start point, block B
==================================

1. Circuit and sizes
====================

Block B is the PMOS threshold-extraction sensor, block A mirrored. M1P senses VO2P and sets I1, the
diode stack M2P over M3P hangs from VDD and carries I2 from the NMOS mirror, and the output figure
is V(VDD) - V(OUT), the source-gate voltage of M3P. M2P sits in its own n-well with its bulk on OUT
(VO1P). MBP copies I1 at a quarter into the diode MBN, whose VGS sets VBN for the cascodes M4NC and
M5NC. The core is derived from block A's by swapping the device kinds and the rails; the start-up
branch is block B's own (section 5).

The hand-chosen start sizes of blocks/tsense_p/start.toml are listed below. The mirror devices are
parallel fingers of one unit, M4N of a fingers and M5N of b, so that I2/I1 = a/b = 4, with the
cascodes at the same counts.

==========  ======  ==========  ==========  ===============  =======================================
device      type    W (um)      L (um)      units            role
==========  ======  ==========  ==========  ===============  =======================================
M1P         pfet    0.42        5           12 in series     senses VO2P, sets I1
M2P         pfet    10.0        2.5         1                upper diode, own n-well on OUT
M3P         pfet    5.0         2.5         1                lower diode, OUT
M4N, M5N    nfet    4.0         4           4 and 1 fingers  mirror, 4:1
M4NC, M5NC  nfet    4.0         4           4 and 1 fingers  cascodes
MBP         pfet    0.42        5           48 in series     I1/4 copy into the bias diode
MBN         nfet    0.42        20          2 in series      bias diode, sets VBN
MSI         pfet    0.42        2           1                start-up injector, pulls VO2P down
MSP         pfet    0.42        5           1                copy of M1P at 12 I1, holds SN at VDD
MSN         nfet    0.42        20          4 in series      pulls SN low while VO2P is high
==========  ======  ==========  ==========  ===============  =======================================

M1P and MBP are made of 5 um units. At ff and high VSD a 5 V PMOS of 8 um or more carries 0.2 to
0.37 % of its drain current as bulk current into its drain node, which moved the figure by 0.60 C
over the supply in a reviewed core ("lirtas design review, first release", section 6, B-R2).

2. Operating point and budgets
==============================

The branch currents at the conditions of the budgets are listed below, from
``lirtas op tsense_p --corner C --temp T --vdd V`` on the tree of 95f491e (2026-12-25). The start-up
column is the current of the start-up branch from VDD to VSS; MSI carries none of it.

=========================  ========  ========  =========  ==============  ===========
condition                  I1 (nA)   I2 (nA)   bias (nA)  start-up (nA)   total (nA)
=========================  ========  ========  =========  ==============  ===========
tt, 27 C, 3.3 V            158.7     634.8     39.2       21.2            853.9
ss, -20 C, 3.0 V           222.6     890.2     55.1       0.0             1167.9
sf, -20 C, 3.0 V           265.2     1060.6    65.7       0.0             1391.5
fs, -20 C, 3.0 V           198.5     794.2     49.1       0.1             1041.9
ff, 100 C, 3.6 V           90.4      361.9     22.3       213.3           687.9
fs, 100 C, 3.6 V           71.6      286.6     17.6       193.0           568.9
ff, 125 C, 3.6 V           73.2      293.1     18.0       244.7           629.0
fs, 125 C, 3.6 V           56.8      227.5     14.0       222.0           520.4
=========================  ========  ========  =========  ==============  ===========

The budgets of the start point at the same conditions are listed below, each as the least margin or
the worst value. Every budget is met.

=========================  ===========  ==========  ===========  ==========  ============  ==============
condition                  VO2P room    M4N, M5N    M4NC, M5NC   M1P room    M2P, M3P      bulk / ID
                           (V)          (V)         (V)          (V)         VSG-Vth (V)
=========================  ===========  ==========  ===========  ==========  ============  ==============
ss, -20 C, 3.0 V           0.401        0.166       0.235        0.481       0.067, 0.118
sf, -20 C, 3.0 V           0.285        0.141       0.144        0.472       0.079, 0.132
fs, -20 C, 3.0 V           0.676        0.154       0.522        0.622       0.057, 0.105
ff, 100 C, 3.6 V           1.676        0.120       0.376        1.740       0.032, 0.082  0.024 % (M1P)
fs, 100 C, 3.6 V           1.798        0.140       0.421        1.762       0.016, 0.065
ff, 125 C, 3.6 V           1.788        0.119       0.323        1.860       0.021, 0.072
fs, 125 C, 3.6 V           1.913        0.139       0.366        1.888       0.004, 0.054
=========================  ===========  ==========  ===========  ==========  ============  ==============

The budgets are the plan's. VO2P room is VO2P - VDSAT4N - VDSAT4NC, at least 0.1 V. The mirror
columns give VDS - VDSAT, at least 50 mV. M1P room is its VSD less Vov1 + 0.2 V, at least 0. The
bulk current (impact ionisation and the drain junction) of every unit above 1.5 V of abs(VDS) and
1 nA of drain current is judged at ff, 100 C, 3.6 V only, against 0.1 % of its drain current, and
the unit at the drain end of M1P is the worst. The supply current at tt, 27 C, 3.3 V is 0.854 uA
against the 3.0 uA budget.

M2P and M3P run near threshold, VSG - Vth of 0.004 to 0.133 V. Block B states this level as its own
rule, -0.05 to 0.15 V, in place of block A's 0.1 V of overdrive, because VO2P must leave room for
the NMOS mirror and its cascode at sf, -20 C, 3.0 V. Stage 1 holds there all the same. The stage-1
solution less the ngspice op, at 3.3 V and -20, 27 and 100 C at every corner, is -7.6 to -2.9 mV on
VO1P, -15.2 to -6.3 mV on VO2P and +4.6 to +11.1 mV on VO3P, each measured from VDD, against the
50 mV bound within which block B seeds an operating point from stage 1. Every op of this section
was seeded from stage 1.

3. Branch currents by hand
==========================

The branch currents follow from the device currents of the op report by the ratios of the sizes.
At tt, 27 C, 3.3 V they are compared below with the op report itself.

==========================================  ==============  =================  ===========
quantity                                    by hand (nA)    op report (nA)     difference
==========================================  ==============  =================  ===========
I2 = 4 I1 (mirror of 4 fingers against 1)   634.7           634.8              0.01 %
bias = I1/4 (48 units of M1P against 12)    39.7            39.2               -1.2 %
total = I1 + I2 + bias + start-up           853.9           853.9 (supply)     0.00 %
==========================================  ==============  =================  ===========

The bias copy runs 1.2 % below I1/4 because MBP sits at a VSD of 2.2 V against the 2.5 V of M1P.
tests/test_oppoint.py holds the same three relations at tt, 27 C, 3.3 V.

4. Figures at the five corners
==============================

The figures of the start point on the schematic are listed below, from the sign-off run of the tree
of 95f491e (``signoff run signoff/tsense_p.toml``, 2026-12-25), before block B had a layout.
Section 6 gives the same rows after extraction.

======  ==========  ==========  ===========  =============  ==============  ==============
corner  INL (C)     slope       supply       INL at 3.0,    worst of 40     INL, -40 to
                    (mV/C)      shift (C)    3.6 V (C)      samples (C)     125 C (C)
======  ==========  ==========  ===========  =============  ==============  ==============
tt      0.252       -2.169      0.059        0.253, 0.250   0.375           0.737
ss      0.196       -2.155      0.059        0.198, 0.195   0.310           0.608
ff      0.331       -2.184      0.064        0.333, 0.328   0.466           0.917
sf      0.227       -2.137      0.067        0.222, 0.228   0.320           0.369
fs      0.585       -2.211      0.061        0.587, 0.583   0.746           1.440
======  ==========  ==========  ===========  =============  ==============  ==============

Every binding row and both project rows at the ends of the supply are met on the schematic: INL at
tt 0.252 C (0.5 C row), the error after calibration 0.585 C at fs (1.0 C), 0.746 C over the 200
mismatch samples (1.0 C), the supply shift 0.067 C at sf (0.5 C), the slope -2.137 mV/C at its least
(-0.4 mV/C) and the supply current 0.854 uA at tt, 27 C (4 uA). The stretch rows of INL at tt
(0.1 C), INL from -40 to 125 C at tt (0.5 C) and the calibration error over that range at fs (1.0 C,
1.440 C) are missed, and the current stretch row (1 uA) is met.

5. Start-up
===========

In the on state MSP, one 0.42/5 unit against the twelve of M1P, could carry twelve times I1 and
holds SN at VDD, so MSI, whose source is VO2P, sees a VSG of -1.4 V or less. While the loop is off,
VO2P sits within 20 to 70 mV of VDD (transients from the zero state with no start-up branch, every
corner, -20, 27 and 125 C), MSP is off, and MSN pulls SN to VSS, so MSI pulls VO2P down and M1P and
MBP turn on together. A branch mirrored device for device from block A's lost at fs, 100 C, 3.6 V
because VO2P, which rises with VDD and temperature, reaches 1.9 to 2.05 V there and drives the NMOS
of the branch hard. Here that NMOS is MSN, 80 um long, which draws 222 nA at fs, 125 C, 3.6 V
against the 680 nA that MSP can carry there (twelve times I1 of 56.8 nA), so SN stays at VDD.

MSI carries at most 7e-25 of I2 at any corner, -20, 100 and 125 C, 3.0 and 3.6 V (30 op reports of
the same tree, worst at fs, 125 C, 3.6 V), against the 0.1 % budget. The branch draws 21 nA at tt,
27 C, 3.3 V against its 0.2 uA budget, and 245 nA at ff, 125 C, 3.6 V, where VO2P is highest. No
row of the specification limits the current there.

The start-up rows on the schematic, from the same sign-off run, are listed below.

====================================  ==========  ==================
row                                   worst (us)  where
====================================  ==========  ==================
startup, 10 us ramp                   68.0        ss, -20 C, 3.0 V
startup_zero, from the zero state     70.7        ss, -20 C, 3.0 V
startup_slow, 10 ms ramp              0           every case
startup_mc, 200 samples               71.2        ss, -20 C, 3.0 V
====================================  ==========  ==================

The zero state holds the mirror's gate VO3P near 10 mV, while V(VDD) - V(OUT) depends on how the
loop reached that state (about 1 mV after 300 us from the bench's zero-state initial conditions,
0.36 to 0.85 V in the reviewed core). The benches of block B therefore find the zero state by the
20 nA floor and by VO3P below 0.3 V, not by the output.

6. Layout
=========

Both blocks are drawn by one floor plan (layout/floorplan.py); layout/tsense_n.py and
layout/tsense_p.py only name each block's rows. The regions of block B, top down, are listed
below.

==================  ======================================================================
region              content
==================  ======================================================================
mirror region       M4N and M5N as a and b fingers of 4/4 in common centroid (AABAA), a
                    dummy at each end, M4NC and M5NC under their fingers, the bias diode
                    MBN and the start-up holder MSN at the left, inside a P+ ring to VSS,
                    the only substrate tie
M2P island          M2P alone in an n-well whose closed N+ ring is joined to its source
                    (OUT), at the right of the mirror region, 2.05 um from the n-well of
                    the sensing region (nwell.8, 2.0 um at different potentials)
sensing region      MBP, M1P and MSP as 61 series units of 0.42/5 on one VO2P gate, folded
                    into two columns of 31 rows that run down and up, a dummy at each
                    column end, the injector MSI and the lower diode M3P, in one n-well
                    with an N+ ring to VDD
pins                VDD, VSS and OUT labelled on first metal in the top cell
==================  ======================================================================

The stack folds into the fewest columns no taller than the block is wide, and a column holds an
odd number of rows, so that a chain that turns at both ends of a column links on the outer
sides. A series node that turns joins the two columns on first metal at the column end, and a
rail pad off the left edge reaches the ring on second metal along the poly contact row below it.
Block A's stack of 22 rows is shorter than its block is wide, so it keeps one column.

The layout measures 36.58 um by 65.36 um, 2390.7 um2, and meets the 2500 um2 stretch row. In one
column the stack made the block 97.16 um tall (3553.9 um2), with most of the n-well empty, and the
spec check took 650 s on two cores (a run outside CI) against 405 s folded. The CI run of a223543 (2026-12-25) found
it clean in the kit's KLayout deck and in Magic's full rules and matched to
blocks/tsense_p/tsense_p.spice in LVS, with 312.8 fF of wiring, and ``make rules`` found the three
closed rings with every gate inside one.
tests/cases/tsense_p_odd_rows.toml, a 3:1 mirror drawn in halves and a one-unit bias diode, is
clean in the same checks (tests/test_floorplan.py).

Block A is redrawn by the same code. Its Magic script is byte for byte the one written before the
floor plan was shared, at the sized point and at the five mirror cases of tests/cases, and
KLayout's layout comparison finds the GDS equal. Its extracted figures in the CI run of a223543
(inl_tt 0.421331 C, cal_error_supply 0.661153 C, startup_zero 59.2844 us, 362.42 fF of wiring)
equal those of the CI run of f6f6135 in every digit that sign-off prints. The CI run of be14b2b
differs from both in the last digit of cal_error_supply, startup_zero and startup_mc, which the
extraction's renamed net pieces move from run to run.

The rows after extraction, from the CI run of a223543, are listed beside the schematic figures of
section 4.

==================================  ================  =================  ==========================
row                                 schematic         extracted          worst at
==================================  ================  =================  ==========================
inl_tt (C)                          0.252             0.244              tt
cal_error (C)                       0.585             0.577              fs
cal_error_mc (C)                    0.746             0.768              fs, sample 1
supply_current (uA)                 0.854             0.855              tt
supply_shift (C)                    0.067             0.067              sf
slope (mV/C)                        -2.137            -2.139             sf
inl_tt_supply (C)                   0.253             0.245              tt, 3.0 V
cal_error_supply (C)                0.587             0.578              fs, 3.0 V
startup (us)                        68.0              69.6               ss, -20 C, 3.0 V
startup_zero (us)                   70.7              79.5               ss, -20 C, 3.0 V
startup_slow (us)                   0                 0                  every case
startup_mc (us)                     71.2              73.3               ss, -20 C, 3.0 V, sample 6
==================================  ================  =================  ==========================

Every binding row is met after extraction. The stretch rows of INL at tt (0.244 C against 0.1 C),
INL from -40 to 125 C (0.722 C against 0.5 C) and the calibration error over that range (1.424 C
at fs against 1.0 C) are missed; the current and area stretch rows are met.

7. Planted faults
=================

Block B carries block A's faults as [[fault]] entries of signoff/tsense_p.toml. startup_open,
startup_open_zero and guard_ring_removed patch the shared floor plan, so both blocks run the same
patch; the others are block B's own. startup_open_zero is startup_open held to the startup_zero
row. The results are listed below, from the CI run of a223543 and, for startup_open_zero, from a
sign-off run of 2026-12-25 on 2 cores in a copy of the work tree.

=====================  ==============================================  =====================  ===========================================
fault                  patched                                         caught by              seen
=====================  ==============================================  =====================  ===========================================
m2p_bulk_vdd           M2P's n-well ring on VDD, netlist and layout    spec:cal_error_supply  12.52 C at sf, 3.0 V
m2p_bulk_vdd_layout    the same, layout only                           lvs                    OUT lacks the body of one PMOS
m2p_bulk_vdd_netlist   the same, netlist only                          lvs                    OUT has the body of one more PMOS
startup_open           the injector's drain wire left out              spec:startup           no start at ss, -20 C, 3.0 V (2 of 30 runs)
startup_open_zero      the same                                        spec:startup_zero      no start in 20 of 20 runs
vo1p_vo2p_short        first metal from M2P's source pad to its drain  lvs                    VO2P merged into OUT
guard_ring_removed     the P+ ring to VSS not drawn                    rules/guard_ring.py    gate outside every closed ring
=====================  ==============================================  =====================  ===========================================

On the schematic block B without its injector still starts on the 10 us ramp
(lirtas:misses:startup_ramp_without_injector_b). After extraction, with the injector's drain left
open, the core stays off at ss, -20 C, 3.0 V, so the startup row catches the fault, at that one
point only. From the powered zero state, after extraction, it stays off at every corner,
temperature and supply of the startup_zero row; on the schematic tests/test_benches_p.py holds it
off at tt, 27 C, 3.3 V.
