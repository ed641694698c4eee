# ==============================================================================
#  conftest.py    shared fixtures of the lirtas tests
# ==============================================================================

import pytest

from lirtas import ROOT


@pytest.fixture
def root():
    return ROOT


def pending_keys():
    text = (ROOT / "signoff" / "pending").read_text()
    return {line.split()[0] for line in text.split("\n") if line.strip() and not line.startswith("#")}


@pytest.fixture
def listed_miss():
    """Holds a self-made case to its list entry: a failing case must stand on
    signoff/pending as lirtas:misses:CASE, and a passing one must not."""

    def judge(case, passed, detail):
        key = f"lirtas:misses:{case}"
        if passed:
            assert key not in pending_keys(), f"{case} passes now ({detail}); take {key} off signoff/pending"
        else:
            assert key in pending_keys(), f"{case} fails ({detail}) and {key} is not on signoff/pending"

    return judge


@pytest.fixture(scope="session")
def stub_root(tmp_path_factory):
    """A kit folder whose library holds every process section, each empty."""
    folder = tmp_path_factory.mktemp("pdk")
    library = folder / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    sections = [process + end for process in ("tt", "ss", "ff", "sf", "fs") for end in ("", "_mm")]
    library.write_text("".join(f".lib {name}\n.endl {name}\n" for name in sections))
    return folder
