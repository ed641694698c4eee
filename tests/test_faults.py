# ==============================================================================
#  test_faults.py    planted fault patches of both blocks
# ==============================================================================

import subprocess
import tomllib
from pathlib import Path

import pytest

from lirtas import ROOT

# fault entries by block and name; both blocks share the patches of the floor plan
FAULTS = {}
for block in ("tsense_n", "tsense_p"):
    config = tomllib.loads((ROOT / f"signoff/{block}.toml").read_text())
    for fault in config.get("fault", []):
        FAULTS[f"{block}:{fault['name']}"] = fault


def test_every_patch_has_an_entry():
    """A patch is a sign-off fault, or stands on signoff/pending as lirtas:fault:NAME."""
    patches = {path.stem for path in (ROOT / "tests/faults").glob("*.patch")}
    pending = (ROOT / "signoff/pending").read_text().split("\n")
    held = {line.split()[0].split(":")[2] for line in pending if line.startswith("lirtas:fault:")}
    entries = {Path(fault["patch"]).stem for fault in FAULTS.values() if "patch" in fault}
    assert patches == entries | (patches & held)
    assert not entries & held


@pytest.mark.parametrize("block", ["tsense_n", "tsense_p"])
def test_each_block_carries_the_same_faults(block):
    names = {key.split(":")[1] for key in FAULTS if key.startswith(block + ":")}
    upper = {"tsense_n": "m2_bulk_ground", "tsense_p": "m2p_bulk_vdd"}[block]
    short = {"tsense_n": "vo1_vo2_short", "tsense_p": "vo1p_vo2p_short"}[block]
    assert {upper, upper + "_layout", upper + "_netlist", "startup_open", "startup_open_zero", short, "guard_ring_removed",
            "k22_sign_flip", "k22_sign_flip_check"} <= names


@pytest.mark.parametrize("block", ["tsense_n", "tsense_p"])
def test_engine_check_fault_runs_the_check_at_the_start_table(block):
    # the check that 'lirtas size' runs before its solve, not at the sized table
    fault = FAULTS[f"{block}:k22_sign_flip_check"]
    assert "build" not in fault and fault["patch"] == FAULTS[f"{block}:k22_sign_flip"]["patch"]
    assert fault["command"].split()[-6:] == ["engine", block, "--sizes", f"blocks/{block}/start.toml", "--temp", "27"]


@pytest.mark.parametrize("name", sorted(key for key, fault in FAULTS.items() if "build" in fault))
def test_build_makes_its_own_block(name):
    block, _ = name.split(":")
    other = {"tsense_n": "tsense_p", "tsense_p": "tsense_n"}[block]
    assert other not in FAULTS[name]["build"]


@pytest.mark.parametrize("path", sorted((ROOT / "tests/faults").glob("*.patch")), ids=lambda path: path.stem)
def test_every_patch_says_it_is_a_test_bug(path):
    assert path.read_text().startswith("# Deliberate test bug:")


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_says_it_is_a_test_bug(name):
    first = (ROOT / FAULTS[name]["patch"]).read_text().split("\n")[0]
    assert first.startswith("# Deliberate test bug:"), first


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_applies_to_the_tree(name):
    # dry run only; sign-off applies the patch to its own copy
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(ROOT / FAULTS[name]["patch"])],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
