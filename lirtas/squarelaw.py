# ==============================================================================
#  squarelaw.py    stage 1: square-law core solution with lambda
# ==============================================================================

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, root

from . import spice
from .sizes import load
from .topology import units

# ------------------------------------------------------------------------------
#  Fit set-up
# ------------------------------------------------------------------------------

# Sweeps in V; each device is fitted in saturation around its own current.
GATE_SWEEP   = (0.4, 3.3, 0.01)
DRAIN_STEPS  = (0.6, 1.2, 1.8, 2.4, 3.0)
SAT_MARGIN   = 0.1       # V of VDS above the fitted overdrive
CURRENT_SPAN = 3.0       # fit window, I/3 to 3 I around the working current
FIRST_WINDOW = (0.1e-6, 10e-6)

# The cascodes hold VSD of M4 and M5 near this value, whatever VDD and VO3 do.
MIRROR_VSD = 0.4

# Every kind is swept from its own rail: (rail node, rail voltage, sign of the
# node voltages measured from it).
RAIL = {"nfet": ("0", 0.0, 1), "pfet": ("sp", 3.3, -1)}

# Devices of equations (11) to (15), named as in the paper, and the block role of each
CORE = ("M1", "M2", "M3")
ROLES = {"M1": "m1", "M2": "m2", "M3": "m3", "M4": "m4"}


class NoOnState(Exception):
    """The square-law loop has no non-zero operating point."""


class FitError(spice.SimulationError):
    """The sweeps do not hold enough saturated points to fit."""


@dataclass
class Fit:
    device: str
    kind: str
    vth: float           # V, magnitude
    mu_cox: float        # A/V^2
    lam: float           # 1/V
    w_over_l: float
    error: float         # largest relative current error in the window
    points: int

    @property
    def k(self):
        return self.mu_cox * self.w_over_l / 2

    def current(self, vgs, vds):
        over = np.maximum(np.asarray(vgs) - self.vth, 0.0)
        return self.k * over ** 2 * (1 + self.lam * np.asarray(vds))


@dataclass
class Solution:
    vo1: float
    vo2: float
    vo3: float
    i1: float
    i2: float
    vdd: float


# ------------------------------------------------------------------------------
#  Device sweeps in ngspice
# ------------------------------------------------------------------------------

def fitted_devices(block, devices):
    """Units of M1, M2, M3 and one mirror finger, keyed by the block's device names."""
    wanted = {getattr(block.devices, role) for role in ROLES.values()}
    found = {}
    for instance, kind, w, l, *_ in units(block, devices):
        name = instance.rsplit("_", 1)[0] if instance not in devices else instance
        if name in wanted:
            found.setdefault(name, []).append((kind, w, l))
    # one finger of the mirror stands for every finger of M4 and M5
    out = block.mirror.output
    found[out] = found[out][:1]
    return found


def sweep_deck(block, found, process, temp):
    """One deck: the core chains on a shared gate and drain sweep, then the
    mirror finger, each kind from its own rail."""
    core = block.kind(block.devices.m1)
    finger = block.kind(block.mirror.output)
    node, rail, sign = RAIL[core]
    finger_node, finger_rail, finger_sign = RAIL[finger]
    lines = [f"* square-law fit sweeps\n{spice.header(process, temp)}",
             f"Vg g 0 {rail + sign * 1.0:.1f}", f"Vd d 0 {rail + sign * 1.0:.1f}", "Vsp sp 0 3.3",
             f"Vgp gp 0 {finger_rail + finger_sign * 1.0:.1f}", f"Vdp dp 0 {finger_rail + finger_sign * MIRROR_VSD:.1f}"]
    chains, fingers = [], []
    for name, chain in found.items():
        kind = chain[0][0]
        meter = name.lower()
        if name != block.mirror.output:
            # the meter takes the drain current in at its positive node
            lines.append(f"V{meter} d d{meter} 0" if kind == "nfet" else f"V{meter} d{meter} d 0")
            nodes = [f"d{meter}"] + [f"{meter}s{k}" for k in range(1, len(chain))] + [node]
            for k, (_, w, l) in enumerate(chain):
                lines.append(f"X{meter}u{k} {nodes[k]} g {nodes[k + 1]} {node} sky130_fd_pr__{kind}_g5v0d10v5 w={w} l={l}")
            chains.append(meter)
        else:
            _, w, l = chain[0]
            lines.append(f"V{meter} d{meter} dp 0" if kind == "pfet" else f"V{meter} dp d{meter} 0")
            lines.append(f"X{meter}u0 d{meter} gp {finger_node} {finger_node} sky130_fd_pr__{kind}_g5v0d10v5 w={w} l={l}")
            fingers.append(meter)
    start, stop, step = GATE_SWEEP
    low, high = min(DRAIN_STEPS), max(DRAIN_STEPS)
    drain_step = DRAIN_STEPS[1] - DRAIN_STEPS[0]
    vectors = " ".join(f"i(v{meter})" for meter in chains)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc Vg {rail + sign * start} {rail + sign * stop} {sign * step} "
              f"Vd {rail + sign * low} {rail + sign * high} {sign * drain_step}",
              f"wrdata {core}.txt {vectors}"]
    # gate swept away from the rail, drain at |VDS| = MIRROR_VSD and above
    vectors = " ".join(f"i(v{meter})" for meter in fingers)
    first = finger_rail + finger_sign * MIRROR_VSD
    lines += [f"dc Vgp {finger_rail + finger_sign * start} {finger_rail + finger_sign * stop} {finger_sign * step} "
              f"Vdp {first} {first + finger_sign * 0.4} {finger_sign * 0.2}",
              f"wrdata {finger}.txt {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path, names):
    """Columns of a wrdata file with its vector names in the first line."""
    if not path.is_file():
        raise spice.SimulationError(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise spice.SimulationError(f"{path.name}: a value does not parse") from None
    wanted = {}
    for name in names:
        key = f"i(v{name})"
        if key not in header or data.ndim != 2 or data.shape[1] != len(header):
            raise spice.SimulationError(f"{path.name}: no column {key}")
        wanted[name] = data[:, header.index(key)]
    return data[:, 0], wanted


def sweeps(block, found, process, temp):
    """{device: (vgs, vds, id)} from one ngspice run, magnitudes measured from each rail."""
    core = block.kind(block.devices.m1)
    finger = block.kind(block.mirror.output)
    _, rail, sign = RAIL[core]
    _, finger_rail, finger_sign = RAIL[finger]
    with tempfile.TemporaryDirectory(prefix="lirtas-fit-") as folder:
        folder = Path(folder)
        spice.run(sweep_deck(block, found, process, temp), folder)
        chains = [name for name in found if name != block.mirror.output]
        gate, currents = read_table(folder / f"{core}.txt", [name.lower() for name in chains])
        result = {}
        start, stop, step = GATE_SWEEP
        per_drain = round((stop - start) / step) + 1
        drains = np.repeat(np.array(DRAIN_STEPS), per_drain)
        for name in chains:
            if len(gate) != len(drains):
                raise spice.SimulationError(f"{core} sweep has {len(gate)} points, not {len(drains)}")
            result[name] = (sign * (gate - rail), drains, currents[name.lower()])
        out = block.mirror.output
        gate_f, currents_f = read_table(folder / f"{finger}.txt", [out.lower()])
        vsd = MIRROR_VSD + 0.2 * np.arange(3)
        drains_f = np.repeat(vsd, per_drain)
        if len(gate_f) != len(drains_f):
            raise spice.SimulationError(f"{finger} sweep has {len(gate_f)} points, not {len(drains_f)}")
        result[out] = (finger_sign * (gate_f - finger_rail), drains_f, currents_f[out.lower()])
    return result


# ------------------------------------------------------------------------------
#  Fit
# ------------------------------------------------------------------------------

def fit(name, kind, w_over_l, vgs, vds, current, window):
    """Threshold, mu Cox and lambda from the saturated points inside the current window."""
    vgs, vds, current = map(np.asarray, (vgs, vds, current))
    low, high = window
    chosen = (current >= low) & (current <= high)
    if chosen.sum() < 6:
        raise FitError(f"{name}: fewer than six sweep points carry {low:.3g} to {high:.3g} A")

    def model(params, mask):
        vth, mu_cox, lam = params
        over = np.maximum(vgs[mask] - vth, 1e-6)
        return mu_cox * w_over_l / 2 * over ** 2 * (1 + lam * vds[mask])

    # threshold guess from the points at the highest drain step, the most saturated
    highest = chosen & (vds == vds[chosen].max())
    if highest.sum() < 3:
        raise FitError(f"{name}: fewer than three sweep points at the highest drain step carry {low:.3g} to {high:.3g} A")
    slope, intercept = np.polyfit(vgs[highest], np.sqrt(current[highest]), 1)
    guess = [-intercept / slope, 2 * slope ** 2 / w_over_l, 0.01]
    saturated = highest
    for _ in range(4):
        done = least_squares(lambda p: model(p, saturated) / current[saturated] - 1, guess,
                             bounds=([0.0, 1e-9, -0.5], [3.0, 1e-2, 0.5]))
        guess = list(done.x)
        saturated = chosen & (vds >= vgs - guess[0] + SAT_MARGIN)
        if saturated.sum() < 6:
            raise FitError(f"{name}: fewer than six saturated sweep points carry {low:.3g} to {high:.3g} A")
    error = float(np.max(np.abs(model(guess, saturated) / current[saturated] - 1)))
    return Fit(name, kind, guess[0], guess[1], guess[2], w_over_l, error, int(saturated.sum()))


def ratio(chain):
    """W/L of a series chain of equal units."""
    _, w, l = chain[0]
    return w / (l * len(chain))


def fit_all(block, found, data, windows):
    """Fits keyed by the paper's names M1 to M4, each named by its own device."""
    fits = {}
    for symbol, role in ROLES.items():
        name = getattr(block.devices, role)
        chain = found[name]
        fits[symbol] = fit(name, chain[0][0], ratio(chain), *data[name], windows[symbol])
    return fits


# ------------------------------------------------------------------------------
#  Solution of (11) to (15)
# ------------------------------------------------------------------------------

def closed_start(fits, m_ratio):
    """Zero-lambda solution; sqrt(I1) from x (s1 - m s2 - m s3) = Vm2 + Vm3 - Vm1."""
    s1, s2, s3 = (1 / math.sqrt(fits[name].k) for name in CORE)
    m = math.sqrt(m_ratio)
    span = s1 - m * (s2 + s3)
    drive = fits["M2"].vth + fits["M3"].vth - fits["M1"].vth
    if span <= 0 or drive <= 0:
        raise NoOnState(f"no non-zero operating point: s1 = {s1:.4g} against m (s2 + s3) = "
                        f"{m * (s2 + s3):.4g}, Vm2 + Vm3 - Vm1 = {drive:.4g} V")
    x = drive / span
    vo2 = fits["M1"].vth + x * s1
    vo1 = fits["M3"].vth + m * x * s3
    return vo1, vo2, x * x, m_ratio * x * x


def solve(fits, fingers, vdd):
    """VO1, VO2, VO3, I1, I2 of equations (11) to (15), with the mirror's VSD held by its cascodes.

    As corrected in doc/sizing.rst: lambda_p for M4 and M5, and VO1 as the drain of M3.
    fingers is (a, b), the drawn fingers of M4 and M5, each of the fitted finger's size.
    Voltages are measured from the rail of M1 and M3, so block B solves the same set
    with its kinds swapped.
    """
    p = fits["M4"]
    a, b = fingers
    m_ratio = a / b
    k5 = p.k * b
    k4 = p.k * a
    n1, n2, n3 = (fits[name] for name in CORE)
    vo1, vo2, i1, i2 = closed_start(fits, m_ratio)
    vo3 = vdd - p.vth - math.sqrt(i1 / k5)
    scale = 1e-6

    def residuals(x):
        vo1, vo2, vo3, i1, i2 = x[0], x[1], x[2], x[3] * scale, x[4] * scale
        sg = vdd - vo3 - p.vth
        return [
            (k5 * sg ** 2 * (1 + p.lam * MIRROR_VSD) - i1) / scale,                                # (11)
            (n1.k * (vo2 - n1.vth) ** 2 * (1 + n1.lam * vo3) - i1) / scale,                        # (12)
            (k4 * sg ** 2 * (1 + p.lam * MIRROR_VSD) - i2) / scale,                                # (13)
            (n2.k * (vo2 - vo1 - n2.vth) ** 2 * (1 + n2.lam * (vo2 - vo1)) - i2) / scale,          # (14)
            (n3.k * (vo1 - n3.vth) ** 2 * (1 + n3.lam * vo1) - i2) / scale,                        # (15)
        ]

    done = root(residuals, [vo1, vo2, vo3, i1 / scale, i2 / scale], method="hybr", options={"xtol": 1e-13})
    vo1, vo2, vo3, i1, i2 = done.x[0], done.x[1], done.x[2], done.x[3] * scale, done.x[4] * scale
    if not done.success or max(abs(value) for value in residuals(done.x)) > 1e-9:
        raise NoOnState(f"the five-equation set did not converge: {done.message}")
    # every square term on its conducting branch
    if not (i1 > 0 and i2 > 0 and vo2 - n1.vth > 0 and vo1 - n3.vth > 0 and vo2 - vo1 - n2.vth > 0
            and vdd - vo3 - p.vth > 0):
        raise NoOnState("the five-equation set settled off the conducting branch of a device")
    return Solution(vo1, vo2, vo3, i1, i2, vdd)


# ------------------------------------------------------------------------------
#  Stage 1 of a block
# ------------------------------------------------------------------------------

def drawn_fingers(block, devices):
    """(a, b): drawn fingers of M4 and M5, halves counted where both counts are odd."""
    names = [unit[0] for unit in units(block, devices)]
    return tuple(sum(1 for name in names if name.rsplit("_", 1)[0] == device)
                 for device in (block.mirror.output, block.mirror.input))


def stage1(block, devices, process="tt", temp=27.0, vdd=3.3):
    """Fits at the working currents and the solution: (fits, solution), every
    voltage measured from the rail of the sensing devices."""
    found = fitted_devices(block, devices)
    data = sweeps(block, found, process, temp)
    fingers = drawn_fingers(block, devices)

    # first pass over a wide window, then refit around the currents it gives
    fits = fit_all(block, found, data, {symbol: FIRST_WINDOW for symbol in ROLES})
    first = solve(fits, fingers, vdd)
    working = {"M1": first.i1, "M2": first.i2, "M3": first.i2, "M4": first.i1 / fingers[1]}
    windows = {symbol: (current / CURRENT_SPAN, current * CURRENT_SPAN) for symbol, current in working.items()}
    fits = fit_all(block, found, data, windows)
    return fits, solve(fits, fingers, vdd)


def nodeset(block, solution):
    """Nodesets of the block's loop nodes for a deck with the block as Xdut."""
    vdd = solution.vdd
    vo2, vo3 = (f"v(xdut.{node.lower()})" for node in (block.nodes.vo2, block.nodes.vo3))
    return (f".nodeset v(out)={block.from_rail(solution.vo1, vdd):.4f} {vo2}={block.from_rail(solution.vo2, vdd):.4f} "
            f"{vo3}={block.from_rail(solution.vo3, vdd):.4f}")


def table(block, sizes, process, temp, vdd):
    devices = load(sizes, block)
    fits, solution = stage1(block, devices, process, temp, vdd)
    # block B's stage 1 measures every node from VDD
    frame = "" if block.rails.sense == "VSS" else f", node voltages from {block.rails.sense}"
    lines = [f"{block.name} stage 1 at {process}, {temp:g} C, {vdd:g} V{frame}, from {sizes}",
             f"{'device':8s} {'W/L':>9s} {'Vth V':>7s} {'muCox uA/V2':>12s} {'lambda 1/V':>11s} {'fit error':>10s} {'points':>7s}"]
    for fit in fits.values():
        lines.append(f"{fit.device:8s} {fit.w_over_l:9.4f} {fit.vth:7.4f} {fit.mu_cox * 1e6:12.3f} {fit.lam:11.4f} "
                     f"{fit.error * 100:9.2f}% {fit.points:7d}")
    lines += ["", f"VO1 {solution.vo1:.4f} V  VO2 {solution.vo2:.4f} V  VO3 {solution.vo3:.4f} V  "
                  f"I1 {solution.i1 * 1e9:.1f} nA  I2 {solution.i2 * 1e9:.1f} nA"]
    return "\n".join(lines), fits, solution
