# lirtas

lirtas sizes the self-biased threshold-extraction temperature sensor of "Highly Linear Very Compact
Untrimmed On-Chip Temperature Sensor with Second and Third Order Temperature Compensation" and proves
the sizing on blocks in the SKY130 5 V devices at 3.3 V. Block A (tsense_n) is the NMOS sensor. Its
start point, the sizes found by the tool's search, its netlist, benches and layout are in this
repository; block B (tsense_p) is not built yet, and signoff/pending lists every open item.

## 1. Set-up

The two commands below build and check the project from a clean clone.

| command     | what it does                                                              |
|-------------|---------------------------------------------------------------------------|
| `make`      | builds block A from source (search, netlist, layout) and runs its sign-off |
| `make test` | builds the same, then runs pytest and the sign-off run                     |

The Makefile makes a Python 3.11 virtual environment (.venv) for the tool and its tests, and a
second one (.venv-hdl) for hdl21 and sky130-hdl21, which write the block netlists.

## 2. Tools

The tools below must be on PATH. .ci/run checks for them and fails when one is missing.

| tool           | used for                                                        |
|----------------|-----------------------------------------------------------------|
| python3.11     | the sizing tool, netlisting and tests                           |
| ngspice 45     | every simulation, with the kit's combined model library         |
| magic, netgen  | layout, extraction and LVS                                      |
| klayout        | DRC with the kit's deck                                         |
| signoff        | the project's sign-off command                                  |

The SKY130 PDK is expected at $PDK_ROOT/sky130A. `signoff` judges what the project has built. Its last
line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on signoff/pending.

## 3. Repository

The folders follow the flow.

| folder        | content                                                               |
|---------------|-----------------------------------------------------------------------|
| lirtas/       | the sizing tool: size tables, netlister, op report, stages 1 to 3     |
| blocks/NAME/  | start.toml, and the generated sizes.toml, engine.toml, search.txt and NAME.spice |
| benches/NAME/ | ngspice bench decks of sign-off                                       |
| layout/       | Python that writes the Magic Tcl of each block                        |
| rules/        | project layout rules in KLayout Python (closed guard rings)           |
| signoff/      | configurations, locked limits, the options line, pending              |
| tests/        | pytest; tests/cases holds own inputs, tests/faults the planted faults |
| benchmarks/   | timing of run decks, outside the tests                                |
| doc/          | start-point figures, crossings and the design review table            |
| build/        | everything generated and not committed                                |

## 4. Commands

`lirtas netlist tsense_n` writes blocks/tsense_n/tsense_n.spice from blocks/tsense_n/sizes.toml
(from start.toml where no sizes.toml exists).
`lirtas op tsense_n --corner ss --temp -20 --vdd 3.0` prints the operating point of every device with
its VDS - VDSAT and VGS - Vth, the branch currents, and the headroom and inversion budgets. Both take
`--sizes TABLE` for another size table, such as the mirror ratios of tests/cases. `make cases` draws
and netlists those tables under build/cases/, and `signoff run signoff/tsense_n_mirror.toml --only
drc,lvs -D case=mirror_2_1` checks one of them. `make rules` runs rules/guard_ring.py on the layout of
block A, which fails unless every guard ring is closed and every transistor lies inside one.
`lirtas squarelaw tsense_n --corner tt --temp 27` runs stage 1 of the sizing. It fits the square law
of M1, M2, M3 and a mirror finger to ngspice sweeps and prints the fits and the solution of the
core, VO1, VO2, VO3, I1 and I2. With `--compare tt,ss,ff,sf,fs` it prints that solution beside
ngspice at each corner and at -20, 27 and 100 C. `python -m lirtas.closedform` prints the
zero-lambda closed forms and second-order terms of the paper beside their derivation.
`lirtas engine tsense_n --temp 27` runs stage 2. It prints the device partials, the system of (16)
and (17), the temperature derivatives of VO1, VO2 and VO3, the printed square-law terms beside the
numeric ones, the conditions (19) to (21), and the check against central differences of OUT; it
exits with 1 when the check misses its 10 %.
`lirtas size tsense_n` runs stage 3 in ngspice sessions: the engine point, then the coordinate
search, and writes build/size/tsense_n/ with sizes.toml (the searched point), engine.toml (the
engine point) and search.txt (the search log). `make size` runs it, and the block takes those files
once they are copied to blocks/tsense_n/, where sign-off holds them to the rebuilt ones. The search
keeps the figures of every bench run in build/cache/BLOCK, under the hash of the whole run: the
ngspice version and settings, the model section, the options line, the netlist at its sizes and
the bench deck. A run whose text was run before is served from there, so the search of a planted
fault in sign-off's copy of the project reuses the runs it shares with the search of CI, and never
a figure of another circuit. `--no-cache` runs every bench.
`lirtas report tsense_n` measures the start, engine and searched points with the same benches in
fresh runs and prints them side by side with the engine's second derivative (doc/sizing.rst,
section 8). `python benchmarks/search_cost.py` times the whole search on one core beside one
evaluation in fresh runs.
`lirtas times build/signoff/tsense_n` prints the time of each check and bench of a sign-off run,
which .ci/run prints after every run. `python benchmarks/sweep_cost.py RUN ...` re-runs sign-off run
decks alone and prints their time, gmin steppings and inl_c. `python benchmarks/solver_study.py`
runs every bench of block A at the settings of 26b9fa4 and at today's (KLU and the seeded dc decks)
and holds each printed figure to its bound (doc/solver.rst).

## 5. Run time

The measured times of .ci/run on a fresh clone at 8d52130, pinned to 2 cores with an empty HOME
(2026-12-24), are listed below, with the projection for both blocks.

| part                                          | block A, measured | both blocks, projected | basis of the projection                    |
|-----------------------------------------------|-------------------|------------------------|--------------------------------------------|
| tools, venvs, netlist, layout                 | 61 s              | 70 s                   | block B's netlist and layout as block A's  |
| search of block A (`make size`)               | 445 s             | 890 s                  | block B's search as block A's              |
| pytest, 540 tests                             | 232 s             | 350 s                  | block B's block tests at half of block A's |
| sign-off spec check                           | 1760 s            | 3520 s                 | block B with the same benches and samples  |
| sign-off faults check, seven faults           | 626 s             | 1250 s                 | block B with seven faults of its own       |
| whole CI                                      | 3129 s            | about 6100 s           |                                            |

Block A fits in the 60 minutes with 9 minutes to spare; both blocks at today's cost would take
about 100 minutes, so block B's arrival needs a cheaper spec check or a second CI job. The
faults check holds k22_sign_flip, whose build re-runs the search on the patched engine (578 s of
its 626 s). The start-up benches take 2325 s of the spec check's 3489 s of run time (startup 230
runs, startup_slow 20, startup_zero 20), by ``lirtas times`` in the same run. The search fell from
1185 s in the CI run of 6ea7161 to 445 s: the tool now writes out the kit's model section in
place of a ``.lib`` line, which cut a fresh ngspice run from about 5 s to 0.6 s, and a search
evaluation now runs its feasibility one shift at a time, the last failing shift first
(doc/sizing.rst, sections 6.1 and 7.2). The aim of a sized block in 60 s of one core is missed:
the search takes 693 s of one core (doc/sizing.rst, section 7.4).

The spec check took 390 s at cf59dcb and about 510 s since the layout of 5a244a1, on the same
benches and figures. The extracted netlist of the new layout holds nearly the same elements, but
its order gives ngspice's sparse solver more fill-in (3832 against 3216 non-zeroes on one start-up
run), which costs about 40 % more per iteration. Shuffling the element order of either netlist moves
the fill-in between 3200 and 3830, so the cost follows the extraction's order rather than the layout.
At the sized point the spec check took 1596 s and 1760 s (CI runs of 6ea7161 and 8d52130); the
cause of the rise from 510 s was not studied.
