# ==============================================================================
#  test_session.py    long-lived ngspice sessions against batch runs
# ==============================================================================

import math
import os
import re
import signal

import pytest

from lirtas import ROOT, InputError
from lirtas.session import BLOCK_NETLIST, Session, parameterise, snap
from lirtas.spice import SimulationError, run_bench

OP_DECK    = ROOT / "tests" / "cases" / "session_op.sp"
SWEEP_DECK = ROOT / "benches" / "tsense_n" / "tempsweep.sp"
OP_FIGURES = ("vout", "vo2", "idd_ua")
CARD       = re.compile(r"^x(\w+?)(?:_\d+)?\n((?:\+.*\n)+)", re.M)


def written_sizes(text):
    """{(device, w or l): [values as written]} of every unit and finger."""
    found = {}
    for device, lines in CARD.findall(text):
        for size, value in re.findall(r"\b([wl])='([^']*)'", lines):
            found.setdefault((device.lower(), size), []).append(value)
    return found


def base_sizes():
    return {f"{size}_{device}": float(values[0]) for (device, size), values in
            written_sizes(BLOCK_NETLIST.read_text()).items()}


def assert_same(found, expected):
    assert found.keys() == expected.keys()
    for name in expected:
        assert len(found[name]) == len(expected[name]) == 1, name
        assert math.isclose(found[name][0], expected[name][0], rel_tol=1e-9), \
            f"{name}: session {found[name][0]!r}, batch {expected[name][0]!r}"


def edited_netlist(folder, changes):
    """The block netlist with new values written into the cards of some devices."""
    text = BLOCK_NETLIST.read_text()

    def card(match):
        lines = match[2]
        for (device, size), value in changes.items():
            if match[1].lower() == device:
                lines = re.sub(rf"\b{size}='[^']*'", f"{size}='{value}'", lines)
        return match[0].replace(match[2], lines)

    edited = CARD.sub(card, text)
    assert edited != text
    path = folder / "tsense_n.spice"
    path.write_text(edited)
    return path


@pytest.fixture(scope="module")
def op_session():
    with Session("tt", OP_DECK, figures=OP_FIGURES) as session:
        yield session


# ------------------------------------------------------------------------------
#  Netlist and grid
# ------------------------------------------------------------------------------

def test_parameterised_netlist_round_trips_every_size():
    text = BLOCK_NETLIST.read_text()
    netlist, written = parameterise(text)
    sizes = written_sizes(text)
    devices = {device.lower() for device, _ in CARD.findall(text)}
    assert len(sizes) == len(written) == 2 * len(devices) == 24

    # each device one pair, shared by its units
    for (device, size), values in sizes.items():
        assert set(values) == {written[f"{size}_{device}"]}

    # .param line and cards give back the netlist
    line = next(line for line in netlist.split("\n") if line.startswith(".param "))
    pairs = dict(pair.split("=") for pair in line.split()[1:])
    assert pairs == written
    restored = netlist.replace(line + "\n", "", 1)
    for name, value in pairs.items():
        restored = restored.replace(f"={{{name}}}", f"='{value}'")
    assert restored == text


def test_units_of_one_device_must_agree():
    # bottom unit of M1 widened
    text, count = re.subn(r"(xM1_\d+\n\+ M1_S\d+ VO2 VSS VSS \n\+ sky130_fd_pr__nfet_g5v0d10v5\n\+ w=)'0.42'",
                          r"\1'0.5'", BLOCK_NETLIST.read_text())
    assert count == 1
    with pytest.raises(InputError, match="differs from 0.42 of another unit of M1"):
        parameterise(text)


def test_snap_to_the_5_nm_grid():
    assert snap(0.4221) == "0.42"
    assert snap(0.4226) == "0.425"
    assert snap(1.0021) == "1"
    assert snap(17.5) == "17.5"
    with pytest.raises(InputError):
        snap(0.0024)
    with pytest.raises(InputError):
        snap(math.nan)


# ------------------------------------------------------------------------------
#  Against batch runs
# ------------------------------------------------------------------------------

def test_session_matches_a_batch_run(op_session):
    assert_same(op_session.evaluate(base_sizes()), run_bench(OP_DECK, BLOCK_NETLIST))


def test_tempsweep_session_matches_a_batch_run():
    # The deck echoes six digits, so the figures agree to the last digit or
    # not at all.
    with Session("tt", SWEEP_DECK, figures=("slope_mv_c", "inl_c")) as session:
        assert_same(session.evaluate(), run_bench(SWEEP_DECK, BLOCK_NETLIST))


def test_seeded_sweep_starts_from_its_own_seeds(tmp_path):
    # A run at other sizes leaves its operating point in the seed parameters;
    # the next request must start from the deck's own, as a fresh run does.
    with Session("fs", SWEEP_DECK, figures=("slope_mv_c", "inl_c")) as session:
        session.evaluate({"w_m2": 4.5, "w_m3": 0.7})
        back = session.evaluate(base_sizes())
        assert "alterparam seed_out=1.3" in session.last_request
    assert_same(back, run_bench(SWEEP_DECK, BLOCK_NETLIST, process="fs"))


def test_temperature_refused_where_the_deck_resets(tmp_path):
    with Session("tt", SWEEP_DECK, figures=("inl_c",)) as session:
        with pytest.raises(InputError, match="resets the circuit"):
            session.evaluate(temp=50)


def test_size_change_follows_a_run_of_the_edited_netlist(op_session, tmp_path):
    # both fingers of mirror M4
    before = op_session.evaluate(base_sizes())
    after = op_session.evaluate({**base_sizes(), "w_m2": 1.05, "l_m4": 3.5})
    assert_same(after, run_bench(OP_DECK, edited_netlist(tmp_path, {("m2", "w"): "1.05", ("m4", "l"): "3.5"})))
    assert abs(after["vout"][0] - before["vout"][0]) > 1e-4


def test_temperature_and_supply_follow_a_batch_run(op_session):
    found = op_session.evaluate(base_sizes(), temp=50, vdd=3.0)
    assert_same(found, run_bench(OP_DECK, BLOCK_NETLIST, temp=50, vdd=3.0))
    # back to 27 C and 3.3 V unasked
    assert_same(op_session.evaluate(), op_session.evaluate(temp=27, vdd=3.3))


def test_sizes_are_snapped_before_they_are_sent(op_session):
    snapped = op_session.evaluate({**base_sizes(), "w_msi": 0.4221})
    assert "\nalterparam w_msi=0.42\n" in op_session.last_request
    assert op_session.sizes["w_msi"] == 0.42
    assert snapped == op_session.evaluate({"w_msi": 0.42})


def test_unknown_size_is_refused(op_session):
    with pytest.raises(InputError, match="w_m9"):
        op_session.evaluate({"w_m9": 1.0})


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

def test_killed_process_restarts_once_and_answers():
    with Session("tt", OP_DECK, figures=OP_FIGURES) as session:
        first = session.evaluate()
        os.kill(session.process.pid, signal.SIGKILL)
        session.process.wait()
        assert session.evaluate() == first
        assert session.restarts == 1


@pytest.mark.parametrize("control, figures, reason", [
    ("op\nprint never_made", ("never_made",), "no value of never_made"),
    ("op\nalterparam never_made=1\nprint v(out)", (), "ngspice error: Error: parameter 'never_made' not found"),
])
def test_second_failure_raises(control, figures, reason):
    with Session("tt", OP_DECK, figures=figures, control=control) as session:
        with pytest.raises(SimulationError, match=re.escape(reason) + ".*after one restart"):
            session.evaluate()
        assert session.restarts == 1


def test_answer_without_marker_raises_after_one_restart():
    # an open block swallows the marker echo
    with Session("tt", OP_DECK, figures=OP_FIGURES, control="op\nif 1\necho open", timeout=2) as session:
        with pytest.raises(SimulationError, match="no answer marker within 2 s.*after one restart"):
            session.evaluate()
        assert session.restarts == 1
