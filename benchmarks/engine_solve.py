# ==============================================================================
#  engine_solve.py    engine point within the budgets, one pair
# ==============================================================================

# The solve of the start table's mirror ratio and M1 count, outside CI, from the
# repository root:
#
#   export PDK_ROOT=/opt/pdk PDK=sky130A
#   taskset -c 2,3,4 .venv/bin/python benchmarks/engine_solve.py tsense_n --workers 3
#
# Every evaluation is the engine's predicted INL (three engine runs) and the 50
# search_feasible runs and the current bench in sessions; no bench is served
# from the cache.

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lirtas.sizer import solve_engine_point  # noqa: E402
from lirtas.topology import resolve  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--budget", type=int, default=200, help="evaluations at most")
    args = parser.parse_args()
    block = resolve(args.block)
    started = time.monotonic()

    def log(line):
        print(f"{time.monotonic() - started:8.1f} s  {line}", flush=True)

    best, solutions, seconds = solve_engine_point(block, args.workers, args.budget, log)
    for s in solutions:
        print(f"{s.label}: {s.message}; {s.evaluations} evaluations; predicted {s.predicted:.4f} C; "
              f"sizes {s.sizes}; active {s.active}; feasible {s.feasible} {s.reason}")
    print(f"engine point: {best.sizes if best else 'none accepted'}; {seconds:.0f} s")
    return 0 if best else 1


if __name__ == "__main__":
    sys.exit(main())
