# ==============================================================================
#  test_sweep_cost.py    benchmark of sign-off run decks
# ==============================================================================

import subprocess
import sys

from lirtas import ROOT

SCRIPT = ROOT / "benchmarks" / "sweep_cost.py"
DECK = """* small run
V1 a 0 1
R1 a 0 1k
.control
dc v1 0 1 0.5
echo "inl_c = 1.5"
.endc
.end
"""


def run_folder(tmp_path):
    run = tmp_path / "spec" / "tempsweep" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(DECK)
    (run / "cells.spice").write_text("* no cells\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return run


def sweep_cost(*args):
    return subprocess.run([sys.executable, str(SCRIPT), "--repeat", "1", *map(str, args)], capture_output=True, text=True)


def test_prints_steppings_and_figures(tmp_path):
    done = sweep_cost(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    row = done.stdout.split("\n")[1].split()
    assert row[1:] == ["yes", row[2], "0", "1.50000", "none"]


def test_without_hsa_is_named(tmp_path):
    done = sweep_cost("--without-hsa", run_folder(tmp_path))
    assert done.stdout.split("\n")[1].split()[1] == "no"


def test_missing_spiceinit_fails(tmp_path):
    run = run_folder(tmp_path)
    (tmp_path / "spice" / ".spiceinit").unlink()
    done = sweep_cost(run)
    assert done.returncode != 0
    assert ".spiceinit: no such file" in done.stderr


def test_failing_deck_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "run.sp").write_text("* broken\n.control\nquit 3\n.endc\n.end\n")
    done = sweep_cost(run)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr


def test_error_line_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "run.sp").write_text(DECK.replace("dc v1 0 1 0.5", "dc v9 0 1 0.5"))
    done = sweep_cost(run)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
