=====================================
lirtas design review table, release 1
=====================================

1. Scope
========

This table answers every finding of the design review of the plan ("lirtas design review, first
release", sections 1 to 4), every case of the second review (cases 1 to 3), and the findings of
the review of block A's first cut (section 5 of that review, rows V1 to V3, and its CI time), with
the crossings and the planted faults of block A in sections 8 and 9, and rows V4 and V5 of the
review of block A sized (section 6 of that review) in section 10, findings E-R2, E-R3 and
E-R5 of the review of the sizing (section 7 of that review) in section 14, and findings V10 to
V12 and E-R7 of the review of the engine point (section 8 of that review) in section 15, with
E-R9 and E-R10 of that section in section 16 and V13 in section 17. Each row gives the
fix as built in block A and the test or run that shows it, or the row of signoff/pending that holds
it while the part is not built. Runs named "sign-off run" are ``signoff run signoff/tsense_n.toml``
on the extracted netlist, and "schematic run" is ``signoff sim signoff/tsense_n.toml BENCH
--schematic``, on the start point of blocks/tsense_n/start.toml, of 2026-12-23 unless a row gives
another date.

2. Ordinary operation
=====================

The findings of the ordinary-operation pass are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - O1
     - high
     - Cascoded mirror (M4C, M5C, 4/4) with VBP from a diode-connected PMOS (MBP) fed by a quarter
       copy of I1 (MBN). The cascodes are 4 um long because at 2 um their impact-ionisation current
       into VO2 moved OUT by 5 mV from 3.0 to 3.6 V at ff, 100 C. The engine's pair treatment waits
       for the engine.
     - Sign-off run, supply_shift at every corner (section 3 of doc/tsense_n_start.rst).
       tests/test_cases.py runs the plain-mirror case (tests/cases/tsense_n_plain_mirror.spice):
       1.41 to 1.85 C, kept as the listed misses lirtas:misses:plain_mirror_*. The engine part is
       held by lirtas:engine.
   * - O2
     - medium
     - One options line (reltol=1e-6 vntol=1e-9 abstol=1e-15) in signoff/spice.toml, which sign-off
       includes and lirtas.spice reads. tempsweep and tempsweep_wide print noise_uv, the rms of the
       fourth difference at 1 C steps over sqrt(70), and no inl_c above 0.1 uV.
     - tests/test_benches.py: test_block_noise_at_default_options (19.3 uV, no inl_c),
       test_block_noise_at_project_options (0.0028 uV since the nodesets of section 7), test_noise_bound (0.096 and 0.105 uV on a
       stand-in), test_cubic_leaves_no_noise.
   * - O3
     - high
     - Every bench holds the on-state checks at every corner. A search candidate is feasible only
       when every corner holds its on state from -20 to 125 C at 3.0 and 3.6 V (lirtas/objective.py).
     - tests/test_objective.py: test_circuit_point_that_fails_only_at_sf (MBP of 1.35 um at a
       searched point loses the headroom of M4 and M5 at sf alone, with and without a shift, and
       holds the other four corners) and test_point_that_fails_only_at_sf_is_rejected on made
       figures. blocks/tsense_n/search.txt logs every rejected candidate with its corner,
       temperature, supply and shift (doc/sizing.rst, section 7).
   * - O4
     - high
     - Absolute floor of 20 nA on the supply current in every bench, over the whole dc analysis and
       over the last 100 us of each start-up run.
     - tests/test_benches.py: test_block_floor_at_ff_hot (passes at ff, 125 C),
       test_block_startup_without_injector (a core with no start-up gives no settle_us), and the
       edge cases test_current_floor and test_startup_current_floor_late (19 and 21 nA).
   * - O5
     - medium
     - The engine takes every first and second partial of each device current numerically from
       ngspice runs of the device alone at its operating point (1 mV and 1 C central differences),
       the cascoded pairs as one device each. The square-law forms of K21 to K23 as printed are
       evaluated beside them with the stage-1 fits.
     - ``lirtas engine tsense_n --temp 27|80`` of 2026-12-24 (doc/sizing.rst, section 5): the
       engine meets central differences of OUT within 0.29 % (27 C) and 0.84 % (80 C) on the
       second derivative, while the printed K21 and K22 come out with the wrong sign and a sixth
       to a quarter of the size, because they hold the mobilities fixed. tests/test_engine.py:
       test_derivative_check_at_the_start_point, test_linear_system_by_hand,
       test_nonlinear_system_against_newton_solutions.

3. Limits, errors and mode changes
==================================

The findings of the limits pass are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - L1
     - high
     - VDD-referred bias: MBP (0.42/17.5) at a lower current density than M5C sets VBP so that M4
       keeps about 0.3 V of VSD at tt. ``lirtas op`` prints VDS - VDSAT of every device and judges
       M4, M4C, M5, M5C, M2, M3 (50 mV) and M1 (VO3 at least Vov1 + 0.2 V).
     - ``lirtas op tsense_n --corner ss|fs --temp -20 --vdd 3.0`` (section 3 of
       doc/tsense_n_start.rst); tests/test_oppoint.py. Since the netlist writes the mirror as
       the 2 um fingers that the layout draws (V3), M4C at fs, -20 C keeps 0.040 V against the
       0.05 V budget (run 2026-12-24). The start point is not sized; the budget holds the sized
       block through lirtas:search and lirtas:tool_sized_a.
   * - L2
     - high
     - The start-up reference is an operating point seeded into the on state that must pass the
       on-state checks, and the transient starts from every node at 0 V, with OUT reset by .ic
       because ngspice starts a node from its nodeset under uic.
     - tests/test_benches.py: test_startup_reference_check, test_block_startup_without_injector.
       Sign-off run of 2026-12-24 (section 9): the planted fault startup_open, the injector's drain
       left open in the layout, is caught by the startup row, with 26 of 30 runs giving no
       settle_us. Its run deck at tt, -20 C, 3.0 V, re-run with the reference printed, took the
       reference from the on state (OUT 1.072 V, both on-state checks met), and its transient
       ended in the zero state (OUT 0.141 V, 0.11 nA), so no settling was credited.
   * - L3
     - high
     - Every bench seeds its loop nodes with a nodeset. Every operating point of the tool
       (``lirtas op``, and the search to come) is seeded with the stage-1 solution of its corner,
       temperature and supply, and a point under 20 nA or with OUT under 0.3 V is reported as the
       zero state with no figure. A search run in the zero state is run once more with VO3 seeded
       0.3 V lower (lirtas/objective.py).
     - tests/test_squarelaw.py: test_start_point_evaluation_reports_the_on_state (tt, 100 C,
       3.0 V), test_core_under_the_current_floor_is_the_zero_state (MSI held off, no nodeset,
       1.0 V, 13 nA; the redrawn start point's bare core comes on unseeded at 3.0 to 3.6 V) and
       test_stage1_seed_brings_the_bare_core_on. Section 4 of doc/sizing.rst. tests/test_objective.py: test_second_nodeset_lowers_vo3_by_0_3_v and
       test_deck_without_a_vo3_nodeset_fails.
   * - L4
     - medium
     - Steps of 20 % tried up and down, at most two halvings, a floor of 1 % or the grid, the next
       step scaled from the objective's relative gain (a gain of 10 % keeps it), an infeasible point
       never taken and never used to scale a step, and 200 evaluations at most (lirtas/search.py).
     - tests/test_search.py: test_bowl_converges, test_rejected_first_step_does_not_end_the_search,
       test_infeasible_region_is_never_taken, test_infeasible_first_step_does_not_end_the_coordinate,
       test_flat_objective_leaves_no_nan_step, test_budget_stops_the_search,
       test_gain_keeps_walking_the_coordinate and test_target_ends_the_walk_at_once.
   * - L5
     - high
     - M2 and M3 at 1.0/2.5 reach VGS - Vth of 0.15 V at ff, 100 C and 0.19 V at tt, 27 C.
       Stage 1 fits the square law per device, corner and temperature around each device's own
       current and solves (11) to (15) as corrected in doc/sizing.rst, section 2.
     - ``lirtas op`` at every corner (section 2 of doc/tsense_n_start.rst); tests/test_oppoint.py.
       ``lirtas squarelaw tsense_n --compare tt,ss,ff,sf,fs`` of 2026-12-24 (doc/sizing.rst,
       section 3): stage 1 against ngspice within 7.7 mV on VO1, 15.4 mV on VO2, 8.0 mV on VO3 and
       3.2 % on I1 at the five corners and -20, 27 and 100 C.
       tests/test_squarelaw.py: test_stage1_against_ngspice_at_the_start_point and the hand case
       test_solver_on_the_hand_case.

4. Budgets
==========

The findings of the budgets pass are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - B1
     - high
     - MBN is eight 0.42/15 units in series against the two of M1, so the bias branch runs at I1/4.
       The start-up branch draws only what MSP leaks through MSN in the on state.
     - ``lirtas op tsense_n`` at tt, 27 C: I1 771 nA, bias 186 nA, start-up 12.8 nA, total 1.74 uA.
       Devices are renumbered in the extracted netlist, so the branch currents come from the
       schematic, and test_report_agrees_with_a_second_simulation holds their sum to the current
       bench within 0.1 %. Sign-off run, supply_current (1.741 uA extracted).
   * - B2
     - high
     - noise_uv from the fourth difference, bound 0.1 uV, as O2.
     - As O2.
   * - B3
     - high
     - Each bench refuses a figure unless both on-state checks hold. A search candidate must also
       hold its on state and headroom with M1 and M3 shifted by 3 sigma (8.9 mV um over the root of
       the gate area) in the four sign combinations, at every corner, and the shifted INL at tt
       counts in the objective.
     - tests/test_objective.py: test_circuit_point_that_fails_only_under_a_shift (MBP of 1.29 um
       at a searched point holds every corner unshifted and leaves M4 0.049 V at sf, -20 C, 3.0 V
       only with M1 and M3 both low) and test_point_that_fails_only_under_a_shift_is_rejected.
       blocks/tsense_n/search.txt logs every infeasible candidate with its corner, temperature,
       supply and shift; no candidate of that run collapsed between 100 and 125 C.
   * - B4
     - medium
     - At most two halvings (20, 10, 5 %), a floor of 1 % of the size, later passes at the last
       accepted step in the last gaining direction.
     - tests/test_search.py: test_pass_without_gain_costs_six_a_coordinate,
       test_whole_count_without_gain_costs_two, test_later_pass_starts_at_the_last_gaining_direction.
       blocks/tsense_n/search.txt, the search of the tool-sized block A, counts its evaluations
       per pass (doc/sizing.rst, section 7.3).

5. Findings after the review
============================

The findings below came from reading the fixed plan against a sized point (R1) and from runs of
the sized blocks under a load and a supply that no bench holds (R2).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - R1
     - medium
     - The 10 % check of the second derivative is made at the start point, and the engine prints
       its absolute error in uV/C2 beside it, for the engine and searched points to be held to
       10 % of the start point's value (0.148 uV/C2 at 27 C, 0.236 uV/C2 at 80 C). The check fails
       when the tempsweep noise estimate is above 0.1 uV.
     - ``lirtas engine tsense_n --temp 27|80`` of 2026-12-24: absolute errors of 0.0043 and
       0.0198 uV/C2 on the first start point (doc/sizing.rst, section 5). ``lirtas report
       tsense_n`` holds the engine and searched points of block A to 10 % of the start point's
       value in absolute terms (doc/sizing.rst, section 8.2). tests/test_engine.py:
       test_check_limit_in_both_directions, test_noise_above_the_bound_fails_the_check; the 80 C
       check on the new start point is the listed miss lirtas:misses:engine_check_start_80c.
   * - R2
     - medium
     - README's opening paragraph states the supply and the OUT load under which the binding rows
       hold.
     - None: no bench draws DC current from OUT, loads it with more capacitance or ripples VDD.

6. Cases of the second review
=============================

The cases of the second review of the plan are listed below, each with its answer in block A.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - case
     - held for the plan
     - fix as built, and the test or run that shows it
   * - 1
     - Yes. A total-current floor alone passes a dead core whose start-up branch draws more than
       20 nA.
     - Every bench also requires OUT of 0.3 V or more, the VGS of the diode M3 that carries the
       core current, and the start-up reference is seeded into the on state and must pass both
       checks. tests/test_benches.py: test_out_check, test_supply_out_check_at_low_supply,
       test_startup_out_check_late and test_startup_reference_check (0.29 V fails, 0.31 V passes,
       with the supply current above the floor).
   * - 2
     - Yes. The ramp from every node at 0 V credits a branch that starts the loop only through
       supply coupling.
     - Own rows startup_zero (constant VDD from the powered zero state) and startup_slow (10 ms
       ramp), at every corner, -20 and 100 C, 3.0 and 3.6 V. Sign-off run of 2026-12-23 on the
       extracted netlist: startup_zero settles within 16.9 us, startup_slow is settled before the
       ramp ends. A copy without MSI stays dead in startup_zero
       (test_block_startup_zero_without_injector).
   * - 3
     - Yes. Neither Monte Carlo form ran the start-up deck.
     - Own row startup_mc: the startup deck on 10 mismatch samples at every corner, -20 and 100 C,
       3.0 and 3.6 V, each held to 100 us. Sign-off run of 2026-12-23 on the extracted netlist:
       worst 25.5 us (ss), every one of the 200 runs settled.

7. Review of block A's first cut
================================

The findings below came from running main at 2209fa2 on a fresh clone. Runs named here are those
of section 7 of doc/tsense_n_start.rst, of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - V1
     - medium
     - lirtas:lef_a and lirtas:lef_b stand on signoff/pending, whose header states the rule that a
       part sign-off reports N/A because it is not built keeps its project row. The other parts of
       the first release were walked again. The faults not yet built stood as lirtas:fault rows,
       the sized views as lirtas:tool_sized rows, and the LEF was the only part without a row.
     - tests/test_pending.py: test_lef_row_stands_until_a_lef_is_configured, for both blocks.
       ``signoff lock`` passes on the narrowed list.
   * - V2
     - high
     - Under ``ngbehavior=hsa`` ngspice 45 solves every dc sweep point as a fresh operating point,
       and its direct Newton needs more than itl1 iterations unless VO3 and VO2 start near the on
       state. The dc benches seed OUT at 1.1 V, VO2 at 2.2 V and VO3 at VDD - 1.25 V. hsa and
       the options line are unchanged. A fresh operating point still costs more than a step from
       the last point, so the decks take 0.5 to 0.9 of their time when hsa is left out. That
       remainder lies in the setting.
     - Probe table and before/after table of doc/tsense_n_start.rst, section 7: extracted
       tempsweep at tt from 73 gmin steppings and 7.07 s to 0 and 1.11 s, inl_c within 3e-5 C.
       tests/test_benches.py: test_block_sweep_solves_every_point_afresh (121 steppings under
       noopiter) and test_block_sweep_takes_no_gmin_stepping (tt and sf). The supply bench keeps
       12 steppings a run at 3.0 V, because a nodeset holds one value while VDD sweeps.
   * - CI
     - high
     - .ci/run prints the check and bench times of every sign-off run with ``lirtas times``
       (report.json and the run folders). No sample, corner, temperature point or bench was
       dropped.
     - Sign-off run of block A on 2 cores at the start point: 390 s against 1106 s before, within
       the 12 minute aim. At the sized point it took about 2400 s (CI run of 8d52130: spec 1760 s,
       faults 626 s with the search of k22_sign_flip), and the aim is missed. README.md, section
       5, gives the CI run and the projection for both blocks and their faults.
       tests/test_runtimes.py holds the times against hand values.
   * - V3
     - high
     - The size table gives M4 and M5 as a and b fingers of one PMOS unit (``fingers``, 1 to 8),
       and M4C and M5C at the same counts on a unit of their own. lirtas.topology holds the rule
       and names the field of any table that breaks it. The netlist writes each finger as its own
       kit device. The layout draws the fingers as a palindrome with a dummy at each end, each
       cascode under its finger. Where a and b are both odd, each unit is drawn and netlisted as
       two halves, since one row has no common-centroid order for two odd counts. X4, X5 and the
       VO3 drains join on second metal, so any order can be wired. ``lirtas op --sizes`` and
       ``make cases`` take any size table. The bias diode is left as it is, for the search.
     - ``signoff run signoff/tsense_n_mirror.toml --only drc,lvs -D case=CASE`` of 2026-12-24 on
       the size tables of tests/cases: mirror_1_1 (ABBA, 1002.8 um2), mirror_2_1 (ABAABA,
       1320.4 um2) and mirror_3_2 (ABABA, 1161.6 um2) pass DRC and LVS, as do mirror_3_1 (two odd
       counts) and mirror_8_7 (the widest row). A probe LVS of the 2:1 layout against the 3:2
       netlist (2026-12-24) failed on the widths of M4 and M4C. tests/test_mirror.py builds and checks
       all five in CI, holds the order of every a, b from 1 to 8 to a common centroid, and the
       field names of bad tables. The op report at 2:1, -20 C, 3.0 V, with the bias branch of the
       1:1 start point (``lirtas op tsense_n --sizes tests/cases/mirror_2_1.toml``, 2026-12-24):
       at ss, M4C -0.276 V and M1 -0.232 V missed, M4 0.113 V met; at fs, M4 -0.022 V, M4C
       -0.486 V and M1 -0.240 V missed; M5, M5C, M2 and M3 met at both. The total current is
       5.23 uA at ss and 6.49 uA at fs. The doubled I2 lifts VO2 to 2.54 V (ss) and 2.68 V (fs),
       which leaves M4 and M4C 0.46 V and 0.32 V of the 3.0 V supply and gives M1 a larger
       overdrive, so the search must move the core and the bias branch with the ratio.
       Block A's start point stays 1:1 with the same widths. Its netlist now writes two 2 um
       fingers where it wrote one 4 um device, as the layout has always drawn.

8. Crossings
============

The crossings of process, temperature and supply ends ran on the extracted netlist of the sized
point with the current and startup benches, on 2026-12-24 ("tsense_n crossings, block A"). The
block held its on state in all ten cases, from 1.202 uA at sf, 100 C, 3.0 V to 4.769 uA at fs,
-20 C, 3.6 V, and settled within 68.2 us in every case. No case was added as a bench row or to
signoff/pending. The same cases at the start point of main 5a244a1 drew 0.779 to 2.984 uA.

9. Planted faults of block A
============================

The layout and netlist faults of the first release are listed below, each a patch in tests/faults
whose build remakes what it touches. The results are from the faults check of ``signoff run
signoff/tsense_n.toml`` on 2 cores, 2026-12-24, which took 66 s beside 511 s for the spec check.

.. list-table::
   :header-rows: 1
   :widths: 22 30 18 30

   * - fault
     - patched
     - must fail
     - result
   * - m2_bulk_ground
     - M2 in the substrate, netlist and layout
     - spec:inl_tt
     - Caught on the sized block: inl_tt reads 14.97 C with M2's bulk on VSS (sign-off run of
       2026-12-24 on the point searched before the last engine change, doc/sizing.rst, section
       8.3). At the unsized start point of the 1:1 mirror it was not caught, since inl_tt failed
       without the fault.
   * - m2_bulk_ground_layout
     - M2 in the substrate, layout only
     - lvs
     - Caught: port VSS has one more nfet body in the layout, OUT one fewer.
   * - m2_bulk_ground_netlist
     - M2 bulk on VSS, netlist only
     - lvs
     - Caught: the same body moved the other way.
   * - startup_open
     - drain of MSI left open, layout
     - spec:startup
     - Caught: 26 of 30 runs give no settle_us (row L2 above).
   * - vo1_vo2_short
     - first-metal bar across M2, layout
     - lvs
     - Caught: 19 nets in the layout against 20, VO2 unmatched.
   * - guard_ring_removed
     - P+ ring not drawn, layout
     - rules/guard_ring.py
     - Caught: the rule prints gates outside every closed ring and fails.

10. Review of block A sized
===========================

The findings below came from running main at 26b9fa4 on a fresh clone pinned to 2 cores. The
runs named here are the CI runs of f032f2d and ee10ff3 (2026-12-24, fresh clones pinned to 2 cores
with an empty HOME) and the study of the sign-off solver and dc seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - V4
     - high
     - The dc decks (tempsweep, tempsweep_wide, supply, search_feasible) first solve the block's
       own operating point at 0 C and carry OUT, VO2, VO3, VBP, X4 and X5 into their nodesets
       (op, alterparam, reset), so the seeds follow every size table, corner and mismatch
       sample. A sweep point converges by direct Newton over a wider span from a seed taken
       colder than itself, hence 0 C. The options line of signoff/spice.toml takes ``klu``, and
       the tool's sessions read the same line. A session restores the deck's own seed
       parameters before each request, so that it answers as a fresh run does. The search keeps
       its bench figures in build/cache/BLOCK under the hash of the whole run text (ngspice
       version and settings, models, options, netlist at its sizes, bench deck, less comment
       lines), which sign-off's copy of the project carries to the search of k22_sign_flip. The
       new solver moved the engine point, and the search of block A ended on a new point
       ("lirtas sizing, stages 1, 2 and 3", section 7.5), which is the one signed off. Nothing was dropped: every
       sample, corner, temperature point, bench and fault runs as before.
     - tests/test_benches.py: test_block_sweep_takes_no_gmin_stepping, three decks at the five
       corners, none; test_block_sample_sweep_takes_no_gmin_stepping with mismatch sample 11,
       which takes 2 to 4 steppings in four cases; test_supply_sweeps_take_no_gmin_stepping,
       where supply.sp still takes 10 to 18 steppings a run at every corner, with and without
       the sample. These are the listed misses lirtas:misses:gmin_*.
       The study of the sign-off solver and dc seeds holds every printed figure of the seven
       benches and the search deck to bounds fixed before its runs; inl_c moves by 5e-5 C at
       most, and noise_uv of the tempsweeps with sample 11 at ss rises past its 0.01 uV bound
       (lirtas:misses:seed_noise_ss_sample). tests/test_cache.py shows a changed size, supply,
       option, setting, corner or deck line missing the cache and a changed comment served;
       tests/test_session.py that a seeded session answers as a fresh run. Times in README
       section 5, from the CI run of ee10ff3: block A's share 1075 s (17.9 minutes) against 20,
       down from 2751 s at 26b9fa4 (spec check 1735 to 321 s, faults check 618 to 393 s, search
       398 to 361 s); both blocks projected at about 41 minutes. The search of k22_sign_flip
       took 70 of its 1605 bench runs from the cache.
   * - V5
     - medium
     - The crossings ran again on the sized extraction with the current bench, and the startup
       bench ran at all ten crossings, which shows the two slowest: ss and sf, -20 C, 3.0 V.
       lirtas:crossings stays on signoff/pending, narrowed to block B. lirtas:baseline is back
       on the list, narrowed to the start points measured after extraction beside the sized
       points.
     - "tsense_n crossings, block A", section 2: on in all ten cases, settling 68.2 us at ss and
       59.7 us at sf, -20 C, 3.0 V, against the 100 us row.

11. Block B's plan
==================

The findings B-R1 to B-R4 of "lirtas design review, first release" (section 6) came from a core
built to block B's plan before the project built its own. Each is answered below by block B's
start point on its schematic (the tree of 95f491e, 2026-12-25), or held on signoff/pending where
the part that must show it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - B-R1
     - high
     - M2P's bulk is OUT (VO1P) in the one topology description, from which block B's netlist
       is written. Both blocks carry two project rows beside the specification's INL rows,
       inl_tt_supply (tt, 0.5 C) and cal_error_supply (every corner, 1.0 C), each at 3.0 and
       3.6 V, in signoff/rows.toml, which both configurations include.
     - tests/test_topology.py: the committed netlist of block B has pins VDD, VSS, OUT and xM2P
       on VO2P, VO2P, OUT, OUT. Block B's sign-off on its schematic: inl_tt_supply 0.253 C at
       3.0 V, cal_error_supply 0.587 C at fs, 3.0 V ("tsense_p start point, block B",
       section 4). Block A after extraction, in the CI run of 8b6a123: inl_tt_supply 0.432 C
       at 3.0 V, cal_error_supply 0.661 C at ss, 3.0 V. The fault m2p_bulk_vdd, which must fail
       cal_error_supply, needs block B's layout and stands under lirtas:layout_b.
   * - B-R2
     - high
     - M1P is twelve 0.42/5 units and MBP 48, and a block B table with a longer unit of either
       is refused. The op report judges the bulk current of every unit above 1.5 V of abs(VDS)
       and 1 nA of drain current at ff, 100 C, 3.6 V against 0.1 % of its drain current.
     - tests/cases/tsense_p_m1p_long.toml fails naming device.M1P.l. ``lirtas op tsense_p
       --corner ff --temp 100 --vdd 3.6``: 0.024 % at the drain unit of M1P, the worst of the
       block. Supply bench at ff, -20 to 100 C: 0.064 C against the 0.5 C row. The same budget
       on block A found its start-up holder MSP at 3.4 % in units of 20 um; it now takes units
       of 3.5 um and meets it (section 12, S2).
   * - B-R3
     - high
     - Block B's start-up branch is its own: MSN pulls SN low while VO2P is near VDD, MSI pulls
       VO2P down, and MSP, a copy of M1P at twelve times I1, holds SN at VDD once the core runs,
       stronger than MSN at the highest VO2P (2.05 V at fs, 125 C, 3.6 V). The op report judges
       the injector's current against 0.1 % of I2. The search's feasibility condition on it
       comes with block B's sizing.
     - ``lirtas op tsense_p`` at every corner, -20, 100 and 125 C, 3.0 and 3.6 V (30 runs): MSI
       carries 7e-25 of I2 at most, at fs, 125 C, 3.6 V. Supply bench at fs, -20 to 100 C:
       0.061 C. The search condition came with block B's sizing (section 13, Z1).
   * - B-R4
     - medium
     - Block B states its own inversion level for M2P and M3P, VSG - Vth of -0.05 to 0.15 V,
       and seeds an operating point from stage 1 only within 50 mV of the ngspice op on VO1P,
       VO2P and VO3P; past the bound the op report falls back to the nodesets of block B's
       tempsweep deck and prints the error.
     - ``lirtas op tsense_p`` at 3.3 V and -20, 27 and 100 C at every corner: VSG - Vth of 0.016
       to 0.133 V, stage-1 error -15.2 to +11.1 mV, every op seeded from stage 1
       ("tsense_p start point, block B", section 2). tests/test_oppoint.py holds both edges of
       the window and the fall-back past the bound. ``lirtas report tsense_p`` needs block B's
       sized tables, which came with its sizing (section 13, Z3).

12. Review of block B's first cut and layout
============================================

The findings below came from running main at 7a514b6 on a fresh clone pinned to 2 cores (green in
1870 s). Each row gives the case that failed, the fix and the test or run that shows it. The runs
named here are of 2026-12-25: sign-off of both blocks on 2 cores each in copies of the work tree,
the bench runs of tests/test_benches.py and tests/test_benches_p.py, and ``lirtas op``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - S1
     - high
     - Case: block B's startup_open was caught by 2 of the 30 runs of the startup row, at ss,
       -20 C, 3.0 V only, since its core also starts through M1P on a fast ramp. Both
       configurations carry startup_open_zero, the same patch of the floor plan with fails =
       "spec:startup_zero": without its injector a block must not leave the powered zero state
       at any corner.
     - Sign-off runs of both blocks, 2026-12-25, 2 cores each in copies of the work tree:
       startup_open_zero is caught on each by spec:startup_zero, no start in 20 of 20 runs.
       startup_open is caught on block A by 30 of 30 startup runs and on block B by 2 of 30, as
       before. The CI run of 8512d18 gave the same. tests/test_faults.py holds both blocks to the
       fault.
   * - S2
     - high
     - Case: block A's start-up holder MSP, four 0.42/20 units, carried 3.4 % of its drain
       current into its n-well at ff, 100 C, 3.6 V, against the 0.1 % budget of the op report.
       Its drain unit takes 2.9 V in the on state, and the kit's pfet bins above 4 um carry
       impact ionisation that the bin of 2 to 4 um does not (0.14 % for four units of 5 um,
       0.013 % for eight of 2.5 um). MSP is now five 0.42/3.5 units in series: 313 nA at ff,
       100 C, 3.6 V, which MSN at twice I1 holds down to 0.16 V (0.28 V at 125 C). Eight units
       of 2.5 um met the budget as well, but their seven inner nodes cost the seeded tempsweeps up
       to 12 gmin steppings at fs, and four units of 3.5 um left MSN 0.59 V at ff, 125 C, at the
       edge of saturation. Block A's start table changed, so it was searched again.
     - ``lirtas op tsense_n --corner ff --temp 100 --vdd 3.6``: 0.010 % at the drain unit of MSP;
       at tt, 27 C, 3.3 V the supply current is 2.765 uA against 3 uA (2.753 uA with the old
       holder). tests/test_oppoint.py: test_block_a_bulk_current_at_ff_hot now asserts the
       budget, and lirtas:misses:bulk_current_a is off the list. The search of 2026-12-25
       ends on the same point (search.txt unchanged, objective 0.8583); sizes.toml and
       engine.toml differ in MSP only. Block A after extraction, in its sign-off run of
       2026-12-25 and in the CI run of 8512d18: DRC and LVS clean, 3305.3 um2 (3240 before),
       every binding row met (inl_tt 0.421 C, supply_current 2.751 uA, startup 35.9 us,
       startup_zero 30.1 us and startup_mc 36.3 us, all three at ss, -20 C, 3.0 V), and
       seven of its eight faults caught; k22_sign_flip survives as before. "tsense_n
       crossings, block A", section 2: on in all ten cases, settling within 35.9 us.
   * - S3
     - medium
     - Case: the supply bench took 12 gmin steppings a run on block A and 25 on block B, at every
       corner. A dc sweep point under hsa starts from the nodesets, which hold the vdd parameter
       of the corner supply, while the source sweeps from 3.0 to 3.6 V. On block B, whose OUT and
       VO2P nodesets hang from VDD, the points below 3.3 V at -20 to 70 C took them: a nodeset
       above its node fails direct Newton, one below it does not. supply.sp now moves the
       nodesets to a supply that the deck names (seed_vdd) and sets the source back to the
       corner supply; block B's deck names 3.0 V. On block A the points that take them lie on
       both sides of every supply tried for the nodesets (3.0, 3.15, 3.3, 3.45 and 3.6 V), and
       nodesets moved to each of the thirteen supplies of the sweep brought it to 0 to 4
       steppings at the cost of a circuit reset a step (0.17 s), which made a supply run 3.0 to
       3.2 s against 1.9 to 2.4 s, so block A's deck keeps the corner supply. ngspice's dc
       iteration limit (itl1 = 400) removed most of block A's steppings in a probe, but the
       options line is shared by every bench and was left as the study of the sign-off solver and
       dc seeds fixed it.
     - tests/test_benches_p.py: test_supply_sweeps_take_no_gmin_stepping, none at the five corners
       with and without mismatch sample 11, and
       test_supply_seeds_at_the_bottom_keep_the_figures, where the deck without seed_vdd
       takes gmin steppings at ss and prints the same shift_c and shift_mv within the
       study's bounds of 1e-4 C and 1e-4 mV. tests/test_bench_figures.py:
       test_supply_shift_by_hand fails when the source is not set back to the corner supply
       (tried by deleting that line, then restored). Block B's supply figures before and
       after at the five corners, with and without mismatch sample 11: on the schematic the
       largest difference, after less before, is -2.6e-5 C and -6.1e-5 mV (fs, no sample),
       within the bounds; on block B's extraction from its sign-off run of 2026-12-25, 9 of
       the 10 pairs lie within them, and fs with sample 11 misses both, by -1.06e-4 C and
       -2.44e-4 mV (lirtas:misses:seed_vdd_fs_sample), a tenth of the 2.2 uV that reltol =
       1e-6 grants each point of OUT. In that sign-off run the supply bench took 2.94 s a
       run and one gmin stepping in five runs, at the seed's operating point at sf, against
       10.45 s and 25.6 a run in the CI run of a223543. lirtas:misses:gmin_supply_b is off
       the list; lirtas:misses:gmin_supply and gmin_supply_sample stand with block A's
       counts, 11 to 16 and 10 to 27 a run.

13. Block B sized
=================

Block B is sized by the tool from its start point (doc/sizing.rst, section 9). The rows below
close what sections 11 and 12 left to that sizing, and name what it found. The runs are of
2026-12-25: ``lirtas size`` of both blocks, ``lirtas engine`` and ``lirtas report tsense_p``,
schematic bench runs, and sign-off of both blocks in copies of the work tree.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - Z1
     - high
     - B-R3's search condition: each search feasibility run of both blocks prints the largest
       drain current of MSI over that of M3 from -20 to 125 C (startup_share), held to 0.1 %,
       at the five corners, 3.0 and 3.6 V, unshifted and under the four shifts. It found block
       A's searched point at 4.3 and 6.2 % at sf, 3.6 V with M3 3 sigma strong: MSN, at twice
       I1, could sink no more than MSP's 357 nA at sf, 125 C. MSN is now two 0.6/15 units;
       block A was searched again and reached the same point.
     - tests/test_objective.py: the share just past and just within 0.1 %, and a missing or
       garbled share, which fail. doc/sizing.rst, section 8.5: the worst share falls to 5e-24;
       settling at ss, -20 C, 3.0 V from 34.9 to 40.7 us on the schematic; search.txt of block A
       unchanged. Block B's searched point holds 7e-29 at tt, 3.0 V.
   * - Z2
     - high
     - The engine takes block B in the frame of its sensing rail, so the figure is V(VDD) -
       V(OUT); the device runs drive the PMOS core and the NMOS pair each from its own rail.
     - tests/test_engine.py: the check at tt, 27 and 80 C on the start point within 10 %, at the
       engine and searched points within 10 % of the start point's second derivative, and
       failing when read with V(OUT); figures in doc/sizing.rst, section 9.1.
   * - Z3
     - medium
     - B-R4's report: ``lirtas report tsense_p`` prints the start, engine and searched points
       side by side with the engine's error.
     - doc/sizing.rst, section 9.3.
   * - Z4
     - low
     - Case: the sized netlist of block B takes one gmin stepping at sf in tempsweep.sp,
       tempsweep_wide.sp and supply.sp, where its start point took none.
     - tests/test_benches_p.py, listed misses lirtas:misses:gmin_tempsweep_b_sf,
       gmin_tempsweep_wide_b_sf and gmin_supply_b.

14. Engine point within the budgets
===================================

The rows below answer findings E-R2, E-R3 and E-R5 of the review of the sizing ("lirtas design
review, first release", section 7). E-R1 (the tool's own INL row and the fault held against it),
E-R4 (the Monte Carlo runner) and E-R6 (the model's output resistance) come with the parts that
they guard. The runs are of 2026-12-25: ``lirtas size`` of both blocks on 2 cores each, the solve
of ``benchmarks/engine_solve.py`` with a count of 187, and sign-off of both blocks in copies of
the work tree (doc/sizing.rst, section 14).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - E-R2
     - high
     - The supply current at tt, 27 C, 3.3 V of at most 3.0 uA is a budget of the solve and a
       feasibility condition of the search, run with the tempsweep at tt in the search's first
       stage; a point over it counts 0.1 V of violation for each uA in the restoring search.
     - tests/test_sizer.py: block A's sized point with its mirror at 7:1
       (tests/cases/mirror_7_1.toml) is refused by the search on its current, past 4 uA, after
       the two runs of the first stage; tests/test_objective.py: the current just past and just
       within 3.0 uA, and a missing figure, which is infeasible. The op report at block A's
       engine point (``lirtas op tsense_n --sizes blocks/tsense_n/engine.toml``) reads 2.738 uA,
       met.
   * - E-R3
     - medium
     - Central differences of at least two 5 nm grid steps and 1 % a side on snapped sizes;
       a pair's result accepted only when SLSQP ends with success inside its box and the snapped
       point passes the search's full feasibility test; SLSQP holds each margin 0.01 inside
       its budget, with 0.01 C of tolerance, so that a result within its tolerance meets the
       budget; its steps take the least-margin run of each budget out of the 50 runs of
       search_feasible, and a box's result is checked on all 50, a run out of the set that
       breaks a budget being taken in; with no pair accepted the search restores from the start
       point and search.txt says so.
     - tests/test_solve.py: a snapped toy problem whose gradient a sub-grid step zeroes, an
       infeasible SLSQP return (incompatible budgets), a success that fails the search's
       feasibility, a pair stopped by its count, a run out of the working set that widens it,
       and the points of a gradient run together; tests/test_sizer.py: the search from the
       start point when no pair is accepted, with its line in search.txt. Both blocks' solves
       in ``lirtas size`` were accepted (block A after 89 evaluations, block B after 32).
   * - E-R5
     - medium
     - The solve's count is 90 engine evaluations a block, the most that block A's start pair
       took to be accepted; only the start table's pair is solved within it. Each evaluation
       reuses the pair's netlist with its sizes as parameters, takes the cascode bias either
       side of each temperature from one ngspice run (one run of three), and runs the working
       set of search_feasible; a gradient's eight points run their netlists and engine runs on
       both workers. ``lirtas size`` prints the solve's count and time, and .ci/run prints them
       with the stage.
     - Block A's solve took 351 s on 2 cores (89 evaluations, 3.9 s each) against 2550 s for
       200 evaluations in the first runs (doc/sizing.rst, section 13). Block A's share of CI was
       already past its 20 minutes before the solve (1882 s in the CI run of 18810f7), so no
       count fits the remainder; README section 5 gives the run that carries the solve.

15. The engine checked before it steers
=======================================

The rows below answer findings V10 to V12 and E-R7 of the review of the engine point ("lirtas
design review, first release", section 8), and the items named at the last stops. V13 (block B's
settling under mismatch) and E-R8 to E-R11 (the run time, the start-up benches and block A's
pairs) come with the parts that they guard. The runs are of 2026-12-26: ``lirtas size`` of both
blocks, ``lirtas report`` of both, ``make crossings``, and sign-off of both blocks in copies of
the work tree (doc/sizing.rst, section 15).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - V10
     - high
     - ``lirtas size`` runs the engine's check at the start table, tt, 27 C, 3.3 V, before its
       solve, and where a figure misses its 10 % stops with an error that gives the figure's
       line, writes nothing under build/size and exits 1; ``--no-engine`` sizes without it.
       k22_sign_flip keeps its case (fails spec:inl_tt); its rebuild stops at the check, which
       sign-off counts as no catch ("the fault's build failed, which is no catch"), so it stands
       on signoff/pending with that reason and the flipped figures.
     - tests/test_sizer.py: a stand-in engine 10.01 % over ngspice's d2VO1/dT2 is refused by
       ``lirtas size`` with exit 1, no output folder and the MISSED line in its error; one
       9.99 % over goes on to the solve; one 10.01 % under is refused. With the patch applied to
       a copy, ``lirtas size tsense_n`` stopped on d2VO1/dT2 -8.3749 against 0.4549 uV/C2 and
       wrote no folder. In the sign-offs the faults check took 78 s on block A and 110 s on
       block B, against 755 and 1236 s in the CI run of c7858e7; README section 5 gives the CI
       run.
   * - E-R7
     - high
     - k22_sign_flip_check, on both blocks: the same patch, no build, and as its command the
       check at the start table, ``lirtas engine NAME --sizes blocks/NAME/start.toml --temp
       27``, the same function that ``lirtas size`` runs; it must print "MISSED (10 %)". It is
       not run at the sized tables, where block A's d2VO1/dT2 is -0.103 uV/C2 and the 10 %
       window 0.010 uV/C2.
     - Caught on both blocks in the sign-offs. The check at the start tables: clean -8.427 % and
       -2.890 %, flipped -1941 % and -3553 % (doc/sizing.rst, section 15.2).
       tests/test_faults.py holds that both blocks carry the fault, with no build, the patch of
       k22_sign_flip and the command at the start table.
   * - V11
     - medium
     - ``make crossings`` ran on the sized extractions of this change. make keeps a run that
       signoff sim fails only when ``lirtas crossings --check --missed`` reads every line, finds
       the bench's figure line with its on state and the closing line, and finds a row that
       says missed; any other run stops make. ``lirtas crossings build/crossings/NAME`` prints
       the block's table.
     - doc/crossings.rst with the run of 2026-12-26 (129 s): every case of both blocks on;
       block A's five cases at -20 C over 4 uA, which the specification states at tt, 27 C only,
       listed as lirtas:misses:crossings_current_a. tests/test_crossings.py: a whole run kept,
       a failed run with no missed row refused, a run with no closing line, no figure line, a
       figure that is nan or not name=number, a foreign line or another condition refused, and
       a table with a bench absent refused.
   * - V12
     - medium
     - Each run under a 3 sigma shift takes it from the sizes it is sent: the shift sources of
       M1 and M3 hold 3 A_VT / sqrt(W L n) as an ngspice expression of the session's size
       parameters, n the series units. The cache key, the whole deck, holds the expression and
       the sizes. Both blocks were sized again under it.
     - tests/test_objective.py: in one session, ngspice applies +5.319 mV to M1 (0.42/15, four
       units) and -16.887 and -8.443 mV to M3 at 1.0/2.5 and 4.0/2.5 um, each against the hand
       figure within 0.1 %, and the two cache keys differ and hold the expression. Block B's M3P
       shift at its sized table is 16.27 mV, against the 11.12 mV of the start table that its
       former search used (doc/sizing.rst, section 15.3).
   * - stop items
     - low
     - The op report prints ten digits and a test holds it; one function, topology.on_grid,
       snaps a size to the 5 nm grid for the session, the solve, the search and the tables;
       one, sizer.pair_label, names a pair. seed_vdd_fs_sample and the gmin counts were
       measured again on the sized points of this change.
     - tests/test_oppoint.py: test_op_report_prints_ten_digits, which failed with the former
       ``echo`` line put back (idd printed as -2.47084E-06); tests/test_topology.py: the
       nearest step either side, no number refused, and the session, the solve and the search
       giving one size; tests/test_sizer.py: the screen and the table name a pair alike. Block
       B's supply bench on its sized extraction, nodesets at 3.0 V against the corner supply,
       at the five corners with and without mismatch sample 11: every pair within 1e-4 C and
       1e-4 mV (largest -3.93e-5 C, -9.2e-5 mV at fs), so lirtas:misses:seed_vdd_fs_sample is
       off the list. The gmin rows of signoff/pending give the new counts: block A's supply 8
       to 19 a run, 10 to 21 with sample 11; block B one at sf in its tempsweep,
       tempsweep_wide and supply decks, with and without sample 11.

16. Run time
============

The rows below answer findings E-R9 and E-R10 of the review of the engine point ("lirtas design
review, first release", section 8). E-R8 and E-R11 (block A's pairs and their start-up) come with
the study of block A's wall. The runs are of 2026-12-26 (doc/sizing.rst, section 16, and
doc/runtime.rst, section 5).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - E-R9
     - high
     - The start-up benches' transient runs at reltol 3e-6, set in benches/common/settle.sp ahead
       of the transient, with the dc reference at the options line's 1e-6. The transient stays
       at 300 us, the step as it was, and no row, sample, corner, temperature or bench is
       dropped. benchmarks/startup_study.py holds settle_us within 0.2 us, the on state and
       each verdict against the 100 us row, with bounds fixed before the runs; 1e-5 missed the
       settle_us bound at one point and was not taken.
     - The study of 3e-6: 280 cases on both sized extractions at the five corners and sign-off's
       four start-up points, 20 mismatch samples of startup and startup_zero at ss, -20 C,
       3.0 V, and the extraction with startup_open of each block at every corner and point,
       where that fault fails its row at 65 points; every verdict equal, settle_us within
       0.0842 us, and 12 to 17 % less time on each clean bench but block B's startup_slow
       (6 %). In the sign-offs of section 16.4 startup_open and startup_open_zero were caught
       on both blocks.
   * - E-R10
     - high
     - The sizings run one after the other on both cores (.ci/run). A search step runs tt and
       the current, then the working set two runs at a time, least margin first, then the
       other figures, then every other search_feasible run, so a step is taken only after all
       50 accept it, and a run that fails there joins the set; search.txt gives the bench runs
       of each evaluation. A step is taken only for 0.1 % of the objective. MBP is not yet a
       coordinate of the solve.
     - tests/test_objective.py: a step stopped at the first working pair with a failure, in
       each of three places; no gain at tt runs no feasibility; a step that passes the set runs
       all 50; a failing run out of the set joins it; the first full evaluation ranks the set;
       2 and 5 workers give the same outcome, asked runs and set. tests/test_search.py: a step
       just under and just over the step gain. ``lirtas size NAME --workers 5`` wrote the very
       tables and search.txt of the 2-worker runs. benchmarks/search_cost.py on one core: the
       search fell from 509 to 282 s on block A and from 879 to 337 s on block B. README
       section 5 gives each block's share in the CI run of this change.

17. Start-up from the zero state under mismatch
===============================================

The row below answers finding V13 of the review of the engine point ("lirtas design review, first
release", section 8). The runs are of 2026-12-26 (doc/sizing.rst, section 17).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - id
     - severity
     - fix as built
     - test, run or pending row
   * - V13
     - high
     - ``make draws`` runs ``lirtas draw`` on both sized extractions: 200 samples of the kit's
       mismatch at ss and sf, -20 C, 3.0 V, seeds 38001 to 38200, worst, mean and sigma printed,
       every sample past the row, in the zero state or failed named. The probed transient placed
       block B's settling in the cascode bias: VBN, charged by MBP alone, holds the cascodes and
       the loop off. Block B's start table takes MBP of 24 units with one unit of MBN (48 and
       two before), and block B was sized again from it.
     - The draws at b5c8891: block B 96.5 us at ss and 84.8 us at sf at worst, within the row.
       After the change: block B 47.8 and 42.5 us, block A 37.5 and 30.5 us, every sample of
       both within the 70 us aim, so no listed miss is written. Block B's sign-off in a copy of
       the work tree: every binding and project row met, startup_zero 42.5 us (86.8 before),
       startup 38.5 us, startup_mc 39.6 us. tests/test_draw.py: the worst in either order, a
       sample just past 100 us, zero-state and failed runs named, bad input refused, and a
       sample against the bench run alone with its seed. The fault startup_open now survives
       spec:startup (the block starts on the ramp without its injector) and stands on
       signoff/pending; startup_open_zero is caught.
