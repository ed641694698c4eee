# ==============================================================================
#  conftest.py    shared fixtures of the lirtas tests
# ==============================================================================

import pytest

from lirtas import ROOT


@pytest.fixture
def root():
    return ROOT
