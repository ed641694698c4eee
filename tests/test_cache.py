# ==============================================================================
#  test_cache.py    bench figures keyed by the whole deck
# ==============================================================================

import math

import pytest

from lirtas import ROOT, InputError, spice
from lirtas.cache import Cache
from lirtas.session import Session

OP_DECK = ROOT / "tests" / "cases" / "session_op.sp"
FIGURES = ("vout", "vo2", "idd_ua")


@pytest.fixture(scope="module")
def cached(tmp_path_factory):
    """A session of the op deck with a cache, after one run at the table's sizes."""
    cache = Cache(tmp_path_factory.mktemp("cache"))
    with Session("tt", OP_DECK, figures=FIGURES, cache=cache) as session:
        first = session.evaluate()
        yield session, cache, first


# ------------------------------------------------------------------------------
#  Hits and misses
# ------------------------------------------------------------------------------

def test_same_deck_is_served(cached):
    session, cache, first = cached
    served = cache.served
    assert session.evaluate() == first
    assert cache.served == served + 1


def test_changed_size_misses(cached):
    session, cache, first = cached
    size = next(name for name in session.sizes if name.startswith("w_m2"))
    stored = cache.stored
    found = session.evaluate({size: session.sizes[size] + 0.05})
    assert cache.stored == stored + 1
    assert found["vo2"] != first["vo2"]
    session.evaluate({size: session.sizes[size] - 0.05})


def test_changed_supply_misses(cached):
    session, cache, _ = cached
    assert cache.get(session.cache_text(vdd=3.0)) is None
    assert cache.get(session.cache_text()) is not None


def test_changed_option_misses(cached, monkeypatch):
    session, cache, _ = cached
    line = spice.options()
    monkeypatch.setattr(spice, "options", lambda path=None: line.replace("reltol=1e-6", "reltol=1e-5"))
    assert cache.get(session.cache_text()) is None


def test_changed_deck_line_misses(cached, tmp_path):
    _, cache, _ = cached
    deck = tmp_path / "session_op.sp"
    deck.write_text(OP_DECK.read_text().replace("Cload out 0 1p", "Cload out 0 2p"))
    with Session("tt", deck, figures=FIGURES, cache=cache) as other:
        assert cache.get(other.cache_text()) is None


def test_changed_included_file_misses(cached, tmp_path, monkeypatch):
    # the op deck's control block moved to a common file of a project root of its own
    _, cache, _ = cached
    text = OP_DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc\n")]
    common = tmp_path / "benches" / "common" / "op_figures.sp"
    common.parent.mkdir(parents=True)
    common.write_text(control)
    deck = tmp_path / "session_op.sp"
    deck.write_text(text.replace(control, ".include $ROOT/benches/common/op_figures.sp\n"))
    monkeypatch.setattr(spice, "ROOT", tmp_path)

    with Session("tt", deck, figures=FIGURES, cache=cache) as other:
        other.evaluate()
        assert cache.get(other.cache_text()) is not None
    common.write_text(control.replace("print vout\n", "print vout\nlet spare = 0\n"))
    with Session("tt", deck, figures=FIGURES, cache=cache) as other:
        assert cache.get(other.cache_text()) is None


def test_changed_simulator_settings_miss(cached, monkeypatch):
    session, cache, _ = cached
    monkeypatch.setattr(spice, "SETTINGS", spice.SETTINGS.replace("numdgt=10", "numdgt=6"))
    assert cache.get(session.cache_text()) is None


def test_changed_comment_is_served(cached, tmp_path):
    # the netlister names its temporary size table in the first line
    _, cache, _ = cached
    netlist = tmp_path / "tsense_n.spice"
    text = (ROOT / "blocks" / "tsense_n" / "tsense_n.spice").read_text()
    netlist.write_text("* generated from /tmp/elsewhere/table_a8.toml\n" + text)
    with Session("tt", OP_DECK, netlist=netlist, figures=FIGURES, cache=cache) as other:
        assert cache.get(other.cache_text()) is not None


def test_changed_corner_misses(cached):
    _, cache, _ = cached
    with Session("ss", OP_DECK, figures=FIGURES, cache=cache) as other:
        assert cache.get(other.cache_text()) is None


# ------------------------------------------------------------------------------
#  Bad entries
# ------------------------------------------------------------------------------

def test_garbled_entry_fails_naming_the_file(tmp_path):
    cache = Cache(tmp_path)
    cache.put("deck", {"inl_c": [0.4]})
    cache.path("deck").write_text("{inl_c: 0.4")
    with pytest.raises(InputError, match=r"\.json: not valid JSON"):
        cache.get("deck")


@pytest.mark.parametrize("text", ['{"inl_c": 0.4}', '{"inl_c": []}', '{"inl_c": ["x"]}', "[]", "{}"])
def test_entry_that_is_no_figure_table_fails(tmp_path, text):
    cache = Cache(tmp_path)
    cache.put("deck", {"inl_c": [0.4]})
    cache.path("deck").write_text(text)
    with pytest.raises(InputError, match="not a table of figures"):
        cache.get("deck")


def test_figures_without_a_number_are_not_kept(tmp_path):
    cache = Cache(tmp_path)
    assert not cache.put("deck", {"inl_c": [math.nan]})
    assert not cache.put("deck", {})
    assert cache.get("deck") is None
    assert cache.put("deck", {"inl_c": [0.4], "on_state": [1]})
    assert cache.get("deck") == {"inl_c": [0.4], "on_state": [1.0]}
    assert (cache.asked, cache.served, cache.stored) == (2, 1, 1)
