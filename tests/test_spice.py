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


@pytest.mark.parametrize("text, name, message", [
    (".lib tt\n.endl tt\n", "ss", "no single section '.lib ss'"),
    (".lib tt\n.include corners/tt.spice\n", "tt", "'.endl tt'"),
    (".lib tt\n.include corners/nokit.spice\n.endl tt\n", "tt", "nokit.spice, no such file"),
    (".lib tt\n.lib other.lib tt\n.endl tt\n", "tt", "holds a .lib line"),
], ids=["missing section", "no end", "missing include", "nested lib"])
def test_bad_library_names_its_fault(tmp_path, text, name, message):
    path = library(tmp_path, text)
    with pytest.raises(InputError, match=message):
        spice.section(str(path), name)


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
