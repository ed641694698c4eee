# ==============================================================================
#  startup_study.py    start-up benches at a looser transient tolerance
# ==============================================================================

# Holds every printed figure of the start-up benches at the setting under
# study against today's, on the extraction of both sized blocks and of their
# start-up faults. The extractions come from signoff sim, one per netlist:
#
#   signoff sim signoff/NAME.toml current --corner tt --samples 0 --out DIR
#
# in the work tree (DIR/netlists/NAME.spice), and in a copy with the patch of
# startup_open applied and its layout rebuilt. Then, from the repository root:
#
#   export PDK_ROOT=/opt/pdk PDK=sky130A
#   .venv/bin/python benchmarks/startup_study.py --cell tsense_n=A.spice \
#       --cell tsense_p=B.spice --fault tsense_n=A_open.spice --fault tsense_p=B_open.spice
#
# Runs go side by side on --workers cores, so a time holds the load of the others.

import argparse
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lirtas import ROOT, InputError  # noqa: E402
from lirtas.spice import PROCESSES, SimulationError, run_bench  # noqa: E402

BENCHES  = ("startup", "startup_zero", "startup_slow")
POINTS   = [(temp, vdd) for temp in (-20, 100) for vdd in (3.0, 3.6)]   # sign-off's start-up points
SAMPLES  = range(1, 21)          # mismatch samples at the slowest point
SLOWEST  = ("ss", -20, 3.0)
ROW_US   = 100.0                 # startup, startup_zero and startup_slow rows
INCLUDE  = ".include $ROOT/benches/common/settle.sp"

# the setting under study by default, put in ahead of the transient of settle.sp
SETTING  = "option reltol=1e-5"

# Bounds on |after - before|, fixed before the first run
BOUNDS = {"settle_us": 0.2, "on_state": 0.0}


@dataclass
class Case:
    block: str
    cell: str            # clean, or the fault's name
    bench: str
    corner: str
    temp: float
    vdd: float
    sample: int | None = None
    figures: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    error: str = ""

    @property
    def where(self):
        return (f"{self.block} {self.cell} {self.bench} {self.corner} {self.temp:g} C {self.vdd:g} V"
                + (f" sample {self.sample}" if self.sample else ""))


def decks(folder, setting=SETTING):
    """Deck path of each setting, block and bench; the after decks include a settle.sp
    with the setting ahead of its transient."""
    settle = (ROOT / "benches" / "common" / "settle.sp").read_text()
    if settle.count("tran $transient") != 1:
        raise InputError("benches/common/settle.sp: one 'tran $transient' line expected")
    after = folder / "settle.sp"
    after.write_text(settle.replace("tran $transient", f"{setting}\ntran $transient"))
    found = {"before": {}, "after": {}}
    for block in ("tsense_n", "tsense_p"):
        for bench in BENCHES:
            path = ROOT / "benches" / block / f"{bench}.sp"
            text = path.read_text()
            if INCLUDE not in text:
                raise InputError(f"{path}: no '{INCLUDE}' line")
            found["before"][(block, bench)] = path
            copy = folder / f"{block}_{bench}.sp"
            copy.write_text(text.replace(INCLUDE, f".include {after}"))
            found["after"][(block, bench)] = copy
    return found


def cases(cells, faults):
    found = []
    for block in cells:
        for bench in BENCHES:
            found += [Case(block, "clean", bench, corner, temp, vdd) for corner in PROCESSES for temp, vdd in POINTS]
        found += [Case(block, "clean", bench, *SLOWEST, sample=k) for bench in BENCHES[:2] for k in SAMPLES]
    for block in faults:
        found += [Case(block, "startup_open", bench, corner, temp, vdd)
                  for bench in BENCHES[:2] for corner in PROCESSES for temp, vdd in POINTS]
    return found


def execute(case, setting, deck, cell):
    start = time.perf_counter()
    try:
        found = run_bench(deck, cell, case.corner, case.temp, case.vdd, seed=case.sample)
    except (InputError, SimulationError) as error:
        case.error = f"{setting}: {error}"
        found = {}
    case.seconds[setting] = time.perf_counter() - start
    case.figures[setting] = {name: values[-1] for name, values in found.items()}


def verdict(figures):
    """Fails its row: off, or settled after 100 us."""
    return figures.get("on_state") != 1 or figures.get("settle_us", 0.0) > ROW_US


def main():
    parser = argparse.ArgumentParser(description="start-up benches at the studied transient tolerance")
    parser.add_argument("--cell", action="append", default=[], metavar="BLOCK=PATH", help="extraction of a block")
    parser.add_argument("--fault", action="append", default=[], metavar="BLOCK=PATH",
                        help="extraction of the block with startup_open")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--setting", default=SETTING, help=f"control line before the transient ({SETTING})")
    args = parser.parse_args()
    try:
        cells = dict(item.split("=", 1) for item in args.cell)
        faults = dict(item.split("=", 1) for item in args.fault)
    except ValueError:
        sys.exit("startup_study: --cell and --fault take BLOCK=PATH")
    for path in list(cells.values()) + list(faults.values()):
        if not Path(path).is_file():
            sys.exit(f"startup_study: {path}: no such extraction")

    with tempfile.TemporaryDirectory(prefix="lirtas-startup-") as folder:
        paths = decks(Path(folder), args.setting)
        todo = cases(cells, faults)
        jobs = [(case, setting) for case in todo for setting in ("before", "after")]

        def work(job):
            case, setting = job
            cell = cells[case.block] if case.cell == "clean" else faults[case.block]
            execute(case, setting, paths[setting][(case.block, case.bench)], cell)

        with ThreadPoolExecutor(args.workers) as pool:
            list(pool.map(work, jobs))

    failed = [case for case in todo if case.error]
    for case in failed:
        print(f"error: {case.where}: {case.error}")
    held = not failed
    print(f"'{args.setting}' ahead of the transient against the committed decks; {len(todo)} cases, "
          f"{len(jobs)} runs; bounds: settle_us {BOUNDS['settle_us']} us, on_state equal, "
          f"and each verdict against the {ROW_US:g} us row equal")
    print(f"{'block':9s} {'cell':13s} {'bench':13s} {'runs':>5s} {'worst |d settle| us':>20s}  {'where':34s} "
          f"{'verdicts':>9s} {'before s':>9s} {'after s':>8s}")
    groups = {}
    for case in todo:
        groups.setdefault((case.block, case.cell, case.bench), []).append(case)
    for (block, cell, bench), group in groups.items():
        worst, where, same = 0.0, "-", 0
        for case in group:
            before, after = case.figures.get("before", {}), case.figures.get("after", {})
            if before.get("on_state") != after.get("on_state") or verdict(before) != verdict(after):
                print(f"missed: {case.where}: before {before}, after {after}")
                held = False
                continue
            same += 1
            if "settle_us" in before and "settle_us" in after:
                difference = abs(after["settle_us"] - before["settle_us"])
                if difference > worst:
                    worst, where = difference, f"{case.corner} {case.temp:g} C {case.vdd:g} V" + (
                        f" s{case.sample}" if case.sample else "")
        if worst > BOUNDS["settle_us"]:
            held = False
        seconds = [sum(case.seconds.get(setting, 0.0) for case in group) for setting in ("before", "after")]
        print(f"{block:9s} {cell:13s} {bench:13s} {len(group):5d} {worst:20.4f}  {where:34s} "
              f"{same:4d}/{len(group):<4d} {seconds[0]:9.1f} {seconds[1]:8.1f}")
    caught = [case for case in todo if case.cell != "clean" and verdict(case.figures.get("before", {}))]
    print("faults failing their row before: "
          + (", ".join(f"{c.block} {c.bench} {c.corner} {c.temp:g} C {c.vdd:g} V" for c in caught) or "none"))
    print("held" if held else "missed")
    sys.exit(0 if held else 1)


if __name__ == "__main__":
    main()
