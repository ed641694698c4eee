# ==============================================================================
#  test_layout.py    device widths as the kit's generator draws them
# ==============================================================================

import re
import subprocess
import sys

import pytest

from layout.magic import Unit
from lirtas import ROOT
from lirtas.sizes import load
from lirtas.topology import resolve

SIZES = (ROOT / "blocks/tsense_n/sizes.toml").read_text()


def with_m2(width):
    text, count = re.subn(r"(\[device\.M2\]\n(?:[a-z]+ *= *.*\n)*?w *= *)[^\n]*", rf"\g<1>{width}", SIZES, count=1)
    assert count == 1
    return text


def draw(tmp_path, width):
    table = tmp_path / "sizes.toml"
    table.write_text(with_m2(width))
    done = subprocess.run([sys.executable, "-m", "layout.tsense_n", "--sizes", str(table), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.mark.parametrize("width, half", [(3.5, 1.75), (3.505, 1.755), (3.605, 1.805), (0.42, 0.21), (7.41, 3.705)])
def test_half_width_by_hand(width, half):
    assert Unit("nfet", width, 2.5).half_w == half


@pytest.mark.parametrize("width", [3.505, 3.605])
def test_width_off_the_10_nm_grid_is_clean_in_drc(tmp_path, width):
    """At M2 of 3.505 um the gate strap once missed the generator's strip by 5 nm."""
    assert "magic drc count: 0" in draw(tmp_path, width)


@pytest.mark.parametrize("case, width", [("drawn_width_m2", 3.685), ("drawn_width_sized_m2", None)])
def test_drawn_width_equals_the_table(tmp_path, listed_miss, case, width):
    """The generator centres a device, so a width off the 10 nm grid comes out
    5 nm wider: an earlier searched M2 of 3.685 um, and the M2 of the size table."""
    m2 = load(ROOT / "blocks/tsense_n/sizes.toml", resolve("tsense_n"))["M2"]
    width = width or m2.w
    draw(tmp_path, width)
    cell = (tmp_path / f"{Unit('nfet', width, m2.l).cell}.mag").read_text()
    # Magic writes 5 nm units only where a size needs them, else 10 nm
    unit = 0.005 if "magscale 1 2" in cell else 0.01
    rect = re.search(r"<< mvnmos >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", cell)
    drawn = (int(rect[4]) - int(rect[2])) * unit
    listed_miss(case, drawn == pytest.approx(width, abs=1e-6), f"M2 drawn {drawn:.3f} um for {width} um")
