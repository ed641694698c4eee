# ==============================================================================
#  test_pending.py    project rows of signoff/pending
# ==============================================================================

import tomllib

import pytest

from conftest import pending_keys
from lirtas import ROOT


def configures_lef(block):
    path = ROOT / "signoff" / f"{block}.toml"
    if not path.is_file():
        return False
    config = tomllib.loads(path.read_text())
    return "lef" in config.get("library", {}) or any("lef" in cell for cell in config.get("cell", []))


@pytest.mark.parametrize("block, row", [("tsense_n", "lirtas:lef_a"), ("tsense_p", "lirtas:lef_b")])
def test_lef_row_stands_until_a_lef_is_configured(block, row):
    # sign-off reports NAME:lef N/A while no LEF is configured, so the project row holds it
    assert (row in pending_keys()) != configures_lef(block)
