# ==============================================================================
#  floorplan.py    floor plan of both blocks and Magic run
# ==============================================================================

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from lirtas import ROOT, InputError
from lirtas.sizes import load
from lirtas.topology import order, resolve, units

from .magic import (GRID, M2_WIDTH, M3_WIDTH, MCON, TAP, TAP_WELL, Device, MagicError, Script, Unit,
                    run, snap)

FOLDER = ROOT / "build" / "layout"

# ------------------------------------------------------------------------------
#  Spacings
# ------------------------------------------------------------------------------

# Values in um; each one is the rule plus a small margin.
DIFF_TAP      = 0.38     # HV diffusion to guard tap
POLY_TAP      = 0.40     # poly of an end device to guard tap
POLY_GAP      = 0.25     # poly of two rows on different gate nets
ROW_GAP       = 0.45     # poly of the mirror row to the cascode row
EDGE_GAP      = 0.20     # poly of a stack end device to its ring
BAR_GAP       = 0.40     # cascode poly to the VO3 bar
BAR_PITCH     = 0.50     # VO3 bar to VO2 bar
TRUNK_PITCH   = 1.30     # VO3 trunk to VBP trunk
DUMMY_GAP     = 0.30     # poly of a stack dummy to the next row, for HVI spacing
HVI_GAP       = 1.20     # diffusion of two unit cells whose thick-oxide areas must not meet
FINGER_GAP    = 0.42     # diffusion of two mirror fingers
TAP_TO_TAP    = 0.80     # P+ ring to N+ ring, rule 0.76
HOLE_MARGIN   = 0.40     # diffusion or tap to the edge of the p-well hole
DNWELL_INSIDE = 1.03     # deep n-well beyond the p-well hole
DNWELL_OUT    = 0.40     # n-well beyond the deep n-well
WIRE          = 0.23     # first-metal straps and jogs
HVI_BELOW     = 0.30     # thick-oxide area beyond a P+ ring, grown by Magic to 0.84 um
WELL_GAP      = 2.05     # HV n-wells at different potentials, rule 2.0
WELL_PTAP     = 0.47     # n-well to the P+ ring around it, as between the two rings
WELL_NDIFF    = 0.50     # n-well to HV N+ diffusion, rule 0.43
BAR_RING      = 0.20     # VO2 bar to the ring of an n-well island


@dataclass(frozen=True)
class Rows:
    """Devices of a block by the place the floor plan gives them."""

    mirror:   tuple      # output and input fingers of the common-centroid row
    cascode:  tuple      # their cascodes, each under its own finger
    bias:     str        # bias diode, at the left under the bars
    holder:   str        # start-up holder, under the bias diode
    stack:    tuple      # series units on one gate, top down
    upper:    str        # island device, under the cascode row at the right
    lower:    str        # diode under the island
    injector: str        # start-up injector, beside the stack


def check_rows(block, rows):
    """Every device of the block in one place, each region with its own kind."""
    mirror_kind = "pfet" if block.rails.mirror == "VDD" else "nfet"
    named = {}
    for field in ("mirror", "cascode", "bias", "holder", "stack", "upper", "lower", "injector"):
        value = getattr(rows, field)
        for name in (value,) if isinstance(value, str) else value:
            if name not in block.connections:
                raise InputError(f"layout {block.name}: rows.{field}: {name} is not a device of {block.name}")
            if name in named:
                raise InputError(f"layout {block.name}: rows.{field}: {name} is placed in rows.{named[name]} too")
            named[name] = field
            in_mirror_region = field in ("mirror", "cascode", "bias", "holder")
            if (block.kind(name) == mirror_kind) != in_mirror_region:
                raise InputError(f"layout {block.name}: rows.{field}: {name} is a {block.kind(name)}, which "
                                 f"the floor plan of {block.name} does not draw there")
    missing = [name for name in block.connections if name not in named]
    if missing:
        raise InputError(f"layout {block.name}: rows: {missing[0]} has no place in the floor plan")


def chains(block, devices):
    """Units of every device in drain-to-source order, keyed by device name."""
    found = {}
    for instance, kind, w, l, drain, gate, source, bulk in units(block, devices):
        name = instance.rsplit("_", 1)[0] if instance not in devices else instance
        found.setdefault(name, []).append(
            dict(instance=instance, kind=kind, w=w, l=l, drain=drain, gate=gate, source=source, bulk=bulk))
    return found


def tap(rail):
    """Ring layers of a region on that rail: an N+ ring sits in an n-well."""
    return ("mvnsd", "mvnsc") if rail == "VDD" else ("mvpsd", "mvpsc")


# ------------------------------------------------------------------------------
#  Floor plan
# ------------------------------------------------------------------------------

class Floorplan:
    """The mirror region on top, the sensing region below it, and the island
    of the upper diode in the mirror region: block A's wells as drawn, block
    B's with each device's kind and each rail swapped."""

    def __init__(self, block, rows, devices):
        check_rows(block, rows)
        self.block = block
        self.rows = rows
        self.devices = devices
        self.chains = chains(block, devices)
        self.script = Script(block.name)
        self.placed = []

        nodes = block.nodes
        self.top_rail = block.rails.mirror
        self.bottom_rail = block.rails.sense
        self.out, self.vo2, self.vo3, self.vbias = nodes.vo1, nodes.vo2, nodes.vo3, nodes.vbias
        self.drain_net = {rows.mirror[0]: nodes.x4, rows.mirror[1]: nodes.x5}
        self.size()

    def kind(self, name):
        return self.block.kind(name)

    # --------------------------------------------------------------------------
    #  Units and coordinates
    # --------------------------------------------------------------------------

    def size(self):
        d, r = self.devices, self.rows
        reference = self.block.devices.m1
        for name in r.stack:
            if d[name].l != d[reference].l:
                names = ", ".join(r.stack)
                raise InputError(f"{self.block.name}: the {self.kind(reference)[0].upper()}MOS stack shares one "
                                 f"poly gate, so {names} need one length, not {d[reference].l} and {d[name].l}")

        # drawn fingers, already halved where both counts are odd
        finger, cascode = self.chains[r.mirror[0]][0], self.chains[r.cascode[0]][0]
        self.mirror  = Unit(finger["kind"], finger["w"], finger["l"], 40)
        self.cascode = Unit(cascode["kind"], cascode["w"], cascode["l"], 60)
        self.bias    = Unit(self.kind(r.bias), d[r.bias].w, d[r.bias].l, 60)
        self.holder  = Unit(self.kind(r.holder), d[r.holder].w, d[r.holder].l, 60)
        self.stack   = {name: Unit(self.kind(name), d[name].w, d[name].l, 60) for name in r.stack}
        self.dummy   = Unit(self.kind(reference), d[reference].w, d[reference].l, 60)
        self.upper   = Unit(self.kind(r.upper), d[r.upper].w, d[r.upper].l, 100)
        self.lower   = Unit(self.kind(r.lower), d[r.lower].w, d[r.lower].l, 100)
        self.inject  = Unit(self.kind(r.injector), d[r.injector].w, d[r.injector].l, 60)

        # mirror row: A for the output, B for the input, a dummy at each end
        self.row = order(len(self.chains[r.mirror[0]]), len(self.chains[r.mirror[1]]))
        self.pitch = snap(2 * max(self.mirror.diff_x, self.cascode.diff_x) + FINGER_GAP)
        half_row = (len(self.row) + 1) / 2 * self.pitch
        ring_x = snap(half_row + self.mirror.diff_x + DIFF_TAP + TAP / 2)

        # The ring is as wide as the mirror row, or wider where the start-up
        # stack and the island need it; each deficit closes at two per um.
        for _ in range(4):
            short = self.plan(ring_x)
            if short <= 0:
                return
            ring_x = snap(ring_x + short / 2 + GRID)
        raise InputError(f"{self.block.name}: no ring width fits the floor plan; {short:.2f} um short")

    def plan(self, ring_x):
        """Coordinates of every row at this ring width; returns the width still missing."""
        self.ring_x = ring_x
        inner = self.ring_x - TAP / 2 - DIFF_TAP

        # mirror region, top down from the mirror at y = 0
        self.y_ring_top = snap(self.mirror.poly_y + POLY_TAP + TAP / 2)
        self.y_cascode = snap(-(self.mirror.poly_y + ROW_GAP + self.cascode.poly_y))
        self.y_jog = snap((-self.mirror.strip_y + self.y_cascode + self.cascode.strip_y) / 2)
        self.y_vbp = snap(self.y_cascode - self.cascode.strip_y)
        self.y_vo3 = snap(self.y_cascode - self.cascode.poly_y - BAR_GAP)
        self.y_vo2 = snap(self.y_vo3 - BAR_PITCH)
        self.y_bias = snap(self.y_vo2 - WIRE / 2 - 0.20 - self.bias.strip_y - WIRE / 2)
        self.x_bias = snap(-inner + self.bias.diff_x)
        bias_rows = len(self.chains[self.rows.bias])
        self.y_bias_rows = [snap(self.y_bias - (bias_rows - 1 - k) * 2 * self.bias.strip_y)
                            for k in range(bias_rows)]
        start_rows = len(self.chains[self.rows.holder])
        start_pitch = 2 * self.holder.strip_y
        self.y_start_top = snap(self.y_bias_rows[0] - self.bias.poly_y - POLY_GAP - self.holder.poly_y)
        self.y_start = [snap(self.y_start_top - (start_rows - 1 - k) * start_pitch) for k in range(start_rows)]
        self.x_start = snap(-inner + self.holder.diff_x)
        left_neighbour = max(self.x_start + self.holder.diff_x, self.x_bias + self.bias.diff_x)

        # island of the upper diode, right of the start-up stack
        if self.top_rail == "VDD":
            short, ring_limit = self.plan_pwell_island(left_neighbour)
        else:
            short, ring_limit = self.plan_nwell_island(left_neighbour)
        ring_bottom = self.y_start[0] - self.holder.poly_y - POLY_TAP - TAP / 2
        self.y_ring_mirror = snap(min(ring_bottom, ring_limit))

        # sensing region below
        self.y_ring_sense_top = snap(self.y_ring_mirror - TAP - TAP_TO_TAP)
        edge = self.y_ring_sense_top - TAP / 2 - EDGE_GAP
        self.y_dummy_top = snap(edge - self.dummy.poly_y)
        self.x_stack = snap(-inner + self.dummy.diff_x)
        sequence = []
        for name in self.rows.stack:
            sequence += [(name, member) for member in self.chains[name]]
        self.stack_rows = self.fold(sequence, 1)
        height = self.y_ring_sense_top - self.stack_bottom()
        widths = {self.stack[name].w for name in self.rows.stack}
        if height > 2 * self.ring_x and len(widths) == 1:
            self.stack_rows = self.fold(sequence, math.ceil(height / (2 * self.ring_x)))
        self.columns = sorted({x for name, member, row, x, y in self.stack_rows})
        self.y_dummy_bottom = snap(min(y - row.poly_y for name, member, row, x, y in self.stack_rows)
                                   - DUMMY_GAP - self.dummy.poly_y)
        self.y_ring_sense_bottom = self.stack_bottom()

        self.y_inject = snap(edge - self.inject.poly_y)
        self.x_inject = snap(self.columns[-1] + self.dummy.diff_x + HVI_GAP + self.inject.diff_x)
        self.y_lower = snap(edge - self.lower.poly_y)
        # left pads of both diodes on the column of the OUT trunk
        self.x_lower = snap(self.x_upper - self.upper.pad_x + self.lower.pad_x)
        short = max(short, self.x_inject + self.inject.diff_x + 0.5 - (self.x_lower - self.lower.diff_x))

        # trunk columns
        self.x_vo3 = -self.ring_x
        self.x_vbp = snap(-self.ring_x + TRUNK_PITCH)
        self.x_vo2 = self.x_start
        self.x_sn = snap(self.x_stack + self.dummy.pad_x)
        self.x_out = snap(self.x_upper - self.upper.pad_x)
        return short

    def fold(self, sequence, count):
        """Stack rows as (device, member, unit, x, y), top down in count
        columns that run down, up, down; the column height is odd, so that
        a chain turning at both ends of a column links on the outer sides."""
        if count == 1:
            rows, y, previous = [], None, None
            for name, member in sequence:
                row = self.stack[name]
                if y is None:
                    y = snap(self.y_dummy_top - self.dummy.poly_y - DUMMY_GAP - row.poly_y)
                else:
                    y = snap(y - previous.strip_y - row.strip_y)
                rows.append((name, member, row, self.x_stack, y))
                previous = row
            return rows
        height = math.ceil(len(sequence) / count)
        height += 1 - height % 2
        unit = self.stack[sequence[0][0]]
        pitch = snap(2 * max(unit.diff_x, self.dummy.diff_x) + FINGER_GAP)
        top = snap(self.y_dummy_top - self.dummy.poly_y - DUMMY_GAP - unit.poly_y)
        rows = []
        for index, (name, member) in enumerate(sequence):
            column, place = divmod(index, height)
            if column % 2:
                place = height - 1 - place
            rows.append((name, member, self.stack[name], snap(self.x_stack + column * pitch),
                         snap(top - place * 2 * unit.strip_y)))
        return rows

    def stack_bottom(self):
        """Centre line of the sensing ring's bottom side under the stack rows."""
        lowest = min(y - row.poly_y for name, member, row, x, y in self.stack_rows)
        dummy = snap(lowest - DUMMY_GAP - self.dummy.poly_y)
        return snap(dummy - self.dummy.poly_y - EDGE_GAP - TAP / 2)

    def plan_pwell_island(self, left_neighbour):
        """Block A: the upper NMOS in a p-well over deep n-well, cut out of the
        PMOS n-well; returns the width missing and the lowest ring bottom."""
        upper = self.upper
        self.dnwell_right = snap(self.ring_x + TAP / 2 + TAP_WELL - DNWELL_OUT - 0.05)
        self.hole_right = snap(self.dnwell_right - DNWELL_INSIDE)
        self.x_upper = snap(self.hole_right - HOLE_MARGIN - upper.diff_x)
        self.x_tap = snap(self.x_upper - upper.diff_x - DIFF_TAP - TAP / 2)
        self.hole_left = snap(self.x_tap - TAP / 2 - HOLE_MARGIN)
        self.dnwell_left = snap(self.hole_left - DNWELL_INSIDE)
        hole_half = max(upper.half_w + HOLE_MARGIN, upper.poly_y + 0.1)
        self.dnwell_top = snap(self.y_cascode - self.cascode.poly_y - 0.30)
        self.y_upper = snap(self.dnwell_top - DNWELL_INSIDE - hole_half)
        self.hole = (self.hole_left, snap(self.y_upper - hole_half), self.hole_right, snap(self.y_upper + hole_half))
        self.dnwell = (self.dnwell_left, snap(self.hole[1] - DNWELL_INSIDE), self.dnwell_right, self.dnwell_top)
        short = left_neighbour + 0.5 - self.dnwell_left
        well_bottom_for_island = self.dnwell[1] - DNWELL_OUT - 0.05
        return short, well_bottom_for_island + TAP_WELL + TAP / 2

    def plan_nwell_island(self, left_neighbour):
        """Block B: the upper PMOS in an n-well of its own on OUT, ringed by
        its N+ tap, in the P+ ring's region; returns the width missing and the
        lowest ring bottom, which keeps the sensing region's n-well away."""
        upper = self.upper
        well = TAP / 2 + TAP_WELL
        right = snap(self.ring_x - TAP / 2 - WELL_PTAP - well)
        self.x_upper = snap(right - TAP / 2 - DIFF_TAP - upper.diff_x)
        left = snap(self.x_upper - upper.diff_x - DIFF_TAP - TAP / 2)
        top = snap(self.y_vo2 - WIRE / 2 - BAR_RING - TAP / 2)
        self.y_upper = snap(top - TAP / 2 - POLY_TAP - upper.poly_y)
        bottom = snap(self.y_upper - upper.poly_y - POLY_TAP - TAP / 2)
        self.island_ring = (left, bottom, right, top)
        self.island_well = (snap(left - well), snap(bottom - well), snap(right + well), snap(top + well))
        short = left_neighbour + WELL_NDIFF - self.island_well[0]
        sensing_well_top = self.island_well[1] - WELL_GAP
        return short, sensing_well_top - well + TAP + TAP_TO_TAP

    def bbox(self):
        def beyond(rail):
            return TAP / 2 + (TAP_WELL if rail == "VDD" else HVI_BELOW)
        well = TAP / 2 + TAP_WELL
        return (-self.ring_x - well, self.y_ring_sense_bottom - beyond(self.bottom_rail),
                self.ring_x + well, self.y_ring_top + beyond(self.top_rail))

    # --------------------------------------------------------------------------
    #  Drawing helpers
    # --------------------------------------------------------------------------

    def place(self, name, unit, x, y, left, right, gate):
        device = Device(name, unit, snap(x), snap(y), left, right, gate)
        self.script.device(device)
        self.placed.append(device)
        return device

    def m1(self, x0, y0, x1, y1):
        self.script.paint("metal1", x0, y0, x1, y1)

    def strap(self, device, side, y):
        """Pad extended vertically to y."""
        x0, y0, x1, y1 = device.pad_rect(side)
        self.m1(x0, min(y0, y), x1, max(y1, y))

    def stub(self, device, side, x):
        """Pad extended horizontally to x."""
        x0, y0, x1, y1 = device.pad_rect(side)
        half = min(0.2, device.unit.w / 2)
        self.m1(min(x0, x), device.y - half, max(x1, x), device.y + half)

    def gate_to_pad(self, device, strip, side):
        """Diode connection: gate strip joined to a pad."""
        sx0, sy0, sx1, sy1 = device.strip_rect(strip)
        px0, py0, px1, py1 = device.pad_rect(side)
        if side == "right":
            self.m1(sx1 - 0.3, sy0, px1, sy1)
        else:
            self.m1(px0, sy0, sx0 + 0.3, sy1)
        self.m1(px0, min(py0, sy0), px1, max(py1, sy1))

    def link(self, lower, upper, side):
        ax0, ay0, ax1, ay1 = lower.pad_rect(side)
        bx0, by0, bx1, by1 = upper.pad_rect(side)
        self.m1(min(ax0, bx0), min(ay0, by0), max(ax1, bx1), max(ay1, by1))

    def ring(self, x0, y0, x1, y1, tap, contact):
        """Closed guard ring on the centre line x0 y0 x1 y1, tap to first metal."""
        s = self.script
        half = TAP / 2
        sides = [(x0 - half, y0 - half, x1 + half, y0 + half),
                 (x0 - half, y1 - half, x1 + half, y1 + half),
                 (x0 - half, y0 - half, x0 + half, y1 + half),
                 (x1 - half, y0 - half, x1 + half, y1 + half)]
        for rect in sides:
            s.paint(tap, *rect)
            s.paint("locali", *rect)
            s.paint("metal1", *rect)
        # Cuts stop short of the corners, where two contact areas would meet at an angle.
        cut = MCON / 2
        inset = half + 0.2
        cuts = [(x0 + inset, y0 - cut, x1 - inset, y0 + cut),
                (x0 + inset, y1 - cut, x1 - inset, y1 + cut),
                (x0 - cut, y0 + inset, x0 + cut, y1 - inset),
                (x1 - cut, y0 + inset, x1 + cut, y1 - inset)]
        for rect in cuts:
            s.paint(contact, *rect)
            s.paint("mcon", *rect)

    def region(self, rail, y_bottom, y_top):
        """Guard ring of a region across the block; an n-well under an N+ ring."""
        well = TAP / 2 + TAP_WELL
        if rail == "VDD":
            self.script.comment("N-well and N+ guard ring to VDD")
            self.script.paint("nwell", -self.ring_x - well, y_bottom - well, self.ring_x + well, y_top + well)
        else:
            self.script.comment("P+ guard ring to VSS, the only substrate tie")
        self.ring(-self.ring_x, y_bottom, self.ring_x, y_top, *tap(rail))

    def rail_stubs(self, devices, rail):
        for device in devices:
            if device.left == rail:
                self.stub(device, "left", -self.ring_x)

    def spine(self, devices, x):
        """First-metal gate spine over the strips of a serpentine."""
        bottom = devices[0].strip("bottom")[1]
        top = devices[-1].strip("top")[1]
        self.m1(x - WIRE / 2, bottom - 0.115, x + WIRE / 2, top + 0.115)
        return bottom, top

    # --------------------------------------------------------------------------
    #  Mirror region
    # --------------------------------------------------------------------------

    def mirror_region(self):
        s, r = self.script, self.rows
        mirror, cascode = self.mirror, self.cascode
        rail = self.top_rail
        self.region(rail, self.y_ring_mirror, self.y_ring_top)

        s.comment(f"Mirror row, dummy {' '.join(self.row)} dummy")
        # drains face as in a mirror image about the row centre
        n = len(self.row)
        drain_left = [k % 2 == 0 for k in range(n // 2)]
        drain_left = drain_left + [True] * (n % 2) + [not left for left in reversed(drain_left)]
        names = {"A": r.mirror[0], "B": r.mirror[1]}
        dummy = f"D{mirror.kind[0].upper()}"
        self.fingers = [self.place(f"{dummy}0", mirror, -(n + 1) / 2 * self.pitch, 0, rail, rail, rail)]
        count = {name: 0 for name in r.mirror}
        for k, letter in enumerate(self.row):
            name = names[letter]
            drain = self.drain_net[name]
            left, right = (drain, rail) if drain_left[k] else (rail, drain)
            x = (k + 1 - (n + 1) / 2) * self.pitch
            self.fingers.append(self.place(f"{name}_{count[name]}", mirror, x, 0, left, right, self.vo3))
            count[name] += 1
        self.fingers.append(self.place(f"{dummy}1", mirror, (n + 1) / 2 * self.pitch, 0, rail, rail, rail))
        active = self.fingers[1:-1]

        s.comment("Cascode row under the mirror fingers")
        self.cascodes = []
        cascode_of = dict(zip(r.mirror, r.cascode))
        count = {name: 0 for name in r.cascode}
        for finger in active:
            device = finger.name.rsplit("_", 1)[0]
            name = cascode_of[device]
            inner_drain = self.vo2 if device == r.mirror[0] else self.vo3
            source = finger.left if finger.left != rail else finger.right
            side = "left" if finger.left == source else "right"
            left, right = (source, inner_drain) if side == "left" else (inner_drain, source)
            unit = self.place(f"{name}_{count[name]}", cascode, finger.x, self.y_cascode, left, right, self.vbias)
            count[name] += 1
            self.cascodes.append(unit)

        s.comment("Mirror sources and dummies to the ring")
        for finger in self.fingers:
            for side in ("left", "right"):
                if (finger.left if side == "left" else finger.right) == rail:
                    self.strap(finger, side, self.y_ring_top)
            if finger.gate == rail:
                x0, y0, x1, y1 = finger.strip_rect("top")
                self.m1(finger.x - 0.3, y0, finger.x + 0.3, self.y_ring_top)

        x4, x5 = self.drain_net[r.mirror[0]], self.drain_net[r.mirror[1]]
        s.comment(f"{x4} and {x5} jogs, joined on a second-metal rail each")
        # Fingers of one device share their inner node, or LVS sees parallel pairs.
        rail_y = {x4: snap(self.y_jog + 0.3), x5: snap(self.y_jog - 0.3)}
        self.jogs = {}
        rails = {}
        for finger, device in zip(active, self.cascodes):
            side = "left" if finger.left in (x4, x5) else "right"
            net = finger.left if side == "left" else finger.right
            fx, _ = finger.pad(side)
            cx, _ = device.pad(side)
            top = -mirror.half_w
            bottom = self.y_cascode + cascode.half_w
            self.m1(fx - WIRE / 2, self.y_jog - WIRE / 2, fx + WIRE / 2, top)
            self.m1(min(fx, cx) - WIRE / 2, self.y_jog - WIRE / 2, max(fx, cx) + WIRE / 2, self.y_jog + WIRE / 2)
            self.m1(cx - WIRE / 2, bottom, cx + WIRE / 2, self.y_jog + WIRE / 2)
            self.jogs.setdefault(net, []).append((min(fx, cx) - WIRE / 2, self.y_jog - WIRE / 2,
                                                  max(fx, cx) + WIRE / 2, self.y_jog + WIRE / 2))
            x_via = fx if rail_y[net] > self.y_jog else cx
            s.via1(x_via, rail_y[net])
            rails.setdefault(net, []).append(x_via)
        for net, xs in rails.items():
            if len(xs) > 1:
                s.wire("metal2", [(min(xs), rail_y[net]), (max(xs), rail_y[net])], M2_WIDTH)

        s.comment(f"Cascode drains to the {self.vo3} and {self.vo2} bars")
        # VO3 collects on second metal, so the VO2 straps cross it on first metal.
        vo3_x, vo2_x = [], []
        for device in self.cascodes:
            for side in ("left", "right"):
                net = device.left if side == "left" else device.right
                if net == self.vo3:
                    self.strap(device, side, self.y_vo3)
                    x, _ = device.pad(side)
                    s.via1(x, self.y_vo3)
                    vo3_x.append(x)
                elif net == self.vo2:
                    self.strap(device, side, self.y_vo2)
                    vo2_x.append(device.pad(side)[0])
        half = WIRE / 2
        s.wire("metal2", [(self.x_vo3, self.y_vo3), (max(vo3_x), self.y_vo3)], M2_WIDTH)
        self.vo3_bar = (self.x_vo3, self.y_vo3 - M2_WIDTH / 2, max(vo3_x), self.y_vo3 + M2_WIDTH / 2)
        drain_upper = snap(self.x_upper + self.upper.pad_x)
        self.vo2_bar = (min(vo2_x + [self.x_start]) - half, self.y_vo2 - half, drain_upper + half, self.y_vo2 + half)
        self.m1(*self.vo2_bar)

        s.comment(f"{self.vo3} gate bar and {self.vbias} gate bar")
        y_gate = active[0].strip("top")[1]
        for finger in active:
            s.via1(*finger.strip("top"))
        s.wire("metal2", [(self.x_vo3, y_gate), (active[-1].x, y_gate)], M2_WIDTH)
        for device in self.cascodes:
            s.via1(*device.strip("bottom"))
        # The bias diode's drain ends on the right of its top unit for an odd
        # count, else on the left, beside the trunk that it then joins.
        riser_side = "right" if len(self.y_bias_rows) % 2 else "left"
        x_riser = snap(self.x_bias + self.bias.pad_x) if riser_side == "right" else self.x_vbp
        x_end = max(self.cascodes[-1].x, x_riser)
        s.wire("metal2", [(self.x_vbp, self.y_vbp), (x_end, self.y_vbp)], M2_WIDTH)
        self.vbp_bar = (self.x_vbp, self.y_vbp - M2_WIDTH / 2, x_end, self.y_vbp + M2_WIDTH / 2)

        s.comment(f"Bias diode {r.bias}")
        bias = self.serpentine(r.bias, self.bias, self.x_bias, self.y_bias_rows)
        self.rail_stubs(bias, rail)
        if len(bias) > 1:
            self.spine(bias, self.x_bias)
        self.gate_to_pad(bias[-1], "top", riser_side)
        x_pad, y_pad = bias[-1].pad(riser_side)
        if riser_side == "right":
            # third metal, over the VO3 and VO2 bars
            s.stack(x_pad, y_pad)
            s.wire("metal3", [(x_pad, self.y_vbp), (x_pad, y_pad)], M3_WIDTH)
            s.via2(x_pad, self.y_vbp)
        else:
            s.via1(x_pad, y_pad)
            s.wire("metal2", [(x_pad, y_pad), (self.x_vbp, y_pad)], M2_WIDTH)
            s.via2(self.x_vbp, y_pad)

        s.comment(f"Start-up stack {r.holder}")
        start = self.serpentine(r.holder, self.holder, self.x_start, self.y_start)
        self.rail_stubs(start, rail)
        spine_bottom, spine_top = self.spine(start, self.x_start)
        self.start_spine = (self.x_start, spine_bottom, spine_top)

        # VO2 from the cascode bar down to the start-up gates
        s.via1(self.x_start, self.y_vo2)
        s.via1(self.x_start, spine_top)
        s.wire("metal2", [(self.x_start, self.y_vo2), (self.x_start, spine_top)], M2_WIDTH)

        # SN from the top start-up unit to its trunk
        top = start[-1]
        side = "left" if top.left == "SN" else "right"
        x_pad, y_pad = top.pad(side)
        s.via1(x_pad, y_pad)
        s.wire("metal2", [(x_pad, y_pad), (self.x_sn, y_pad)], M2_WIDTH)
        s.via2(self.x_sn, y_pad)
        self.sn_top = y_pad
        self.sn_label = (min(x_pad, self.x_sn) + 0.5, y_pad - 0.1, min(x_pad, self.x_sn) + 0.9, y_pad + 0.1)

        s.comment(f"{self.vo3} bar and gate bar to the trunk")
        s.via2(self.x_vo3, self.y_vo3)
        s.via2(self.x_vo3, y_gate)
        self.vo3_top = y_gate

        s.via2(self.x_vbp, self.y_vbp)

    # --------------------------------------------------------------------------
    #  Island
    # --------------------------------------------------------------------------

    def pwell_island(self):
        s = self.script
        s.comment(f"{self.rows.upper} in a p-well over deep n-well")
        s.paint("dnwell", *self.dnwell)
        s.erase("nwell", *self.hole)
        upper = self.place(self.rows.upper, self.upper, self.x_upper, self.y_upper, self.out, self.vo2, self.vo2)

        # p-tap to OUT, joined to the source in local interconnect
        # on the grid, so that the tap, its li and its cuts keep their overlaps
        half_h = upper.unit.half_w
        x0, x1 = self.x_tap - TAP / 2, self.x_tap + TAP / 2
        s.paint("mvpsd", x0, self.y_upper - half_h, x1, self.y_upper + half_h)
        s.paint("locali", x0, self.y_upper - half_h + 0.07, x1, self.y_upper + half_h - 0.07)
        s.paint("mvpsc", self.x_tap - MCON / 2, self.y_upper - half_h + 0.15,
                self.x_tap + MCON / 2, self.y_upper + half_h - 0.15)
        x_source, _ = upper.pad("left")
        s.paint("locali", x0, self.y_upper - 0.1, x_source + MCON / 2, self.y_upper + 0.1)

        # VO2 bar down to the drain, gate tied to drain
        self.gate_to_pad(upper, "top", "right")
        self.strap(upper, "right", self.y_vo2)

        s.stack(self.x_out, self.y_upper)

    def nwell_island(self):
        s = self.script
        s.comment(f"{self.rows.upper} in an n-well of its own, N+ ring to {self.out}")
        x0, y0, x1, y1 = self.island_ring
        s.paint("nwell", *self.island_well)
        self.ring(x0, y0, x1, y1, *tap("VDD"))
        upper = self.place(self.rows.upper, self.upper, self.x_upper, self.y_upper, self.out, self.vo2, self.vo2)
        self.stub(upper, "left", x0)

        # The drain crosses the ring on second metal up to the VO2 bar.
        self.gate_to_pad(upper, "top", "right")
        x_drain, _ = upper.pad("right")
        y_via = snap(self.y_upper + upper.unit.half_w - 0.2)
        s.via1(x_drain, y_via)
        s.wire("metal2", [(x_drain, y_via), (x_drain, self.y_vo2)], M2_WIDTH)
        s.via1(x_drain, self.y_vo2)

        s.stack(self.x_out, self.y_upper)

    # --------------------------------------------------------------------------
    #  Sensing region
    # --------------------------------------------------------------------------

    def sensing_region(self):
        s, r = self.script, self.rows
        rail = self.bottom_rail
        self.region(rail, self.y_ring_sense_bottom, self.y_ring_sense_top)

        s.comment("Stack dummies")
        dummy = f"D{self.dummy.kind[0].upper()}"
        for column, x in enumerate(self.columns):
            top = self.place(f"{dummy}{2 * column}", self.dummy, x, self.y_dummy_top, rail, rail, rail)
            bottom = self.place(f"{dummy}{2 * column + 1}", self.dummy, x, self.y_dummy_bottom, rail, rail, rail)
            reach = -self.ring_x if column == 0 else snap(self.columns[column - 1] + self.dummy.pad_x)
            for unit, y_ring in ((top, self.y_ring_sense_top), (bottom, self.y_ring_sense_bottom)):
                self.stub(unit, "left", reach)
                self.strap(unit, "right", y_ring)
                strip = "top" if unit is top else "bottom"
                _, y0, _, y1 = unit.strip_rect(strip)
                self.m1(unit.x - 0.3, min(y0, y_ring), unit.x + 0.3, max(y1, y_ring))

        s.comment(f"Stack of {', '.join(r.stack[:-1])} and {r.stack[-1]} units on one {self.vo2} gate")
        rows = []
        for name in reversed(r.stack):
            places = [(x, y) for chain, member, row, x, y in self.stack_rows if chain == name]
            # a lone unit off the first column turns its drain towards the trunks
            first = "right" if len(places) == 1 and places[0][0] != self.x_stack else "left"
            rows += self.serpentine(name, self.stack[name], list(reversed(places)), first=first)
        for device in rows:
            if device.x == self.x_stack and device.left == rail:
                self.stub(device, "left", -self.ring_x)
            elif rail in (device.left, device.right):
                # Other rail pads reach the ring on second metal along the poly
                # contact row below, clear of the drain wires at the unit centres.
                x_pad, y_pad = device.pad("left" if device.left == rail else "right")
                y_row = snap(y_pad - device.unit.strip_y)
                s.via1(x_pad, y_pad)
                s.wire("metal2", [(x_pad, y_pad), (x_pad, y_row), (-self.ring_x, y_row)], M2_WIDTH)
                s.via1(-self.ring_x, y_row)
        spines = [self.spine(sorted((device for device in rows if device.x == x), key=lambda device: device.y), x)
                  for x in self.columns]
        spine_top = max(top for bottom, top in spines)
        for x, (bottom, top) in zip(self.columns[1:], spines[1:]):
            if top < spine_top:
                self.m1(x - WIRE / 2, top, x + WIRE / 2, spine_top + 0.115)

        s.comment(f"{self.vo2} from the stack to the start-up gates")
        for x in self.columns:
            s.via1(x, spine_top)
        s.wire("metal2", [(min(self.x_stack, self.x_vo2), spine_top), (max(self.columns[-1], self.x_vo2), spine_top)],
               M2_WIDTH)
        s.via2(self.x_vo2, spine_top)
        s.wire("metal3", [(self.x_vo2, spine_top), (self.x_vo2, self.start_spine[1])], M3_WIDTH)
        s.stack(self.x_vo2, self.start_spine[1])

        s.comment(f"Trunks for {self.vo3}, {self.vbias} and SN")
        pads = {}
        for device in rows:
            for side in ("left", "right"):
                pads.setdefault(device.left if side == "left" else device.right, device.pad(side))
        for net, x_trunk, y_end in ((self.vo3, self.x_vo3, self.vo3_top),
                                    (self.vbias, self.x_vbp, self.y_vbp),
                                    ("SN", self.x_sn, self.sn_top)):
            x_pad, y_pad = pads[net]
            s.via1(x_pad, y_pad)
            if x_pad != x_trunk:
                s.wire("metal2", [(x_pad, y_pad), (x_trunk, y_pad)], M2_WIDTH)
            s.via2(x_trunk, y_pad)
            s.wire("metal3", [(x_trunk, y_pad), (x_trunk, y_end)], M3_WIDTH)

        s.comment(f"Start-up injector {r.injector}")
        # source towards the VO2 column, so that its wire misses the drain
        injector = self.block.connections[r.injector]
        if self.x_vo2 > self.x_inject:
            node_side, rail_side = "right", "left"
            left, right = injector.drain, injector.source
        else:
            node_side, rail_side = "left", "right"
            left, right = injector.source, injector.drain
        inject = self.place(r.injector, self.inject, self.x_inject, self.y_inject, left, right, injector.gate)
        x_pad, y_pad = inject.pad(node_side)
        s.via1(x_pad, y_pad)
        s.wire("metal2", [(x_pad, y_pad), (self.x_vo2, y_pad)], M2_WIDTH)
        s.via2(self.x_vo2, y_pad)
        x_gate, y_gate = inject.strip("bottom")
        s.via1(x_gate, y_gate)
        s.wire("metal2", [(x_gate, y_gate), (self.x_sn, y_gate)], M2_WIDTH)
        s.via2(self.x_sn, y_gate)
        x_pad, y_pad = inject.pad(rail_side)
        s.via1(x_pad, y_pad)
        s.wire("metal2", [(x_pad, y_pad), (x_pad, self.y_ring_mirror)], M2_WIDTH)
        s.via1(x_pad, self.y_ring_mirror)

        s.comment(f"Lower diode {r.lower}")
        lower = self.place(r.lower, self.lower, self.x_lower, self.y_lower, self.out, rail, self.out)
        self.gate_to_pad(lower, "top", "left")
        self.stub(lower, "right", self.ring_x)
        s.stack(self.x_out, self.y_lower)
        s.wire("metal3", [(self.x_out, self.y_lower), (self.x_out, self.y_upper)], M3_WIDTH)
        self.out_pad = lower.pad_rect("left")

    def serpentine(self, name, unit, x, ys=None, first="left"):
        """Units of one series chain from its source, at x and rising ys, or
        at places (x, y) that step by a row in a column or by a column in a
        row; pads alternate so that each link lies beside both units."""
        places = [(x, y) for y in ys] if ys is not None else x
        members = list(reversed(self.chains[name]))
        near = [None] * len(members)
        for k in range(len(members) - 1):
            (xa, _), (xb, _) = places[k], places[k + 1]
            if xa != xb:
                near[k] = "left" if xb > xa else "right"
                near[k + 1] = "left" if xb > xa else "right"
        other = {"left": "right", "right": "left"}
        start = next((k for k, side in enumerate(near) if side), None)
        if start is None:
            start, near[0] = 0, first
        for k in range(start + 1, len(members)):
            if places[k][0] != places[k - 1][0]:
                continue
            side = other[near[k - 1]]
            if near[k] not in (None, side):
                raise InputError(f"{self.block.name}: {name} turns on an even column height")
            near[k] = side
        for k in range(start - 1, -1, -1):
            if near[k] is None:
                near[k] = other[near[k + 1]]
        placed = []
        for member, (x_unit, y_unit), side in zip(members, places, near):
            source, drain = member["source"], member["drain"]
            left, right = (source, drain) if side == "left" else (drain, source)
            placed.append(self.place(member["instance"], unit, x_unit, y_unit, left, right, member["gate"]))
        for lower, upper in zip(placed, placed[1:]):
            if lower.x == upper.x:
                side = "right" if lower.right == upper.right else "left"
                self.link(lower, upper, side)
            else:
                first, second = sorted((lower, upper), key=lambda device: device.x)
                x0, _, _, _ = first.pad_rect("right")
                _, _, x1, _ = second.pad_rect("left")
                half = min(0.2, unit.w / 2)
                self.m1(x0, first.y - half, x1, first.y + half)
        return placed

    # --------------------------------------------------------------------------
    #  Labels
    # --------------------------------------------------------------------------

    def labels(self):
        s = self.script
        s.comment("Ports and probed nets")
        port = {"VDD": 1, "VSS": 2, "OUT": 3}
        x = -2.0
        s.label(self.top_rail, "metal1", (x, self.y_ring_top - 0.1, x + 0.4, self.y_ring_top + 0.1),
                port=port[self.top_rail])
        s.label(self.bottom_rail, "metal1", (x, self.y_ring_sense_bottom - 0.1, x + 0.4, self.y_ring_sense_bottom + 0.1),
                port=port[self.bottom_rail])
        x0, y0, x1, y1 = self.out_pad
        s.label(self.out, "metal1", (x0 + 0.03, y0 + 0.05, x1 - 0.03, y0 + 0.25), port=port["OUT"])
        x0, y0, x1, y1 = self.vo2_bar
        s.label(self.vo2, "metal1", (x0 + 0.5, y0 + 0.02, x0 + 0.9, y1 - 0.02))
        x0, y0, x1, y1 = self.vo3_bar
        s.label(self.vo3, "metal2", (x1 - 0.6, y0 + 0.05, x1 - 0.2, y1 - 0.05))
        x0, y0, x1, y1 = self.vbp_bar
        s.label(self.vbias, "metal2", (x0 + 1.0, y0 + 0.05, x0 + 1.4, y1 - 0.05))
        for net in self.drain_net.values():
            x0, y0, x1, y1 = self.jogs[net][0]
            s.label(net, "metal1", (x0 + 0.05, y0 + 0.02, x1 - 0.05, y1 - 0.02))
        s.label("SN", "metal2", self.sn_label)

    def draw(self):
        self.mirror_region()
        if self.top_rail == "VDD":
            self.pwell_island()
        else:
            self.nwell_island()
        self.sensing_region()
        self.labels()

        # Every device is a 5 V one, so one thick-oxide area covers the block. Drawn per
        # unit cell, HVI leaves notches under 0.7 um between cells and Magic warns that
        # parent and child disagree.
        x0, y0, x1, y1 = self.bbox()
        self.script.mask_hint("HVI", (x0, y0, x1, y1))
        self.script.offset(-x0, -y0)
        return self.script


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def main(name, rows, title, argv=None):
    block = resolve(name)
    parser = argparse.ArgumentParser(prog=f"python3 -m layout.{name}", description=f"Draw {title} in Magic.")
    parser.add_argument("--sizes", type=Path, help="size table (default: sizes.toml, else start.toml)")
    parser.add_argument("--out", type=Path, default=FOLDER, help=f"output folder (default: {FOLDER.relative_to(ROOT)})")
    parser.add_argument("--no-drc", action="store_true", help="skip Magic's own DRC count")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        source = arguments.sizes or block.table
        devices = load(source, block)
        plan = Floorplan(block, rows, devices)
        script = plan.draw()
        log = run(script, arguments.out, name, drc=not arguments.no_drc)
    except (InputError, MagicError) as error:
        sys.exit(f"layout {name}: {error}")

    x0, y0, x1, y1 = plan.bbox()
    width, height = x1 - x0, y1 - y0
    print(f"layout {name}: {arguments.out / (name + '.gds')}")
    print(f"layout {name}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, "
          f"{len(plan.placed)} units, {time.monotonic() - started:.1f} s")
    for line in log.splitlines():
        if line.startswith("magic drc"):
            print(f"layout {name}: {line}")
