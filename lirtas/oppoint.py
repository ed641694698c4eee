# ==============================================================================
#  oppoint.py    operating point report of every device
# ==============================================================================

import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import HDL_PYTHON, ROOT, InputError
from . import spice, squarelaw
from .sizes import load, source
from .topology import units

QUANTITIES = ("id", "vgs", "vds", "vth", "vdsat", "gm", "gds", "gmbs")
SATURATION_MARGIN = 0.05     # V above VDSAT
M1_HEADROOM       = 0.2      # V above Vov1 at the drain of M1
STRONG_INVERSION  = 0.1      # V of VGS - Vth for M2 and M3
LEAKAGE_SHARE     = 1e-3     # start-up injector current over I2
CURRENT_FLOOR     = 20e-9    # A, on-state supply current
OUT_FLOOR         = 0.3      # V, on-state OUT

# Devices held to saturation; series chains are judged as a whole elsewhere.
SATURATED = ("M2", "M3", "M4", "M5", "M4C", "M5C")


@dataclass
class Unit:
    name: str
    kind: str
    id: float
    vgs: float
    vds: float
    vth: float
    vdsat: float
    gm: float = 0.0
    gds: float = 0.0
    gmbs: float = 0.0

    @property
    def overdrive(self):
        return abs(self.vgs) - abs(self.vth)

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)


def probe(instance, kind, quantity):
    return f"@m.xdut.x{instance.lower()}.msky130_fd_pr__{kind}_g5v0d10v5[{quantity}]"


def deck(block, found, seeds=""):
    saves = " ".join(probe(name, kind, quantity) for name, kind, *_ in found for quantity in QUANTITIES)
    echoes = "\n".join(f"echo {name.lower()}.{quantity} = $&{probe(name, kind, quantity)}"
                       for name, kind, *_ in found for quantity in QUANTITIES)
    return f"""Vdd vdd 0 {{vdd}}
Xdut vdd 0 out {block}
Cload out 0 1p
{seeds}
.control
save all {saves}
op
echo idd = $&i(vdd)
echo out = $&v(out)
echo vo2 = $&v(xdut.vo2)
echo vo3 = $&v(xdut.vo3)
echo vbp = $&v(xdut.vbp)
echo x4 = $&v(xdut.x4)
{echoes}
.endc
"""


def parse(log, found):
    """Units and node voltages from the log; a value that is missing or not a number is an error."""
    values = spice.values(log)

    def one(name):
        numbers = values.get(name)
        if not numbers or not math.isfinite(numbers[-1]):
            raise spice.SimulationError(f"the operating point printed no value for {name}")
        return numbers[-1]

    nodes = {name: one(name) for name in ("idd", "out", "vo2", "vo3", "vbp", "x4")}
    result = [Unit(name, kind, *(one(f"{name.lower()}.{quantity}") for quantity in QUANTITIES)) for name, kind, *_ in found]
    return nodes, result


def measure(block, process, temp, vdd, folder=None, sizes=None, seed=True, netlist=None):
    """Operating point of the committed netlist, or of a size table netlisted afresh.

    The loop nodes are seeded with the stage-1 solution unless seed is false; a
    netlist text given replaces the block's own, for cases built from it.
    """
    if sizes is None:
        # The units come from the table that the committed netlist was written from.
        name, devices = load(source(block))
        path = ROOT / "blocks" / block / f"{block}.spice"
        if netlist is None and not path.is_file():
            raise InputError(f"{path}: no such file; run 'lirtas netlist {block}' first")
        body = netlist if netlist is not None else path.read_text()
    else:
        name, devices = load(sizes)
        if name != block:
            raise InputError(f"{sizes}: 'block' is {name!r}, not {block!r}")
        body = netlist if netlist is not None else netlisted(block, sizes)
    found = units(block, devices)
    seeds = ""
    if seed:
        try:
            _, solution = squarelaw.stage1(block, devices, process, temp, vdd)
        except squarelaw.NoOnState as error:
            raise ZeroState(f"stage 1 gives no seed: {error}") from None
        seeds = squarelaw.nodeset(solution)
    text = f"* op report\n{spice.header(process, temp)}{body}\n{deck(block, found, seeds)}.param vdd={vdd}\n.end\n"
    nodes, result = parse(spice.run(text, folder), found)
    on_state(nodes, f"{process}, {temp:g} C, {vdd:g} V")
    return nodes, result


class ZeroState(spice.SimulationError):
    """The loop sits in its zero state, so the point has no figures."""


def on_state(nodes, where):
    """The on-state checks of the benches: 20 nA of supply current and OUT of 0.3 V."""
    current, out = -nodes["idd"], nodes["out"]
    if not (current >= CURRENT_FLOOR and out >= OUT_FLOOR):
        raise ZeroState(f"zero state at {where}: supply current {current * 1e9:.3g} nA, OUT {out:.4f} V; "
                        f"no figure is reported")


def netlisted(block, sizes):
    """Netlist text of a size table, written by the hdl21 netlister in its own venv."""
    if not HDL_PYTHON.is_file():
        raise InputError(f"{HDL_PYTHON}: no hdl21 venv; run 'make venv'")
    with tempfile.TemporaryDirectory(prefix="lirtas-op-") as folder:
        target = Path(folder) / f"{block}.spice"
        done = subprocess.run([str(HDL_PYTHON), "-m", "lirtas.netlist", block, str(target), str(Path(sizes).resolve())],
                              cwd=ROOT, capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
        if done.returncode != 0 or not target.is_file():
            raise InputError(done.stderr.strip() or f"the netlister wrote no {target.name}")
        return target.read_text()


def branches(nodes, result):
    """Branch currents in A: I1, I2, cascode bias, start-up, and the injector into VO2."""
    by_name = {unit.name: unit for unit in result}
    return {
        "total":    -nodes["idd"],
        "i1":       abs(by_name[_first(by_name, "M1")].id),
        "i2":       abs(by_name["M3"].id),
        "bias":     abs(by_name[_first(by_name, "MBN")].id),
        "startup":  abs(by_name[_first(by_name, "MSP")].id),
        "injector": abs(by_name["MSI"].id),
    }


def _first(by_name, device):
    return device if device in by_name else f"{device}_0"


def judge(nodes, result):
    """(check, value, limit, passed) for the headroom and inversion budgets."""
    by_name = {unit.name: unit for unit in result}
    checks = []
    for name in SATURATED:
        # the least margin over the fingers of a device
        margin = min(unit.margin for unit in members(by_name, name))
        checks.append((f"{name} VDS - VDSAT", margin, SATURATION_MARGIN, margin >= SATURATION_MARGIN))
    bottom = by_name[_last(by_name, "M1")]
    room = nodes["vo3"] - (bottom.overdrive + M1_HEADROOM)
    checks.append(("M1 VDS - (Vov1 + 0.2 V)", room, 0.0, room >= 0.0))
    for name in ("M2", "M3"):
        checks.append((f"{name} VGS - Vth", by_name[name].overdrive, STRONG_INVERSION, by_name[name].overdrive >= STRONG_INVERSION))
    current = branches(nodes, result)
    share = current["injector"] / current["i2"] if current["i2"] > 0 else math.inf
    checks.append(("MSI current / I2", share, LEAKAGE_SHARE, share <= LEAKAGE_SHARE))
    return checks


def members(by_name, device):
    """Units of one device: the device itself, or its fingers or series units."""
    found = [unit for name, unit in by_name.items() if re.fullmatch(rf"{device}(_\d+)?", name)]
    if not found:
        raise spice.SimulationError(f"the operating point has no unit of {device}")
    return found


def _last(by_name, device):
    chain = sorted((name for name in by_name if re.fullmatch(rf"{device}(_\d+)?", name)), key=lambda name: int(name.rpartition("_")[2]) if "_" in name else 0)
    return chain[-1]


def report(block, process, temp, vdd, sizes=None):
    nodes, result = measure(block, process, temp, vdd, sizes=sizes)
    table = f", {sizes}" if sizes else ""
    lines = [f"{block}{table} at {process}, {temp:g} C, {vdd:g} V",
             f"{'unit':8s} {'id nA':>10s} {'vgs':>7s} {'vds':>7s} {'vth':>7s} {'vgs-vth':>8s} {'vdsat':>7s} {'vds-vdsat':>10s}"]
    for unit in result:
        lines.append(f"{unit.name:8s} {abs(unit.id) * 1e9:10.2f} {unit.vgs:7.3f} {unit.vds:7.3f} {unit.vth:7.3f} "
                     f"{unit.overdrive:8.3f} {unit.vdsat:7.3f} {unit.margin:10.3f}")
    lines.append("")
    lines.append("nodes: " + "  ".join(f"{name} {value:.4f} V" for name, value in nodes.items() if name != "idd"))
    lines.append("branches: " + "  ".join(f"{name} {value * 1e9:.2f} nA" for name, value in branches(nodes, result).items()))
    lines.append("")
    for check, value, limit, passed in judge(nodes, result):
        lines.append(f"{check:28s} {value:10.4g}  limit {limit:g}  {'met' if passed else 'MISSED'}")
    return "\n".join(lines), nodes, result


# ------------------------------------------------------------------------------
#  Stage 1 against ngspice
# ------------------------------------------------------------------------------

def compare(block, sizes, corners, temps, vdd=3.3):
    """Rows of (corner, temp, stage 1, ngspice) with VO1, VO2, VO3 and I1 of each."""
    _, devices = load(sizes)
    rows = []
    for corner in corners:
        for temp in temps:
            _, solution = squarelaw.stage1(block, devices, corner, temp, vdd)
            nodes, result = measure(block, corner, temp, vdd, sizes=sizes)
            simulated = (nodes["out"], nodes["vo2"], nodes["vo3"], branches(nodes, result)["i1"])
            rows.append((corner, temp, (solution.vo1, solution.vo2, solution.vo3, solution.i1), simulated))
    return rows


def comparison_table(rows):
    lines = [f"{'corner':6s} {'T C':>5s}  {'VO1 s1/ng/err mV':>24s}  {'VO2 s1/ng/err mV':>24s}  "
             f"{'VO3 s1/ng/err mV':>24s}  {'I1 s1/ng nA, err %':>24s}"]
    for corner, temp, model, simulated in rows:
        cells = [f"{m:.4f} {s:.4f} {(m - s) * 1e3:+6.1f}" for m, s in zip(model[:3], simulated[:3])]
        cells.append(f"{model[3] * 1e9:.1f} {simulated[3] * 1e9:.1f} {(model[3] / simulated[3] - 1) * 100:+5.2f}")
        lines.append(f"{corner:6s} {temp:5g}  " + "  ".join(f"{cell:>24s}" for cell in cells))
    return "\n".join(lines)
