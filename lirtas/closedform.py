# ==============================================================================
#  closedform.py    closed forms and second-order terms against the paper
# ==============================================================================

import functools
import random
import sys
from dataclasses import dataclass

import mpmath
import sympy as sp

PAPER = ("Highly Linear Very Compact Untrimmed On-Chip Temperature Sensor with Second and "
         "Third Order Temperature Compensation")

SEED      = 20261224
POINTS    = 3         # random evaluation points per term
RELATIVE  = 1e-12     # numeric agreement, relative
DIGITS    = 40        # mpmath digits of the numeric checks
STEP      = 1e-3      # K, finite-difference step

AGREES, DISAGREES = "agrees", "disagrees"


# ------------------------------------------------------------------------------
#  Symbols
# ------------------------------------------------------------------------------

M, COX, VDD = sp.symbols("M Cox VDD", positive=True)
WL1, WL2, WL3, WL4, WL5 = sp.symbols("WL1:6", positive=True)
VEB1, VEB2, VEB3, VEB4, VEB5 = sp.symbols("VEB1:6", positive=True)
LAMBDA_N, LAMBDA_P = sp.symbols("lamn lamp", positive=True)
VM = sp.Symbol("Vm", real=True)
T = sp.Symbol("T", positive=True)

# q1 = sqrt((W2/L2)/(M W1/L1)), q3 = sqrt((W2/L2)/(W3/L3))
Q1, Q3 = sp.symbols("q1 q3", positive=True)

DEVICE_NAMES = ("M1", "M2", "M3", "M4", "M5")
GM = dict(zip(DEVICE_NAMES, sp.symbols("gm1:6", positive=True)))
GO = dict(zip(DEVICE_NAMES, sp.symbols("go1:6", positive=True)))
ID = dict(zip(DEVICE_NAMES, sp.symbols("Id1:6", positive=True)))
K21, K22, K23 = sp.symbols("K21 K22 K23", real=True)


@dataclass(frozen=True)
class Quantity:
    """A function of T with symbols for its value and two derivatives."""
    function: sp.Expr
    value: sp.Symbol
    first: sp.Symbol
    second: sp.Symbol


def quantity(name, **assumptions):
    return Quantity(sp.Function(name)(T), sp.Symbol(name, **assumptions),
                    sp.Symbol("d" + name, real=True), sp.Symbol("d2" + name, real=True))


QUANTITY = {name: quantity(name, real=True) for name in ("VO1", "VO2", "VO3", "Vm1", "Vm2", "Vm3")}
QUANTITY["Vp"] = quantity("Vp", positive=True)      # |Vtp|
QUANTITY["mun"] = quantity("mun", positive=True)
QUANTITY["mup"] = quantity("mup", positive=True)

VO1, VO2, VO3 = (QUANTITY[n].value for n in ("VO1", "VO2", "VO3"))
VM1, VM2, VM3, VP = (QUANTITY[n].value for n in ("Vm1", "Vm2", "Vm3", "Vp"))
MU_N, MU_P = QUANTITY["mun"].value, QUANTITY["mup"].value
NODES = ("VO1", "VO2", "VO3")
MOBILITY_DERIVATIVES = sorted({QUANTITY[n].first for n in ("mun", "mup")} |
                              {QUANTITY[n].second for n in ("mun", "mup")}, key=str)

# (10): thresholds linear in T
LINEAR_THRESHOLDS = {QUANTITY[n].second: 0 for n in ("Vm1", "Vm2", "Vm3", "Vp")}


def rate(name, order=1):
    return QUANTITY[name].first if order == 1 else QUANTITY[name].second


# ------------------------------------------------------------------------------
#  Printed forms
# ------------------------------------------------------------------------------

def _printed():
    root21 = sp.sqrt(WL2 / (M * WL1))
    root23 = sp.sqrt(WL2 / WL3)
    root23m = sp.sqrt(WL2 / (M * WL3))
    denominator = 1 + root23 - root21
    dVO1, dVO2, dVO3 = (rate(n) for n in NODES)
    dVm1, dVm2, dVm3, dVp = (rate(n) for n in ("Vm1", "Vm2", "Vm3", "Vp"))
    gm, go = GM, GO
    beta_n, beta_p = MU_N * COX, MU_P * COX
    return {
        "(6)": ((VM1 - VM2) * root23 + VM3 * (1 - root23m)) / denominator,
        "(7)": (VM1 * (1 + root23) - VM2 * root21 - VM3 * root21) / denominator,
        "(8)": VM * (1 - root21) / denominator,
        "(9)": VM * (1 + root23 - 2 * root21) / denominator,
        # lambda factor of each current
        "(11)": 1 + LAMBDA_P * (VDD - VO3),
        "(12)": 1 + LAMBDA_N * VO3,
        "(13)": 1 + LAMBDA_N * (VDD - VO2),
        "(14)": 1 + LAMBDA_N * (VO2 - VO1),
        "(15)": 1 + LAMBDA_N * VO2,
        "(16)": sp.Matrix([
            [0,                                         gm["M1"],                         gm["M5"]],
            [go["M2"] + gm["M2"],                       -go["M2"] - go["M4"] - gm["M2"],  -gm["M4"]],
            [go["M2"] + go["M3"] + gm["M2"] + gm["M3"], -go["M2"] - gm["M2"],             0],
        ]),
        "K1": gm["M1"] * dVm1 - gm["M5"] * dVp,
        "K2": gm["M4"] * dVp - gm["M2"] * dVm2,
        "K3": -gm["M2"] * dVm2 + gm["M3"] * dVm3,
        # (17), term by term in printed order
        "K21": {
            "M5 channel length": 2 * LAMBDA_P * beta_p * WL5 * VEB5 * (dVO3 + dVp) * sp.Abs(dVO3),
            "M5 squared":        beta_p * WL3 * (dVO3 + dVp)**2,
            "M1 channel length": -2 * LAMBDA_N * beta_n * WL1 * VEB1 * (dVO2 - dVm1) * dVO3,
            "M1 squared":        0,
            "mobility":          0,
        },
        "K22": {
            "M4 channel length": -2 * LAMBDA_P * beta_p * WL4 * VEB4 * (dVO3 + dVp) * sp.Abs(dVO2),
            "M4 squared":        -beta_p * WL4 * (dVO3 + dVp)**2,
            "M2 channel length": 2 * LAMBDA_N * beta_n * WL2 * VEB2 * (dVO2 - dVO1 - dVm2) * (dVO1 - dVO2),
            "M2 squared":        0,
            "mobility":          0,
        },
        "K23": {
            "M2 channel length": -2 * LAMBDA_N * beta_n * WL2 * VEB2 * (dVO2 - dVO1 - dVm2) * (dVO2 - dVO1),
            "M2 squared":        -beta_n * WL2 * (dVO2 - dVO1 - dVm2)**2 * (1 + LAMBDA_N * (VO2 - VO1)),
            "M3 channel length": 2 * LAMBDA_N * beta_n * WL3 * VEB3 * (dVO1 - dVm3) * dVO1,
            "M3 squared":        beta_n * WL2 * (1 + LAMBDA_N * VO1) * (dVO1 - dVm3)**2,
            "mobility":          0,
        },
        "(18)": (K21 + K22) / gm["M2"],
        # conditions, left side minus right side
        "(19)": WL3 - WL4,
        "(20)": VEB4 * sp.Abs(dVO3) - VEB5 * sp.Abs(dVO2),
        "(21)": WL1 * VEB1 * (dVO2 - dVm1) * dVO3 - WL2 * VEB2 * (dVO2 - dVO1 - dVm2) * (dVO1 - dVO2),
    }


PRINTED = _printed()


# ------------------------------------------------------------------------------
#  Zero-lambda solution of (1) to (4)
# ------------------------------------------------------------------------------

@functools.cache
def zero_lambda():
    """VO1 and VO2 from (1) to (4), each device on its saturated branch."""
    current1, current2 = sp.symbols("I1 I2", positive=True)
    root1, root2 = sp.symbols("r1 r2", positive=True)
    node1, node2 = sp.symbols("VO1 VO2", real=True)
    laws = [(current1, WL1, node2 - VM1),            # (1)
            (current2, WL2, node2 - node1 - VM2),    # (2)
            (current2, WL3, node1 - VM3)]            # (3)
    roots = {current1: root1, current2: root2}
    linear = []
    for current, ratio, overdrive in laws:
        root = roots[current]
        law = root**2 - MU_N * COX * ratio / 2 * overdrive**2
        branches = list(sp.roots(sp.Poly(law, root)))
        saturated = [b for b in branches if sp.cancel(b / overdrive).is_positive]
        if len(saturated) != 1:
            raise RuntimeError(f"no single saturated branch of I = k ({overdrive})^2: {branches}")
        linear.append(sp.Eq(root, saturated[0]))
    mirror = [r for r in sp.roots(sp.Poly(root2**2 - M * root1**2, root2)) if r.is_positive]   # (4)
    if len(mirror) != 1:
        raise RuntimeError(f"(4) gives {mirror}, not one positive root")
    linear.append(sp.Eq(root2, mirror[0]))
    solution = list(sp.linsolve(linear, [root1, root2, node1, node2]))
    if len(solution) != 1 or solution[0].free_symbols & {root1, root2, node1, node2}:
        raise RuntimeError(f"(1) to (4) give no single solution on the saturated branch: {solution}")
    return {"VO1": solution[0][2], "VO2": solution[0][3]}


def in_ratios(expr):
    """expr in q1, q3 and M."""
    ratios = expr.subs({WL1: WL2 / (M * Q1**2), WL3: WL2 / Q3**2})
    ratios = sp.cancel(sp.powsimp(sp.powdenest(ratios)))
    stray = ratios.free_symbols - {Q1, Q3, M, VM, VM1, VM2, VM3}
    if stray:
        raise RuntimeError(f"{expr} keeps {stray} in q1, q3, M")
    return ratios


@functools.cache
def linear_form(expr, thresholds):
    """Denominator and numerator coefficients, the q-free term of the denominator scaled to 1."""
    numerator, denominator = sp.fraction(sp.cancel(in_ratios(expr)))
    scale = denominator.subs({Q1: 0, Q3: 0})
    if scale == 0:
        raise RuntimeError(f"denominator {denominator} has no q-free term")
    coefficients = {v: sp.expand(sp.diff(numerator, v) / scale) for v in thresholds}
    rest = sp.expand(numerator - sum(sp.diff(numerator, v) * v for v in thresholds))
    if rest != 0 or any(c.free_symbols & set(thresholds) for c in coefficients.values()):
        raise RuntimeError(f"{expr} is not linear in {thresholds}")
    return sp.expand(denominator / scale), coefficients


def derived_closed_forms():
    solution = zero_lambda()
    equal = {VM1: VM, VM2: VM, VM3: VM}
    return {"(6)": solution["VO1"], "(7)": solution["VO2"],
            "(8)": solution["VO1"].subs(equal), "(9)": solution["VO2"].subs(equal)}


# ------------------------------------------------------------------------------
#  Second-order terms of (11) to (15)
# ------------------------------------------------------------------------------

# device, mobility, W/L, overdrive symbol, threshold solved for, overdrive
DEVICES = {
    "(11)": ("M5", "mup", WL5, VEB5, VP,  VDD - VO3 - VP),
    "(12)": ("M1", "mun", WL1, VEB1, VM1, VO2 - VM1),
    "(13)": ("M4", "mup", WL4, VEB4, VP,  VDD - VO3 - VP),
    "(14)": ("M2", "mun", WL2, VEB2, VM2, VO2 - VO1 - VM2),
    "(15)": ("M3", "mun", WL3, VEB3, VM3, VO1 - VM3),
}

# circuit as drawn: M4 is a PMOS, the drain of M3 is VO1
FACTORS = {
    "(11)": 1 + LAMBDA_P * (VDD - VO3),
    "(12)": 1 + LAMBDA_N * VO3,
    "(13)": 1 + LAMBDA_P * (VDD - VO2),
    "(14)": 1 + LAMBDA_N * (VO2 - VO1),
    "(15)": 1 + LAMBDA_N * VO1,
}

# rows of (16) and (17): first current minus second
ROWS = (("(12)", "(11)"), ("(13)", "(14)"), ("(15)", "(14)"))
ROW_DEVICES = (("M5", "M1"), ("M4", "M2"), ("M2", "M3"))


def in_time(expr):
    return expr.xreplace({q.value: q.function for q in QUANTITY.values()})


def to_symbols(expr):
    table = {}
    for q in QUANTITY.values():
        table[sp.Derivative(q.function, (T, 2))] = q.second
        table[sp.Derivative(q.function, T)] = q.first
        table[q.function] = q.value
    return expr.xreplace(table)


def slope(expr):
    """d expr/dT in derivative symbols."""
    return sp.expand(to_symbols(sp.diff(in_time(expr), T)))


def current(equation, factors):
    _, mobility, ratio, _, _, overdrive = DEVICES[equation]
    return QUANTITY[mobility].value * COX * ratio / 2 * overdrive**2 * factors[equation]


@functools.cache
def derivative(equation, factor, order):
    """d^order I/dT^order of one equation, its overdrive written VEBk."""
    _, _, _, veb, threshold, overdrive = DEVICES[equation]
    expr = to_symbols(sp.diff(in_time(current(equation, {equation: factor})), T, order))
    own = threshold + (veb - overdrive) / sp.diff(overdrive, threshold)
    if sp.expand(overdrive.subs(threshold, own) - veb) != 0:
        raise RuntimeError(f"{overdrive} is not linear in {threshold}")
    return sp.expand(expr.subs(threshold, own))


def frozen(factors):
    return tuple(sorted(factors.items(), key=str))


@functools.cache
def _system(factors_key, order):
    factors = dict(factors_key)
    unknowns = [rate(n, order) for n in NODES]
    matrix, forcing = [], []
    for first, second in ROWS:
        row = derivative(first, factors[first], order) - derivative(second, factors[second], order)
        row = sp.expand(row.subs(LINEAR_THRESHOLDS))
        entries = [sp.diff(row, x) for x in unknowns]
        if any(sp.diff(e, x) != 0 for e in entries for x in unknowns):
            raise RuntimeError(f"row {first} - {second} is not linear in {unknowns}")
        matrix.append(entries)
        forcing.append(sp.expand(-(row - sum(e * x for e, x in zip(entries, unknowns)))))
    return sp.Matrix(matrix), forcing


def system(factors=None, order=2):
    """Matrix and forcing terms of (16) (order 1) or (17) (order 2)."""
    factors = FACTORS if factors is None else factors
    matrix, forcing = _system(frozen(factors), order)
    if order == 2 and sp.expand(matrix - _system(frozen(factors), 1)[0]) != sp.zeros(3, 3):
        raise RuntimeError("the matrix of (17) is not that of (16)")
    return matrix, forcing


def device_table(factors=None):
    """Drain current, gm and go of each device in the square law."""
    factors = FACTORS if factors is None else factors
    table = {}
    for equation, (device, mobility, ratio, veb, _, _) in DEVICES.items():
        factor = factors[equation]
        lam = (factor.free_symbols & {LAMBDA_N, LAMBDA_P}).pop()
        beta = QUANTITY[mobility].value * COX * ratio
        table[ID[device]] = beta / 2 * veb**2 * factor
        table[GM[device]] = beta * veb * factor
        table[GO[device]] = beta / 2 * veb**2 * lam
    return table


def checked(rewrite, expr, factors=None):
    if sp.expand(rewrite.subs(device_table(factors)) - expr) != 0:
        raise RuntimeError(f"{expr} rewritten as {rewrite} does not check")
    return rewrite


def in_conductances(expr, factors=None, multipliers=(1,)):
    """expr as a sum of gm and go times the multipliers."""
    return _in_conductances(expr, frozen(FACTORS if factors is None else factors), multipliers)


@functools.cache
def _in_conductances(expr, factors_key, multipliers):
    if expr == 0:
        return sp.Integer(0)
    factors = dict(factors_key)
    table = device_table(factors)
    ratios = {DEVICES[e][0]: DEVICES[e][2] for e in DEVICES}
    present = expr.free_symbols
    basis = [s * m for device in DEVICE_NAMES if ratios[device] in present
             for s in (GM[device], GO[device]) for m in multipliers]
    unknowns = sp.symbols(f"a0:{len(basis)}")
    residue = sp.expand(expr - sum(a * b.subs(table) for a, b in zip(unknowns, basis)))
    generators = sorted(residue.free_symbols - set(unknowns), key=str)
    solution = list(sp.linsolve(sp.Poly(residue, *generators).coeffs(), unknowns))
    if not solution:
        raise RuntimeError(f"{expr} is no sum of gm and go")
    free = {a: 0 for a in unknowns}
    rewrite = sum(a.subs(free) * b for a, b in zip(solution[0], basis))
    return checked(rewrite, expr, factors)


@functools.cache
def mobility_terms(expr, row, order):
    """The mobility part of a forcing term in drain currents, gm and go."""
    factors = FACTORS
    rewrite = 0
    for sign, equation in zip((-1, 1), ROWS[row]):
        device, mobility, _, _, _, overdrive = DEVICES[equation]
        mu = QUANTITY[mobility]
        if order == 1:
            rewrite += sign * mu.first / mu.value * ID[device]
            continue
        lam = (factors[equation].free_symbols & {LAMBDA_N, LAMBDA_P}).pop()
        drain = sp.expand((factors[equation] - 1) / lam)
        moving = GM[device] * slope(overdrive) + GO[device] * slope(drain)
        rewrite += sign * (mu.second / mu.value * ID[device] + 2 * mu.first / mu.value * moving)
    return checked(rewrite, expr, factors)


def split_forcing(expr, devices):
    """Forcing terms by device and kind: channel length, squared, mobility."""
    parts = {f"{device} {kind}": 0 for device in devices for kind in ("channel length", "squared")}
    parts["mobility"] = 0
    own = {entry[2]: entry for entry in DEVICES.values()}
    for term in sp.Add.make_args(sp.expand(expr)):
        symbols = term.free_symbols
        if symbols & set(MOBILITY_DERIVATIVES):
            parts["mobility"] += term
            continue
        ratios = [r for r in own if r in symbols]
        if len(ratios) != 1 or own[ratios[0]][0] not in devices:
            raise RuntimeError(f"term {term} belongs to no single device of {devices}")
        device, _, _, veb, _, _ = own[ratios[0]]
        if veb in symbols:
            if not symbols & {LAMBDA_N, LAMBDA_P}:
                raise RuntimeError(f"term {term} holds {veb} but no lambda")
            parts[f"{device} channel length"] += term
        else:
            parts[f"{device} squared"] += term
    return parts


def split_squared(parts):
    """Each squared term as its lambda-free part and its lambda part."""
    result = {}
    for label, expr in parts.items():
        expr = sp.expand(expr)
        if label.endswith("squared"):
            bare = expr.subs({LAMBDA_N: 0, LAMBDA_P: 0})
            result[label] = bare
            result[label + ", lambda part"] = sp.expand(expr - bare)
        else:
            result[label] = expr
    return result


def derived_second_order():
    matrix, forcing = system(order=2)
    _, first = system(order=1)
    forms = {"(16)": matrix}
    for row, label in enumerate(("K1", "K2", "K3")):
        forms[label] = first[row]
    for row, label in enumerate(("K21", "K22", "K23")):
        forms[label] = split_forcing(forcing[row], ROW_DEVICES[row])
    return forms


# ------------------------------------------------------------------------------
#  Quadratic term (18) and conditions (19) to (21)
# ------------------------------------------------------------------------------

def quotient(expr, prefactor):
    result = sp.cancel(sp.expand(expr) / prefactor)
    if sp.fraction(result)[1] != 1:
        raise RuntimeError(f"{expr} does not hold the factor {prefactor}")
    return sp.expand(result)


def derived_conditions(second):
    """The groups of K21 + K22 that (19), (20), (21) null, common factors taken out."""
    k21, k22 = split_squared(second["K21"]), split_squared(second["K22"])
    slope3 = rate("VO3") + rate("Vp")
    squared = k21["M5 squared"] + k22["M4 squared"]
    pmos = (k21["M5 channel length"] + k22["M4 channel length"]).subs(WL4, WL5)   # after (19)
    nmos = 2 * LAMBDA_N * MU_N * COX
    return {"(19)": quotient(squared, MU_P * COX * slope3**2),
            "(20)": quotient(pmos, 2 * LAMBDA_P * MU_P * COX * WL5 * slope3),
            "(21)": (sp.factor(quotient(k21["M1 channel length"], nmos)) +
                     sp.factor(quotient(k22["M2 channel length"], nmos)))}


def quadratic_term(matrix):
    """d2VO1/dT2 from (17) with no output conductance in the matrix."""
    bare = matrix.subs({g: 0 for g in GO.values()})
    return sp.factor(bare.LUsolve(sp.Matrix([K21, K22, K23]))[0])


# ------------------------------------------------------------------------------
#  Numeric point of the second-order check
# ------------------------------------------------------------------------------

T0 = 300.0
NUMERIC = {                       # Cox folded into the mobilities
    COX: 1.0,  VDD: 3.3,
    WL1: 0.02, WL2: 0.4, WL3: 0.4, WL4: 1.0, WL5: 1.0,
    LAMBDA_N: 0.05, LAMBDA_P: 0.05,
}
THRESHOLDS = {"Vm1": (0.8, -1.0e-3), "Vm2": (0.8, -1.0e-3), "Vm3": (0.8, -1.0e-3),
              "Vp":  (0.9, -1.2e-3)}                         # V at T0, V/K
MOBILITIES = {"mun": (100e-6, -1.5), "mup": (40e-6, -1.2)}   # A/V2 at T0, exponent of T/T0


def temperature_values(temperature, lam=None):
    """Every symbol but the nodes and overdrives at one temperature."""
    values = dict(NUMERIC)
    if lam is not None:
        values.update({LAMBDA_N: lam, LAMBDA_P: lam})
    t = mpmath.mpf(temperature)
    for name, (at_t0, per_kelvin) in THRESHOLDS.items():
        q = QUANTITY[name]
        values.update({q.value: at_t0 + per_kelvin * (t - T0), q.first: per_kelvin, q.second: 0})
    for name, (at_t0, power) in MOBILITIES.items():
        q = QUANTITY[name]
        values.update({
            q.value:  at_t0 * (t / T0) ** power,
            q.first:  at_t0 * power / T0 * (t / T0) ** (power - 1),
            q.second: at_t0 * power * (power - 1) / T0**2 * (t / T0) ** (power - 2),
        })
    return {k: mpmath.mpf(v) for k, v in values.items()}


PARAMETERS = sorted(set(NUMERIC) | {QUANTITY[n].value for n in ("Vm1", "Vm2", "Vm3", "Vp", "mun", "mup")},
                    key=str)


@functools.cache
def _newton_functions():
    nodes = [QUANTITY[n].value for n in NODES]
    rows = sp.Matrix([current(a, FACTORS) - current(b, FACTORS) for a, b in ROWS])
    arguments = nodes + PARAMETERS
    return (sp.lambdify(arguments, list(rows), "mpmath"),
            sp.lambdify(arguments, rows.jacobian(nodes), "mpmath"))


def operating_point(temperature, lam=None):
    """VO1, VO2, VO3 from (11) to (15) by Newton, with the overdrive of each device."""
    residual, jacobian = _newton_functions()
    with mpmath.workdps(DIGITS):
        values = temperature_values(temperature, lam)
        parameters = [values[p] for p in PARAMETERS]
        plain = {WL1: values[WL1], WL2: values[WL2], WL3: values[WL3], M: values[WL4] / values[WL5],
                 VM1: values[VM1], VM2: values[VM2], VM3: values[VM3]}
        start = zero_lambda()
        x = mpmath.matrix([mpmath.mpf(sp.N(start[n].subs(plain), DIGITS)) for n in ("VO1", "VO2")] + [0])
        current1 = values[MU_N] * values[WL1] / 2 * (x[1] - values[VM1]) ** 2
        x[2] = values[VDD] - values[VP] - mpmath.sqrt(2 * current1 / (values[MU_P] * values[WL5]))
        for _ in range(60):
            step = mpmath.lu_solve(mpmath.matrix(jacobian(*x, *parameters)),
                                   mpmath.matrix(residual(*x, *parameters)))
            x -= step
            if mpmath.norm(step) < mpmath.mpf(10) ** (5 - DIGITS):
                break
        else:
            raise RuntimeError(f"Newton did not converge at {temperature} K")
        values.update({QUANTITY[n].value: x[k] for k, n in enumerate(NODES)})
        for device, _, _, veb, _, overdrive in DEVICES.values():
            values[veb] = overdrive.subs(values)
            if values[veb] <= 0:
                raise RuntimeError(f"{device} is off at {temperature} K")
        return values


@functools.cache
def _numeric_function(expr):
    arguments = sorted(expr.free_symbols, key=str)
    return arguments, sp.lambdify(arguments, expr, "mpmath")


def evaluate(expr, values):
    arguments, function = _numeric_function(sp.sympify(expr))
    with mpmath.workdps(DIGITS):
        return mpmath.mpf(function(*(values[a] for a in arguments)))


def slopes(values):
    """Node derivatives from (16) and (17) at a numeric point, with gm, go and Id."""
    with mpmath.workdps(DIGITS):
        values = dict(values)
        values.update({s: evaluate(base, values) for s, base in device_table().items()})
        matrix, forcing = system(order=1)
        numeric = mpmath.matrix([[evaluate(e, values) for e in row] for row in matrix.tolist()])
        first = mpmath.lu_solve(numeric, mpmath.matrix([evaluate(f, values) for f in forcing]))
        values.update({rate(n): first[k] for k, n in enumerate(NODES)})
        _, forcing = system(order=2)
        twice = mpmath.lu_solve(numeric, mpmath.matrix([evaluate(f, values) for f in forcing]))
        values.update({rate(n, 2): twice[k] for k, n in enumerate(NODES)})
        return values


def finite_difference(lam=None):
    """d2VO1/dT2 at T0: from (17) and from three Newton solutions."""
    with mpmath.workdps(DIGITS):
        at = [operating_point(T0 + k * STEP, lam)[VO1] for k in (-1, 0, 1)]
        difference = (at[0] - 2 * at[1] + at[2]) / mpmath.mpf(STEP) ** 2
        return slopes(operating_point(T0, lam))[rate("VO1", 2)], difference


@functools.cache
def numeric_point():
    return slopes(operating_point(T0))


def numeric_quadratic(printed):
    """d2VO1/dT2 at the numeric point: (17) solved, and (18) with printed and with derived K21, K22."""
    values = numeric_point()
    _, forcing = system(order=2)
    with mpmath.workdps(DIGITS):
        k21, k22 = (sum(evaluate(t, values) for t in printed[k].values()) for k in ("K21", "K22"))
        with_printed = evaluate(printed["(18)"], {**values, K21: k21, K22: k22})
        k21, k22 = (evaluate(f, values) for f in forcing[:2])
        with_derived = evaluate(printed["(18)"], {**values, K21: k21, K22: k22})
        return tuple(sp.Float(x, DIGITS) for x in (values[rate("VO1", 2)], with_printed, with_derived))


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    equation: str
    term: str
    derived: sp.Expr
    printed: sp.Expr
    verdict: str


def random_values(symbols, rng, point):
    """Positive symbols in 0.2 to 5; real ones all positive, all negative, then mixed."""
    values = {}
    for s in sorted(symbols, key=str):
        if s.is_positive:
            values[s] = sp.Float(rng.uniform(0.2, 5.0), DIGITS)
            continue
        sign = (1, -1)[point] if point < 2 else rng.choice((1, -1))
        values[s] = sp.Float(sign * rng.uniform(0.2, 2.0), DIGITS)
    return values


def numeric_check(a, b, rng, relation):
    """a and b at random points: equal, or in one fixed nonzero ratio."""
    a, b = sp.sympify(a), sp.sympify(b)
    ratios = []
    for point in range(POINTS):
        values = random_values(a.free_symbols | b.free_symbols, rng, point)
        x, y = a.evalf(DIGITS, subs=values), b.evalf(DIGITS, subs=values)
        if relation == "equal":
            if abs(x - y) > RELATIVE * max(abs(x), abs(y)):
                return False
        elif x == 0 or y == 0:
            return False
        else:
            ratios.append(x / y)
    return relation == "equal" or all(abs(r - ratios[0]) <= RELATIVE * abs(ratios[0]) for r in ratios)


def sign_cases(expr):
    """expr with each |x| read as x and as -x, over every sign pattern."""
    arguments = sorted({a.args[0] for a in expr.atoms(sp.Abs)}, key=str)
    if any(not x.is_Symbol for x in arguments):
        raise RuntimeError(f"{expr}: absolute value of a compound term")
    cases = []
    for pattern in range(2 ** len(arguments)):
        signs = {x: (-1 if pattern >> k & 1 else 1) for k, x in enumerate(arguments)}
        cases.append(expr.replace(sp.Abs, lambda x: signs[x] * x))
    return cases


def symbolic_check(a, b, relation):
    a, b = sp.sympify(a), sp.sympify(b)
    if relation == "ratio":
        if a == 0 or b == 0:
            return False
        ratios = [sp.cancel(case) for case in sign_cases(a / b)]
        return all(not r.free_symbols for r in ratios) and len(set(ratios)) == 1
    for difference in sign_cases(a - b):
        difference = sp.expand(difference)
        if difference != 0 and (difference.is_polynomial(*difference.free_symbols)
                                or sp.simplify(difference) != 0):
            return False
    return True


def verdict(symbolic, numeric, what):
    """Both checks must say the same; else the term is not decided and the run fails."""
    if symbolic != numeric:
        raise RuntimeError(f"{what}: sympy says {symbolic}, numeric evaluation says {numeric}")
    return AGREES if symbolic else DISAGREES


@functools.cache
def decide(equation, term, derived, printed, relation):
    rng = random.Random(f"{SEED} {equation} {term}")
    symbolic = symbolic_check(derived, printed, relation)
    numeric = numeric_check(derived, printed, rng, relation)
    return verdict(symbolic, numeric, f"{equation} {term}")


def row(equation, term, derived, printed, relation="equal"):
    derived, printed = sp.sympify(derived), sp.sympify(printed)
    return Row(equation, term, derived, printed, decide(equation, term, derived, printed, relation))


def no_absolute(expr):
    return sp.sympify(expr).replace(sp.Abs, lambda x: x)


@functools.cache
def derived_forms():
    forms = derived_closed_forms()
    forms.update(FACTORS)
    second = derived_second_order()
    forms.update(second)
    forms.update(derived_conditions(second))
    forms["(18)"] = quadratic_term(PRINTED["(16)"])
    return forms


def closed_form_rows(printed, derived):
    rows = []
    for label, thresholds in (("(6)", (VM1, VM2, VM3)), ("(7)", (VM1, VM2, VM3)),
                              ("(8)", (VM,)), ("(9)", (VM,))):
        mine, theirs = linear_form(derived[label], thresholds), linear_form(printed[label], thresholds)
        rows.append(row(label, "denominator", mine[0], theirs[0]))
        for v in thresholds:
            rows.append(row(label, f"{v} coefficient", mine[1][v], theirs[1][v]))
    return rows


def first_order_rows(printed, derived):
    rows = [row(label, "lambda factor", derived[label], printed[label])
            for label in ("(11)", "(12)", "(13)", "(14)", "(15)")]
    for i in range(3):
        for j, node in enumerate(NODES):
            rows.append(row("(16)", f"row {i + 1}, {node} column",
                            in_conductances(derived["(16)"][i, j]), printed["(16)"][i, j]))
    multipliers = (1,) + tuple(rate(n) for n in ("Vm1", "Vm2", "Vm3", "Vp"))
    for k, label in enumerate(("K1", "K2", "K3")):
        moving = sp.expand(derived[label])
        fixed = moving.subs({s: 0 for s in MOBILITY_DERIVATIVES})
        rows.append(row("(16)", f"{label} threshold terms",
                        in_conductances(fixed, multipliers=multipliers), printed[label]))
        rows.append(row("(16)", f"{label} mobility terms",
                        mobility_terms(sp.expand(moving - fixed), k, 1), 0))
    return rows


def printed_equation_rows(printed):
    """(13) and (15) as printed, carried into (16) and (17)."""
    rows = []
    factors = {**FACTORS, "(13)": printed["(13)"]}
    k22 = split_forcing(system(factors, 2)[1][1], ("M4", "M2"))
    rows.append(row("(13) as printed", "K22, M4 channel length, |dVO2| read as dVO2",
                    sp.factor(k22["M4 channel length"]),
                    sp.factor(no_absolute(printed["K22"]["M4 channel length"]))))
    factors = {**FACTORS, "(15)": printed["(15)"]}
    matrix = system(factors, 1)[0]
    for j, node in enumerate(NODES[:2]):
        rows.append(row("(15) as printed", f"(16) row 3, {node} column",
                        in_conductances(matrix[2, j], factors), printed["(16)"][2, j]))
    return rows


def second_order_rows(printed, derived):
    rows = []
    for k, label in enumerate(("K21", "K22", "K23")):
        mine, theirs = split_squared(derived[label]), split_squared(printed[label])
        for term, form in mine.items():
            if term == "mobility":
                form = mobility_terms(form, k, 2)
            else:
                form = sp.factor(form)
            rows.append(row(f"(17) {label}", term, form, sp.factor(theirs.get(term, 0))))
    rows.append(row("(18)", "d2VO1/dT2, output conductances left out",
                    derived["(18)"], printed["(18)"]))
    solved, with_printed, with_derived = numeric_quadratic(printed)
    rows.append(row("(18)", "d2VO1/dT2 at the numeric point, V/K2", solved, with_printed))
    rows.append(row("(18)", "the same, derived K21 and K22 in (18)", solved, with_derived))
    for label in ("(19)", "(20)", "(21)"):
        rows.append(row(label, "condition", derived[label], printed[label], relation="ratio"))
    return rows


def compare(printed=None, derived=None):
    """Every compared term of the paper against the derivation."""
    printed = PRINTED if printed is None else printed
    derived = derived_forms() if derived is None else derived
    return (closed_form_rows(printed, derived) + first_order_rows(printed, derived) +
            printed_equation_rows(printed) + second_order_rows(printed, derived))


def text(expr):
    if isinstance(expr, sp.Float):
        return f"{float(expr):.4e}"
    return sp.sstr(expr)


def report(printed=None, derived=None):
    """Rows of (equation, term, derived form, printed form, verdict) as strings."""
    return [(r.equation, r.term, text(r.derived), text(r.printed), r.verdict)
            for r in compare(printed, derived)]


def table(rows):
    heads = ("equation", "term", "derived", "printed", "verdict")
    widths = [max(len(h), *(len(r[k]) for r in rows)) for k, h in enumerate(heads)]
    lines = ["  ".join(h.ljust(w) for h, w in zip(heads, widths)).rstrip(),
             "  ".join("-" * w for w in widths)]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    return "\n".join(lines)


def main():
    print(f"Derived forms against the printed ones of '{PAPER}'")
    print()
    print(table(report()))
    derived, difference = finite_difference()
    print()
    print(f"d2VO1/dT2 at the numeric point: {float(derived):.6e} V/K2 from (17), "
          f"{float(difference):.6e} V/K2 from finite differences of Newton solutions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
