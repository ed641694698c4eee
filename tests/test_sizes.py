# ==============================================================================
#  test_sizes.py    size tables and their input errors
# ==============================================================================

import re

import pytest

from lirtas import ROOT, InputError
from lirtas.sizes import load, parse
from lirtas.topology import resolve, units

BLOCK = resolve("tsense_n")

# M1 written out plainly, the other devices as at the start point
OTHERS = re.sub(r"^[\s\S]*?\[device\.M1\]\n(?:[a-z]+ *=.*\n)*", "", (ROOT / "blocks/tsense_n/start.toml").read_text())
GOOD = """
block = "tsense_n"
kit = "sky130"
[device.M1]
type = "nfet"
w = 0.42
l = 15
series = 2
""" + OTHERS


def test_start_point_reads(root):
    devices = load(root / "blocks/tsense_n/start.toml", BLOCK)
    assert devices["M1"].series == 4
    assert devices["MBN"].series == 4 * devices["M1"].series
    assert devices["MSN"].series * 2 == devices["M1"].series
    assert devices["MBN"].l == devices["M1"].l


def test_series_units_chain(root):
    devices = load(root / "blocks/tsense_n/start.toml", BLOCK)
    chain = [unit for unit in units(BLOCK, devices) if unit[0].startswith("M1")]
    assert [unit[4] for unit in chain] == ["VO3", "M1_S1", "M1_S2", "M1_S3"]
    assert [unit[6] for unit in chain] == ["M1_S1", "M1_S2", "M1_S3", "VSS"]


@pytest.mark.parametrize("text, field", [
    (GOOD.replace('block = "tsense_n"', ""), "'block'"),
    (GOOD.replace('block = "tsense_n"', 'block = "tsense_p"'), "'block' is 'tsense_p'"),
    (GOOD.replace('kit = "sky130"', ""), "'kit'"),
    (GOOD.replace('kit = "sky130"', 'kit = "nokit"'), "'kit'"),
    (GOOD.replace("w = 0.42", "w = -0.42"), "'w'"),
    (GOOD.replace("w = 0.42", ""), "'w'"),
    (GOOD.replace("w = 0.42", 'w = "wide"'), "'w'"),
    (GOOD.replace('"nfet"', '"nokit"'), "'type'"),
    (GOOD.replace("series = 2", "series = 0"), "'series'"),
    (GOOD.replace("l = 15", "l = 20.5"), "'l'"),
    (GOOD.replace("l = 15", "l = 15.002"), "'l'"),
    (GOOD.replace("w = 0.42", "w = 0.415"), "'w'"),
    (GOOD + "colour = 1\n", "'colour'"),
    ("block = [", "not valid TOML"),
])
def test_bad_table_names_field(text, field):
    with pytest.raises(InputError, match=field):
        parse(text, "case.toml", BLOCK)


def test_limits_just_inside():
    devices = parse(GOOD.replace("l = 15", "l = 20.0").replace("w = 0.42", "w = 0.42"), "case.toml", BLOCK)
    assert devices["M1"].l == 20.0


def test_partial_table_names_the_missing_device():
    text = re.sub(r"\[device\.M2\]\n(?:[a-z]+ *=.*\n)*", "", GOOD)
    with pytest.raises(InputError, match=r"case.toml: device\.M2 is missing"):
        parse(text, "case.toml", BLOCK)


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        load(tmp_path / "start.toml", BLOCK)


def test_topology_wants_every_device(root):
    devices = load(root / "blocks/tsense_n/start.toml", BLOCK)
    del devices["M4C"]
    with pytest.raises(InputError, match="device.M4C is missing"):
        units(BLOCK, devices)
