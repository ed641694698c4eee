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


# ------------------------------------------------------------------------------
#  Project includes
# ------------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root of its own, with one common control file."""
    (tmp_path / "benches" / "common").mkdir(parents=True)
    (tmp_path / "benches" / "common" / "figure.sp").write_text("* figure\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    return tmp_path


def deck(folder, *lines):
    path = folder / "bench.sp"
    path.write_text("\n".join(("* bench",) + lines) + "\n")
    return path


def test_body_writes_out_project_includes(project):
    path = deck(project, "V1 a 0 1", ".include $ROOT/benches/common/figure.sp", "R1 a 0 1", ".end")
    assert spice.body(path).split("\n") == ["V1 a 0 1", "* figure", ".control", "op", ".endc", "", "R1 a 0 1", ""]


def test_body_leaves_other_includes(project):
    path = deck(project, ".include /elsewhere/models.spice")
    assert spice.body(path).split("\n") == [".include /elsewhere/models.spice", ""]


def test_missing_include_names_the_deck_line(project):
    path = deck(project, "V1 a 0 1", ".include $ROOT/benches/common/absent.sp")
    with pytest.raises(InputError, match=r"bench.sp line 3: '\.include \$ROOT/benches/common/absent.sp': no such file"):
        spice.body(path)


def test_include_of_itself_fails(project):
    (project / "benches" / "common" / "figure.sp").write_text(".include $ROOT/benches/common/figure.sp\n")
    path = deck(project, ".include $ROOT/benches/common/figure.sp")
    with pytest.raises(InputError, match="figure.sp line 1: .* includes itself"):
        spice.body(path)
