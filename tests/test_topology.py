# ==============================================================================
#  test_topology.py    block descriptions, block B derived from block A
# ==============================================================================

import re
import subprocess
import sys

import pytest

from lirtas import ROOT, InputError, engine, topology
from lirtas.cli import main
from lirtas.oppoint import measure, netlisted
from lirtas.sizes import parse
from lirtas.squarelaw import stage1
from lirtas.topology import resolve, units

HDL = ROOT / ".venv-hdl" / "bin" / "python"

# Block B's connections as the plan lists them: kind, drain, gate, source, bulk
EXPECTED_B = {
    "M1P":  ("pfet", "VO3P", "VO2P", "VDD", "VDD"),
    "M2P":  ("pfet", "VO2P", "VO2P", "OUT", "OUT"),
    "M3P":  ("pfet", "OUT",  "OUT",  "VDD", "VDD"),
    "M4N":  ("nfet", "X4",   "VO3P", "VSS", "VSS"),
    "M5N":  ("nfet", "X5",   "VO3P", "VSS", "VSS"),
    "M4NC": ("nfet", "VO2P", "VBN",  "X4",  "VSS"),
    "M5NC": ("nfet", "VO3P", "VBN",  "X5",  "VSS"),
    "MBP":  ("pfet", "VBN",  "VO2P", "VDD", "VDD"),
    "MBN":  ("nfet", "VBN",  "VBN",  "VSS", "VSS"),
    "MSI":  ("pfet", "VSS",  "SN",   "VO2P", "VDD"),
    "MSP":  ("pfet", "SN",   "VO2P", "VDD",  "VDD"),
    "MSN":  ("nfet", "SN",   "VO2P", "VSS",  "VSS"),
}

# A small block B table of this test; not a start point
TABLE_B = """
block = "tsense_p"
kit   = "sky130"

[device.M1P]
type   = "pfet"
w      = 0.42
l      = 5.0
series = 8

[device.M2P]
type = "pfet"
w    = 8.0
l    = 2.5

[device.M3P]
type = "pfet"
w    = 4.0
l    = 2.5

[device.M4N]
type    = "nfet"
w       = 3.0
l       = 4.0
fingers = 2

[device.M5N]
type    = "nfet"
w       = 3.0
l       = 4.0
fingers = 1

[device.M4NC]
type    = "nfet"
w       = 3.0
l       = 4.0
fingers = 2

[device.M5NC]
type    = "nfet"
w       = 3.0
l       = 4.0
fingers = 1

[device.MBP]
type   = "pfet"
w      = 0.42
l      = 5.0
series = 32

[device.MBN]
type = "nfet"
w    = 0.42
l    = 8.0

[device.MSI]
type = "pfet"
w    = 0.42
l    = 2.0

[device.MSP]
type = "pfet"
w    = 0.42
l    = 5.0

[device.MSN]
type   = "nfet"
w      = 0.42
l      = 20.0
series = 4
"""


def changed(device, key, value, text=TABLE_B):
    """The table with one key of one device set: changed("M1P", "l", 5.005)."""
    pattern = rf"(\[device\.{device}\]\n(?:[a-z]+ *= *.*\n)*?{key} *= *)[^\n]*"
    text, count = re.subn(pattern, lambda m: m.group(1) + str(value), text, count=1)
    assert count == 1, f"{device}.{key} not in the table"
    return text


@pytest.fixture
def table_b(tmp_path):
    path = tmp_path / "tsense_p.toml"
    path.write_text(TABLE_B)
    return path


# ------------------------------------------------------------------------------
#  Block B derived from block A
# ------------------------------------------------------------------------------

def test_block_b_is_as_the_plan_lists_it():
    block = resolve("tsense_p")
    assert {name: tuple(connection) for name, connection in block.connections.items()} == EXPECTED_B


def test_every_core_device_has_its_kind_and_rails_swapped():
    a, b = resolve("tsense_n"), resolve("tsense_p")
    swap = {"nfet": "pfet", "pfet": "nfet"}
    nodes = {"VDD": "VSS", "VSS": "VDD", "VO2": "VO2P", "VO3": "VO3P", "VBP": "VBN"}
    for name, mirrored in topology.MIRRORED_DEVICES.items():
        kind, *pins = a.connections[name]
        assert b.connections[mirrored].kind == swap[kind], name
        assert tuple(b.connections[mirrored])[1:] == tuple(nodes.get(pin, pin) for pin in pins), name
    assert (a.rails.sense, a.rails.mirror) == ("VSS", "VDD")
    assert (b.rails.sense, b.rails.mirror) == ("VDD", "VSS")


def test_m2p_bulk_on_its_source():
    connection = resolve("tsense_p").connections["M2P"]
    assert connection.bulk == connection.source == "OUT"


def test_start_up_branches_are_each_blocks_own():
    a = resolve("tsense_n").connections
    assert tuple(a["MSI"]) == ("nfet", "VDD", "SN", "VO2", "VSS")
    assert tuple(a["MSN"]) == ("nfet", "SN", "VO2", "VSS", "VSS")
    assert tuple(a["MSP"]) == ("pfet", "SN", "VO2", "VDD", "VDD")


def test_roles_of_each_block():
    a, b = resolve("tsense_n"), resolve("tsense_p")
    assert (a.polarity, b.polarity) == ("n", "p")
    assert tuple(b.devices) == ("M1P", "M2P", "M3P", "M4N", "M5N", "M4NC", "M5NC", "MBP", "MBN", "MSI", "MSP", "MSN")
    assert tuple(b.nodes) == ("OUT", "VO2P", "VO3P", "VBN", "X4", "X5")
    assert tuple(b.mirror) == ("M4N", "M5N", "M4NC", "M5NC")
    assert (a.reading, b.reading) == ("v(out)", "v(vdd)-v(out)")
    assert a.table == ROOT / "blocks/tsense_n/sizes.toml"
    assert b.table == ROOT / "blocks/tsense_p/sizes.toml"
    assert b.start == ROOT / "blocks/tsense_p/start.toml"
    assert resolve("tsense_n") is a


def test_block_b_reads_from_vdd():
    a, b = resolve("tsense_n"), resolve("tsense_p")
    assert a.from_rail(1.2, 3.3) == 1.2
    assert b.from_rail(1.2, 3.3) == pytest.approx(2.1)


def test_unknown_block_fails_naming_it():
    with pytest.raises(InputError, match="block 'nokit' is not known"):
        resolve("nokit")


# ------------------------------------------------------------------------------
#  Block B's table rules
# ------------------------------------------------------------------------------

def test_block_b_table_reads():
    devices = parse(TABLE_B, "case.toml", resolve("tsense_p"))
    assert devices["M1P"].series == 8 and devices["M4N"].fingers == 2


@pytest.mark.parametrize("device", ["M1P", "MBP"])
@pytest.mark.parametrize("length, passes", [(5.0, True), (5.005, False)])
def test_short_units_of_block_b(device, length, passes):
    text = changed(device, "l", length)
    if passes:
        parse(text, "case.toml", resolve("tsense_p"))
    else:
        with pytest.raises(InputError, match=rf"device\.{device}\.l: .* 5 um"):
            parse(text, "case.toml", resolve("tsense_p"))


def test_long_unit_elsewhere_in_block_b_passes():
    parse(changed("MSP", "l", 20.0), "case.toml", resolve("tsense_p"))


def test_device_of_the_other_block_fails_naming_it():
    extra = TABLE_B + '\n[device.M1]\ntype = "nfet"\nw = 0.42\nl = 15\n'
    with pytest.raises(InputError, match=r"device\.M1 has no place in the tsense_p circuit"):
        parse(extra, "case.toml", resolve("tsense_p"))
    renamed = TABLE_B.replace("[device.M1P]", "[device.M1]")
    with pytest.raises(InputError, match=r"device\.M1 has no place"):
        parse(renamed, "case.toml", resolve("tsense_p"))


@pytest.mark.parametrize("block, text, field, message", [
    ("tsense_p", changed("M1P", "type", '"nfet"'), "device.M1P.type", "must be pfet for tsense_p, not nfet"),
    ("tsense_p", changed("MBN", "type", '"pfet"'), "device.MBN.type", "must be nfet for tsense_p, not pfet"),
    ("tsense_n", changed("M2", "type", '"pfet"', (ROOT / "blocks/tsense_n/start.toml").read_text()),
     "device.M2.type", "must be nfet for tsense_n, not pfet"),
])
def test_wrong_kind_fails_naming_the_field(block, text, field, message):
    with pytest.raises(InputError, match=re.escape(f"{field}: {message}")):
        parse(text, "case.toml", resolve(block))


@pytest.mark.parametrize("text, field", [
    (changed("M5N", "w", 2.5), "device.M5N.w"),
    (changed("M5NC", "l", 3.0), "device.M5NC.l"),
    (changed("M4NC", "fingers", 3), "device.M4NC.fingers"),
    (changed("M5N", "fingers", 2), "device.M5NC.fingers"),
    (TABLE_B.replace("[device.M1P]\n", "[device.M1P]\nfingers = 2\n"), "device.M1P.fingers"),
])
def test_block_b_mirror_rule_names_the_field(text, field):
    with pytest.raises(InputError, match=re.escape(field)):
        parse(text, "case.toml", resolve("tsense_p"))


def test_table_of_the_other_block_fails():
    with pytest.raises(InputError, match="'block' is 'tsense_p', not 'tsense_n'"):
        parse(TABLE_B, "case.toml", resolve("tsense_n"))


# ------------------------------------------------------------------------------
#  Block B's netlist, stage 1 and op report
# ------------------------------------------------------------------------------

def test_block_b_netlist(tmp_path, table_b):
    target = tmp_path / "tsense_p.spice"
    done = subprocess.run([str(HDL), "-m", "lirtas.netlist", "tsense_p", str(target), str(table_b)], cwd=ROOT,
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    assert text.startswith("* tsense_p.spice: generated by 'lirtas netlist tsense_p'")
    assert re.search(r"(?m)^\.SUBCKT tsense_p\n\+ VDD VSS OUT\s*$", text)
    assert re.search(r"(?m)^xM2P\n\+ VO2P VO2P OUT OUT\s*$", text)
    assert re.search(r"(?m)^xM1P_7\n\+ M1P_S7 VO2P VDD VDD\s*$", text)
    assert len(re.findall(r"(?m)^xM4N_\d+\n\+ .*\n\+ sky130_fd_pr__nfet_g5v0d10v5$", text)) == 2


def test_block_b_units_follow_the_kinds(table_b):
    block = resolve("tsense_p")
    devices = parse(table_b.read_text(), "case.toml", block)
    for instance, kind, *_ in units(block, devices):
        assert kind == block.connections[instance.rsplit("_", 1)[0] if instance not in devices else instance].kind


def test_block_b_stage1_is_measured_from_vdd(table_b):
    """Stage 1 of block B against an ngspice op with the injector held off. A node
    measured from the wrong rail would be off by volts, not millivolts."""
    block = resolve("tsense_p")
    devices = parse(table_b.read_text(), "case.toml", block)
    _, solution = stage1(block, devices, "tt", 27, 3.3)
    text, count = re.subn(r"(?m)^(xMSI\n\+ VSS) SN (VO2P VDD)", r"\1 VDD \2", netlisted(block, table_b))
    assert count == 1
    nodes, _ = measure(block, "tt", 27, 3.3, sizes=table_b, netlist=text)
    for role, value in (("vo1", solution.vo1), ("vo2", solution.vo2), ("vo3", solution.vo3)):
        assert block.from_rail(nodes[role], 3.3) == pytest.approx(value, abs=0.05), role


def test_block_b_op_report(capsys, table_b):
    assert main(["op", "tsense_p", "--sizes", str(table_b), "--corner", "tt"]) == 0
    text = capsys.readouterr().out
    assert re.search(r"(?m)^nodes: out [\d.]+ V  vo2p [\d.]+ V  vo3p [\d.]+ V  vbn [\d.]+ V  x4 [\d.]+ V$", text)
    assert re.search(r"(?m)^M1P_7 ", text) and re.search(r"(?m)^M4NC_1 ", text)
    assert re.search(r"(?m)^M1P VDS - \(Vov1 \+ 0\.2 V\) ", text)


# ------------------------------------------------------------------------------
#  One look-up a command
# ------------------------------------------------------------------------------

@pytest.fixture
def look_ups(monkeypatch):
    """Every call of resolve, under whichever name a module holds it."""
    calls = []
    original = topology.resolve

    def counted(name):
        calls.append(name)
        return original(name)

    for module in list(sys.modules.values()):
        if getattr(module, "__name__", "").startswith(("lirtas", "layout")) and \
                getattr(module, "resolve", None) is original:
            monkeypatch.setattr(module, "resolve", counted)
    return calls


def test_op_looks_the_block_up_once(capsys, look_ups):
    assert main(["op", "tsense_n", "--corner", "tt"]) == 0
    assert look_ups == ["tsense_n"]


def test_squarelaw_looks_the_block_up_once(capsys, look_ups, table_b):
    assert main(["squarelaw", "tsense_p", "--sizes", str(table_b)]) == 0
    assert look_ups == ["tsense_p"]
    assert "tsense_p stage 1 at tt, 27 C, 3.3 V, node voltages from VDD" in capsys.readouterr().out


# ------------------------------------------------------------------------------
#  Block B cases and its committed netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, field", [
    ("tsense_p_mirror_break.toml", r"device\.M4NC\.fingers"),
    ("tsense_p_block_a_name.toml", r"device\.M1\b"),
    ("tsense_p_m1p_long.toml",     r"device\.M1P\.l"),
])
def test_block_b_cases_fail_naming_the_field(case, field):
    path = ROOT / "tests" / "cases" / case
    with pytest.raises(InputError, match=field):
        parse(path.read_text(), str(path), resolve("tsense_p"))


def test_block_b_start_table_reads():
    block = resolve("tsense_p")
    parse(block.start.read_text(), str(block.start), block)


def test_committed_block_b_netlist_pins_and_bulk():
    text = resolve("tsense_p").netlist.read_text()
    assert re.search(r"(?m)^\.SUBCKT tsense_p\n\+ VDD VSS OUT\s*$", text)
    assert re.search(r"(?m)^xM2P\n\+ VO2P VO2P OUT OUT\s*$", text)
    for pins in re.findall(r"(?m)^xM[13]P(?:_\d+)?\n\+ (.*)$", text):
        assert pins.split()[3] == "VDD"


# ------------------------------------------------------------------------------
#  The 5 nm grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("um, snapped", [(1.4874, 1.485), (1.4876, 1.49), (0.0024, 0.0), (-0.42, -0.42)])
def test_on_grid_takes_the_nearest_5_nm_step(um, snapped):
    assert topology.on_grid(um) == snapped


@pytest.mark.parametrize("um", [float("nan"), float("inf"), "1.0", True, None])
def test_on_grid_of_no_number_fails(um):
    with pytest.raises(InputError, match="is not a finite number"):
        topology.on_grid(um)


def test_every_snap_of_the_tool_is_on_grid():
    # the session's text, the solve's sizes and the search's step give the same size
    from lirtas.search import Coordinate
    from lirtas.session import snap
    from lirtas.solve import snapped
    assert float(snap(1.4876)) == snapped({"w": 1.4876})["w"] == topology.on_grid(1.4876) == 1.49
    assert Coordinate("w_m2", 1.24).moved(+1, 0.2) == topology.on_grid(1.24 * 1.2) == 1.49
