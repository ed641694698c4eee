# ==============================================================================
#  test_faults.py    planted fault patches of block A
# ==============================================================================

import subprocess
import tomllib

import pytest

from lirtas import ROOT

CONFIG = tomllib.loads((ROOT / "signoff/tsense_n.toml").read_text())
FAULTS = {fault["name"]: fault for fault in CONFIG.get("fault", [])}


def test_every_patch_has_an_entry():
    patches = {path.stem for path in (ROOT / "tests/faults").glob("*.patch")}
    assert patches == {name for name, fault in FAULTS.items() if "patch" in fault}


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
