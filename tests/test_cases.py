# ==============================================================================
#  test_cases.py    design cases held to the specification
# ==============================================================================

import pytest

from lirtas import ROOT
from lirtas.spice import run_bench

SUPPLY = ROOT / "benches" / "tsense_n" / "supply.sp"
SHIFT_LIMIT = 0.5    # C, supply_shift row


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_plain_mirror_supply_shift(process, listed_miss):
    """The start point with a plain mirror in place of the cascoded one."""
    printed = run_bench(SUPPLY, ROOT / "tests/cases/tsense_n_plain_mirror.spice", process, 27, 3.3)
    assert printed["on_state"] == [1.0]
    shift = printed["shift_c"][0]
    listed_miss(f"plain_mirror_{process}", shift <= SHIFT_LIMIT, f"shift {shift:.3f} C at {process}")
