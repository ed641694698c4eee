# ==============================================================================
#  search_cost.py    whole search against fresh ngspice runs
# ==============================================================================

# Run on one core so that the times compare, from the repository root:
#
#   export PDK_ROOT=/opt/pdk PDK=sky130A
#   taskset -c 4 .venv/bin/python benchmarks/search_cost.py [--block tsense_n]
#
# The search runs with one session worker. The fresh side then runs every bench
# of one full evaluation at the searched point as batch runs of the same decks.

import argparse
import resource
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lirtas import InputError  # noqa: E402
from lirtas.objective import CORNERS, SHIFTS, SUPPLIES  # noqa: E402
from lirtas.sizer import evaluator, size, with_input  # noqa: E402
from lirtas.spice import SimulationError, run, values  # noqa: E402
from lirtas.topology import resolve  # noqa: E402

AIM_EVALUATIONS = 200
AIM_SECONDS     = 60.0   # of one core, the whole search


def cpu():
    """CPU seconds of this process and of its waited children."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def jobs():
    """The bench runs of one full evaluation."""
    found = [("tempsweep", corner, (0, 0), None) for corner in CORNERS]
    found += [("tempsweep", "tt", shift, None) for shift in SHIFTS] + [("current", "tt", (0, 0), None)]
    found += [("supply", corner, (0, 0), None) for corner in CORNERS]
    found += [("search_feasible", corner, shift, vdd) for shift in ((0, 0),) + SHIFTS
              for vdd in SUPPLIES for corner in CORNERS]
    return found


def fresh(block, point):
    """CPU seconds of one evaluation as fresh batch runs, and the run count."""
    with tempfile.TemporaryDirectory(prefix="lirtas-fresh-") as folder:
        found, devices, _ = evaluator(block, folder, workers=1)
        fingers = (int(point["a"]), devices[block.mirror.input].fingers)
        sizes = with_input(block, point, fingers[1])
        del sizes["a"], sizes["b"]
        runs = jobs()
        try:
            begin = cpu()
            for bench, corner, shift, vdd in runs:
                session = found.session(fingers, bench, corner, shift)
                session.sizes.update({name.lower(): float(value) for name, value in sizes.items()})
                values(run(session.batch_deck(vdd=vdd), Path(folder) / "batch"))
            # the sessions only lent their decks; their model loads are not counted
            spent = cpu() - begin
        finally:
            found.close()
    return spent, len(runs)


def main():
    parser = argparse.ArgumentParser(description="evaluations and time per evaluation of the whole search")
    parser.add_argument("--block", default="tsense_n")
    args = parser.parse_args()
    try:
        block = resolve(args.block)
        begin, wall = cpu(), time.perf_counter()
        sizing = size(block, workers=1, log=lambda line: None)
        spent, wall = cpu() - begin, time.perf_counter() - wall
        if not sizing.feasible:
            sys.exit("search_cost: the search found no feasible point")
        evaluations = sum(1 for *_, repeat in sizing.records if not repeat)
        batch, runs = fresh(block, sizing.result.point)
    except (InputError, SimulationError) as error:
        sys.exit(f"search_cost: {error}")

    print(f"search of {args.block}: {evaluations} evaluations, {sizing.runs} bench runs, "
          f"{sizing.solve_evaluations} engine evaluations, stopped: {sizing.result.stopped}")
    # by part: wall time, one worker on one core
    infeasible = [outcome for _, _, outcome, repeat in sizing.records if not repeat and not outcome.feasible]
    print(f"{'part':28s} {'wall s':>9s} {'evaluations':>12s} {'bench runs':>11s}")
    print(f"{'engine check and solve':28s} {sizing.solve_seconds:9.1f} {sizing.solve_evaluations:12d} {'-':>11s}")
    print(f"{'search':28s} {sizing.seconds - sizing.solve_seconds:9.1f} {evaluations:12d} {sizing.runs:11d}")
    print(f"{'  of it infeasible steps':28s} {'-':>9s} {len(infeasible):12d} "
          f"{sum(outcome.runs for outcome in infeasible):11d}")
    print(f"{'':28s} {'CPU s':>9s} {'per evaluation s':>17s}")
    print(f"{'whole sizing, sessions':28s} {spent:9.1f} {spent / evaluations:17.2f}")
    print(f"{'one full evaluation, fresh':28s} {batch:9.1f} {batch:17.2f}   ({runs} batch runs)")
    print(f"wall time of the sizing {wall:.1f} s")
    met = evaluations < AIM_EVALUATIONS and spent < AIM_SECONDS
    print(f"aim: under {AIM_EVALUATIONS} evaluations and {AIM_SECONDS:g} s of one core: "
          f"{'met' if met else 'missed'}")


if __name__ == "__main__":
    main()
