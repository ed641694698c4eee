# ==============================================================================
#  test_guard_ring.py    guard ring rule on drawn and built layouts
# ==============================================================================

import importlib.util
import random
import subprocess
import sys

import klayout.db as db
import pytest

from lirtas import ROOT

RULE = ROOT / "rules" / "guard_ring.py"
spec = importlib.util.spec_from_file_location("guard_ring", RULE)
guard_ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_ring)

# ring of 10 um by 10 um, 0.5 um wide, in nm
OUTER = 10000
WIDTH = 500
INNER = OUTER - WIDTH

BOTTOM = db.Box(0,     0,     OUTER, WIDTH)
TOP    = db.Box(0,     INNER, OUTER, OUTER)
LEFT   = db.Box(0,     WIDTH, WIDTH, INNER)
RIGHT  = db.Box(INNER, WIDTH, OUTER, INNER)
RING   = [BOTTOM, TOP, LEFT, RIGHT]

GATE = db.Box(2000, 4000, 4000, 6000)


def draw(path, taps=(), gates=(), implant=guard_ring.PSDM, cell="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for box in taps:
        top.shapes(layout.layer(*guard_ring.TAP)).insert(box)
        if implant:
            top.shapes(layout.layer(*implant)).insert(box.enlarged(125, 125))
    for box in gates:
        top.shapes(layout.layer(*guard_ring.POLY)).insert(box.enlarged(0, 150))
        top.shapes(layout.layer(*guard_ring.DIFF)).insert(box.enlarged(290, 0))
    layout.write(str(path))
    return path


def judge(path, cell=None):
    return guard_ring.check_file(path, cell)


def where(box):
    return guard_ring.where(box.to_dtype(0.001))


def run(*arguments):
    return subprocess.run([sys.executable, str(RULE), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
#  Closed and open rings
# ------------------------------------------------------------------------------

def test_closed_ring_around_gate_passes(tmp_path):
    result = judge(draw(tmp_path / "ring.gds", RING, [GATE]))
    assert result.passed, result.problems
    assert [(ring.kind, ring.box) for ring in result.rings] == [("P+", db.DBox(0, 0, 10, 10))]


def test_n_ring_is_named(tmp_path):
    result = judge(draw(tmp_path / "ring.gds", RING, [GATE], implant=guard_ring.NSDM))
    assert result.passed, result.problems
    assert [ring.kind for ring in result.rings] == ["N+"]


def test_gap_of_one_grid_step_fails(tmp_path):
    cut = [db.Box(0, 0, 5000, WIDTH), db.Box(5005, 0, OUTER, WIDTH), TOP, LEFT, RIGHT]
    result = judge(draw(tmp_path / "gap.gds", cut, [GATE]))
    assert not result.rings
    assert result.problems == [f"open P+ ring  {where(db.Box(0, 0, OUTER, OUTER))}",
                               f"gate outside every closed ring  {where(GATE)}"]


@pytest.mark.parametrize("split", [5000, 5005], ids=["abutting", "overlapping"])
def test_pieces_that_meet_make_one_ring(tmp_path, split):
    pieces = [db.Box(0, 0, split, WIDTH), db.Box(5000, 0, OUTER, WIDTH), TOP, LEFT, RIGHT]
    result = judge(draw(tmp_path / "pieces.gds", pieces, [GATE]))
    assert result.passed, result.problems
    assert len(result.rings) == 1


def test_pieces_meeting_at_a_corner_stay_open(tmp_path):
    corners = [db.Box(0, 0, INNER, WIDTH), db.Box(0, WIDTH, WIDTH, INNER),
               db.Box(WIDTH, INNER, OUTER, OUTER), db.Box(INNER, WIDTH, OUTER, INNER)]
    result = judge(draw(tmp_path / "corners.gds", corners, [GATE]))
    assert not result.rings
    assert f"gate outside every closed ring  {where(GATE)}" in result.problems


def test_open_u_around_gate_fails(tmp_path):
    result = judge(draw(tmp_path / "u.gds", [BOTTOM, LEFT, RIGHT], [GATE]))
    assert f"open P+ ring  {where(db.Box(0, 0, OUTER, INNER))}" in result.problems
    assert f"gate outside every closed ring  {where(GATE)}" in result.problems


def test_open_ring_inside_closed_ring_fails(tmp_path):
    outer = [db.Box(-3000, -3000, OUTER + 3000, -2500), db.Box(-3000, OUTER + 2500, OUTER + 3000, OUTER + 3000),
             db.Box(-3000, -2500, -2500, OUTER + 2500), db.Box(OUTER + 2500, -2500, OUTER + 3000, OUTER + 2500)]
    result = judge(draw(tmp_path / "nested.gds", outer + [BOTTOM, LEFT, RIGHT], [GATE]))
    assert len(result.rings) == 1
    assert result.problems == [f"open P+ ring  {where(db.Box(0, 0, OUTER, INNER))}"]


def test_plain_strip_is_no_ring(tmp_path):
    strip = db.Box(6000, 3000, 6290, 7000)
    result = judge(draw(tmp_path / "strip.gds", RING + [strip], [GATE]))
    assert result.passed, result.problems
    assert len(result.rings) == 1


def test_ring_without_implant_fails(tmp_path):
    result = judge(draw(tmp_path / "bare.gds", RING, [GATE], implant=None))
    assert result.problems == [f"closed ring under no single implant  {where(db.Box(0, 0, OUTER, OUTER))}"]


# ------------------------------------------------------------------------------
#  Gates against the ring
# ------------------------------------------------------------------------------

def test_gate_past_inner_edge_fails(tmp_path):
    gate = db.Box(INNER - 995, 4000, INNER + 5, 6000)
    result = judge(draw(tmp_path / "past.gds", RING, [gate]))
    assert result.problems == [f"gate outside every closed ring  {where(gate)}"]


def test_gate_just_inside_inner_edge_passes(tmp_path):
    gate = db.Box(INNER - 1005, 4000, INNER - 5, 6000)
    result = judge(draw(tmp_path / "inside.gds", RING, [gate]))
    assert result.passed, result.problems


@pytest.mark.parametrize("first_inside", [True, False], ids=["inside_first", "outside_first"])
def test_second_gate_outside_fails(tmp_path, first_inside):
    outside = db.Box(OUTER + 2000, 4000, OUTER + 4000, 6000)
    gates   = [GATE, outside] if first_inside else [outside, GATE]
    result  = judge(draw(tmp_path / "two.gds", RING, gates))
    assert result.problems == [f"gate outside every closed ring  {where(outside)}"]


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def test_command_line_pass(tmp_path):
    done = run(draw(tmp_path / "ring.gds", RING, [GATE]))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [f"closed P+ ring  {where(db.Box(0, 0, OUTER, OUTER))}",
                                        "guard_ring: PASS"]


def test_command_line_fail(tmp_path):
    done = run(draw(tmp_path / "u.gds", [BOTTOM, LEFT, RIGHT], [GATE]))
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1] == "guard_ring: FAIL, 2 problems"
    assert f"FAIL gate outside every closed ring  {where(GATE)}" in lines


def test_missing_gds(tmp_path):
    path = tmp_path / "missing.gds"
    done = run(path)
    assert done.returncode == 2
    assert done.stderr == f"guard_ring: cannot check {path}, no such file\n"
    assert "PASS" not in done.stdout


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    done = run(path)
    assert done.returncode == 2
    assert done.stderr.startswith(f"guard_ring: cannot check {path}, KLayout cannot read it")
    assert len(done.stderr.splitlines()) == 1
    assert "PASS" not in done.stdout


def test_truncated_gds(tmp_path):
    whole = draw(tmp_path / "whole.gds", RING, [GATE]).read_bytes()
    path  = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    done = run(path)
    assert done.returncode == 2
    assert f"cannot check {path}" in done.stderr
    assert "PASS" not in done.stdout


def test_wrong_cell(tmp_path):
    path = draw(tmp_path / "ring.gds", RING, [GATE])
    done = run(path, "--cell", "nosuch")
    assert done.returncode == 2
    assert done.stderr == f"guard_ring: cannot check {path}, it has no cell nosuch\n"


def test_named_cell(tmp_path):
    done = run(draw(tmp_path / "ring.gds", RING, [GATE], cell="sensor"), "--cell", "sensor")
    assert done.returncode == 0, done.stdout + done.stderr


def test_no_gate(tmp_path):
    path = draw(tmp_path / "empty.gds", RING)
    done = run(path)
    assert done.returncode == 2
    assert done.stderr == f"guard_ring: cannot check {path}, cell block holds no gate (poly over diff)\n"


def test_two_top_cells(tmp_path):
    path   = draw(tmp_path / "ring.gds", RING, [GATE])
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    done = run(path)
    assert done.returncode == 2
    assert "2 top cells" in done.stderr and "--cell" in done.stderr


# ------------------------------------------------------------------------------
#  Built block
# ------------------------------------------------------------------------------

# block B's M2P has an N+ ring of its own on OUT
@pytest.mark.parametrize("block, rings", [("tsense_n", ["N+", "P+"]), ("tsense_p", ["N+", "N+", "P+"])])
def test_block_layout_passes(block, rings):
    path = ROOT / "build" / "layout" / f"{block}.gds"
    if not path.exists():
        pytest.fail(f"{path} is missing, run `make layout` first")
    done = run(path)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1] == "guard_ring: PASS"
    assert sorted(line.split()[1] for line in lines[:-1]) == rings
