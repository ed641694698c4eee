# ==============================================================================
#  cli.py    lirtas command line
# ==============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import HDL_PYTHON, ROOT, InputError
from . import topology
from .spice import SimulationError
from .squarelaw import NoOnState


def netlist(args):
    # hdl21 lives in a venv of its own, so the netlister runs there.
    if not HDL_PYTHON.is_file():
        raise InputError(f"{HDL_PYTHON}: no hdl21 venv; run 'make venv'")
    target = [os.path.abspath(args.out) if args.out else ""]
    sizes = [os.path.abspath(args.sizes)] if args.sizes else []
    done = subprocess.run([str(HDL_PYTHON), "-m", "lirtas.netlist", args.block.name, *target, *sizes], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    return done.returncode


def oppoint(args):
    from .oppoint import report
    text, _, _ = report(args.block, args.corner, args.temp, args.vdd, sizes=args.sizes)
    print(text)
    return 0


def squarelaw(args):
    from .squarelaw import table
    sizes = args.sizes or args.block.table
    if args.compare:
        from .oppoint import compare, comparison_table
        rows = compare(args.block, sizes, args.compare.split(","), args.temps)
        print(comparison_table(rows))
        return 0
    text, _, _ = table(args.block, sizes, args.corner, args.temp, args.vdd)
    print(text)
    return 0


def engine(args):
    from .engine import report
    text, _, checks = report(args.block, args.sizes or args.block.table, args.corner, args.temp, args.vdd,
                             with_check=not args.no_check)
    print(text)
    return 0 if checks is None or all(row.passed for row in checks) else 1


def size(args):
    from .sizer import EngineMissed, log_text, size as run
    from .cache import FOLDER, Cache
    from .search import BUDGET
    cache = None if args.no_cache else Cache(FOLDER / args.block.name)
    try:
        sizing = run(args.block, budget=args.budget or BUDGET, workers=args.workers, cache=cache,
                     from_engine=not args.no_engine, solve_budget=args.solve_budget)
    except EngineMissed as error:
        print(f"lirtas size {args.block.name}: {error}", file=sys.stderr)
        return 1
    target = Path(args.out) if args.out else ROOT / "build" / "size" / args.block.name
    target.mkdir(parents=True, exist_ok=True)
    (target / "search.txt").write_text(log_text(args.block, sizing))
    evaluations = sum(1 for *_, repeat in sizing.records if not repeat)
    print(f"solve {args.block.name}: {sizing.solve_evaluations} engine evaluations over "
          f"{len(sizing.solutions)} pairs, {sizing.solve_seconds:.0f} s")
    print(f"size {args.block.name}: {evaluations} evaluations, {sizing.runs} bench runs, "
          f"{sizing.seconds:.0f} s with the solve")
    if cache is not None:
        print(f"cache: {cache.served} of {cache.asked} bench runs served from {cache.folder}")
    if not sizing.feasible:
        print("no feasible point: no sizes.toml written", file=sys.stderr)
        return 1
    print(f"search: {sizing.result.stopped}, objective {sizing.result.objective:.4f}")
    # Under build/: the block takes the searched sizes once they are copied to
    # blocks/BLOCK/sizes.toml, which the netlist, the layout and sign-off read.
    (target / "sizes.toml").write_text(sizing.table)
    if sizing.engine_table:
        (target / "engine.toml").write_text(sizing.engine_table)
    print(target / "sizes.toml")
    return 0


def guard(args):
    from .sizer import guard_path, guard_text
    text = guard_text(args.block, args.report, args.workers)
    target = Path(args.out) if args.out else guard_path(args.block)
    target.write_text(text)
    print(target)
    return 0


def draw(args):
    from .draw import draw as run, summary, text
    samples = run(args.block, args.bench, args.cell, args.corner, args.temp, args.vdd, args.samples, args.workers,
                  args.folder)
    found = summary(samples, args.bench)
    print(text(args.block, args.bench, args.corner, args.temp, args.vdd, samples, found), end="")
    # a run that failed is a draw that cannot be judged
    return 1 if found.failed else 0


def crossings(args):
    from .crossings import read, table
    if args.check:
        run = read(args.path, missed=args.missed)
        print(f"{args.path}: {run.bench} at {run.corner}, {run.temp:g} C, {run.vdd:g} V, whole"
              + (f", missed {', '.join(run.missed)}" if run.missed else ""))
        return 0
    print(table(args.path))
    return 0


def report(args):
    from .report import columns, held, predictions, text
    found = columns(args.block, args.workers)
    print(text(args.block, found))
    return 0 if all(met for *_, met in held(found) + predictions(found)) else 1


def times(args):
    from .runtimes import table
    print(table(args.folder))
    return 0


def point(commands, name, about):
    """A verb on one block at one corner, temperature and supply."""
    one = commands.add_parser(name, help=about)
    one.add_argument("block")
    one.add_argument("--sizes", help="size table (default: sizes.toml, else start.toml)")
    one.add_argument("--corner", default="tt")
    one.add_argument("--temp", type=float, default=27.0)
    one.add_argument("--vdd", type=float, default=3.3)
    return one


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lirtas", description="Sizing tool of the threshold-extraction temperature sensor")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("netlist", help="write blocks/BLOCK/BLOCK.spice from its sizes")
    one.add_argument("block")
    one.add_argument("--out", help="write here instead (the build copy that sign-off compares)")
    one.add_argument("--sizes", help="size table (default: sizes.toml, else start.toml)")
    one.set_defaults(run=netlist)
    one = point(commands, "op", "operating point of every device at one condition")
    one.set_defaults(run=oppoint)
    one = point(commands, "squarelaw", "stage 1: square-law fits and the core solution")
    one.add_argument("--compare", metavar="CORNERS", help="against ngspice at these corners, with commas between them")
    one.add_argument("--temps", type=float, nargs="+", default=[-20.0, 27.0, 100.0], help="temperatures of --compare")
    one.set_defaults(run=squarelaw)
    one = point(commands, "engine", "stage 2: temperature derivatives of the core and their check")
    one.add_argument("--no-check", action="store_true", help="leave out the finite-difference check")
    one.set_defaults(run=engine)
    one = commands.add_parser("size", help="stage 3: coordinate search, writes build/size/BLOCK/sizes.toml")
    one.add_argument("block")
    one.add_argument("--budget", type=int, help="evaluations at most (default 200)")
    one.add_argument("--workers", type=int, default=5, help="ngspice sessions running at once")
    one.add_argument("--no-cache", action="store_true", help="run every bench, serving none from build/cache")
    one.add_argument("--no-engine", action="store_true",
                     help="search from the start point, without the engine point (no engine.toml)")
    one.add_argument("--out", help="write the tables and log here (default build/size/BLOCK)")
    one.add_argument("--solve-budget", type=int, help="engine evaluations of the solve over all pairs")
    one.set_defaults(run=size)
    one = commands.add_parser("guard", help="write blocks/BLOCK/guard.toml from the start table's sign-off run")
    one.add_argument("block")
    one.add_argument("--report", required=True, help="report.json of signoff run signoff/start.toml -D block=BLOCK")
    one.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    one.add_argument("--out", help="write here instead of blocks/BLOCK/guard.toml")
    one.set_defaults(run=guard)
    one = commands.add_parser("draw", help="a mismatch draw of a start-up bench on one netlist, its worst printed")
    one.add_argument("block")
    one.add_argument("bench", help="startup or startup_zero")
    one.add_argument("--cell", required=True, help="the block's netlist, as a rule its extraction")
    one.add_argument("--corner", default="ss")
    one.add_argument("--temp", type=float, default=-20.0)
    one.add_argument("--vdd", type=float, default=3.0)
    one.add_argument("--samples", type=int, default=200)
    one.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one run folder each")
    one.add_argument("--folder", help="run folders here (default: temporary)")
    one.set_defaults(run=draw)
    one = commands.add_parser("crossings", help="table of a block's crossing runs, or one run checked whole")
    one.add_argument("path", help="build/crossings/BLOCK, or one run file with --check")
    one.add_argument("--check", action="store_true", help="check one run file: every line read, the run whole")
    one.add_argument("--missed", action="store_true", help="with --check: signoff sim failed, so a row must say missed")
    one.set_defaults(run=crossings)
    one = commands.add_parser("report", help="start, engine and searched points side by side")
    one.add_argument("block")
    one.add_argument("--workers", type=int, default=4, help="ngspice runs at once")
    one.set_defaults(run=report)
    one = commands.add_parser("times", help="check and bench times of a sign-off run folder")
    one.add_argument("folder", help="build/signoff/NAME")
    one.set_defaults(run=times)
    args = parser.parse_args(argv)
    try:
        # the one look-up of the block for the whole command
        if hasattr(args, "block"):
            args.block = topology.resolve(args.block)
        return args.run(args)
    except (InputError, SimulationError, NoOnState) as error:
        print(f"lirtas {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
