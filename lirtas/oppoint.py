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
from .sizes import load
from .topology import units

QUANTITIES = ("id", "vgs", "vds", "vth", "vdsat", "gm", "gds", "gmbs", "isub", "ibd")
SATURATION_MARGIN = 0.05     # V above VDSAT
M1_HEADROOM       = 0.2      # V above Vov1 at the drain of M1
MIRROR_ROOM       = 0.1      # V of VO2 from the mirror rail beyond VDSAT4 + VDSAT4C
LEAKAGE_SHARE     = 1e-3     # start-up injector current over I2
BULK_SHARE        = 1e-3     # bulk current over drain current
BULK_VDS          = 1.5      # V of abs(VDS) above which the bulk current is judged
ON_CURRENT        = 1e-9     # A, least drain current of a unit judged for bulk current
SUPPLY_BUDGET     = 3.0e-6   # A at tt, 27 C, 3.3 V
CURRENT_FLOOR     = 20e-9    # A, on-state supply current
HELD_FLOOR        = 0.3      # V, on-state held node

# Conditions at which a budget is judged: (process, temp, vdd)
BULK_AT   = ("ff", 100.0, 3.6)
SUPPLY_AT = ("tt", 27.0, 3.3)

# The node held above 0.3 V in the on state, measured from VSS as the benches
# do. Block B's V(VDD) - V(OUT) is 0.36 to 0.85 V in its zero state, close to
# its on-state value, so its benches hold VO3P, the NMOS mirror's gate.
HELD = {"n": "vo1", "p": "vo3"}

# Inversion level of M2 and M3 (M2P and M3P), V of VGS - Vth. Block A runs them
# in strong inversion, where stage 1 holds. Block B's VO2P must leave room for
# the NMOS mirror at sf, -20 C, 3.0 V, so its diodes sit near threshold.
INVERSION = {"n": (0.1, math.inf), "p": (-0.05, 0.15)}

# Block B's stage 1 seeds an operating point only within this distance of the
# ngspice op on VO1P, VO2P and VO3P; block A seeds from stage 1 always.
SEED_BOUND = {"p": 0.05}     # V

# Roles held to saturation; series chains are judged as a whole elsewhere.
SATURATED = ("m2", "m3", "m4", "m5", "m4c", "m5c")

# Node voltages of the report, by role
NODE_ROLES = ("vo1", "vo2", "vo3", "vbias", "x4")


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
    isub: float = 0.0
    ibd: float = 0.0

    @property
    def overdrive(self):
        return abs(self.vgs) - abs(self.vth)

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)

    @property
    def bulk(self):
        """Current from the drain into the bulk: impact ionisation and the junction."""
        return abs(self.isub) + abs(self.ibd)


def probe(instance, kind, quantity):
    return f"@m.xdut.x{instance.lower()}.msky130_fd_pr__{kind}_g5v0d10v5[{quantity}]"


def node_vector(block, role):
    """The ngspice vector of a node of the block as Xdut; OUT is a port."""
    node = getattr(block.nodes, role).lower()
    return f"v({node})" if node == "out" else f"v(xdut.{node})"


def deck(block, found, seeds="", also=()):
    """The op deck; also: temperatures at which the same run solves the op again
    and prints the cascode bias alone, as vbias_at_K."""
    saves = " ".join(probe(name, kind, quantity) for name, kind, *_ in found for quantity in QUANTITIES)
    echoes = "\n".join(shown(f"{name.lower()}.{quantity}", probe(name, kind, quantity))
                       for name, kind, *_ in found for quantity in QUANTITIES)
    nodes = "\n".join(shown(role, node_vector(block, role)) for role in NODE_ROLES)
    for k, temp in enumerate(also):
        echoes += f"\noption temp = {temp!r}\nop\n" + shown(f"vbias_at_{k}", node_vector(block, "vbias"))
    return f"""Vdd vdd 0 {{vdd}}
Xdut vdd 0 out {block.name}
Cload out 0 1p
{seeds}
.control
save all {saves}
op
{shown("idd", "i(vdd)")}
{nodes}
{echoes}
.endc
"""


def shown(name, vector):
    """Lines that print one value as name = value to numdgt digits; echo of $&
    gives six, which leaves the cascode bias's curvature in steps of 1e-5 V/C2."""
    return f"let {name} = {vector}\nprint {name}"


def parse(log, found):
    """Units and node voltages from the log; a value that is missing or not a number is an error."""
    values = spice.values(log)

    def one(name):
        numbers = values.get(name)
        if not numbers or not math.isfinite(numbers[-1]):
            raise spice.SimulationError(f"the operating point printed no value for {name}")
        return numbers[-1]

    nodes = {name: one(name) for name in ("idd",) + NODE_ROLES}
    result = [Unit(name, kind, *(one(f"{name.lower()}.{quantity}") for quantity in QUANTITIES)) for name, kind, *_ in found]
    return nodes, result


def measure(block, process, temp, vdd, folder=None, sizes=None, seed=True, netlist=None, also=()):
    """Operating point of the committed netlist, or of a size table netlisted afresh.

    The loop nodes are seeded with the stage-1 solution unless seed is false; a
    netlist text given replaces the block's own, for cases built from it. At each
    temperature of also the same run solves again from the same seeds, and the
    nodes carry the cascode bias there as vbias_at, in the order of also.
    """
    if sizes is None:
        # The units come from the table that the committed netlist was written from.
        devices = load(block.table, block)
        path = block.netlist
        if netlist is None and not path.is_file():
            raise InputError(f"{path}: no such file; run 'lirtas netlist {block.name}' first")
        body = netlist if netlist is not None else path.read_text()
    else:
        devices = load(sizes, block)
        body = netlist if netlist is not None else netlisted(block, sizes)
    found = units(block, devices)
    where = f"{process}, {temp:g} C, {vdd:g} V"

    def run(seeds):
        text = f"* op report\n{spice.header(process, temp)}{body}\n{deck(block, found, seeds, also)}.param vdd={vdd}\n.end\n"
        log = spice.run(text, folder)
        nodes, result = parse(log, found)
        if also:
            values = spice.values(log)
            at = [values.get(f"vbias_at_{k}") for k in range(len(also))]
            if not all(v and math.isfinite(v[-1]) for v in at):
                raise spice.SimulationError(f"the operating point printed no cascode bias at {also} C")
            nodes["vbias_at"] = [v[-1] for v in at]
        return nodes, result

    if not seed:
        nodes, result = run("")
        on_state(block, nodes, vdd, where)
        return nodes, result
    try:
        _, solution = squarelaw.stage1(block, devices, process, temp, vdd)
    except squarelaw.NoOnState as error:
        raise ZeroState(f"stage 1 gives no seed: {error}") from None
    nodes, result = run(squarelaw.nodeset(block, solution))
    bound = SEED_BOUND.get(block.polarity)
    if bound is not None:
        error = seed_error(block, solution, nodes, vdd)
        if not (max(abs(value) for value in error.values()) <= bound):
            # the bench's own seeds, and the stage-1 error kept for the report
            nodes, result = run(bench_seeds(block))
            nodes = dict(nodes, seeded="bench")
        else:
            nodes = dict(nodes, seeded="stage 1")
        nodes["seed_error"] = error
    on_state(block, nodes, vdd, where)
    return nodes, result


def seed_error(block, solution, nodes, vdd):
    """Stage 1 less ngspice on VO1, VO2 and VO3, measured from the sensing rail, in V."""
    return {role: getattr(solution, role) - block.from_rail(nodes[role], vdd) for role in ("vo1", "vo2", "vo3")}


def bench_seeds(block):
    """The seed parameters and nodesets of the block's tempsweep deck, at their defaults."""
    path = ROOT / "benches" / block.name / "tempsweep.sp"
    if not path.is_file():
        raise InputError(f"{path}: no such deck, whose nodesets seed the op")
    lines = [line for line in path.read_text().split("\n") if line.lower().startswith((".param", ".nodeset"))]
    if not any(line.lower().startswith(".nodeset") for line in lines):
        raise InputError(f"{path}: no .nodeset line")
    return "\n".join(lines)


class ZeroState(spice.SimulationError):
    """The loop sits in its zero state, so the point has no figures."""


def on_state(block, nodes, vdd, where):
    """The on-state checks of the benches: 20 nA of supply current and the held node at 0.3 V."""
    role = HELD[block.polarity]
    current, held = -nodes["idd"], nodes[role]
    if not (current >= CURRENT_FLOOR and held >= HELD_FLOOR):
        raise ZeroState(f"zero state at {where}: supply current {current * 1e9:.3g} nA, "
                        f"{getattr(block.nodes, role)} {held:.4f} V; no figure is reported")


def netlisted(block, sizes):
    """Netlist text of a size table, written by the hdl21 netlister in its own venv."""
    if not HDL_PYTHON.is_file():
        raise InputError(f"{HDL_PYTHON}: no hdl21 venv; run 'make venv'")
    with tempfile.TemporaryDirectory(prefix="lirtas-op-") as folder:
        target = Path(folder) / f"{block.name}.spice"
        done = subprocess.run([str(HDL_PYTHON), "-m", "lirtas.netlist", block.name, str(target), str(Path(sizes).resolve())],
                              cwd=ROOT, capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
        if done.returncode != 0 or not target.is_file():
            raise InputError(done.stderr.strip() or f"the netlister wrote no {target.name}")
        return target.read_text()


def branches(block, nodes, result):
    """Branch currents in A: I1, I2, cascode bias, start-up, and the injector into VO2."""
    by_name = {unit.name: unit for unit in result}
    roles = block.devices
    return {
        "total":    -nodes["idd"],
        "i1":       abs(by_name[_first(by_name, roles.m1)].id),
        "i2":       abs(by_name[roles.m3].id),
        "bias":     abs(by_name[_first(by_name, roles.bias_copy)].id),
        "startup":  abs(by_name[_first(by_name, roles.holder)].id),
        "injector": abs(by_name[roles.injector].id),
    }


def _first(by_name, device):
    return device if device in by_name else f"{device}_0"


def judge(block, nodes, result, vdd, at=None):
    """(check, value, limit, passed) for the headroom, inversion, leakage and current budgets,
    by role. A budget of one condition is judged only at (process, temp, vdd) = at, and
    passed is None elsewhere. The limit is a number, or (low, high) for a window."""
    by_name = {unit.name: unit for unit in result}
    roles = block.devices
    checks = []
    for role in SATURATED:
        name = getattr(roles, role)
        # the least margin over the fingers of a device
        margin = min(unit.margin for unit in members(by_name, name))
        checks.append((f"{name} VDS - VDSAT", margin, SATURATION_MARGIN, margin >= SATURATION_MARGIN))
    bottom = by_name[_last(by_name, roles.m1)]
    room = block.from_rail(nodes["vo3"], vdd) - (bottom.overdrive + M1_HEADROOM)
    checks.append((f"{roles.m1} VDS - (Vov1 + 0.2 V)", room, 0.0, room >= 0.0))

    # VO2 from the mirror rail against both saturation voltages of the output pair
    saturation = max(abs(unit.vdsat) for unit in members(by_name, roles.m4)) + \
        max(abs(unit.vdsat) for unit in members(by_name, roles.m4c))
    span = vdd - block.from_rail(nodes["vo2"], vdd)
    checks.append((f"{block.nodes.vo2} - VDSAT4 - VDSAT4C", span - saturation, MIRROR_ROOM,
                   span - saturation >= MIRROR_ROOM))

    low, high = INVERSION[block.polarity]
    for name in (roles.m2, roles.m3):
        level = by_name[name].overdrive
        checks.append((f"{name} VGS - Vth", level, low if high == math.inf else (low, high), low <= level <= high))
    current = branches(block, nodes, result)
    share = current["injector"] / current["i2"] if current["i2"] > 0 else math.inf
    checks.append((f"{roles.injector} current / I2", share, LEAKAGE_SHARE, share <= LEAKAGE_SHARE))

    # Bulk current of every conducting unit at high VDS; the injector is off in
    # the on state, and its current into the core is the row above.
    judged = [unit for unit in result if abs(unit.vds) > BULK_VDS and abs(unit.id) >= ON_CURRENT and not re.fullmatch(rf"{roles.injector}(_\d+)?", unit.name)]
    worst = max(judged, key=lambda unit: unit.bulk / abs(unit.id), default=None)
    ratio = worst.bulk / abs(worst.id) if worst else 0.0
    label = f"bulk current / ID, {worst.name}" if worst else "bulk current / ID, no unit"
    checks.append((label, ratio, BULK_SHARE, ratio <= BULK_SHARE if _at(at, BULK_AT) else None))
    checks.append(("supply current", current["total"], SUPPLY_BUDGET,
                   current["total"] <= SUPPLY_BUDGET if _at(at, SUPPLY_AT) else None))
    return checks


def _at(at, condition):
    return at is not None and at[0] == condition[0] and all(math.isclose(a, b) for a, b in zip(at[1:], condition[1:]))


def verdict(passed, at):
    if passed is None:
        return "not judged here"
    return "met" if passed else "MISSED"


def limit_text(limit):
    return f"{limit[0]:g} to {limit[1]:g}" if isinstance(limit, tuple) else f"{limit:g}"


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
    lines = [f"{block.name}{table} at {process}, {temp:g} C, {vdd:g} V",
             f"{'unit':8s} {'id nA':>10s} {'vgs':>7s} {'vds':>7s} {'vth':>7s} {'vgs-vth':>8s} {'vdsat':>7s} {'vds-vdsat':>10s}"]
    for unit in result:
        lines.append(f"{unit.name:8s} {abs(unit.id) * 1e9:10.2f} {unit.vgs:7.3f} {unit.vds:7.3f} {unit.vth:7.3f} "
                     f"{unit.overdrive:8.3f} {unit.vdsat:7.3f} {unit.margin:10.3f}")
    lines.append("")
    lines.append("nodes: " + "  ".join(f"{getattr(block.nodes, role).lower()} {nodes[role]:.4f} V" for role in NODE_ROLES))
    lines.append("branches: " + "  ".join(f"{name} {value * 1e9:.2f} nA" for name, value in branches(block, nodes, result).items()))
    lines.append("")
    if "seed_error" in nodes:
        errors = "  ".join(f"{getattr(block.nodes, role)} {value * 1e3:+.1f} mV" for role, value in nodes["seed_error"].items())
        lines.append(f"stage 1 less ngspice: {errors}; bound {SEED_BOUND[block.polarity] * 1e3:g} mV; "
                     f"seeded from {nodes['seeded']}")
        lines.append("")
    for check, value, limit, passed in judge(block, nodes, result, vdd, (process, float(temp), float(vdd))):
        lines.append(f"{check:32s} {value:10.4g}  limit {limit_text(limit):>12s}  {verdict(passed, None)}")
    return "\n".join(lines), nodes, result


# ------------------------------------------------------------------------------
#  Stage 1 against ngspice
# ------------------------------------------------------------------------------

def compare(block, sizes, corners, temps, vdd=3.3):
    """Rows of (corner, temp, stage 1, ngspice) with VO1, VO2, VO3 and I1 of each."""
    devices = load(sizes, block)
    rows = []
    for corner in corners:
        for temp in temps:
            _, solution = squarelaw.stage1(block, devices, corner, temp, vdd)
            nodes, result = measure(block, corner, temp, vdd, sizes=sizes)
            simulated = tuple(block.from_rail(nodes[role], vdd) for role in ("vo1", "vo2", "vo3"))
            simulated += (branches(block, nodes, result)["i1"],)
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
