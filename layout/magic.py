# ==============================================================================
#  magic.py    Magic Tcl writer, device cells and runner
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

GRID = 0.005

# ------------------------------------------------------------------------------
#  Rules
# ------------------------------------------------------------------------------

# Values in um, as Magic draws them (contacts include their metal surround).
VIA1       = 0.26
VIA1_PAD   = 0.32
VIA2       = 0.28
VIA2_PAD   = 0.37
VIA2_TOP   = 0.34
MCON       = 0.17
TAP        = 0.29
TAP_WELL   = 0.33
M2_WIDTH   = 0.30
M3_WIDTH   = 0.30

GENERATOR = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):.3f}um"


# ------------------------------------------------------------------------------
#  Device cells
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """One transistor drawn by the kit's generator, centred on its gate."""

    kind: str
    w: float
    l: float
    cover: int = 100

    @property
    def cell(self):
        def text(value):
            return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")
        return f"tsense_{self.kind}_w{text(self.w)}_l{text(self.l)}_c{self.cover}"

    # Generator geometry, from sky130::mos_device with both poly contacts.
    @property
    def half_w(self):
        """Half the width as the generator draws it: a width off the 10 nm grid
        comes out 5 nm wider, its half rounded up to the 5 nm grid."""
        return round(math.ceil(round(self.w / (2 * GRID), 6)) * GRID, 3)

    @property
    def gate_to_poly_contact(self):
        return 0.275 if self.kind == "nfet" else 0.32

    @property
    def pad_x(self):
        return snap(self.l / 2 + 0.145)

    @property
    def pad_inner(self):
        return snap(self.l / 2 + 0.03)

    @property
    def pad_outer(self):
        return snap(self.l / 2 + 0.26)

    @property
    def diff_x(self):
        return snap(self.l / 2 + 0.29)

    @property
    def strip_y(self):
        return snap(self.half_w + self.gate_to_poly_contact)

    @property
    def poly_y(self):
        return snap(self.strip_y + 0.165)

    @property
    def strip_x(self):
        return snap(self.cover / 100 * (self.l - 0.16) / 2 + 0.06)

    def parameters(self):
        return (f"w {self.w} l {self.l} nf 1 m 1 guard 0 topc 1 botc 1 "
                f"polycov {self.cover} viagate {self.cover} viasrc 100 viadrn 100")


@dataclass
class Device:
    """A placed unit with the nets of its pads and its gate."""

    name: str
    unit: Unit
    x: float
    y: float
    left: str
    right: str
    gate: str

    def pad(self, side):
        sign = -1 if side == "left" else 1
        return snap(self.x + sign * self.unit.pad_x), self.y

    def pad_rect(self, side):
        u = self.unit
        if side == "left":
            x0, x1 = self.x - u.pad_outer, self.x - u.pad_inner
        else:
            x0, x1 = self.x + u.pad_inner, self.x + u.pad_outer
        return x0, self.y - u.half_w, x1, self.y + u.half_w

    def strip(self, side):
        sign = 1 if side == "top" else -1
        return self.x, snap(self.y + sign * self.unit.strip_y)

    def strip_rect(self, side):
        x, y = self.strip(side)
        u = self.unit
        return x - u.strip_x, y - 0.115, x + u.strip_x, y + 0.115


# ------------------------------------------------------------------------------
#  Script
# ------------------------------------------------------------------------------

class Script:
    def __init__(self, cell):
        self.cell = cell
        self.units = {}
        self.body = []
        self.shift = (0.0, 0.0)

    def add(self, line):
        self.body.append(line)

    def comment(self, text):
        self.body.append("")
        self.body.append(f"# {text}")

    def offset(self, dx, dy):
        """Move everything drawn so far and later by dx, dy."""
        self.shift = (snap(dx), snap(dy))

    def box(self, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.body.append(("box", x0, y0, x1, y1))

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.add(f"paint {layer}")

    def erase(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.add(f"erase {layer}")

    def square(self, layer, x, y, size):
        self.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Wires
    def wire(self, layer, points, width):
        """Manhattan path through points, square ends grown by half the width."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{layer} wire from {(xa, ya)} to {(xb, yb)} is not Manhattan")
            self.paint(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    # Vias
    def via1(self, x, y):
        self.square("metal1", x, y, VIA1_PAD)
        self.square("metal2", x, y, VIA1_PAD)
        self.square("via1", x, y, VIA1)

    def via2(self, x, y):
        self.square("metal2", x, y, VIA2_PAD)
        self.square("metal3", x, y, VIA2_TOP)
        self.square("via2", x, y, VIA2)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    # Devices
    def device(self, device):
        unit = device.unit
        self.units[unit.cell] = unit
        self.body.append(("getcell", unit.cell, device.x, device.y))
        self.add(f"identify {device.name}")

    def mask_hint(self, layer, rect):
        """Rectangle added to a derived GDS layer of this cell, such as HVI."""
        self.body.append(("hint", layer, *rect))

    # Labels
    def label(self, name, layer, rect, port=None):
        self.box(*rect)
        self.add(f"label {name} c {layer}")
        if port is not None:
            self.add(f"port make {port}")

    def text(self, gds, drc=True):
        lines = [
            "drc off",
            "snap internal",
        ]
        for cell, unit in sorted(self.units.items()):
            generator = GENERATOR[unit.kind]
            lines += [
                "",
                f"# {cell}",
                f"load {cell} -silent",
                "box values 0 0 0 0",
                f"sky130::{generator}_draw [dict merge [sky130::{generator}_defaults] "
                f"{{{unit.parameters()}}}]",
                f"save {cell}",
            ]
        lines += ["", f"load {self.cell} -silent", "box values 0 0 0 0"]
        dx, dy = self.shift
        for entry in self.body:
            if isinstance(entry, str):
                lines.append(entry)
            elif entry[0] == "box":
                _, x0, y0, x1, y1 = entry
                lines.append(f"box values {um(x0 + dx)} {um(y0 + dy)} {um(x1 + dx)} {um(y1 + dy)}")
            elif entry[0] == "hint":
                _, layer, x0, y0, x1, y1 = entry
                values = " ".join(str(round(snap(v) / GRID)) for v in (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
                lines.append(f'property MASKHINTS_{layer} "{values}"')
            else:
                _, cell, x, y = entry
                lines.append(f"getcell {cell} child 0 0 parent {um(x + dx)} {um(y + dy)}")
        lines += [
            "",
            "# Output",
            "select top cell",
            "box values 0 0 0 0",
            f"save {self.cell}",
            f"gds write {gds}",
        ]
        if drc:
            lines += [
                "",
                "# Magic DRC",
                "drc style drc(full)",
                "drc on",
                "select top cell",
                "drc check",
                "drc catchup",
                "set count 0",
                "foreach {why boxes} [drc listall why] {",
                "    incr count [llength $boxes]",
                '    puts "magic drc: [llength $boxes] x $why"',
                "}",
                'puts "magic drc count: $count"',
            ]
        lines += [f'puts "{FINISHED}"', "quit -noprompt", ""]
        return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Runner
# ------------------------------------------------------------------------------

FINISHED = "layout script finished"
PROBLEMS = re.compile(r"^(Error|Unrecognized layer|.*error while)")


class MagicError(Exception):
    pass


def run(script, folder, cell, drc=True):
    """Write the script into folder, run Magic there and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [folder / f"{cell}.gds", folder / f"{cell}.mag", *folder.glob("tsense_*fet_*.mag")]:
        stale.unlink(missing_ok=True)

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise MagicError(f"{rcfile}: no such file; set PDK_ROOT")
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")

    tcl = folder / f"{cell}.tcl"
    tcl.write_text(script.text(f"{cell}.gds", drc=drc))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{cell}.log").write_text(log)

    where = folder / f"{cell}.log"
    errors = [line for line in log.splitlines() if PROBLEMS.match(line)]
    if result.returncode != 0:
        raise MagicError(f"magic exited with {result.returncode}; see {where}")
    if errors:
        raise MagicError(f"magic reported: {errors[0]}; see {where}")
    if FINISHED not in log:
        raise MagicError(f"magic stopped before the end of {tcl}; see {where}")
    gds = folder / f"{cell}.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise MagicError(f"magic wrote no {gds}; see {where}")
    return log
