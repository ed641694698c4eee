# ==============================================================================
#  sweep_cost.py    cost of sign-off run decks re-run alone
# ==============================================================================

# Run one thread at a time, for example under 'taskset -c 0', so that the
# times compare.

import argparse
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lirtas.runtimes import gmin_steps  # noqa: E402
from lirtas.spice import ERROR, values  # noqa: E402


def measure(run, repeat, hsa):
    run = Path(run)
    init = run.parent.parent.parent / "spice" / ".spiceinit"
    for path in (run / "run.sp", run / "cells.spice", init):
        if not path.is_file():
            sys.exit(f"sweep_cost: {path}: no such file")
    lines = init.read_text().split("\n")
    if not hsa:
        lines = [line for line in lines if "ngbehavior" not in line]

    seconds = []
    with tempfile.TemporaryDirectory() as spare:
        folder = Path(spare)
        shutil.copy(run / "run.sp", folder)
        shutil.copy(run / "cells.spice", folder)
        (folder / ".spiceinit").write_text("\n".join(lines))
        for _ in range(repeat):
            start = time.perf_counter()
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
            seconds.append(time.perf_counter() - start)
            if done.returncode:
                sys.exit(f"sweep_cost: ngspice failed on {run} (exit {done.returncode})")
        log = done.stdout + done.stderr
    if ERROR.search(log):
        sys.exit(f"sweep_cost: ngspice failed on {run}: {ERROR.search(log)[0]}")

    figures = values(log)
    inl = figures.get("inl_c", [None])[0]
    noise = figures.get("noise_uv", [None])[0]
    return statistics.median(seconds), gmin_steps(log), inl, noise


def shown(value, form):
    return "none" if value is None else format(value, form)


def main():
    parser = argparse.ArgumentParser(description="time and gmin steppings of sign-off run decks, re-run alone")
    parser.add_argument("runs", nargs="+", help="run folders, build/signoff/NAME/spec/BENCH/CORNER")
    parser.add_argument("--repeat", type=int, default=3, help="runs of each deck; the median time is printed")
    parser.add_argument("--without-hsa", action="store_true", help="leave set ngbehavior=hsa out of .spiceinit")
    args = parser.parse_args()

    print(f"{'run':60s} {'hsa':4s} {'seconds':>8s} {'gmin':>5s} {'inl_c':>9s} {'noise_uv':>10s}")
    for run in args.runs:
        seconds, steps, inl, noise = measure(run, args.repeat, not args.without_hsa)
        print(f"{run:60s} {'no' if args.without_hsa else 'yes':4s} {seconds:8.2f} {steps:5d} "
              f"{shown(inl, '9.5f'):>9s} {shown(noise, '10.5f'):>10s}")


if __name__ == "__main__":
    main()
