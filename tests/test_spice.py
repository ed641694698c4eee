# ==============================================================================
#  test_spice.py    model sections written out for ngspice
# ==============================================================================

import pytest

from lirtas import ROOT, InputError, spice

BLOCK = ROOT / "blocks/tsense_n/tsense_n.spice"


def library(folder, text):
    path = folder / "combined" / "models.lib.spice"
    (folder / "combined" / "corners").mkdir(parents=True)
    (folder / "combined" / "corners" / "tt.spice").write_text("* tt corner\n")
    path.write_text(text)
    return path


def test_section_makes_its_includes_absolute(tmp_path):
    path = library(tmp_path, ".lib ss\n.include corners/ss.spice\n.endl ss\n"
                             ".lib tt\n.param MC_MM_SWITCH=0\n.include corners/tt.spice\n.endl tt\n")
    text = spice.section(str(path), "tt")
    assert text.split("\n") == [".param MC_MM_SWITCH=0", f".include {path.parent / 'corners' / 'tt.spice'}"]


def test_missing_section_is_named(tmp_path):
    path = library(tmp_path, ".lib tt\n.endl tt\n")
    with pytest.raises(InputError, match="no single section '.lib ss'"):
        spice.section(str(path), "ss")


def test_section_without_its_end_fails(tmp_path):
    path = library(tmp_path, ".lib tt\n.include corners/tt.spice\n")
    with pytest.raises(InputError, match="'.endl tt'"):
        spice.section(str(path), "tt")


def test_include_of_a_missing_file_fails(tmp_path):
    path = library(tmp_path, ".lib tt\n.include corners/nokit.spice\n.endl tt\n")
    with pytest.raises(InputError, match="nokit.spice, no such file"):
        spice.section(str(path), "tt")


def test_nested_lib_line_fails(tmp_path):
    path = library(tmp_path, ".lib tt\n.lib other.lib tt\n.endl tt\n")
    with pytest.raises(InputError, match="holds a .lib line"):
        spice.section(str(path), "tt")


@pytest.mark.parametrize("seed", [None, 7])
def test_written_section_gives_the_figures_of_the_lib_line(seed, monkeypatch):
    """Second simulation: the tempsweep at fs through the kit's own .lib line."""
    deck = ROOT / "benches/tsense_n/tempsweep.sp"
    written = spice.run_bench(deck, BLOCK, "fs", 27, 3.3, seed=seed)
    monkeypatch.setattr(spice, "section", lambda path, name: f".lib {path} {name}")
    assert spice.header("fs", 27, seed).startswith(".lib ")
    through_lib = spice.run_bench(deck, BLOCK, "fs", 27, 3.3, seed=seed)
    assert written["inl_c"] and written["slope_mv_c"]
    assert (written["inl_c"], written["slope_mv_c"]) == (through_lib["inl_c"], through_lib["slope_mv_c"])
