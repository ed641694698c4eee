# ==============================================================================
#  test_floorplan.py    one floor plan drawing both blocks
# ==============================================================================

import dataclasses
import re
import subprocess

import pytest

from layout import tsense_n, tsense_p
from layout.floorplan import WELL_GAP, Floorplan, check_rows
from lirtas import ROOT, InputError
from lirtas.sizes import load
from lirtas.topology import resolve

ROWS = {"tsense_n": tsense_n.ROWS, "tsense_p": tsense_p.ROWS}


def plan(name, table=None):
    block = resolve(name)
    devices = load(table or block.table, block)
    drawn = Floorplan(block, ROWS[name], devices)
    drawn.draw()
    return drawn


def placed(drawn, name):
    return next(device for device in drawn.placed if device.name == name)


# ------------------------------------------------------------------------------
#  Rows of each block
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ROWS)
def test_rows_place_every_device_once(name):
    check_rows(resolve(name), ROWS[name])


def test_rows_of_the_other_block_fail():
    with pytest.raises(InputError, match=r"rows\.mirror: M4 is not a device of tsense_p"):
        check_rows(resolve("tsense_p"), tsense_n.ROWS)


def test_device_placed_twice_fails():
    rows = dataclasses.replace(tsense_p.ROWS, lower="M2P")
    with pytest.raises(InputError, match=r"rows\.lower: M2P is placed in rows\.upper too"):
        check_rows(resolve("tsense_p"), rows)


def test_device_left_out_fails():
    rows = dataclasses.replace(tsense_p.ROWS, stack=("MBP", "M1P"))
    with pytest.raises(InputError, match=r"rows: MSP has no place in the floor plan"):
        check_rows(resolve("tsense_p"), rows)


def test_device_in_the_wrong_region_fails():
    # a PMOS of block B in the mirror region, whose P+ ring holds NMOS only
    rows = dataclasses.replace(tsense_p.ROWS, holder="MSP", stack=("MBP", "M1P", "MSN"))
    with pytest.raises(InputError, match=r"rows\.holder: MSP is a pfet"):
        check_rows(resolve("tsense_p"), rows)


# ------------------------------------------------------------------------------
#  Geometry
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ROWS)
def test_injector_source_faces_the_vo2_column(name):
    """Block B's injector lies left of the VO2P column; drawn as block A's, its
    source wire crossed its own drain and shorted VO2P to VSS."""
    drawn = plan(name)
    block = drawn.block
    injector = placed(drawn, drawn.rows.injector)
    node = block.nodes.vo2
    if drawn.x_vo2 > injector.x:
        assert (injector.left, injector.right) == (block.connections["MSI"].drain, node)
    else:
        assert (injector.left, injector.right) == (node, block.connections["MSI"].drain)


@pytest.mark.parametrize("name, top, bottom", [("tsense_n", "VDD", "VSS"), ("tsense_p", "VSS", "VDD")])
def test_regions_take_the_rails_of_the_block(name, top, bottom):
    """The ring taps and the n-well as painted, not as named: an N+ ring in an
    n-well on VDD, a P+ ring alone on VSS."""
    drawn = plan(name)
    assert (drawn.top_rail, drawn.bottom_rail) == (top, bottom)
    painted, box = {}, None
    for entry in drawn.script.body:
        if isinstance(entry, tuple) and entry[0] == "box":
            box = entry[1:]
        elif isinstance(entry, str) and entry.startswith("paint "):
            painted.setdefault(entry.split()[1], []).append(box)

    def covers(layer, y):
        return any(x0 <= 0 <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in painted.get(layer, []))

    for rail, y in ((top, drawn.y_ring_top), (bottom, drawn.y_ring_sense_bottom)):
        assert covers("mvnsd", y) == (rail == "VDD")
        assert covers("mvpsd", y) == (rail == "VSS")
        assert covers("nwell", y) == (rail == "VDD")


def test_island_of_block_b_keeps_the_well_gap():
    drawn = plan("tsense_p")
    well = 0.145 + 0.33
    sensing_well_top = drawn.y_ring_sense_top + well
    assert drawn.island_well[1] - sensing_well_top >= WELL_GAP - 1e-9
    # the ring of the island sits inside the P+ ring of the mirror region
    assert drawn.island_well[2] < drawn.ring_x - 0.145
    assert drawn.island_well[1] > drawn.y_ring_mirror + 0.145


@pytest.mark.parametrize("name", ROWS)
@pytest.mark.parametrize("upper, lower", [(2.865, 2.11), (2.11, 2.865)])
def test_left_pads_of_both_diodes_lie_on_the_out_column(tmp_path, name, upper, lower):
    # block B's M2P of 2.865 um over M3P of 2.11 um left the OUT via 0.105 um off M3P's strip (met1.2)
    block = resolve(name)
    text = block.table.read_text()
    for device, length in ((block.devices.m2, upper), (block.devices.m3, lower)):
        text, count = re.subn(rf"(\[device\.{device}\]\n(?:[a-z]+ *= *.*\n)*?l *= *)[^\n]*",
                              rf"\g<1>{length}", text, count=1)
        assert count == 1
    table = tmp_path / "sizes.toml"
    table.write_text(text)
    drawn = plan(name, table)
    assert placed(drawn, block.devices.m3).pad("left")[0] == pytest.approx(drawn.x_out, abs=1e-9)
    assert placed(drawn, block.devices.m2).pad("left")[0] == pytest.approx(drawn.x_out, abs=1e-9)


@pytest.mark.parametrize("name", ROWS)
def test_stack_lengths_must_agree(tmp_path, name):
    block = resolve(name)
    text = block.table.read_text()
    device = block.devices.detector
    text, count = re.subn(rf"(\[device\.{device}\]\n(?:[a-z]+ *= *.*\n)*?l *= *)[^\n]*", r"\g<1>7.5", text, count=1)
    assert count == 1
    table = tmp_path / "sizes.toml"
    table.write_text(text)
    with pytest.raises(InputError, match=r"stack shares one poly gate"):
        plan(name, table)


# ------------------------------------------------------------------------------
#  Block B at another size table
# ------------------------------------------------------------------------------

def test_odd_rows_case_is_clean_in_drc_and_lvs():
    """A 3:1 mirror drawn in halves and a one-unit bias diode, whose drain
    rises on third metal as block A's does."""
    case = "tsense_p_odd_rows"
    for stale in ("tsense_p.spice", "tsense_p.gds"):
        (ROOT / "build" / "cases" / case / stale).unlink(missing_ok=True)
    build = subprocess.run(["make", "-s", f"build/cases/{case}/tsense_p.spice", f"build/cases/{case}/tsense_p.gds"],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert "magic drc count: 0" in build.stdout
    done = subprocess.run(["signoff", "run", "signoff/tsense_p_cases.toml", "--only", "drc,lvs", "-D", f"case={case}"],
                          cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    lines = text.strip().split("\n")
    assert re.match(r"PASS +lvs ", next(line for line in lines if " lvs " in line)), text
    assert re.match(r"PASS +drc ", next(line for line in lines if " drc " in line)), text
    assert lines[-1].startswith(f"SIGNOFF PARTIAL tsense_p_cases-{case} "), text


# ------------------------------------------------------------------------------
#  Folded stack
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, columns", [("tsense_n", 1), ("tsense_p", 2)])
def test_stack_folds_where_it_is_taller_than_the_block_is_wide(name, columns):
    drawn = plan(name)
    assert len(drawn.columns) == columns
    order = [(row[0], row[1]) for row in drawn.stack_rows]
    drawn.stack_rows = drawn.fold(order, 1)
    single = drawn.y_ring_sense_top - drawn.stack_bottom()
    assert (single > 2 * drawn.ring_x) == (columns > 1)


def test_folded_columns_are_odd_and_turn_at_their_ends():
    drawn = plan("tsense_p")
    heights = {x: sum(1 for row in drawn.stack_rows if row[3] == x) for x in drawn.columns}
    full = max(heights.values())
    assert full % 2 == 1
    # MBP runs down the first column and up the second, turning at the bottom
    units = {device.name: device for device in drawn.placed}
    count = sum(1 for name in units if name.startswith("MBP_"))
    assert count == load(ROOT / "blocks/tsense_p/sizes.toml", resolve("tsense_p"))["MBP"].series
    turn = [(units[f"MBP_{k}"], units[f"MBP_{k + 1}"]) for k in range(count - 1)
            if units[f"MBP_{k}"].x != units[f"MBP_{k + 1}"].x]
    assert len(turn) == 1
    left, right = sorted(turn[0], key=lambda device: device.x)
    assert left.y == right.y == min(device.y for device in drawn.placed if device.name.startswith("MBP"))
    shared = set((left.left, left.right)) & set((right.left, right.right))
    assert len(shared) == 1 and left.right in shared and right.left in shared


def test_turn_after_an_even_count_fails():
    drawn = plan("tsense_p")
    # four MSN units turning into and out of a middle column two rows high
    places = [(0.0, 0.0), (10.0, 0.0), (10.0, 2.0), (20.0, 2.0)]
    with pytest.raises(InputError, match="even column height"):
        drawn.serpentine("MSN", drawn.holder, places)


def test_turn_after_an_odd_count_links():
    drawn = plan("tsense_p")
    # five units, drain to source, each sharing a node with the next
    drawn.chains["MSN"] = [dict(instance=f"U{k}", drain=f"N{k}", source=f"N{k + 1}", gate="G") for k in range(5)]
    places = [(0.0, 0.0), (10.0, 0.0), (10.0, 2.0), (10.0, 4.0), (20.0, 4.0)]
    units = drawn.serpentine("MSN", drawn.holder, places)
    assert units[0].right == units[1].left == "N4"
    assert units[1].right == units[2].right == "N3"
    assert units[2].left == units[3].left == "N2"
    assert units[3].right == units[4].left == "N1"


def test_lone_unit_off_the_first_column_turns_its_drain_to_the_trunks():
    """Block B's MSP is one unit in the second column; with its drain on the
    right, the drain wire to the SN trunk crossed its own rail via."""
    drawn = plan("tsense_p")
    unit = placed(drawn, "MSP")
    assert unit.x != drawn.x_stack
    assert (unit.left, unit.right) == ("SN", "VDD")
