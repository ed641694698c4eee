# ==============================================================================
#  engine.py    stage 2: temperature derivatives of the core
# ==============================================================================

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import InputError, ROOT
from . import spice, squarelaw
from .sizes import load
from .topology import units

DEVICES = ("M1", "M2", "M3", "M4", "M5")
NODES   = ("VO1", "VO2", "VO3")

VOLT_STEP = 1e-3         # V, device partials
TEMP_STEP = 1.0          # C, device partials
CHECK_STEP = 2.0         # C, finite differences of OUT
CHECK_LIMIT = 0.10       # relative error of the derivative check
NOISE_BOUND = 0.1        # uV, tempsweep noise estimate

# Rows of (16) as current differences: (12) - (11), (13) - (14), (15) - (14).
ROWS = (
    {"M1": +1, "M5": -1},
    {"M4": +1, "M2": -1},
    {"M3": +1, "M2": -1},
)

# Each device current as f(x, y, T); x and y are linear in (VO1, VO2, VO3).
# M4 and M5 are the cascoded pairs, x = VSG and y = VSD to the cascode drain.
GATE = {"M1": (0, 1, 0), "M2": (-1, 1, 0), "M3": (1, 0, 0), "M4": (0, 0, -1), "M5": (0, 0, -1)}
DRAIN = {"M1": (0, 0, 1), "M2": (-1, 1, 0), "M3": (1, 0, 0), "M4": (0, -1, 0), "M5": (0, 0, -1)}

# Stencil of the device runs, in steps of (VOLT_STEP, VOLT_STEP, TEMP_STEP)
STENCIL = [(0, 0, 0),
           (1, 0, 0), (-1, 0, 0), (0, 1, 0), (0, -1, 0), (0, 0, 1), (0, 0, -1),
           (1, 1, 0), (1, -1, 0), (-1, 1, 0), (-1, -1, 0),
           (1, 0, 1), (1, 0, -1), (-1, 0, 1), (-1, 0, -1),
           (0, 1, 1), (0, 1, -1), (0, -1, 1), (0, -1, -1)]


@dataclass
class Partials:
    """Drain current and its partials in x, y and T at one bias, in A, V and C."""
    i: float
    x: float
    y: float
    t: float
    xx: float
    yy: float
    xy: float
    xt: float
    yt: float
    tt: float
    vth_slope: float = 0.0       # dVth/dT of the device's bottom unit, magnitude for the PMOS

    @classmethod
    def from_stencil(cls, values, vth_slope=0.0):
        h, k = VOLT_STEP, TEMP_STEP
        f = dict(zip(STENCIL, values))
        return cls(
            i=f[(0, 0, 0)],
            x=(f[(1, 0, 0)] - f[(-1, 0, 0)]) / (2 * h),
            y=(f[(0, 1, 0)] - f[(0, -1, 0)]) / (2 * h),
            t=(f[(0, 0, 1)] - f[(0, 0, -1)]) / (2 * k),
            xx=(f[(1, 0, 0)] - 2 * f[(0, 0, 0)] + f[(-1, 0, 0)]) / h ** 2,
            yy=(f[(0, 1, 0)] - 2 * f[(0, 0, 0)] + f[(0, -1, 0)]) / h ** 2,
            tt=(f[(0, 0, 1)] - 2 * f[(0, 0, 0)] + f[(0, 0, -1)]) / k ** 2,
            xy=(f[(1, 1, 0)] - f[(1, -1, 0)] - f[(-1, 1, 0)] + f[(-1, -1, 0)]) / (4 * h * h),
            xt=(f[(1, 0, 1)] - f[(1, 0, -1)] - f[(-1, 0, 1)] + f[(-1, 0, -1)]) / (4 * h * k),
            yt=(f[(0, 1, 1)] - f[(0, 1, -1)] - f[(0, -1, 1)] + f[(0, -1, -1)]) / (4 * h * k),
            vth_slope=vth_slope)


@dataclass
class System:
    """The 3x3 system of (16) and (17) and its solution, nodes VO1, VO2, VO3."""
    matrix: np.ndarray
    first_forcing: np.ndarray
    first: np.ndarray
    second_forcing: np.ndarray
    second: np.ndarray


# ------------------------------------------------------------------------------
#  System
# ------------------------------------------------------------------------------

def solve(partials):
    """Implicit differentiation of F(V(T), T) = 0 for the rows of ROWS, twice."""
    matrix = np.zeros((3, 3))
    first_forcing = np.zeros(3)
    for row, terms in enumerate(ROWS):
        for name, sign in terms.items():
            p, a, b = partials[name], np.array(GATE[name]), np.array(DRAIN[name])
            matrix[row] += sign * (p.x * a + p.y * b)
            first_forcing[row] -= sign * p.t
    first = np.linalg.solve(matrix, first_forcing)

    second_forcing = np.zeros(3)
    for row, terms in enumerate(ROWS):
        for name, sign in terms.items():
            p, a, b = partials[name], np.array(GATE[name]), np.array(DRAIN[name])
            da, db = a @ first, b @ first
            curvature = p.xx * da * da + 2 * p.xy * da * db + p.yy * db * db
            cross = 2 * (p.xt * da + p.yt * db)
            second_forcing[row] -= sign * (curvature + cross + p.tt)
    second = np.linalg.solve(matrix, second_forcing)
    return System(matrix, first_forcing, first, second_forcing, second)


# ------------------------------------------------------------------------------
#  Device runs
# ------------------------------------------------------------------------------

def biases(nodes, vdd):
    """(x, y) of each device at the operating point."""
    out, vo2, vo3 = nodes["vo1"], nodes["vo2"], nodes["vo3"]
    return {"M1": (vo2, vo3), "M2": (vo2 - out, vo2 - out), "M3": (out, out),
            "M4": (vdd - vo3, vdd - vo2), "M5": (vdd - vo3, vdd - vo3)}


def device_units(block, devices):
    """Kit units of each engine device: M1 chain, M2, M3, and the pairs with their cascodes."""
    roles = block.devices
    out, inp, out_c, inp_c = block.mirror
    owner = {roles.m1: "M1", roles.m2: "M2", roles.m3: "M3", out: "M4", out_c: "M4", inp: "M5", inp_c: "M5"}
    found = {name: [] for name in DEVICES}
    for instance, kind, w, l, *_ in units(block, devices):
        name = instance.rsplit("_", 1)[0] if instance not in devices else instance
        if name in owner:
            found[owner[name]].append((name, kind, w, l))
    return found


def device_deck(found, bias, vbias, vdd, process, temp, vbias_slopes=(0.0, 0.0)):
    """The five devices alone, each on its own sources, stepped through STENCIL.
    Voltages are those of the sensing rail's frame; vbias is the cascode gate
    from VSS, as the pairs see it."""
    lines = [f"* device partials\n{spice.header(process, temp)}"]
    probes = {}
    for name, members in found.items():
        d = name.lower()
        x, y = bias[name]
        kind = members[0][1]
        model = f"sky130_fd_pr__{kind}_g5v0d10v5"
        if name in ("M1", "M2", "M3"):
            # source and bulk at 0; the PMOS takes its gate and drain below it
            if kind == "nfet":
                lines += [f"Vx{d} g{d} 0 {x}", f"Vy{d} r{d} 0 {y}"]
            else:
                lines += [f"Vx{d} 0 g{d} {x}", f"Vy{d} 0 r{d} {y}"]
            nodes = [f"r{d}"] + [f"n{d}{k}" for k in range(1, len(members))] + ["0"]
            for k, (_, _, w, l) in enumerate(members):
                lines.append(f"X{d}u{k} {nodes[k]} g{d} {nodes[k + 1]} 0 {model} w={w} l={l}")
            probes[name] = f"@m.x{d}u{len(members) - 1}.m{model}[vth]"
        else:
            # pair: fingers from the mirror rail to the inner node, cascodes on to the drain
            if kind == "pfet":
                lines += [f"Vs{d} s{d} 0 {vdd}", f"Vx{d} s{d} g{d} {x}", f"Vy{d} s{d} r{d} {y}"]
            else:
                lines += [f"Vs{d} s{d} 0 0", f"Vx{d} g{d} s{d} {x}", f"Vy{d} r{d} s{d} {y}"]
            lines.append(f"Vb{d} b{d} 0 {vbias}")
            for k, (device, _, w, l) in enumerate(members):
                if device.endswith("C"):
                    lines.append(f"X{d}u{k} r{d} b{d} i{d} s{d} {model} w={w} l={l}")
                else:
                    lines.append(f"X{d}u{k} i{d} g{d} s{d} s{d} {model} w={w} l={l}")
                    probes.setdefault(name, f"@m.x{d}u{k}.m{model}[vth]")
    lines += [".control", "set numdgt=15", "save all " + " ".join(probes.values())]
    for index, (dx, dy, dt) in enumerate(STENCIL):
        for name in found:
            d = name.lower()
            x, y = bias[name]
            lines.append(f"alter vx{d} dc = {x + dx * VOLT_STEP:.9f}")
            lines.append(f"alter vy{d} dc = {y + dy * VOLT_STEP:.9f}")
            if name not in ("M1", "M2", "M3"):
                # the cascode bias follows temperature as on the operating point's path
                step = dt * TEMP_STEP
                lines.append(f"alter vb{d} dc = "
                             f"{vbias + vbias_slopes[0] * step + vbias_slopes[1] * step * step / 2:.9f}")
        lines.append(f"option temp = {temp + dt * TEMP_STEP}")
        lines.append("op")
        # each op is a plot of its own, so its values are printed at once
        printed = []
        for name in found:
            d = name.lower()
            lines.append(f"let s{index}_{d} = -i(vy{d})")
            printed.append(f"s{index}_{d}")
            if dx == 0 and dy == 0 and dt != 0:
                lines.append(f"let t{'p' if dt > 0 else 'm'}_{d} = abs({probes[name]})")
                printed.append(f"t{'p' if dt > 0 else 'm'}_{d}")
        lines.append("print " + " ".join(printed))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_partials(found, bias, vbias, vdd, process, temp, folder=None, vbias_slopes=(0.0, 0.0)):
    values = spice.values(spice.run(device_deck(found, bias, vbias, vdd, process, temp, vbias_slopes), folder))

    def one(key):
        numbers = values.get(key)
        if not numbers or not math.isfinite(numbers[-1]):
            raise spice.SimulationError(f"the device runs printed no value for {key}")
        return numbers[-1]

    result = {}
    for name in found:
        d = name.lower()
        stencil = [one(f"s{index}_{d}") for index in range(len(STENCIL))]
        slope = (one(f"tp_{d}") - one(f"tm_{d}")) / (2 * TEMP_STEP)
        result[name] = Partials.from_stencil(stencil, slope)
    return result


# ------------------------------------------------------------------------------
#  Evaluation of a block
# ------------------------------------------------------------------------------

@dataclass
class Evaluation:
    corner: str
    temp: float
    vdd: float
    nodes: dict
    partials: dict
    system: System
    op_units: list = field(default_factory=list)


def from_sensing_rail(block, nodes, vdd):
    """VO1, VO2 and VO3 measured from the rail of the sensing devices, so that block
    B's rows read as block A's; the cascode bias stays as measured from VSS."""
    return dict({role: block.from_rail(nodes[role], vdd) for role in ("vo1", "vo2", "vo3")},
                vbias=nodes["vbias"])


def evaluate(block, sizes, process="tt", temp=27.0, vdd=3.3, netlist=None):
    """The engine at one condition; netlist, where given, is the table's netlist text."""
    from .oppoint import measure, netlisted

    devices = load(sizes, block)
    text = netlist if netlist is not None else netlisted(block, sizes)
    # The cascode bias comes from the bias branch, outside the three rows, so the
    # pairs see it move with temperature on the operating point's path; one run
    # solves it again a step either side, from the same seeds.
    measured, op_units = measure(block, process, temp, vdd, sizes=sizes, netlist=text,
                                 also=(temp - TEMP_STEP, temp + TEMP_STEP))
    below, above = measured["vbias_at"]
    nodes = from_sensing_rail(block, measured, vdd)
    slopes = ((above - below) / (2 * TEMP_STEP), (above - 2 * measured["vbias"] + below) / TEMP_STEP ** 2)
    found = device_units(block, devices)
    partials = device_partials(found, biases(nodes, vdd), measured["vbias"], vdd, process, temp,
                               vbias_slopes=slopes)
    return Evaluation(process, temp, vdd, nodes, partials, solve(partials), op_units)


# ------------------------------------------------------------------------------
#  Derivative check
# ------------------------------------------------------------------------------

@dataclass
class Check:
    quantity: str
    engine: float
    simulated: float
    limit: float = CHECK_LIMIT

    @property
    def error(self):
        return self.engine / self.simulated - 1 if self.simulated else math.inf

    @property
    def absolute(self):
        return self.engine - self.simulated

    @property
    def passed(self):
        return abs(self.error) <= self.limit


def out_at(block, sizes, devices, process, temp, vdd, step=CHECK_STEP):
    """The block's figure (OUT, or VDD - OUT for block B) at temp - step, temp and
    temp + step from one seeded dc sweep."""
    from .oppoint import netlisted

    _, solution = squarelaw.stage1(block, devices, process, temp, vdd)
    body = netlisted(block, sizes)
    deck = "\n".join([
        f"* derivative check\n{spice.header(process, temp)}{body}",
        "Vdd vdd 0 {vdd}", f"Xdut vdd 0 out {block.name}", "Cload out 0 1p", squarelaw.nodeset(block, solution),
        ".control", "set numdgt=15", f"dc temp {temp - step} {temp + step} {step}",
        f"let o = {block.reading}", "let i = -i(vdd)",
        "let o0 = o[0]", "let o1 = o[1]", "let o2 = o[2]", "let low = vecmin(i)",
        "print o0 o1 o2 low", ".endc", f".param vdd={vdd}", ".end", ""])
    values = spice.values(spice.run(deck))
    found = []
    for key in ("o0", "o1", "o2", "low"):
        numbers = values.get(key)
        if not numbers or not math.isfinite(numbers[-1]):
            raise spice.SimulationError(f"the derivative check printed no value for {key}")
        found.append(numbers[-1])
    if found[3] < 20e-9 or min(found[:3]) < 0.3:
        raise spice.SimulationError(f"the derivative check sweep left the on state ({found[3] * 1e9:.3g} nA)")
    return found[:3]


def tempsweep_noise(block, sizes, process):
    """noise_uv of the tempsweep bench on the same netlist."""
    from .oppoint import netlisted
    import tempfile
    from pathlib import Path

    with tempfile.TemporaryDirectory(prefix="lirtas-noise-") as folder:
        cell = Path(folder) / f"{block.name}.spice"
        cell.write_text(netlisted(block, sizes))
        figures = spice.run_bench(ROOT / "benches" / block.name / "tempsweep.sp", cell, process, 27, 3.3)
    noise = figures.get("noise_uv")
    if not noise or not math.isfinite(noise[-1]):
        raise spice.SimulationError("the tempsweep bench printed no noise_uv")
    return noise[-1]


def checked(block, sizes, process="tt", temp=27.0, vdd=3.3, evaluation=None):
    """The derivative check at one table: (evaluation, rows, tempsweep noise in uV)."""
    devices = load(sizes, block)
    if evaluation is None:
        evaluation = evaluate(block, sizes, process, temp, vdd)
    outs = out_at(block, sizes, devices, process, temp, vdd)
    noise = tempsweep_noise(block, sizes, process)
    return evaluation, check(evaluation, outs, noise), noise


def check_line(row):
    """One row of the check as printed: the figure, both values, the error and the verdict."""
    unit, scale = ("mV/C", 1e3) if row.quantity.startswith("dV") else ("uV/C2", 1e6)
    return (f"{row.quantity:10s} engine {row.engine * scale:9.4f}  ngspice {row.simulated * scale:9.4f} {unit:5s}"
            f"  error {row.error * 100:+7.3f} %  absolute {row.absolute * scale:+8.4f} {unit}  "
            f"{'met' if row.passed else 'MISSED'} ({row.limit * 100:g} %)")


def check(evaluation, outs, noise):
    """Engine against central differences of the block's figure; fails outright above the noise bound."""
    low, middle, high = outs
    step = CHECK_STEP
    first = (high - low) / (2 * step)
    second = (high - 2 * middle + low) / step ** 2
    rows = [Check("dVO1/dT", evaluation.system.first[0], first),
            Check("d2VO1/dT2", evaluation.system.second[0], second)]
    if noise > NOISE_BOUND:
        raise spice.SimulationError(f"tempsweep noise_uv is {noise:.4g} uV, above the {NOISE_BOUND} uV bound, "
                                    f"so the finite differences cannot judge the engine")
    return rows


# ------------------------------------------------------------------------------
#  INL predicted from the engine's derivatives
# ------------------------------------------------------------------------------

PREDICT_TEMPS = (-20.0, 40.0, 100.0)   # C, ends and middle of the INL range
PREDICT_LIMIT = (0.20, 0.05)           # of the measured INL, and C: the larger holds


@dataclass
class Prediction:
    temps: tuple
    second: tuple        # d2VO1/dT2 at each temperature, V/C2
    first: float         # dVO1/dT at the middle temperature, V/C
    slope: float         # end-point slope, V/C
    bow: float           # largest distance from the end-point line, V
    inl: float           # C


def predicted_inl(temps, second, first):
    """INL over the range of three temperatures from the engine's derivatives alone.

    d2VO1/dT2 at the three temperatures gives the quadratic through them, about the
    middle one; integrated twice, with dVO1/dT there as the linear term, it is VO1
    less a constant. The INL is that curve's largest distance from its end-point
    line, divided by the end-point slope, as the tempsweep bench measures it.
    """
    temps, second = [float(t) for t in temps], [float(v) for v in second]
    if len(temps) != 3 or len(second) != 3:
        raise InputError(f"predicted INL: three temperatures and three second derivatives needed, "
                         f"got {len(temps)} and {len(second)}")
    if not all(map(math.isfinite, temps + second)):
        raise InputError(f"predicted INL: second derivative or temperature not finite: {second} at {temps}")
    if not math.isfinite(first):
        raise InputError(f"predicted INL: first derivative not finite: {first}")
    order = sorted(range(3), key=lambda k: temps[k])
    temps, second = [temps[k] for k in order], [second[k] for k in order]
    if temps[0] == temps[1] or temps[1] == temps[2]:
        raise InputError(f"predicted INL: temperatures must differ: {temps}")
    middle = temps[1]
    x = np.array(temps) - middle
    p2, p1, p0 = np.polyfit(x, second, 2)            # d2 = p0 + p1 x + p2 x^2

    def curve(v):                                    # VO1 less its value and slope at the middle
        return p0 * v ** 2 / 2 + p1 * v ** 3 / 6 + p2 * v ** 4 / 12

    low, high = x[0], x[2]
    chord = (curve(high) - curve(low)) / (high - low)
    slope = first + chord
    if slope == 0:
        raise InputError("predicted INL: the end-point slope is zero")
    # extremes of curve(v) - chord v, where its derivative is zero
    roots = np.roots([p2 / 3, p1 / 2, p0, -chord]) if any((p0, p1, p2)) else np.array([])
    inside = [r.real for r in np.atleast_1d(roots) if abs(r.imag) < 1e-9 and low <= r.real <= high]
    bow = max([abs(curve(v) - curve(low) - chord * (v - low)) for v in inside], default=0.0)
    return Prediction(tuple(temps), tuple(second), float(first), float(slope), float(bow), float(bow / abs(slope)))


def predict(block, sizes, process="tt", vdd=3.3, workers=3, temps=PREDICT_TEMPS, netlist=None):
    """The engine at each of three temperatures, and the INL it predicts over them."""
    from .oppoint import netlisted
    text = netlist if netlist is not None else netlisted(block, sizes)
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda t: evaluate(block, sizes, process, t, vdd, netlist=text), temps))
    return predicted_from(temps, found)


def predicted_from(temps, found):
    """The prediction from the engine's evaluations at temps, in the same order."""
    middle = sorted(range(len(temps)), key=lambda k: temps[k])[1]
    return predicted_inl(temps, [e.system.second[0] for e in found], found[middle].system.first[0])


def prediction_held(predicted, measured, limit=PREDICT_LIMIT):
    """Predicted INL within 20 % of the measured, or 0.05 C, whichever is larger."""
    for name, value in (("predicted", predicted), ("measured", measured)):
        if not math.isfinite(value) or value < 0:
            raise InputError(f"{name} INL is {value}; a finite figure of 0 or more is needed")
    return abs(predicted - measured) <= max(limit[0] * measured, limit[1])


# ------------------------------------------------------------------------------
#  Square-law comparison and conditions (19) to (21)
# ------------------------------------------------------------------------------

def square_law_values(evaluation, fits, block, devices):
    """Values of the closed-form symbols: stage-1 fits, op biases, engine slopes."""
    from . import closedform as cf
    from .squarelaw import drawn_fingers

    bias = biases(evaluation.nodes, evaluation.vdd)
    finger = fits["M4"]
    a, b = drawn_fingers(block, devices)
    p = evaluation.partials
    slopes = evaluation.system.first
    values = {
        cf.COX: 1.0, cf.VDD: evaluation.vdd,
        cf.WL1: fits["M1"].w_over_l, cf.WL2: fits["M2"].w_over_l, cf.WL3: fits["M3"].w_over_l,
        cf.WL4: finger.w_over_l * a, cf.WL5: finger.w_over_l * b,
        cf.VEB1: bias["M1"][0] - fits["M1"].vth, cf.VEB2: bias["M2"][0] - fits["M2"].vth,
        cf.VEB3: bias["M3"][0] - fits["M3"].vth, cf.VEB4: bias["M4"][0] - finger.vth,
        cf.VEB5: bias["M5"][0] - finger.vth,
        cf.VO1: evaluation.nodes["vo1"], cf.VO2: evaluation.nodes["vo2"], cf.VO3: evaluation.nodes["vo3"],
        cf.rate("VO1"): slopes[0], cf.rate("VO2"): slopes[1], cf.rate("VO3"): slopes[2],
        cf.rate("Vm1"): p["M1"].vth_slope, cf.rate("Vm2"): p["M2"].vth_slope,
        cf.rate("Vm3"): p["M3"].vth_slope, cf.rate("Vp"): p["M4"].vth_slope,
    }
    # mobility and lambda of the device that each term names
    per_device = {name: (fits[name if name in fits else "M4"].mu_cox, fits[name if name in fits else "M4"].lam)
                  for name in DEVICES}
    return values, per_device


def printed_terms(evaluation, fits, block, devices):
    """{row: {term: value}} of the printed K21, K22 and K23, each term with its own device's fit."""
    from . import closedform as cf

    values, per_device = square_law_values(evaluation, fits, block, devices)
    result = {}
    for row in ("K21", "K22", "K23"):
        result[row] = {}
        for term, expr in cf.PRINTED[row].items():
            device = term.split()[0]
            mu_cox, lam = per_device.get(device, (0.0, 0.0))
            local = dict(values)
            local.update({cf.MU_N: mu_cox, cf.MU_P: mu_cox, cf.LAMBDA_N: lam, cf.LAMBDA_P: lam})
            result[row][term] = float(sympy_value(expr, local))
    return result


def conditions(evaluation, fits, block, devices):
    """Residuals of (19) to (21), printed and derived forms."""
    from . import closedform as cf

    values, per_device = square_law_values(evaluation, fits, block, devices)
    derived = cf.derived_conditions(cf.derived_second_order())
    return {label: (float(sympy_value(cf.PRINTED[label], values)), float(sympy_value(derived[label], values)))
            for label in ("(19)", "(20)", "(21)")}


def sympy_value(expr, values):
    value = expr.subs(values) if hasattr(expr, "subs") else expr
    try:
        return float(value)
    except TypeError:
        raise InputError(f"a closed form keeps unset symbols: {value}") from None


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def report(block, sizes, process="tt", temp=27.0, vdd=3.3, with_check=True):
    devices = load(sizes, block)
    evaluation = evaluate(block, sizes, process, temp, vdd)
    fits, _ = squarelaw.stage1(block, devices, process, temp, vdd)
    s = evaluation.system
    roles = block.devices
    core = (roles.m1, roles.m2, roles.m3, roles.m4, roles.m5, roles.m4c, roles.m5c)
    lines = [f"{block.name} engine at {process}, {temp:g} C, {vdd:g} V, from {sizes}", "",
             "device partials, x = VGS or VSG, y = VDS or VSD (A, V, C)",
             f"{'device':7s} {'I nA':>9s} {'dI/dx':>11s} {'dI/dy':>11s} {'dI/dT':>11s} {'d2I/dx2':>11s} "
             f"{'d2I/dxdT':>11s} {'d2I/dT2':>11s} {'dVth/dT':>9s}"]
    for device, p in evaluation.partials.items():
        lines.append(f"{device:7s} {p.i * 1e9:9.2f} {p.x:11.4e} {p.y:11.4e} {p.t:11.4e} {p.xx:11.4e} "
                     f"{p.xt:11.4e} {p.tt:11.4e} {p.vth_slope * 1e3:7.3f}m")
    lines += ["", "op report of the same point, per unit (gm, gds, gmbs in S, VDSAT in V)"]
    for unit in evaluation.op_units:
        if unit.name.split("_")[0] in core:
            lines.append(f"{unit.name:7s} gm {unit.gm:10.4e}  gds {unit.gds:10.4e}  gmbs {unit.gmbs:10.4e}  "
                         f"vdsat {unit.vdsat:6.3f}")
    lines += ["", "system (16), (17): rows (12)-(11), (13)-(14), (15)-(14); columns VO1, VO2, VO3"]
    for row in range(3):
        lines.append("  [" + " ".join(f"{value:11.4e}" for value in s.matrix[row]) + "]"
                     f"  K{row + 1} {s.first_forcing[row]:11.4e}  K2{row + 1} {s.second_forcing[row]:11.4e}")
    lines += ["", "derivatives"]
    for index, node in enumerate(NODES):
        lines.append(f"  d{node}/dT {s.first[index] * 1e3:9.4f} mV/C   d2{node}/dT2 {s.second[index] * 1e6:9.4f} uV/C2")
    lines += ["", f"K21 + K22 {s.second_forcing[0] + s.second_forcing[1]:11.4e} A/C2"]
    printed = printed_terms(evaluation, fits, block, devices)
    lines += ["", "second-order forcing, numeric against the square-law forms printed in the paper (A/C2)"]
    for row, label in enumerate(("K21", "K22", "K23")):
        lines.append(f"  {label} numeric {s.second_forcing[row]:11.4e}  printed {sum(printed[label].values()):11.4e}")
        for term, value in printed[label].items():
            lines.append(f"      {term:20s} {value:11.4e}")
    lines += ["", "conditions, left side less right side: printed form, derived form"]
    for label, (as_printed, as_derived) in conditions(evaluation, fits, block, devices).items():
        lines.append(f"  {label}  {as_printed:11.4e}  {as_derived:11.4e}")
    checks = None
    if with_check:
        _, checks, noise = checked(block, sizes, process, temp, vdd, evaluation)
        lines += ["", f"derivative check against central differences of {block.reading}, step {CHECK_STEP:g} C "
                      f"(tempsweep noise {noise:.4g} uV, bound {NOISE_BOUND:g} uV)"]
        lines += ["  " + check_line(row) for row in checks]
    return "\n".join(lines), evaluation, checks
