# ==============================================================================
#  test_runtimes.py    check and bench times of a sign-off run
# ==============================================================================

import json
import os

import pytest

from lirtas import InputError
from lirtas.runtimes import bench_times, check_times, gmin_steps, table

STEP = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
START = 1_800_000_000


def make_run(folder, seconds, steps, log_extra=""):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n")
    (folder / "run.log").write_text(STEP * steps + log_extra)
    os.utime(folder / "run.sp", (START, START))
    os.utime(folder / "run.log", (START + seconds, START + seconds))


@pytest.fixture
def run_folder(tmp_path):
    report = {"checks": {"drc": {"status": "pass", "seconds": 4.1}, "spec": {"status": "open", "seconds": 612.5}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    make_run(tmp_path / "spec" / "tempsweep" / "tt", 2.0, 3)
    make_run(tmp_path / "spec" / "tempsweep" / "tt_sample_1", 5.0, 0)
    make_run(tmp_path / "spec" / "current" / "tt", 0.5, 1)
    return tmp_path


# ------------------------------------------------------------------------------
#  Figures by hand
# ------------------------------------------------------------------------------

def test_gmin_steps_count_the_start_notes():
    # the completion note is not counted a second time
    assert gmin_steps(STEP * 3 + "Note: Starting dynamic gmin stepping\n") == 4
    assert gmin_steps("Doing analysis at TEMP = 27\n") == 0


def test_check_times_in_report_order(run_folder):
    assert check_times(run_folder / "report.json") == [("drc", "pass", 4.1), ("spec", "open", 612.5)]


def test_bench_times_by_hand(run_folder):
    rows = {row.bench: row for row in bench_times(run_folder / "spec")}

    # tempsweep: 2 s and 5 s, 3 and 0 steppings
    assert rows["tempsweep"].runs == 2
    assert rows["tempsweep"].seconds == pytest.approx(7.0)
    assert rows["tempsweep"].per_run == pytest.approx(3.5)
    assert rows["tempsweep"].steps_per_run == pytest.approx(1.5)
    assert rows["current"].seconds == pytest.approx(0.5)


def test_table_names_every_check_and_bench(run_folder):
    text = table(run_folder)
    assert "  spec           open         612.5" in text
    assert "tempsweep            2       7.0     3.50                   1.5" in text


# ------------------------------------------------------------------------------
#  Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_report_fails(run_folder):
    (run_folder / "report.json").unlink()
    with pytest.raises(InputError, match="no such report"):
        table(run_folder)


def test_garbled_report_fails(run_folder):
    (run_folder / "report.json").write_text('{"checks": {"drc": ')
    with pytest.raises(InputError, match="not valid JSON"):
        check_times(run_folder / "report.json")


def test_report_without_checks_fails(run_folder):
    (run_folder / "report.json").write_text('{"verdict": "OPEN"}')
    with pytest.raises(InputError, match="missing key 'checks'"):
        check_times(run_folder / "report.json")


def test_check_without_seconds_fails(run_folder):
    (run_folder / "report.json").write_text('{"checks": {"drc": {"status": "pass"}}}')
    with pytest.raises(InputError, match="check 'drc'"):
        check_times(run_folder / "report.json")


def test_run_without_log_fails(run_folder):
    (run_folder / "spec" / "current" / "tt" / "run.log").unlink()
    with pytest.raises(InputError, match="run.log is missing"):
        bench_times(run_folder / "spec")


def test_bench_without_runs_fails(run_folder):
    (run_folder / "spec" / "supply").mkdir()
    with pytest.raises(InputError, match="no runs"):
        bench_times(run_folder / "spec")


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(InputError, match="no such run folder"):
        bench_times(tmp_path / "spec")


# ------------------------------------------------------------------------------
#  Runs with --only
# ------------------------------------------------------------------------------

def test_layout_only_run_prints_no_benches(tmp_path):
    report = {"checks": {"lvs": {"status": "pass", "seconds": 0.7}, "drc": {"status": "pass", "seconds": 4.2}},
              "not_run": ["lock", "pex", "spec"]}
    (tmp_path / "report.json").write_text(json.dumps(report))
    text = table(tmp_path)
    assert "  drc            pass           4.2" in text
    assert "none, the spec check was not run" in text


def test_spec_neither_run_nor_left_out_fails(tmp_path):
    report = {"checks": {"drc": {"status": "pass", "seconds": 4.2}}, "not_run": ["lock"]}
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(InputError, match="neither in 'checks' nor in 'not_run'"):
        table(tmp_path)
