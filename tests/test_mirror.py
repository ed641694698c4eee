# ==============================================================================
#  test_mirror.py    ratioed mirror in size table, netlist, layout
# ==============================================================================

import re
import subprocess

import pytest

from layout.floorplan import Floorplan
from layout.tsense_n import ROWS
from lirtas import ROOT, InputError
from lirtas.sizes import load, parse
from lirtas.topology import order, resolve, split, units

# the first start point of block A (1:1, 2 um units), on which the cases were drawn
START = (ROOT / "tests/cases/mirror_1_1.toml").read_text()
HDL = ROOT / ".venv-hdl" / "bin" / "python"
BLOCK = resolve("tsense_n")
CASES = ["mirror_1_1", "mirror_2_1", "mirror_3_2", "mirror_3_1", "mirror_8_7"]
COUNTS = {"mirror_1_1": (2, 2), "mirror_2_1": (4, 2), "mirror_3_2": (3, 2), "mirror_3_1": (3, 1),
          "mirror_8_7": (8, 7)}


def table(**changes):
    """First start point text with one key of a mirror device changed: M4_w=3.0, M5C_fingers=1."""
    text = START
    for field, value in changes.items():
        device, key = field.split("_", 1)
        pattern = rf"(\[device\.{device}\]\n(?:[a-z]+ *= *.*\n)*?{key} *= *)[^\n]*"
        text, count = re.subn(pattern, lambda m: m.group(1) + str(value), text, count=1)
        if not count:
            text = text.replace(f"[device.{device}]\n", f"[device.{device}]\n{key} = {value}\n", 1)
    return text


def counts(a, b):
    return table(M4_fingers=a, M4C_fingers=a, M5_fingers=b, M5C_fingers=b)


# ------------------------------------------------------------------------------
#  Common-centroid order
# ------------------------------------------------------------------------------

def centroid(row, letter):
    places = [k for k, c in enumerate(row) if c == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("a", range(1, 9))
@pytest.mark.parametrize("b", range(1, 9))
def test_every_ratio_has_a_common_centroid_row(a, b):
    halves = 2 if a % 2 and b % 2 else 1
    row = order(a * halves, b * halves)
    assert row.count("A") == a * halves and row.count("B") == b * halves
    assert row == row[::-1]
    assert centroid(row, "A") == centroid(row, "B")


def test_orders_by_hand():
    assert order(2, 2) == "ABBA"
    assert order(4, 2) == "ABAABA"
    assert order(3, 2) == "ABABA"
    assert order(2, 3) == "BABAB"


def test_both_odd_has_no_one_row_order():
    with pytest.raises(ValueError, match="both odd"):
        order(3, 1)


@pytest.mark.parametrize("a, b, halves", [(1, 1, 2), (3, 1, 2), (1, 3, 2), (2, 1, 1), (1, 2, 1), (2, 2, 1)])
def test_split_only_when_both_odd(a, b, halves):
    devices = parse(counts(a, b), "case.toml", BLOCK)
    assert split(BLOCK, devices) == halves


# ------------------------------------------------------------------------------
#  Size table rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, field", [
    (dict(M5_w=3.0), "device.M5.w"),
    (dict(M5C_l=2.0), "device.M5C.l"),
    (dict(M4_w=3.0, M4C_w=3.0), "device.M5.w"),
    (dict(M4_fingers=0, M4C_fingers=0), "'fingers'"),
    (dict(M4_fingers=9, M4C_fingers=9), "'fingers'"),
    (dict(M4_fingers=2.5, M4C_fingers=2.5), "'fingers'"),
    (dict(M4_fingers="true"), "'fingers'"),
    (dict(M4_fingers='"2"'), "'fingers'"),
    (dict(M4C_fingers=3), "device.M4C.fingers"),
    (dict(M5_fingers=3), "device.M5C.fingers"),
    (dict(M1_fingers=2), "device.M1.fingers"),
    (dict(M4_series=2), "device.M4.series"),
])
def test_bad_mirror_names_field(changes, field):
    with pytest.raises(InputError, match=re.escape(field)):
        parse(table(**changes), "case.toml", BLOCK)


def test_missing_count_names_device():
    text = re.sub(r"(\[device\.M5\]\n(?:.*\n)*?)fingers = 2\n", r"\1", START, count=1)
    with pytest.raises(InputError, match=r"device\.M5: missing key 'fingers'"):
        parse(text, "case.toml", BLOCK)


@pytest.mark.parametrize("a, b", [(1, 2), (8, 2), (1, 1), (8, 8)])
def test_counts_at_the_ends_pass(a, b):
    devices = parse(counts(a, b), "case.toml", BLOCK)
    assert (devices["M4"].fingers, devices["M5"].fingers) == (a, b)


@pytest.mark.parametrize("w, passes", [(0.84, True), (0.83, False), (0.845, False)])
def test_both_odd_unit_must_halve(w, passes):
    text = table(M4_fingers=3, M4C_fingers=3, M5_fingers=1, M5C_fingers=1, M4_w=w, M5_w=w)
    if passes:
        parse(text, "case.toml", BLOCK)
    else:
        with pytest.raises(InputError, match=r"device\.M4\.w"):
            parse(text, "case.toml", BLOCK)


def test_fingers_are_parallel_units():
    devices = parse(counts(4, 2), "case.toml", BLOCK)
    found = {unit[0]: unit for unit in units(BLOCK, devices)}
    assert [name for name in found if re.fullmatch(r"M4_\d", name)] == ["M4_0", "M4_1", "M4_2", "M4_3"]
    assert [name for name in found if re.fullmatch(r"M5C_\d", name)] == ["M5C_0", "M5C_1"]
    assert found["M4_3"][2:] == (2.0, 4.0, "X4", "VO3", "VDD", "VDD")
    assert found["M4C_3"][4:] == ("VO2", "VBP", "X4", "VDD")


def test_both_odd_units_are_drawn_as_halves():
    devices = parse(counts(3, 1), "case.toml", BLOCK)
    found = [unit for unit in units(BLOCK, devices) if re.fullmatch(r"M[45]C?_\d", unit[0])]
    assert sum(1 for unit in found if unit[0].startswith("M4_")) == 6
    assert sum(1 for unit in found if unit[0].startswith("M5C_")) == 2
    assert {unit[2] for unit in found} == {1.0}


@pytest.mark.parametrize("case", CASES)
def test_case_is_the_first_start_point_with_only_the_counts_changed(root, case):
    start = load(root / "tests/cases/mirror_1_1.toml", BLOCK)
    devices = load(root / f"tests/cases/{case}.toml", BLOCK)
    out, inp, out_c, inp_c = BLOCK.mirror
    a, b = COUNTS[case]
    assert (devices[out].fingers, devices[inp].fingers, devices[out_c].fingers, devices[inp_c].fingers) == (a, b, a, b)
    for name, device in start.items():
        assert (devices[name].type, devices[name].w, devices[name].l, devices[name].series) == \
               (device.type, device.w, device.l, device.series), name


# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------

def netlist(tmp_path, sizes):
    target = tmp_path / "tsense_n.spice"
    done = subprocess.run([str(HDL), "-m", "lirtas.netlist", "tsense_n", str(target), str(sizes)], cwd=ROOT,
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    return done, target


def test_netlist_writes_each_finger(tmp_path, root):
    done, target = netlist(tmp_path, root / "tests/cases/mirror_2_1.toml")
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    for name, count in (("M4", 4), ("M5", 2), ("M4C", 4), ("M5C", 2)):
        found = re.findall(rf"(?m)^x{name}_\d+\n\+ .*\n\+ sky130_fd_pr__pfet_g5v0d10v5\n\+ w='2' l='4' ", text)
        assert len(found) == count, name
    # the kit's own multiplier stays at one
    assert set(re.findall(r" m='([^']*)'", text)) == {"1"}


def test_garbled_table_keeps_the_netlist(tmp_path):
    target = tmp_path / "tsense_n.spice"
    target.write_text("* kept\n")
    bad = tmp_path / "bad.toml"
    bad.write_text(table(M5_fingers=0, M5C_fingers=0))
    done, _ = netlist(tmp_path, bad)
    assert done.returncode != 0
    assert "'fingers'" in done.stderr
    assert target.read_text() == "* kept\n"


# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES)
def test_floor_plan_draws_the_row_in_common_centroid(root, case):
    devices = load(root / f"tests/cases/{case}.toml", BLOCK)
    plan = Floorplan(BLOCK, ROWS, devices)
    plan.draw()
    row = plan.fingers
    assert row[0].name == "DP0" and row[-1].name == "DP1"
    a, b = COUNTS[case]
    halves = 2 if a % 2 and b % 2 else 1
    xs = {"M4": [], "M5": []}
    for finger in row[1:-1]:
        xs[finger.name.split("_")[0]].append(finger.x)
    assert (len(xs["M4"]), len(xs["M5"])) == (a * halves, b * halves)
    # both centroids on the row centre, fingers at one pitch
    assert sum(xs["M4"]) / len(xs["M4"]) == pytest.approx(0, abs=1e-9)
    assert sum(xs["M5"]) / len(xs["M5"]) == pytest.approx(0, abs=1e-9)
    steps = {round(right.x - left.x, 3) for left, right in zip(row, row[1:])}
    assert steps == {plan.pitch}
    # each cascode under its own device's finger
    for finger, cascode in zip(row[1:-1], plan.cascodes):
        assert cascode.x == finger.x
        assert cascode.name.split("_")[0] == finger.name.split("_")[0] + "C"


def magic_and_signoff(case):
    """Case netlist and layout from make, then sign-off's DRC and LVS on them."""
    for stale in ("tsense_n.spice", "tsense_n.gds"):
        (ROOT / "build" / "cases" / case / stale).unlink(missing_ok=True)
    build = subprocess.run(["make", "-s", f"build/cases/{case}/tsense_n.spice", f"build/cases/{case}/tsense_n.gds"],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run(["signoff", "run", "signoff/tsense_n_mirror.toml", "--only", "drc,lvs", "-D", f"case={case}"],
                          cwd=ROOT, capture_output=True, text=True)
    return build.stdout, done.stdout + done.stderr


@pytest.mark.parametrize("case", CASES)
def test_case_layout_is_clean_in_drc_and_lvs(case):
    layout, text = magic_and_signoff(case)
    assert "magic drc count: 0" in layout
    assert re.search(r"layout tsense_n: [\d.]+ x [\d.]+ um, \d+ um2", layout), layout
    lines = text.strip().split("\n")
    assert re.match(r"PASS +lvs ", next(line for line in lines if " lvs " in line)), text
    assert re.match(r"PASS +drc ", next(line for line in lines if " drc " in line)), text
    assert lines[-1].startswith(f"SIGNOFF PARTIAL tsense_n_mirror-{case} "), text
