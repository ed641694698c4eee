# ==============================================================================
#  engine_solve.py    engine point within the budgets, every pair
# ==============================================================================

# The solve of the pairs around the start table's mirror count and M1 units,
# as 'lirtas size' runs it, outside CI, from the repository root:
#
#   export PDK_ROOT=/opt/pdk PDK=sky130A
#   taskset -c 2,3 .venv/bin/python benchmarks/engine_solve.py tsense_n --budget 160
#
# Every evaluation is the engine's predicted INL (three engine runs), the
# search_feasible runs of the working set and the current bench in sessions;
# no bench is served from the cache.

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lirtas.sizer import SOLVE_BUDGET, inl_target, solve_pairs  # noqa: E402
from lirtas.topology import resolve  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--budget", type=int, default=SOLVE_BUDGET, help="evaluations of all pairs at most")
    args = parser.parse_args()
    block = resolve(args.block)
    started = time.monotonic()

    def log(line):
        print(f"{time.monotonic() - started:8.1f} s  {line}", flush=True)

    best, solutions, _, _ = solve_pairs(block, block.start.read_text(), args.workers, args.budget, log=log,
                                     inl_tt=inl_target(block))
    seconds = time.monotonic() - started
    for s in solutions:
        print(f"{s.label}: {s.message}; {s.evaluations} evaluations; predicted {s.predicted:.4f} C; "
              f"sizes {s.sizes}; active {s.active}; feasible {s.feasible} {s.reason}")
    print(f"engine point: {best.sizes if best else 'none accepted'}; {seconds:.0f} s")
    return 0 if best else 1


if __name__ == "__main__":
    sys.exit(main())
