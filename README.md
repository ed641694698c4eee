# lirtas

lirtas sizes the self-biased threshold-extraction temperature sensor of "Highly Linear Very Compact
Untrimmed On-Chip Temperature Sensor with Second and Third Order Temperature Compensation" and proves
the sizing on blocks in the SKY130 5 V devices at 3.3 V. Block A (tsense_n) is the NMOS sensor. Its
start point, the sizes found by the tool's search, its netlist, benches and layout are in this
repository. Block B (tsense_p), the PMOS counterpart, is sized by the same tool from its own start
point, and has the same views. Both sized blocks meet every binding row of the specification
after extraction (doc/sizing.rst, sections 8 and 9). These rows hold on a steady supply of 3.0 to
3.6 V, with OUT loaded by 1 pF to VSS and carrying no DC current, the load of every bench. OUT is a
high-impedance node, so a DC load current on it moves the reading, and a larger capacitance slows
start-up and can take it past the 100 us of the startup row. Ripple on VDD is rectified at the
output device and can move the mean reading past the 1.0 C of the cal_error row, so VDD must be
filtered. signoff/pending lists every open item.

## 1. Set-up

The two commands below build and check the project from a clean clone.

| command     | what it does                                                              |
|-------------|---------------------------------------------------------------------------|
| `make`      | builds both blocks from source (block A's search, both netlists and layouts) and runs both sign-offs |
| `make test` | builds the same, then runs pytest and both sign-off runs                   |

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
| benches/NAME/ | ngspice bench decks of sign-off, each block's own reading and seeds   |
| benches/common/ | the control code of each figure, which both blocks' decks include   |
| layout/       | the floor plan of both blocks in Python, which writes Magic Tcl; layout/NAME.py names each block's rows |
| rules/        | project layout rules in KLayout Python (closed guard rings)           |
| signoff/      | configurations, project rows of both blocks, locked limits, options, pending |
| tests/        | pytest; tests/cases holds own inputs, tests/fixtures output of other tools, tests/faults the planted faults |
| benchmarks/   | timing of run decks and the search, the solver study, outside the tests |
| doc/          | start-point figures, sizing, solver study, crossings, design review   |
| build/        | everything generated and not committed                                |

## 4. Commands

Every command takes a block name, tsense_n or tsense_p. The tool holds one description of the
core (lirtas/topology.py) and derives block B from block A by swapping the device kinds and the
rails; each block names its own start-up branch. The block is resolved once and handed to every
stage, so no stage branches on its name.
`lirtas netlist tsense_n` writes blocks/tsense_n/tsense_n.spice from blocks/tsense_n/sizes.toml
(from start.toml where no sizes.toml exists).
`lirtas op tsense_n --corner ss --temp -20 --vdd 3.0` prints the operating point of every device with
its VDS - VDSAT and VGS - Vth, the branch currents, and the budgets: headroom, the room of VO2 for
the mirror, the inversion level of each block, the start-up current into the core, the bulk
current at ff, 100 C, 3.6 V and the supply current at tt, 27 C, 3.3 V. For block B it also prints
the stage-1 error on VO1P, VO2P and VO3P, and seeds from stage 1 only within 50 mV of ngspice. Both take
`--sizes TABLE` for another size table, such as the mirror ratios of tests/cases.
`python -m layout.tsense_p` draws block B in Magic into build/layout/, by the floor plan that both
blocks share (layout/floorplan.py); `make layout` draws both. `make cases` draws and netlists the
tables of tests/cases under build/cases/CASE/, and `signoff run signoff/tsense_n_mirror.toml --only
drc,lvs -D case=mirror_2_1` (signoff/tsense_p_cases.toml for block B) checks one of them. `make
rules` runs rules/guard_ring.py on the layouts of both blocks, which fails unless every guard ring
is closed and every transistor lies inside one.
`lirtas squarelaw tsense_n --corner tt --temp 27` runs stage 1 of the sizing. It fits the square law
of M1, M2, M3 and a mirror finger to ngspice sweeps and prints the fits and the solution of the
core, VO1, VO2, VO3, I1 and I2. With `--compare tt,ss,ff,sf,fs` it prints that solution beside
ngspice at each corner and at -20, 27 and 100 C. `python -m lirtas.closedform` prints the
zero-lambda closed forms and second-order terms of the paper beside their derivation.
`lirtas engine tsense_n --temp 27` runs stage 2. It prints the device partials, the system of (16)
and (17), the temperature derivatives of VO1, VO2 and VO3, the printed square-law terms beside the
numeric ones, the conditions (19) to (21), and the check against central differences of the
block's figure, V(OUT) for block A and V(VDD) - V(OUT) for block B; it exits with 1 when the check
misses its 10 %.
`lirtas size tsense_n` runs stage 3 in ngspice sessions. It first runs the engine's check at the
start table, the one that `lirtas engine tsense_n --sizes blocks/tsense_n/start.toml` prints, and
where it misses stops with the figure's line, writes nothing and exits with 1. Then it solves the
engine point by SLSQP as the least INL that the engine predicts at tt within the search's budgets
(lirtas/solve.py), and runs the coordinate search from it, each run under a threshold shift taking
the shift from the sizes it is sent, and writes build/size/tsense_n/ with sizes.toml (the searched point),
engine.toml (the engine point) and search.txt (the solve and search log). The search scores INL
at tt against inl_tt_tool's 0.25 C less the block's guard band, blocks/tsense_n/guard.toml, and
holds the supply current at tt, 27 C, 3.3 V to 3.0 uA; `lirtas guard tsense_n --report REPORT`
writes the guard band from the start table's sign-off run (doc/sizing.rst, section 14).
`--solve-budget N` sets the solve's count of engine evaluations (90 by default), and a count of
two pairs' or more solves other pairs of mirror count and M1 units too. `make size` runs it for both blocks, and the block takes those files
once they are copied to blocks/tsense_n/, where sign-off holds them to the rebuilt ones. The search
keeps the figures of every bench run in build/cache/BLOCK, under the hash of the whole run: the
ngspice version and settings, the model section, the options line, the netlist at its sizes and
the bench deck. A run whose text was run before is served from there, so the search of a planted
fault in sign-off's copy of the project reuses the runs it shares with the search of CI, and never
a figure of another circuit. `--no-cache` runs every bench. `--no-engine` searches from the start
point without the engine point (no check and no solve), and `--out DIR` writes the tables and log to DIR
(doc/sizing.rst, section 11).
`make start` netlists and draws the start table of each block under build/start/NAME/, and
`signoff run signoff/start.toml -D block=tsense_p` measures it after extraction with the block's
own benches, outside CI (doc/sizing.rst, section 10). `make crossings` runs the current and
startup benches of both sized extractions at every corner, at -20 and 100 C and at 3.0 and 3.6 V,
one `signoff sim` run each, into build/crossings/NAME/; a run that fails is kept only when it is
whole and a row says missed, and `lirtas crossings build/crossings/NAME` prints the block's table
(doc/crossings.rst). `make draws` runs `lirtas draw NAME startup_zero` on both extractions that
`make crossings` took: 200 samples of the kit's mismatch at ss and sf, -20 C, 3.0 V, with the
project's seeds 38001 to 38200, into build/draws/NAME/, and prints each sample, the worst, mean
and sigma, and every sample past the row (doc/sizing.rst, section 17).
`lirtas report tsense_n` measures the start, engine and searched points with the same benches in
fresh runs and prints them side by side with the engine's second derivative and the INL at tt
that the engine predicts from d2VO1/dT2 at -20, 40 and 100 C (doc/sizing.rst, sections 8 and 12). `python benchmarks/search_cost.py` times the whole search on one core beside one
evaluation in fresh runs. `python benchmarks/engine_solve.py tsense_n --budget 187` runs the
solve of `lirtas size` alone with a count that screens every pair and solves two (doc/sizing.rst,
section 14).
`lirtas times build/signoff/tsense_n` prints the time of each check and bench of a sign-off run,
which .ci/run prints after every run. `python benchmarks/sweep_cost.py RUN ...` re-runs sign-off run
decks alone and prints their time, gmin steppings and inl_c. `python benchmarks/solver_study.py`
runs every bench of block A at the settings of 26b9fa4 and at today's (KLU and the seeded dc decks)
and holds each printed figure to its bound (doc/solver.rst).

## 5. Run time

The latest measured run, .ci/run on a fresh clone of eef7980 pinned to 2 cores with an empty HOME
(2026-12-26), was green in 1927 s (32.1 minutes), within its 60 minutes. The two sizings ran one
after the other, each on both cores. Its parts are listed below.

| part                                      | time                                                   |
|-------------------------------------------|--------------------------------------------------------|
| tools, venvs, netlists, both layouts      | 52 s                                                   |
| sizing of block A                         | 391 s, of which its solve 247 s (57 engine evaluations); search 76 evaluations, 576 bench runs |
| sizing of block B                         | 260 s, of which its solve 201 s (33); search 43 evaluations, 212 bench runs |
| pytest                                    | 342 s, 1094 tests                                      |
| spec and faults checks of block A         | 392 s and 79 s                                         |
| spec and faults checks of block B         | 323 s and 82 s                                         |
| whole CI                                  | 1927 s                                                 |

Each block's share, its sizing, spec check and faults check, is listed below against the 20
minutes that each block is held to.

| block | sizing  | spec check | faults check | share             | limit  |
|-------|---------|------------|--------------|-------------------|--------|
| A     | 391 s   | 392 s      | 79 s         | 862 s, 14.4 min   | 20 min |
| B     | 260 s   | 323 s      | 82 s         | 665 s, 11.1 min   | 20 min |

Both shares are within their 20 minutes. doc/runtime.rst keeps the earlier runs, the cost of each
bench in sign-off and what was tried for run time.
