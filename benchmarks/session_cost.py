# ==============================================================================
#  session_cost.py    one ngspice session against fresh batch runs
# ==============================================================================

# Run on one core so that the times compare, from the repository root:
#
#   export PDK_ROOT=/opt/pdk PDK=sky130A
#   taskset -c 4 .venv/bin/python benchmarks/session_cost.py [--count N]
#
# Both sides run the tempsweep bench of block A at tt, with w of M2 a few grid
# steps wider at each evaluation; the batch side runs the session's own deck.

import argparse
import statistics
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lirtas import ROOT, InputError  # noqa: E402
from lirtas.session import Session  # noqa: E402
from lirtas.spice import SimulationError, run, values  # noqa: E402

DECK       = ROOT / "benches" / "tsense_n" / "tempsweep.sp"
CORNER     = "tt"
SIZE       = "w_m2"
STEP       = 0.015      # um, three grid steps
FIGURE     = "slope_mv_c"


def shown(figures):
    return format(figures[FIGURE][0], "11.6f") if FIGURE in figures else f"{'none':>11s}"


def main():
    parser = argparse.ArgumentParser(description="time of tempsweep evaluations in one session and in batch runs")
    parser.add_argument("--count", type=int, default=5, help="evaluations on each side")
    args = parser.parse_args()
    if args.count < 1:
        sys.exit("session_cost: --count must be at least 1")

    session_seconds = []
    batch_seconds   = []
    try:
        with Session(CORNER, DECK, figures=(FIGURE,)) as session, tempfile.TemporaryDirectory() as folder:
            print(f"model load of the session {session.load_seconds:8.2f} s")
            print(f"{'run':>3s} {SIZE + ' um':>9s} {'session s':>10s} {'batch s':>9s} "
                  f"{FIGURE + ' session':>19s} {FIGURE + ' batch':>17s}")
            start_size = session.sizes[SIZE]
            for index in range(args.count):
                size = start_size + index * STEP

                start = time.perf_counter()
                in_session = session.evaluate({SIZE: size})
                session_seconds.append(time.perf_counter() - start)

                start = time.perf_counter()
                in_batch = values(run(session.batch_deck(), folder))
                batch_seconds.append(time.perf_counter() - start)

                print(f"{index + 1:3d} {session.sizes[SIZE]:9.3f} {session_seconds[-1]:10.2f} {batch_seconds[-1]:9.2f} "
                      f"{shown(in_session):>19s} {shown(in_batch):>17s}")
            if session.restarts:
                print(f"session restarts          {session.restarts:8d}")
    except (InputError, SimulationError) as error:
        sys.exit(f"session_cost: {error}")

    session_median = statistics.median(session_seconds)
    batch_median   = statistics.median(batch_seconds)
    print(f"median per evaluation     session {session_median:6.2f} s   batch {batch_median:6.2f} s   "
          f"ratio {batch_median / session_median:5.1f}")


if __name__ == "__main__":
    main()
