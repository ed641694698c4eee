# ==============================================================================
#  tsense_n.py    block A floor plan and Magic run
# ==============================================================================

import argparse
import sys
import time
from pathlib import Path

from lirtas import ROOT, InputError
from lirtas.sizes import load
from lirtas.topology import order, resolve, units

from .magic import (GRID, M2_WIDTH, M3_WIDTH, MCON, TAP, TAP_WELL, Device, MagicError, Script, Unit,
                    run, snap)

BLOCK   = "tsense_n"
CIRCUIT = resolve(BLOCK)
FOLDER  = ROOT / "build" / "layout"

# ------------------------------------------------------------------------------
#  Spacings
# ------------------------------------------------------------------------------

# Values in um; each one is the rule plus a small margin.
DIFF_TAP      = 0.38     # HV diffusion to guard tap
POLY_TAP      = 0.40     # poly of an end device to guard tap
POLY_GAP      = 0.25     # poly of two rows on different gate nets
ROW_GAP       = 0.45     # poly of the mirror row to the cascode row
EDGE_GAP      = 0.20     # poly of an NMOS end device to the P+ tap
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
HVI_BELOW     = 0.30     # thick-oxide area below the P+ ring, grown by Magic to 0.84 um


def source_file():
    """The size table that the netlist was written from."""
    return CIRCUIT.table


def chains(devices):
    """Units of every device in drain-to-source order, keyed by device name."""
    found = {}
    for instance, kind, w, l, drain, gate, source, bulk in units(CIRCUIT, devices):
        name = instance.rsplit("_", 1)[0] if instance not in devices else instance
        found.setdefault(name, []).append(
            dict(instance=instance, kind=kind, w=w, l=l, drain=drain, gate=gate, source=source, bulk=bulk))
    return found


# ------------------------------------------------------------------------------
#  Floor plan
# ------------------------------------------------------------------------------

class Floorplan:
    def __init__(self, devices):
        self.devices = devices
        self.chains = chains(devices)
        self.script = Script(BLOCK)
        self.placed = []
        self.size()

    # --------------------------------------------------------------------------
    #  Units and coordinates
    # --------------------------------------------------------------------------

    def size(self):
        d = self.devices
        for name in ("M1", "MBN", "MSN"):
            if d[name].l != d["M1"].l:
                raise InputError(f"{BLOCK}: the NMOS stack shares one poly gate, so M1, MBN and MSN "
                                 f"need one length, not {d['M1'].l} and {d[name].l}")

        # drawn fingers, already halved where both counts are odd
        finger, cascode = self.chains["M4"][0], self.chains["M4C"][0]
        self.mirror  = Unit("pfet", finger["w"], finger["l"], 40)
        self.cascode = Unit("pfet", cascode["w"], cascode["l"], 60)
        self.bias_p  = Unit("pfet", d["MBP"].w, d["MBP"].l, 60)
        self.start_p = Unit("pfet", d["MSP"].w, d["MSP"].l, 60)
        self.stack   = {name: Unit("nfet", d[name].w, d[name].l, 60) for name in ("MSN", "M1", "MBN")}
        self.dummy_n = Unit("nfet", d["M1"].w, d["M1"].l, 60)
        self.upper   = Unit("nfet", d["M2"].w, d["M2"].l, 100)
        self.lower   = Unit("nfet", d["M3"].w, d["M3"].l, 100)
        self.inject  = Unit("nfet", d["MSI"].w, d["MSI"].l, 60)

        # mirror row: A for M4, B for M5, a dummy at each end
        self.row = order(len(self.chains["M4"]), len(self.chains["M5"]))
        self.pitch = snap(2 * max(self.mirror.diff_x, self.cascode.diff_x) + FINGER_GAP)
        half_row = (len(self.row) + 1) / 2 * self.pitch
        ring_x = snap(half_row + self.mirror.diff_x + DIFF_TAP + TAP / 2)

        # The ring is as wide as the mirror row, or wider where the start-up
        # stack and the M2 island need it; each deficit closes at two per um.
        for _ in range(4):
            short = self.plan(ring_x)
            if short <= 0:
                return
            ring_x = snap(ring_x + short / 2 + GRID)
        raise InputError(f"{BLOCK}: no ring width fits the floor plan; {short:.2f} um short")

    def plan(self, ring_x):
        """Coordinates of every row at this ring width; returns the width still missing."""
        self.ring_x = ring_x
        inner = self.ring_x - TAP / 2 - DIFF_TAP

        # PMOS rows, top down from the mirror at y = 0
        self.y_ring_top = snap(self.mirror.poly_y + POLY_TAP + TAP / 2)
        self.y_cascode = snap(-(self.mirror.poly_y + ROW_GAP + self.cascode.poly_y))
        self.y_jog = snap((-self.mirror.strip_y + self.y_cascode + self.cascode.strip_y) / 2)
        self.y_vbp = snap(self.y_cascode - self.cascode.strip_y)
        self.y_vo3 = snap(self.y_cascode - self.cascode.poly_y - BAR_GAP)
        self.y_vo2 = snap(self.y_vo3 - BAR_PITCH)
        self.y_bias = snap(self.y_vo2 - WIRE / 2 - 0.20 - self.bias_p.strip_y - WIRE / 2)
        self.x_bias = snap(-inner + self.bias_p.diff_x)
        start_rows = len(self.chains["MSP"])
        start_pitch = 2 * self.start_p.strip_y
        self.y_start_top = snap(self.y_bias - self.bias_p.poly_y - POLY_GAP - self.start_p.poly_y)
        self.y_start = [snap(self.y_start_top - (start_rows - 1 - k) * start_pitch) for k in range(start_rows)]
        self.x_start = snap(-inner + self.start_p.diff_x)

        # p-well island of M2, right of the start-up stack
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
        left_neighbour = max(self.x_start + self.start_p.diff_x, self.x_bias + self.bias_p.diff_x)
        short = left_neighbour + 0.5 - self.dnwell_left

        ring_bottom = self.y_start[0] - self.start_p.poly_y - POLY_TAP - TAP / 2
        well_bottom_for_island = self.dnwell[1] - DNWELL_OUT - 0.05
        self.y_ring_pmos = snap(min(ring_bottom, well_bottom_for_island + TAP_WELL + TAP / 2))

        # NMOS region below
        self.y_ring_nmos_top = snap(self.y_ring_pmos - TAP - TAP_TO_TAP)
        edge = self.y_ring_nmos_top - TAP / 2 - EDGE_GAP
        self.y_dummy_top = snap(edge - self.dummy_n.poly_y)
        self.x_stack = snap(-inner + self.dummy_n.diff_x)
        self.stack_rows = []
        y = None
        previous = None
        order = []
        for name in ("MBN", "M1", "MSN"):
            order += [(name, member) for member in self.chains[name]]

        # rows top down; neighbours share their poly contact row
        for name, member in order:
            row = self.stack[name]
            if y is None:
                y = snap(self.y_dummy_top - self.dummy_n.poly_y - DUMMY_GAP - row.poly_y)
            else:
                y = snap(y - previous.strip_y - row.strip_y)
            self.stack_rows.append((name, member, row, y))
            previous = row
        last = self.stack_rows[-1]
        self.y_dummy_bottom = snap(last[3] - last[2].poly_y - DUMMY_GAP - self.dummy_n.poly_y)
        self.y_ring_nmos_bottom = snap(self.y_dummy_bottom - self.dummy_n.poly_y - EDGE_GAP - TAP / 2)

        self.y_inject = snap(edge - self.inject.poly_y)
        self.x_inject = snap(self.x_stack + self.dummy_n.diff_x + HVI_GAP + self.inject.diff_x)
        self.y_lower = snap(edge - self.lower.poly_y)
        self.x_lower = self.x_upper
        short = max(short, self.x_inject + self.inject.diff_x + 0.5 - (self.x_lower - self.lower.diff_x))

        # trunk columns
        self.x_vo3 = -self.ring_x
        self.x_vbp = snap(-self.ring_x + TRUNK_PITCH)
        self.x_vo2 = self.x_start
        self.x_sn = snap(self.x_stack + self.dummy_n.pad_x)
        self.x_out = snap(self.x_upper - self.upper.pad_x)
        return short

    def bbox(self):
        well = TAP / 2 + TAP_WELL
        return (-self.ring_x - well, self.y_ring_nmos_bottom - TAP / 2 - HVI_BELOW,
                self.ring_x + well, self.y_ring_top + well)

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
        x0, y0, _, _ = lower.pad_rect(side)
        _, _, x1, y1 = upper.pad_rect(side)
        self.m1(x0, y0, x1, y1)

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

    # --------------------------------------------------------------------------
    #  PMOS region
    # --------------------------------------------------------------------------

    def pmos(self):
        s = self.script
        mirror, cascode = self.mirror, self.cascode

        s.comment("N-well and N+ guard ring to VDD")
        well = TAP / 2 + TAP_WELL
        s.paint("nwell", -self.ring_x - well, self.y_ring_pmos - well, self.ring_x + well, self.y_ring_top + well)
        self.ring(-self.ring_x, self.y_ring_pmos, self.ring_x, self.y_ring_top, "mvnsd", "mvnsc")

        s.comment(f"Mirror row, dummy {' '.join(self.row)} dummy")
        # drains face as in a mirror image about the row centre
        n = len(self.row)
        drain_left = [k % 2 == 0 for k in range(n // 2)]
        drain_left = drain_left + [True] * (n % 2) + [not left for left in reversed(drain_left)]
        names = {"A": "M4", "B": "M5"}
        self.fingers = [self.place("DP0", mirror, -(n + 1) / 2 * self.pitch, 0, "VDD", "VDD", "VDD")]
        count = {"M4": 0, "M5": 0}
        for k, letter in enumerate(self.row):
            name = names[letter]
            drain = "X4" if name == "M4" else "X5"
            left, right = (drain, "VDD") if drain_left[k] else ("VDD", drain)
            x = (k + 1 - (n + 1) / 2) * self.pitch
            self.fingers.append(self.place(f"{name}_{count[name]}", mirror, x, 0, left, right, "VO3"))
            count[name] += 1
        self.fingers.append(self.place("DP1", mirror, (n + 1) / 2 * self.pitch, 0, "VDD", "VDD", "VDD"))
        active = self.fingers[1:-1]

        s.comment("Cascode row under the mirror fingers")
        self.cascodes = []
        count = {"M4C": 0, "M5C": 0}
        for finger in active:
            name = "M4C" if finger.name.startswith("M4") else "M5C"
            inner_drain = "VO2" if name == "M4C" else "VO3"
            source = finger.left if finger.left != "VDD" else finger.right
            side = "left" if finger.left == source else "right"
            left, right = (source, inner_drain) if side == "left" else (inner_drain, source)
            device = self.place(f"{name}_{count[name]}", cascode, finger.x, self.y_cascode, left, right, "VBP")
            count[name] += 1
            self.cascodes.append(device)

        s.comment("Mirror sources and dummies to the ring")
        for finger in self.fingers:
            for side in ("left", "right"):
                if (finger.left if side == "left" else finger.right) == "VDD":
                    self.strap(finger, side, self.y_ring_top)
            if finger.gate == "VDD":
                x0, y0, x1, y1 = finger.strip_rect("top")
                self.m1(finger.x - 0.3, y0, finger.x + 0.3, self.y_ring_top)

        s.comment("X4 and X5 jogs, joined on a second-metal rail each")
        # Fingers of one device share their inner node, or LVS sees parallel pairs.
        rail_y = {"X4": snap(self.y_jog + 0.3), "X5": snap(self.y_jog - 0.3)}
        self.jogs = {}
        rails = {}
        for finger, device in zip(active, self.cascodes):
            side = "left" if finger.left in ("X4", "X5") else "right"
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

        s.comment("Cascode drains to the VO3 and VO2 bars")
        # VO3 collects on second metal, so the VO2 straps cross it on first metal.
        vo3_x, vo2_x = [], []
        for device in self.cascodes:
            for side in ("left", "right"):
                net = device.left if side == "left" else device.right
                if net == "VO3":
                    self.strap(device, side, self.y_vo3)
                    x, _ = device.pad(side)
                    s.via1(x, self.y_vo3)
                    vo3_x.append(x)
                elif net == "VO2":
                    self.strap(device, side, self.y_vo2)
                    vo2_x.append(device.pad(side)[0])
        half = WIRE / 2
        s.wire("metal2", [(self.x_vo3, self.y_vo3), (max(vo3_x), self.y_vo3)], M2_WIDTH)
        self.vo3_bar = (self.x_vo3, self.y_vo3 - M2_WIDTH / 2, max(vo3_x), self.y_vo3 + M2_WIDTH / 2)
        drain_upper = snap(self.x_upper + self.upper.pad_x)
        self.vo2_bar = (min(vo2_x + [self.x_start]) - half, self.y_vo2 - half, drain_upper + half, self.y_vo2 + half)
        self.m1(*self.vo2_bar)

        s.comment("VO3 gate bar and VBP gate bar")
        y_gate = active[0].strip("top")[1]
        for finger in active:
            s.via1(*finger.strip("top"))
        s.wire("metal2", [(self.x_vo3, y_gate), (active[-1].x, y_gate)], M2_WIDTH)
        for device in self.cascodes:
            s.via1(*device.strip("bottom"))
        x_riser = snap(self.x_bias + self.bias_p.pad_x)
        x_end = max(self.cascodes[-1].x, x_riser)
        s.wire("metal2", [(self.x_vbp, self.y_vbp), (x_end, self.y_vbp)], M2_WIDTH)
        self.vbp_bar = (self.x_vbp, self.y_vbp - M2_WIDTH / 2, x_end, self.y_vbp + M2_WIDTH / 2)

        s.comment("Bias diode MBP")
        bias = self.place("MBP", self.bias_p, self.x_bias, self.y_bias, "VDD", "VBP", "VBP")
        self.stub(bias, "left", -self.ring_x)
        self.gate_to_pad(bias, "top", "right")
        # third metal, over the VO3 and VO2 bars
        x_pad, y_pad = bias.pad("right")
        s.stack(x_pad, y_pad)
        s.wire("metal3", [(x_pad, self.y_vbp), (x_pad, y_pad)], M3_WIDTH)
        s.via2(x_pad, self.y_vbp)

        s.comment("Start-up stack MSP")
        start = self.serpentine("MSP", self.start_p, self.x_start, self.y_start)
        self.stub(start[0], "left", -self.ring_x)
        spine_bottom = start[0].strip("bottom")[1]
        spine_top = start[-1].strip("top")[1]
        self.m1(self.x_start - WIRE / 2, spine_bottom - 0.115, self.x_start + WIRE / 2, spine_top + 0.115)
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

        s.comment("VO3 bar and gate bar to the trunk")
        s.via2(self.x_vo3, self.y_vo3)
        s.via2(self.x_vo3, y_gate)
        self.vo3_top = y_gate

        s.via2(self.x_vbp, self.y_vbp)

    # --------------------------------------------------------------------------
    #  M2 island
    # --------------------------------------------------------------------------

    def island(self):
        s = self.script
        s.comment("M2 in a p-well over deep n-well")
        s.paint("dnwell", *self.dnwell)
        s.erase("nwell", *self.hole)
        upper = self.place("M2", self.upper, self.x_upper, self.y_upper, "OUT", "VO2", "VO2")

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

    # --------------------------------------------------------------------------
    #  NMOS region
    # --------------------------------------------------------------------------

    def nmos(self):
        s = self.script
        s.comment("P+ guard ring to VSS, the only substrate tie")
        self.ring(-self.ring_x, self.y_ring_nmos_bottom, self.ring_x, self.y_ring_nmos_top, "mvpsd", "mvpsc")

        s.comment("Stack dummies")
        top = self.place("DN0", self.dummy_n, self.x_stack, self.y_dummy_top, "VSS", "VSS", "VSS")
        bottom = self.place("DN1", self.dummy_n, self.x_stack, self.y_dummy_bottom, "VSS", "VSS", "VSS")
        for dummy, y_ring in ((top, self.y_ring_nmos_top), (bottom, self.y_ring_nmos_bottom)):
            self.stub(dummy, "left", -self.ring_x)
            self.strap(dummy, "right", y_ring)
            strip = "top" if dummy is top else "bottom"
            _, y0, _, y1 = dummy.strip_rect(strip)
            self.m1(dummy.x - 0.3, min(y0, y_ring), dummy.x + 0.3, max(y1, y_ring))

        s.comment("Stack of MBN, M1 and MSN units on one VO2 gate")
        rows = []
        for name in ("MSN", "M1", "MBN"):
            ys = [y for chain, member, row, y in self.stack_rows if chain == name]
            rows += self.serpentine(name, self.stack[name], self.x_stack, sorted(ys))
        for device in rows:
            if device.left == "VSS":
                self.stub(device, "left", -self.ring_x)
        spine_bottom = rows[0].strip("bottom")[1]
        spine_top = rows[-1].strip("top")[1]
        self.m1(self.x_stack - WIRE / 2, spine_bottom - 0.115, self.x_stack + WIRE / 2, spine_top + 0.115)

        s.comment("VO2 from the stack to the start-up gates")
        s.via1(self.x_stack, spine_top)
        s.wire("metal2", [(self.x_stack, spine_top), (self.x_vo2, spine_top)], M2_WIDTH)
        s.via2(self.x_vo2, spine_top)
        s.wire("metal3", [(self.x_vo2, spine_top), (self.x_vo2, self.start_spine[1])], M3_WIDTH)
        s.stack(self.x_vo2, self.start_spine[1])

        s.comment("Trunks for VO3, VBP and SN")
        pads = {}
        for device in rows:
            for side in ("left", "right"):
                pads.setdefault(device.left if side == "left" else device.right, device.pad(side))
        for net, x_trunk, y_end in (("VO3", self.x_vo3, self.vo3_top),
                                    ("VBP", self.x_vbp, self.y_vbp),
                                    ("SN", self.x_sn, self.sn_top)):
            x_pad, y_pad = pads[net]
            s.via1(x_pad, y_pad)
            if x_pad != x_trunk:
                s.wire("metal2", [(x_pad, y_pad), (x_trunk, y_pad)], M2_WIDTH)
            s.via2(x_trunk, y_pad)
            s.wire("metal3", [(x_trunk, y_pad), (x_trunk, y_end)], M3_WIDTH)

        s.comment("Start-up injector MSI")
        inject = self.place("MSI", self.inject, self.x_inject, self.y_inject, "VO2", "VDD", "SN")
        x_pad, y_pad = inject.pad("left")
        s.via1(x_pad, y_pad)
        s.wire("metal2", [(x_pad, y_pad), (self.x_vo2, y_pad)], M2_WIDTH)
        s.via2(self.x_vo2, y_pad)
        x_gate, y_gate = inject.strip("bottom")
        s.via1(x_gate, y_gate)
        s.wire("metal2", [(x_gate, y_gate), (self.x_sn, y_gate)], M2_WIDTH)
        s.via2(self.x_sn, y_gate)
        x_pad, y_pad = inject.pad("right")
        s.via1(x_pad, y_pad)
        s.wire("metal2", [(x_pad, y_pad), (x_pad, self.y_ring_pmos)], M2_WIDTH)
        s.via1(x_pad, self.y_ring_pmos)

        s.comment("Lower diode M3")
        lower = self.place("M3", self.lower, self.x_lower, self.y_lower, "OUT", "VSS", "OUT")
        self.gate_to_pad(lower, "top", "left")
        self.stub(lower, "right", self.ring_x)
        s.stack(self.x_out, self.y_lower)
        s.wire("metal3", [(self.x_out, self.y_lower), (self.x_out, self.y_upper)], M3_WIDTH)
        self.out_pad = lower.pad_rect("left")

    def serpentine(self, name, unit, x, ys):
        """Units of one series chain, source on the left of the lowest row, pads alternating."""
        members = list(reversed(self.chains[name]))
        placed = []
        for k, (member, y) in enumerate(zip(members, ys)):
            near, far = member["source"], member["drain"]
            left, right = (near, far) if k % 2 == 0 else (far, near)
            placed.append(self.place(member["instance"], unit, x, y, left, right, member["gate"]))
        for lower, upper in zip(placed, placed[1:]):
            side = "right" if lower.right == upper.right else "left"
            self.link(lower, upper, side)
        return placed

    # --------------------------------------------------------------------------
    #  Labels
    # --------------------------------------------------------------------------

    def labels(self):
        s = self.script
        s.comment("Ports and probed nets")
        x = -2.0
        s.label("VDD", "metal1", (x, self.y_ring_top - 0.1, x + 0.4, self.y_ring_top + 0.1), port=1)
        s.label("VSS", "metal1", (x, self.y_ring_nmos_bottom - 0.1, x + 0.4, self.y_ring_nmos_bottom + 0.1),
                port=2)
        x0, y0, x1, y1 = self.out_pad
        s.label("OUT", "metal1", (x0 + 0.03, y0 + 0.05, x1 - 0.03, y0 + 0.25), port=3)
        x0, y0, x1, y1 = self.vo2_bar
        s.label("VO2", "metal1", (x0 + 0.5, y0 + 0.02, x0 + 0.9, y1 - 0.02))
        x0, y0, x1, y1 = self.vo3_bar
        s.label("VO3", "metal2", (x1 - 0.6, y0 + 0.05, x1 - 0.2, y1 - 0.05))
        x0, y0, x1, y1 = self.vbp_bar
        s.label("VBP", "metal2", (x0 + 1.0, y0 + 0.05, x0 + 1.4, y1 - 0.05))
        for net in ("X4", "X5"):
            x0, y0, x1, y1 = self.jogs[net][0]
            s.label(net, "metal1", (x0 + 0.05, y0 + 0.02, x1 - 0.05, y1 - 0.02))
        s.label("SN", "metal2", self.sn_label)

    def draw(self):
        self.pmos()
        self.island()
        self.nmos()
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

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.tsense_n", description="Draw block A in Magic.")
    parser.add_argument("--sizes", type=Path, help="size table (default: sizes.toml, else start.toml)")
    parser.add_argument("--out", type=Path, default=FOLDER, help=f"output folder (default: {FOLDER.relative_to(ROOT)})")
    parser.add_argument("--no-drc", action="store_true", help="skip Magic's own DRC count")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        source = arguments.sizes or source_file()
        devices = load(source, CIRCUIT)
        plan = Floorplan(devices)
        script = plan.draw()
        log = run(script, arguments.out, BLOCK, drc=not arguments.no_drc)
    except (InputError, MagicError) as error:
        sys.exit(f"layout {BLOCK}: {error}")

    x0, y0, x1, y1 = plan.bbox()
    width, height = x1 - x0, y1 - y0
    print(f"layout {BLOCK}: {arguments.out / (BLOCK + '.gds')}")
    print(f"layout {BLOCK}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, "
          f"{len(plan.placed)} units, {time.monotonic() - started:.1f} s")
    for line in log.splitlines():
        if line.startswith("magic drc"):
            print(f"layout {BLOCK}: {line}")


if __name__ == "__main__":
    main()
