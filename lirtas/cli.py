# ==============================================================================
#  cli.py    lirtas command line
# ==============================================================================

import argparse
import os
import subprocess
import sys

from . import ROOT, InputError
from .spice import SimulationError
from .squarelaw import NoOnState

HDL_PYTHON = ROOT / ".venv-hdl" / "bin" / "python"


def netlist(args):
    # hdl21 lives in a venv of its own, so the netlister runs there.
    if not HDL_PYTHON.is_file():
        raise InputError(f"{HDL_PYTHON}: no hdl21 venv; run 'make venv'")
    target = [os.path.abspath(args.out) if args.out else ""]
    sizes = [os.path.abspath(args.sizes)] if args.sizes else []
    done = subprocess.run([str(HDL_PYTHON), "-m", "lirtas.netlist", args.block, *target, *sizes], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    return done.returncode


def oppoint(args):
    from .oppoint import report
    text, _, _ = report(args.block, args.corner, args.temp, args.vdd, sizes=args.sizes)
    print(text)
    return 0


def squarelaw(args):
    from .sizes import source
    from . import squarelaw as stage
    sizes = args.sizes or source(args.block)
    if args.compare:
        rows = stage.compare(args.block, sizes, args.compare.split(","), args.temps)
        print(stage.comparison_table(rows))
        return 0
    text, _, _ = stage.table(args.block, sizes, args.corner, args.temp, args.vdd)
    print(text)
    return 0


def engine(args):
    from .sizes import source
    from .engine import report
    text, _, checks = report(args.block, args.sizes or source(args.block), args.corner, args.temp, args.vdd,
                             with_check=not args.no_check)
    print(text)
    return 0 if checks is None or all(row.passed for row in checks) else 1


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
    one = commands.add_parser("times", help="check and bench times of a sign-off run folder")
    one.add_argument("folder", help="build/signoff/NAME")
    one.set_defaults(run=times)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (InputError, SimulationError, NoOnState) as error:
        print(f"lirtas {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
