# ==============================================================================
#  test_crossings.py    crossing runs read whole, and their table
# ==============================================================================

import shutil

import pytest

from lirtas import ROOT, InputError
from lirtas.crossings import read, table

# printed by signoff sim on block A's sized extraction at tt, -20 C, 3.0 V (main 4de6b8b)
FIXTURES = ROOT / "tests" / "fixtures" / "crossings"
CURRENT = "current_tt_-20_3.0.txt"
STARTUP = "startup_tt_-20_3.0.txt"


def written(tmp_path, name, change=lambda text: text):
    path = tmp_path / name
    path.write_text(change((FIXTURES / name).read_text()))
    return path


def test_whole_run_with_a_missed_row_is_kept():
    run = read(FIXTURES / CURRENT, missed=True)
    assert (run.bench, run.corner, run.temp, run.vdd) == ("current", "tt", -20.0, 3.0)
    assert run.on and run.figures["idd_ua"] == pytest.approx(4.0637)
    assert run.missed == ["supply_current", "supply_current_stretch"]


def test_failed_run_with_no_missed_row_fails():
    with pytest.raises(InputError, match="no row says missed"):
        read(FIXTURES / STARTUP, missed=True)


@pytest.mark.parametrize("cut, error", [
    (lambda text: text.split("Not a sign-off")[0], "no closing line"),
    (lambda text: "\n".join(text.split("\n")[1:]), "no figure line of startup"),
    (lambda text: text.replace("settle_us=33.497", "settle_us=nan"), "settle_us is nan"),
    (lambda text: text.replace("settle_us=33.497", "settle_us 33.497"), "not name=number"),
    (lambda text: "Traceback (most recent call last):\n" + text, "not a line of signoff sim"),
    (lambda text: text.replace("at tt temp=-20.0", "at ss temp=-20.0"), "is not the case of the file name"),
])
def test_partial_or_garbled_run_fails(tmp_path, cut, error):
    with pytest.raises(InputError, match=error):
        read(written(tmp_path, STARTUP, cut))


def test_missing_run_or_bad_name_fails(tmp_path):
    with pytest.raises(InputError, match="no such run file"):
        read(tmp_path / STARTUP)
    with pytest.raises(InputError, match="not a crossing file name"):
        read(tmp_path / "startup_nokit_-20_3.0.txt")


def test_table_gives_each_case_with_its_rows_missed(tmp_path):
    for name in (CURRENT, STARTUP):
        shutil.copy(FIXTURES / name, tmp_path / name)
    lines = table(tmp_path).split("\n")
    assert lines[3].split() == ["1", "tt", "-20", "3.0", "4.064", "33.5", "on", "supply_current,",
                                "supply_current_stretch"]
    assert lines[0] == lines[2] == lines[-1] and len(lines) == 5


def test_table_without_a_bench_fails(tmp_path):
    shutil.copy(FIXTURES / CURRENT, tmp_path / CURRENT)
    with pytest.raises(InputError, match="no startup run at tt, -20 C, 3 V"):
        table(tmp_path)
