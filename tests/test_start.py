# ==============================================================================
#  test_start.py    start tables drawn and read as the sized ones
# ==============================================================================

import subprocess

import pytest

from lirtas import ROOT
from lirtas.sizes import load
from lirtas.topology import resolve


@pytest.mark.parametrize("block", ["tsense_n", "tsense_p"])
def test_start_table_is_drawn_clean_for_its_signoff_run(block):
    # make start, then the layout checks of signoff/start.toml for this block
    folder = ROOT / "build" / "start" / block
    for stale in (f"{block}.spice", f"{block}.gds"):
        (folder / stale).unlink(missing_ok=True)
    build = subprocess.run(["make", "-s", f"build/start/{block}/{block}.spice", f"build/start/{block}/{block}.gds"],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert "magic drc count: 0" in build.stdout
    done = subprocess.run(["signoff", "run", "signoff/start.toml", "-D", f"block={block}", "--only", "drc,lvs",
                           "--out", f"build/signoff/start-{block}-layout"],
                          cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert "PASS  drc" in text and "PASS  lvs" in text
    assert text.strip().split("\n")[-1].startswith("SIGNOFF PARTIAL"), text


def test_start_netlist_carries_the_start_sizes():
    # the start netlist is written from start.toml, not from the searched sizes.toml
    subprocess.run(["make", "-s", "build/start/tsense_p/tsense_p.spice"], cwd=ROOT, check=True, capture_output=True)
    start = (ROOT / "build" / "start" / "tsense_p" / "tsense_p.spice").read_text()
    sized = (ROOT / "blocks" / "tsense_p" / "tsense_p.spice").read_text()
    # M2P: 10 um at the start, the sized table's width searched
    searched = load(ROOT / "blocks" / "tsense_p" / "sizes.toml", resolve("tsense_p"))["M2P"].w
    assert searched != 10
    assert "w='10'" in start and f"w='{searched:g}'" not in start
    assert f"w='{searched:g}'" in sized and "w='10'" not in sized
