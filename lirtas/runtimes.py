# ==============================================================================
#  runtimes.py    check and bench times of a sign-off run
# ==============================================================================

import json
from dataclasses import dataclass
from pathlib import Path

from . import InputError

GMIN_NOTE = "Starting dynamic gmin stepping"


@dataclass
class BenchTime:
    bench: str
    runs: int
    seconds: float
    gmin_steps: int

    @property
    def per_run(self):
        return self.seconds / self.runs

    @property
    def steps_per_run(self):
        return self.gmin_steps / self.runs


def gmin_steps(log_text):
    return log_text.count(GMIN_NOTE)


def check_times(report_path):
    """(check, status, seconds) of every check in report.json, in its order."""
    path = Path(report_path)
    if not path.is_file():
        raise InputError(f"{path}: no such report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not valid JSON: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise InputError(f"{path}: missing key 'checks'")
    rows = []
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("seconds"), (int, float)) or "status" not in check:
            raise InputError(f"{path}: check '{name}' has no 'status' and 'seconds'")
        rows.append((name, check["status"], float(check["seconds"])))
    return rows


def bench_times(spec_folder):
    """Run count, summed run time and gmin steppings of every bench under spec/.

    A run lasts from the writing of its run.sp to the last line of its run.log.
    Runs go side by side, so the sum exceeds the wall time of the stage.
    """
    folder = Path(spec_folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such run folder")
    rows = []
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise InputError(f"{bench}: no runs")
        seconds, steps = 0.0, 0
        for run in runs:
            deck, log = run / "run.sp", run / "run.log"
            if not deck.is_file() or not log.is_file():
                raise InputError(f"{run}: run.sp or run.log is missing")
            seconds += log.stat().st_mtime - deck.stat().st_mtime
            steps += gmin_steps(log.read_text(errors="replace"))
        rows.append(BenchTime(bench.name, len(runs), seconds, steps))
    if not rows:
        raise InputError(f"{folder}: no bench folders")
    return rows


def spec_ran(report_path):
    """Whether the run held the spec check; a run with --only may leave it out."""
    report = json.loads(Path(report_path).read_text())
    if "spec" in report["checks"]:
        return True
    not_run = report.get("not_run")
    if not isinstance(not_run, list) or "spec" not in not_run:
        raise InputError(f"{report_path}: the spec check is neither in 'checks' nor in 'not_run'")
    return False


def table(run_folder):
    """Printed times of one sign-off run folder (build/signoff/NAME)."""
    folder = Path(run_folder)
    report = folder / "report.json"
    lines = [f"checks of {folder.name}", f"  {'check':14s} {'status':8s} {'seconds':>9s}"]
    for name, status, seconds in check_times(report):
        lines.append(f"  {name:14s} {status:8s} {seconds:9.1f}")
    if not spec_ran(report):
        lines.append(f"benches of {folder.name}: none, the spec check was not run")
        return "\n".join(lines)
    lines += [f"benches of {folder.name}, run time summed over runs",
              f"  {'bench':16s} {'runs':>5s} {'seconds':>9s} {'per run':>8s} {'gmin steppings a run':>21s}"]
    for row in bench_times(folder / "spec"):
        lines.append(f"  {row.bench:16s} {row.runs:5d} {row.seconds:9.1f} {row.per_run:8.2f} {row.steps_per_run:21.1f}")
    return "\n".join(lines)
