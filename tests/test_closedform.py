# ==============================================================================
#  test_closedform.py    derived closed forms against the printed ones
# ==============================================================================

import pytest
import sympy as sp

from lirtas import closedform
from lirtas.closedform import (COX, GM, GO, ID, K21, K22, K23, LAMBDA_N, LAMBDA_P, MU_N, MU_P, PRINTED, Q1,
                               Q3, VDD, VEB1, VEB2, VEB3, VEB4, VEB5, VM1, VM2, VM3, VO1, VO2, VO3, WL1,
                               WL2, WL3, WL4, WL5, rate)

dVO1, dVO2, dVO3 = (rate(n) for n in ("VO1", "VO2", "VO3"))
dVm1, dVm2, dVm3, dVp = (rate(n) for n in ("Vm1", "Vm2", "Vm3", "Vp"))
dmun, dmup = rate("mun"), rate("mup")
d2mun, d2mup = rate("mun", 2), rate("mup", 2)
beta_n, beta_p = MU_N * COX, MU_P * COX


@pytest.fixture(scope="module")
def rows():
    return {(r.equation, r.term): r for r in closedform.compare()}


# ------------------------------------------------------------------------------
#  Terms that agree
# ------------------------------------------------------------------------------

AGREEING = [
    ("(6)", "denominator"), ("(6)", "Vm1 coefficient"), ("(6)", "Vm2 coefficient"),
    ("(7)", "denominator"), ("(7)", "Vm1 coefficient"), ("(7)", "Vm2 coefficient"),
    ("(7)", "Vm3 coefficient"),
    ("(8)", "denominator"), ("(8)", "Vm coefficient"),
    ("(9)", "denominator"), ("(9)", "Vm coefficient"),
    ("(11)", "lambda factor"), ("(12)", "lambda factor"), ("(14)", "lambda factor"),
    ("(16)", "row 1, VO1 column"), ("(16)", "row 1, VO2 column"),
    ("(16)", "row 2, VO1 column"), ("(16)", "row 2, VO2 column"), ("(16)", "row 2, VO3 column"),
    ("(16)", "row 3, VO1 column"), ("(16)", "row 3, VO2 column"), ("(16)", "row 3, VO3 column"),
    ("(16)", "K1 threshold terms"), ("(16)", "K2 threshold terms"), ("(16)", "K3 threshold terms"),
    ("(17) K21", "M1 channel length"), ("(17) K22", "M4 squared"),
]


@pytest.mark.parametrize("equation, term", AGREEING)
def test_agreeing_term(rows, equation, term):
    assert rows[(equation, term)].verdict == closedform.AGREES


def test_every_other_term_disagrees(rows):
    others = set(rows) - set(AGREEING)
    assert others == set(CORRECTED)
    assert all(rows[k].verdict == closedform.DISAGREES for k in others)


def test_denominator_of_6_and_7(rows):
    assert sp.expand(rows[("(6)", "denominator")].derived - (1 + Q3 - Q1)) == 0
    assert sp.expand(rows[("(7)", "denominator")].derived - (1 + Q3 - Q1)) == 0


# ------------------------------------------------------------------------------
#  Disagreements and their corrected forms
# ------------------------------------------------------------------------------

M5_SQUARED = beta_p * WL5 * (dVO3 + dVp)**2
M4_SQUARED = -beta_p * WL4 * (dVO3 + dVp)**2
M1_SQUARED = -beta_n * WL1 * (dVO2 - dVm1)**2
M2_SQUARED = beta_n * WL2 * (dVO2 - dVO1 - dVm2)**2
M3_SQUARED = -beta_n * WL3 * (dVO1 - dVm3)**2
M2_CHANNEL = 2 * LAMBDA_N * beta_n * WL2 * VEB2 * (dVO2 - dVO1 - dVm2) * (dVO2 - dVO1)


def moving(device, overdrive_slope, drain_slope):
    return GM[device] * overdrive_slope + GO[device] * drain_slope


CORRECTED = {
    ("(6)", "Vm3 coefficient"):          1 - Q1,
    ("(13)", "lambda factor"):           1 + LAMBDA_P * (VDD - VO2),
    ("(15)", "lambda factor"):           1 + LAMBDA_N * VO1,
    ("(16)", "row 1, VO3 column"):       GM["M5"] + GO["M1"] + GO["M5"],
    ("(16)", "K1 mobility terms"):       -dmun / MU_N * ID["M1"] + dmup / MU_P * ID["M5"],
    ("(16)", "K2 mobility terms"):       dmun / MU_N * ID["M2"] - dmup / MU_P * ID["M4"],
    ("(16)", "K3 mobility terms"):       dmun / MU_N * (ID["M2"] - ID["M3"]),
    # the printed (13) and (15) carried into (16) and (17)
    ("(13) as printed", "K22, M4 channel length, |dVO2| read as dVO2"):
        -2 * LAMBDA_N * beta_p * WL4 * VEB4 * (dVO3 + dVp) * dVO2,
    ("(15) as printed", "(16) row 3, VO1 column"): GM["M2"] + GO["M2"] + GM["M3"],
    ("(15) as printed", "(16) row 3, VO2 column"): -GM["M2"] - GO["M2"] + GO["M3"],
    ("(17) K21", "M5 channel length"):       2 * LAMBDA_P * beta_p * WL5 * VEB5 * (dVO3 + dVp) * dVO3,
    ("(17) K21", "M5 squared"):              M5_SQUARED,
    ("(17) K21", "M5 squared, lambda part"): M5_SQUARED * LAMBDA_P * (VDD - VO3),
    ("(17) K21", "M1 squared"):              M1_SQUARED,
    ("(17) K21", "M1 squared, lambda part"): M1_SQUARED * LAMBDA_N * VO3,
    ("(17) K21", "mobility"):
        -(d2mun * ID["M1"] + 2 * dmun * moving("M1", dVO2 - dVm1, dVO3)) / MU_N
        + (d2mup * ID["M5"] + 2 * dmup * moving("M5", -dVO3 - dVp, -dVO3)) / MU_P,
    ("(17) K22", "M4 channel length"):       -2 * LAMBDA_P * beta_p * WL4 * VEB4 * (dVO3 + dVp) * dVO2,
    ("(17) K22", "M4 squared, lambda part"): M4_SQUARED * LAMBDA_P * (VDD - VO2),
    ("(17) K22", "M2 channel length"):       M2_CHANNEL,
    ("(17) K22", "M2 squared"):              M2_SQUARED,
    ("(17) K22", "M2 squared, lambda part"): M2_SQUARED * LAMBDA_N * (VO2 - VO1),
    ("(17) K22", "mobility"):
        -(d2mup * ID["M4"] + 2 * dmup * moving("M4", -dVO3 - dVp, -dVO2)) / MU_P
        + (d2mun * ID["M2"] + 2 * dmun * moving("M2", dVO2 - dVO1 - dVm2, dVO2 - dVO1)) / MU_N,
    ("(17) K23", "M2 channel length"):       M2_CHANNEL,
    ("(17) K23", "M2 squared"):              M2_SQUARED,
    ("(17) K23", "M2 squared, lambda part"): M2_SQUARED * LAMBDA_N * (VO2 - VO1),
    ("(17) K23", "M3 channel length"):       -2 * LAMBDA_N * beta_n * WL3 * VEB3 * (dVO1 - dVm3) * dVO1,
    ("(17) K23", "M3 squared"):              M3_SQUARED,
    ("(17) K23", "M3 squared, lambda part"): M3_SQUARED * LAMBDA_N * VO1,
    ("(17) K23", "mobility"):
        -(d2mun * ID["M3"] + 2 * dmun * moving("M3", dVO1 - dVm3, dVO1)) / MU_N
        + (d2mun * ID["M2"] + 2 * dmun * moving("M2", dVO2 - dVO1 - dVm2, dVO2 - dVO1)) / MU_N,
    ("(18)", "d2VO1/dT2, output conductances left out"):
        (GM["M2"] * (GM["M4"] * K21 + GM["M5"] * K22) + (GM["M1"] * GM["M4"] - GM["M2"] * GM["M5"]) * K23)
        / (GM["M1"] * GM["M4"] * (GM["M2"] + GM["M3"]) - GM["M2"] * GM["M3"] * GM["M5"]),
    ("(18)", "d2VO1/dT2 at the numeric point, V/K2"):  None,
    ("(18)", "the same, derived K21 and K22 in (18)"): None,
    ("(19)", "condition"): WL5 - WL4,
    ("(20)", "condition"): VEB5 * dVO3 - VEB4 * dVO2,
    ("(21)", "condition"): WL1 * VEB1 * (dVO2 - dVm1) * dVO3 - WL2 * VEB2 * (dVO2 - dVO1 - dVm2) * (dVO2 - dVO1),
}
SYMBOLIC = [k for k, v in CORRECTED.items() if v is not None]


@pytest.mark.parametrize("equation, term", SYMBOLIC)
def test_disagreement_has_the_corrected_form(rows, equation, term):
    found = rows[(equation, term)]
    corrected = CORRECTED[(equation, term)]
    relation = "ratio" if term == "condition" else "equal"
    assert found.verdict == closedform.DISAGREES
    assert closedform.row(equation, term, found.derived, corrected, relation).verdict == closedform.AGREES
    assert closedform.row(equation, term, found.printed, corrected, relation).verdict == closedform.DISAGREES


def test_swapping_the_printed_6_for_the_corrected_one(rows):
    root21, root23 = sp.sqrt(WL2 / (closedform.M * WL1)), sp.sqrt(WL2 / WL3)
    corrected = ((VM1 - VM2) * root23 + VM3 * (1 - root21)) / (1 + root23 - root21)
    swapped = closedform.report(printed={**PRINTED, "(6)": corrected})
    verdicts = {(r[0], r[1]): r[4] for r in swapped}
    assert verdicts[("(6)", "Vm3 coefficient")] == closedform.AGREES
    assert all(verdicts[k] == rows[k].verdict for k in verdicts if k[0] != "(6)")


# ------------------------------------------------------------------------------
#  Candidates (b) to (d)
# ------------------------------------------------------------------------------

def test_printed_13_puts_lambda_n_into_the_pmos_term_of_k22(rows):
    from_printed = rows[("(13) as printed", "K22, M4 channel length, |dVO2| read as dVO2")]
    assert LAMBDA_N in from_printed.derived.free_symbols
    assert LAMBDA_P not in from_printed.derived.free_symbols
    assert LAMBDA_P in PRINTED["K22"]["M4 channel length"].free_symbols
    assert LAMBDA_P in rows[("(17) K22", "M4 channel length")].derived.free_symbols


def test_printed_15_moves_go3_out_of_the_vo1_column(rows):
    assert GO["M3"] in PRINTED["(16)"][2, 0].free_symbols
    assert GO["M3"] not in rows[("(15) as printed", "(16) row 3, VO1 column")].derived.free_symbols
    assert rows[("(16)", "row 3, VO1 column")].verdict == closedform.AGREES


def test_squared_term_of_k21_carries_w5_over_l5(rows):
    derived = rows[("(17) K21", "M5 squared")].derived
    assert WL5 in derived.free_symbols and WL3 not in derived.free_symbols
    assert WL3 in PRINTED["K21"]["M5 squared"].free_symbols


# ------------------------------------------------------------------------------
#  Numeric solve of (1) to (4)
# ------------------------------------------------------------------------------

def newton(k1, k2, k3, mirror, vm1, vm2, vm3):
    """VO1, VO2 of (1) to (4) in plain Python."""
    vo1, vo2 = vm3 + 0.3, vm3 + 0.3 + vm2 + 0.3
    for _ in range(100):
        f1 = k2 * (vo2 - vo1 - vm2) ** 2 - mirror * k1 * (vo2 - vm1) ** 2
        f2 = k3 * (vo1 - vm3) ** 2 - mirror * k1 * (vo2 - vm1) ** 2
        a11 = -2 * k2 * (vo2 - vo1 - vm2)
        a12 = 2 * k2 * (vo2 - vo1 - vm2) - 2 * mirror * k1 * (vo2 - vm1)
        a21 = 2 * k3 * (vo1 - vm3)
        a22 = -2 * mirror * k1 * (vo2 - vm1)
        determinant = a11 * a22 - a12 * a21
        step1 = (f1 * a22 - f2 * a12) / determinant
        step2 = (a11 * f2 - a21 * f1) / determinant
        vo1, vo2 = vo1 - step1, vo2 - step2
        if abs(step1) + abs(step2) < 1e-15:
            break
    else:
        raise AssertionError("Newton did not converge")
    assert min(vo2 - vm1, vo2 - vo1 - vm2, vo1 - vm3) > 0, "a device is off"
    return vo1, vo2


CASES = [
    dict(k1=1e-6, k2=20e-6, k3=20e-6, mirror=1.0, vm1=0.80, vm2=0.80, vm3=0.80),
    dict(k1=1e-6, k2=20e-6, k3=30e-6, mirror=2.0, vm1=0.80, vm2=0.83, vm3=0.78),
]


def closed(form, case):
    """A closed form at a case, with mun Cox W/L / 2 = k."""
    values = {WL1: 2 * case["k1"], WL2: 2 * case["k2"], WL3: 2 * case["k3"], closedform.M: case["mirror"],
              VM1: case["vm1"], VM2: case["vm2"], VM3: case["vm3"], MU_N: 1, COX: 1}
    return float(sp.sympify(form).subs(values))


def by_hand(case, vm3_scale=1, q3_sign=1, vm2_sign=-1):
    """(6) and (7) as corrected, with optional planted errors."""
    q1 = (case["k2"] / (case["mirror"] * case["k1"])) ** 0.5
    q3 = (case["k2"] / case["k3"]) ** 0.5
    denominator = 1 + q3_sign * q3 - q1
    vo1 = ((case["vm1"] - case["vm2"]) * q3 + vm3_scale * case["vm3"] * (1 - q1)) / denominator
    vo2 = (case["vm1"] * (1 + q3) + vm2_sign * case["vm2"] * q1 - case["vm3"] * q1) / denominator
    return vo1, vo2


@pytest.mark.parametrize("case", CASES)
def test_derived_closed_form_meets_the_numeric_solve(case):
    vo1, vo2 = newton(**case)
    derived = closedform.zero_lambda()
    assert abs(closed(derived["VO1"], case) - vo1) < 1e-9
    assert abs(closed(derived["VO2"], case) - vo2) < 1e-9
    assert max(abs(a - b) for a, b in zip(by_hand(case), (vo1, vo2))) < 1e-9


@pytest.mark.parametrize("case", CASES)
def test_printed_6_misses_the_numeric_solve(case):
    vo1, _ = newton(**case)
    assert abs(closed(PRINTED["(6)"], case) - vo1) > 1e-3
    assert abs(closed(PRINTED["(7)"], case) - newton(**case)[1]) < 1e-9


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("error", [dict(vm3_scale=2), dict(q3_sign=-1), dict(vm2_sign=1)])
def test_planted_error_is_caught(case, error):
    solved = newton(**case)
    planted = by_hand(case, **error)
    assert max(abs(a - b) for a, b in zip(planted, solved)) > 1e-3


# ------------------------------------------------------------------------------
#  Second order at the numeric point
# ------------------------------------------------------------------------------

def test_matrix_solution_meets_finite_differences():
    derived, difference = closedform.finite_difference()
    assert abs(derived) > 1e-8
    assert abs(derived - difference) < 1e-6 * abs(derived)


def test_second_derivative_vanishes_without_channel_length_modulation():
    derived, difference = closedform.finite_difference(lam=0)
    assert abs(derived) < 1e-20 and abs(difference) < 1e-20


def test_printed_18_misses_the_solved_value(rows):
    solved = rows[("(18)", "d2VO1/dT2 at the numeric point, V/K2")].derived
    with_derived = rows[("(18)", "the same, derived K21 and K22 in (18)")].printed
    assert solved * with_derived < 0


def test_numeric_point_facts():
    values = closedform.numeric_point()
    _, forcing = closedform.system()
    k21 = closedform.split_forcing(forcing[0], ("M5", "M1"))
    k23 = closedform.split_forcing(forcing[2], ("M2", "M3"))
    assert values[dVO3] > 0 > values[dVO2]
    assert values[VEB4] == values[VEB5]
    scale = abs(closedform.evaluate(k21["mobility"], values))
    assert scale > 0
    assert abs(closedform.evaluate(k23["mobility"], values)) < 1e-20 * scale
    assert abs(closedform.evaluate(forcing[2], values)) < 1e-20 * scale


# ------------------------------------------------------------------------------
#  Report and failure of undecided checks
# ------------------------------------------------------------------------------

def test_undecided_check_fails():
    with pytest.raises(RuntimeError, match="numeric evaluation"):
        closedform.verdict(True, False, "(6) Vm3 coefficient")


def test_table_prints_every_row(rows, monkeypatch, capsys):
    strings = [(r.equation, r.term, closedform.text(r.derived), closedform.text(r.printed), r.verdict)
               for r in rows.values()]
    monkeypatch.setattr(closedform, "report", lambda: strings)
    assert closedform.main() == 0
    printed = capsys.readouterr().out
    assert all(s[1] in printed and s[4] in printed for s in strings)
    assert "finite differences" in printed
