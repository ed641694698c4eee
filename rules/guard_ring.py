# ==============================================================================
#  guard_ring.py    closed guard rings around every device
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP  = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)

PASS      = 0
FAIL      = 1
UNCHECKED = 2


class Unchecked(Exception):
    pass


@dataclass
class Ring:
    kind: str
    box:  db.DBox


@dataclass
class Result:
    rings:    list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    path = Path(path)
    if not path.exists():
        raise Unchecked(f"cannot check {path}, no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).strip().split("\n")[0]
        raise Unchecked(f"cannot check {path}, KLayout cannot read it ({reason})") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unchecked(f"cannot check {path}, it has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise Unchecked(f"cannot check {path}, it holds no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise Unchecked(f"cannot check {path}, it has {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
#  Checking
# ------------------------------------------------------------------------------

def where(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def implant(piece, psdm, nsdm):
    if (piece - psdm).is_empty():
        return "P+"
    if (piece - nsdm).is_empty():
        return "N+"
    return None


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def check(layout, cell, source="layout"):
    gates = (flat(layout, cell, POLY) & flat(layout, cell, DIFF)).merged()
    if gates.is_empty():
        raise Unchecked(f"cannot check {source}, cell {cell.name} holds no gate (poly over diff)")
    psdm = flat(layout, cell, PSDM)
    nsdm = flat(layout, cell, NSDM)

    # Taps that meet only at a corner share no width, so they must not close a ring.
    taps = flat(layout, cell, TAP).merged(True, 0)

    result = Result()
    inside = db.Region()
    for polygon in taps.each():
        piece = db.Region(polygon)
        kind  = implant(piece, psdm, nsdm)
        box   = polygon.bbox().to_dtype(layout.dbu)
        if polygon.holes():
            inside.insert(holes(polygon))
            if kind is None:
                result.problems.append(f"closed ring under no single implant  {where(box)}")
            else:
                result.rings.append(Ring(kind, box))
        else:
            # A tap without a hole whose bounding box reaches over a gate is a ring left open.
            notch = db.Region(polygon.bbox()) - piece
            if not gates.overlapping(notch).is_empty():
                result.problems.append(f"open {kind or 'tap'} ring  {where(box)}")

    # gates reaching out of every hole
    leftover = gates - inside
    for gate in gates.overlapping(leftover).each():
        result.problems.append(f"gate outside every closed ring  {where(gate.bbox().to_dtype(layout.dbu))}")
    return result


def check_file(path, cell_name=None):
    layout, cell = load(path, cell_name)
    return check(layout, cell, str(path))


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring", description="Closed guard rings around every device.")
    parser.add_argument("gds", type=Path, help="GDS file of the block")
    parser.add_argument("--cell", help="cell to check, the top cell by default")
    arguments = parser.parse_args(argv)
    try:
        result = check_file(arguments.gds, arguments.cell)
    except Unchecked as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return UNCHECKED
    for ring in result.rings:
        print(f"closed {ring.kind} ring  {where(ring.box)}")
    for problem in result.problems:
        print(f"FAIL {problem}")
    if result.passed:
        print("guard_ring: PASS")
        return PASS
    count = len(result.problems)
    print(f"guard_ring: FAIL, {count} problem{'s' if count > 1 else ''}")
    return FAIL


if __name__ == "__main__":
    sys.exit(main())
