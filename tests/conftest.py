# ==============================================================================
#  conftest.py    shared fixtures of the lirtas tests
# ==============================================================================

import pytest

from lirtas import ROOT


@pytest.fixture
def root():
    return ROOT


def pending_keys():
    text = (ROOT / "signoff" / "pending").read_text()
    return {line.split()[0] for line in text.split("\n") if line.strip() and not line.startswith("#")}


@pytest.fixture
def listed_miss():
    """Holds a self-made case to its list entry: a failing case must stand on
    signoff/pending as lirtas:misses:CASE, and a passing one must not."""

    def judge(case, passed, detail):
        key = f"lirtas:misses:{case}"
        if passed:
            assert key not in pending_keys(), f"{case} passes now ({detail}); take {key} off signoff/pending"
        else:
            assert key in pending_keys(), f"{case} fails ({detail}) and {key} is not on signoff/pending"

    return judge
