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
    """A patch is a sign-off fault, or stands on signoff/pending as lirtas:fault:NAME."""
    patches = {path.stem for path in (ROOT / "tests/faults").glob("*.patch")}
    pending = (ROOT / "signoff/pending").read_text().split("\n")
    held = {line.split()[0].split(":")[2] for line in pending if line.startswith("lirtas:fault:")}
    entries = {name for name, fault in FAULTS.items() if "patch" in fault}
    assert patches == entries | (patches & held)
    assert not entries & held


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
