# ==============================================================================
#  test_bench_figures.py    shared bench code on both blocks' decks
# ==============================================================================

import math
import re
from dataclasses import dataclass

import pytest

from lirtas import ROOT, InputError
from lirtas.spice import SimulationError, run_bench

COMMON = ROOT / "benches" / "common"
CASES = ROOT / "tests" / "cases"
DECKS = ("tempsweep", "tempsweep_wide", "supply", "current", "startup", "startup_zero", "startup_slow")
STARTUP_ENDS = {"startup": 300e-6, "startup_zero": 300e-6, "startup_slow": 10.3e-3}
SWEEPS = {"tempsweep": (-20, 100), "tempsweep_wide": (-40, 125)}
VDD = 3.3

# stand-in defaults, alike in both blocks' cells
BASE, SLOPE, MIDDLE = 0.9, -2e-3, 40
LEVEL, TAU, BAND = 0.9, 10e-6, 0.5e-3


@dataclass(frozen=True)
class Block:
    """A block's decks and stand-in cells. The stand-in parameters of the held
    node are named level, tilt, supply coefficient and dip level, in that order."""

    name:       str
    reading:    str
    held_node:  str
    held_names: tuple
    swing:      float
    decks:      tuple
    seeded:     tuple
    poly:       object
    rc:         object
    ports:      object

    @property
    def benches(self):
        return ROOT / "benches" / self.name

    @property
    def held_is_output(self):
        return self.held_node == "v(out)"

    @property
    def held_dip(self):
        return self.held_names[3]

    def held(self, level, tilt, supply=0):
        """Stand-in settings for a held node at level at 40 C and 3.3 V."""
        return dict(zip(self.held_names, (level, tilt, supply)))


# Block B reads its output from VDD, and holds the gate of its NMOS mirror
# above 0.3 V, since V(VDD) - V(OUT) also stands at some 0.4 to 0.9 V in the
# zero state. Its start-up source swings from 0 V to VDD less the level.
TSENSE_N = Block("tsense_n", "v(out)",        "v(out)",       ("base", "slope", "supply", "level_dip"),
                 LEVEL,       DECKS + ("search_feasible",), ("tempsweep", "tempsweep_wide", "supply", "search_feasible"),
                 CASES / "bench_poly.spice",   CASES / "bench_rc.spice",   CASES / "bench_ports.spice")
TSENSE_P = Block("tsense_p", "v(vdd)-v(out)", "v(xdut.vo3p)", ("held", "held_tilt", "held_supply", "held_dip"),
                 VDD - LEVEL, DECKS,                        ("tempsweep", "tempsweep_wide", "supply"),
                 CASES / "bench_poly_p.spice", CASES / "bench_rc_p.spice", CASES / "bench_ports_p.spice")
BLOCKS = (TSENSE_N, TSENSE_P)


def figures(printed):
    """One value per name; a deck that prints a figure twice is at fault."""
    assert all(len(values) == 1 for values in printed.values()), printed
    return {name: values[0] for name, values in printed.items()}


def on_netlist(block, deck, cell, **settings):
    """Figures of one of the block's decks on a real cell netlist."""
    return figures(run_bench(block.benches / f"{deck}.sp", cell, **settings))


def without_injector(netlist, folder):
    """A copy of a block netlist with its start-up injector MSI taken out."""
    copy, count = re.subn(r"(?m)^xMSI\n(?:\+.*\n)+", "", netlist.read_text())
    assert count == 1
    path = folder / netlist.name
    path.write_text(copy)
    return path


def poly_out(curve=0.0, cubic=0.0):
    return lambda celsius: BASE + SLOPE * (celsius - MIDDLE) + curve * (celsius - MIDDLE) ** 2 + cubic * (celsius - MIDDLE) ** 3


def endpoint_gaps(out, low, high):
    """Gaps from the line through both ends, by temperature at 1 C steps, and the line's slope."""
    slope = (out(high) - out(low)) / (high - low)
    return {celsius: abs(out(celsius) - out(low) - slope * (celsius - low)) for celsius in range(low, high + 1)}, slope


def late_dip(deck, place):
    """A dip 70 us long, inside the last 100 us or ending 10 us before them."""
    lead = {"inside": 90e-6, "before": 180e-6}[place]
    return {"dip_start": STARTUP_ENDS[deck] - lead, "dip_end": STARTUP_ENDS[deck] - lead + 70e-6}


# ------------------------------------------------------------------------------
#  Runners
# ------------------------------------------------------------------------------

def stand_in_runner(block, stub_root, monkeypatch):
    """Runs a deck of the block, by name or path, on a stand-in cell. Stand-ins
    hold no kit device, so an empty library replaces the kit's."""
    monkeypatch.setenv("PDK_ROOT", str(stub_root))
    monkeypatch.setenv("PDK", "sky130A")

    def run(deck, cell=block.poly, **settings):
        path = block.benches / f"{deck}.sp" if isinstance(deck, str) else deck
        return figures(run_bench(path, cell, **settings))

    return run


@pytest.fixture(params=BLOCKS, ids=lambda block: block.name)
def block(request):
    return request.param


@pytest.fixture
def bench(block, stub_root, monkeypatch):
    return stand_in_runner(block, stub_root, monkeypatch)


def test_stub_library_changes_no_figure(block, stub_root, monkeypatch):
    settings = {"params": {"curve": 1e-6, "ripple": 0.03e-6, "supply": 1e-3}}
    kit = [figures(run_bench(block.benches / f"{deck}.sp", block.poly, **settings)) for deck in ("tempsweep", "supply")]
    run = stand_in_runner(block, stub_root, monkeypatch)
    assert [run(deck, **settings) for deck in ("tempsweep", "supply")] == kit


# ------------------------------------------------------------------------------
#  Deck rules
# ------------------------------------------------------------------------------

COMMON_INCLUDE = re.compile(r"\.include \$ROOT/benches/common/(\w+)\.sp$")
SETTING = re.compile(r'^set (\w+)(?: = (?:"([^"]*)"|\( (.*) \)|(\S+)))?$')


def rule_breaks(lines, allowed=()):
    """Lines outside the project's rules: kit, option and include lines, less the
    includes of the common control files and the lines allowed."""
    found = []
    for line in lines:
        if line.strip() in allowed:
            continue
        include = COMMON_INCLUDE.match(line)
        if include:
            if not (COMMON / f"{include[1]}.sp").is_file():
                found.append(line)
            continue
        if re.match(r"(?i)\s*\.(lib|model|include|inc|options?|temp|end)\b", line):
            found.append(line)
        elif re.match(r"(?i)\s*(setseed|options?)\b", line) and not re.match(r"\s*option temp\s*=", line):
            found.append(line)
    return found


def settings(lines):
    """Variables set by a deck: {name: text or [words]}, None for a flag."""
    found = {}
    for line in lines:
        match = SETTING.match(line)
        if match:
            found[match[1]] = match[3].split() if match[3] else (match[2] if match[2] is not None else match[4])
    return found


def seed_rules(lines):
    """Seeded decks: the seed names are exactly the names of the .param line,
    each read by one expression and each used by a nodeset."""
    found = settings(lines)
    params = [pair.split("=")[0] for line in lines if line.startswith(".param ") for pair in line.split()[1:]]
    nodesets = " ".join(line for line in lines if line.startswith(".nodeset "))
    assert found["seed_names"] == params
    assert len(found["seed_readings"]) == len(params)
    for name in params:
        assert re.search(rf"\{{[^}}]*\b{name}\b[^}}]*\}}", nodesets), name


@pytest.mark.parametrize("block, deck", [pytest.param(block, deck, id=f"{block.name}-{deck}")
                                         for block in BLOCKS for deck in block.decks])
def test_deck_rules(block, deck):
    lines = (block.benches / f"{deck}.sp").read_text().split("\n")
    assert lines[0].startswith(f"* {block.name} ")
    assert f"Xdut vdd 0 out {block.name}" in lines
    assert "Cload out 0 1p" in lines
    assert any(line.startswith(".nodeset v(out)=") for line in lines)
    assert re.match(r"Vdd vdd 0 (\{vdd\}|.*pwl\(.*\{vdd\}\))$", next(line for line in lines if line.startswith("Vdd")))
    assert rule_breaks(lines) == []
    assert any(COMMON_INCLUDE.match(line) for line in lines)

    found = settings(lines)
    assert (found["reading"], found["held_node"]) == (block.reading, block.held_node)
    assert ("seed_names" in found) is (deck in block.seeded)
    if deck in block.seeded:
        seed_rules(lines)


@pytest.mark.parametrize("path", sorted(COMMON.glob("*.sp")), ids=lambda path: path.name)
def test_common_files_hold_control_lines_only(path):
    lines = path.read_text().split("\n")
    assert lines[0] == lines[2] == "* " + "=" * 78
    assert lines[1].split()[:2] == ["*", path.name]
    code = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    assert code[0] == ".control" and code[-1] == ".endc"
    assert [line for line in code if line.startswith(".")] == [".control", ".endc"]
    assert rule_breaks(code, TRANSIENT_TOLERANCE.get(path.name, ())) == []


# the start-up transient's own tolerance (doc/runtime.rst, section 5)
TRANSIENT_TOLERANCE = {"settle.sp": ("option reltol=3e-6",)}


def test_transient_tolerance_stands_after_the_reference_and_before_the_transient():
    # the dc reference of the settling keeps the options line's reltol
    code = [line.strip() for line in (COMMON / "settle.sp").read_text().split("\n")
            if line.strip() and not line.lstrip().startswith("*")]
    at = code.index("option reltol=3e-6")
    assert code[at + 1] == "tran $transient" and code.index("op") < at
    assert [line for line in code if line.startswith("option")] == ["option reltol=3e-6"]


def test_rule_breaks():
    assert rule_breaks([".include $ROOT/benches/common/seed.sp"]) == []
    for line in [".include $ROOT/benches/common/absent.sp", ".include $ROOT/benches/tsense_n/current.sp",
                 ".include /elsewhere/seed.sp", ".inc $ROOT/benches/common/seed.sp", ".lib models.lib tt",
                 ".option reltol=1e-3", "option klu"]:
        assert rule_breaks([line]) == [line]


# ------------------------------------------------------------------------------
#  tempsweep and tempsweep_wide
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", SWEEPS)
def test_quadratic_by_hand(bench, deck):
    curve = 1e-6
    low, high = SWEEPS[deck]
    found = bench(deck, params={"curve": curve})

    # The chord of c (T - 40)^2 has slope c (low + high - 80), and its largest gap is
    # c (range / 2)^2 at the middle; the 165 C range misses the middle by half a step.
    # Hand values: -2.0 mV/C and 1.8 C, then -1.995 mV/C and 3.41153 C.
    chord = SLOPE + curve * (low + high - 2 * MIDDLE)
    half = (high - low) / 2
    gap = curve * (half ** 2 - (0.5 ** 2 if (high - low) % 2 else 0))
    assert found["on_state"] == 1
    assert found["slope_mv_c"] == pytest.approx(chord * 1e3, rel=1e-5)
    assert found["inl_c"] == pytest.approx(gap / abs(chord), rel=1e-5)
    assert found["noise_uv"] < 1e-4


def test_tempsweep_floors_by_hand(bench, block):
    found = bench("tempsweep", params={"idd": 1.5e-6, "idd_tilt": 4e-9} | block.held(0.8, -1e-3))

    # least current at -20 C: 1.5 uA - 60 x 4 nA; least held node at 100 C: 0.8 - 0.06 V
    assert found["idd_min_ua"] == pytest.approx(1.26, rel=1e-5)
    assert found["out_min_v"] == pytest.approx(0.74, rel=1e-5)


@pytest.mark.parametrize("curve, cubic, side", [(0.2e-6, -20e-9, "cold"), (0.2e-6, 20e-9, "hot"), (-0.2e-6, 20e-9, "cold"), (-0.2e-6, -20e-9, "hot")])
def test_inl_takes_the_largest_gap(bench, curve, cubic, side):
    # the largest gap lies on the named side, with the reading below the line for a positive curve
    out = poly_out(curve, cubic)
    gaps, slope = endpoint_gaps(out, -20, 100)
    worst = max(gaps, key=gaps.get)
    other = max(value for celsius, value in gaps.items() if (celsius < MIDDLE) == (worst >= MIDDLE))
    assert (worst < MIDDLE) == (side == "cold")
    assert other < 0.6 * gaps[worst]
    assert (out(worst) < out(-20) + slope * (worst + 20)) == (curve > 0)

    found = bench("tempsweep", params={"curve": curve, "cubic": cubic})
    assert found["inl_c"] == pytest.approx(gaps[worst] / abs(slope), rel=1e-5)


def test_cubic_leaves_no_noise(bench):
    cubic = 1e-6
    gaps, slope = endpoint_gaps(poly_out(cubic=cubic), -20, 100)
    found = bench("tempsweep", params={"cubic": cubic})
    assert found["noise_uv"] < 1e-4
    assert found["inl_c"] == pytest.approx(max(gaps.values()) / abs(slope), rel=1e-5)


@pytest.mark.parametrize("deck", SWEEPS)
@pytest.mark.parametrize("ripple, printed", [(0.050e-6, True), (0.055e-6, False)])
def test_noise_bound(bench, deck, ripple, printed):
    found = bench(deck, params={"curve": 1e-6, "ripple": ripple})

    # A ripple of +-a alternating at every step gives a fourth difference of +-16 a, so
    # 0.050 uV reads 0.0956 uV and 0.055 uV reads 0.1052 uV.
    assert found["noise_uv"] == pytest.approx(16 * ripple / math.sqrt(70) * 1e6, rel=1e-3)
    assert ("inl_c" in found) is printed
    assert "slope_mv_c" in found


@pytest.mark.parametrize("deck", SWEEPS)
@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("least, on", [(19e-9, 0), (21e-9, 1)])
def test_current_floor(bench, deck, end, least, on):
    low, high = SWEEPS[deck]
    tilt = (1e-6 - least) / (high - low) * (1 if end == "low" else -1)
    idd = least - tilt * ((low if end == "low" else high) - MIDDLE)
    found = bench(deck, params={"idd": idd, "idd_tilt": tilt})
    assert found["on_state"] == on
    if not on:
        assert found == {"on_state": 0}
    elif deck == "tempsweep":
        assert found["idd_min_ua"] == pytest.approx(least * 1e6, rel=1e-5)


@pytest.mark.parametrize("deck", SWEEPS)
@pytest.mark.parametrize("tilt", [-2e-3, 2e-3])
@pytest.mark.parametrize("least, on", [(0.29, 0), (0.31, 1)])
def test_held_node_check(bench, block, deck, tilt, least, on):
    low, high = SWEEPS[deck]
    level = least - tilt * ((high if tilt < 0 else low) - MIDDLE)
    found = bench(deck, params=block.held(level, tilt))
    assert found["on_state"] == on
    if not on:
        assert found == {"on_state": 0}
    elif deck == "tempsweep":
        assert found["out_min_v"] == pytest.approx(least, rel=1e-5)


# ------------------------------------------------------------------------------
#  supply
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tilt", [-10e-6, 10e-6], ids=["cold", "hot"])
def test_supply_shift_by_hand(bench, tilt):
    found = bench("supply", params={"supply": 1e-3, "supply_tilt": tilt})

    # The coefficient 1 mV/V + tilt (T - 40) reaches 1.6 mV/V at the worst end, so 0.96 mV
    # over 0.6 V and 0.48 C at 2 mV/C. A sweep left at 27 C would read 0.678 mV at most,
    # and one left a step inside the range 0.954 mV.
    assert found["on_state"] == 1
    assert found["shift_mv"] == pytest.approx(0.96, rel=1e-4)
    assert found["shift_c"] == pytest.approx(0.48, rel=1e-4)


@pytest.mark.parametrize("curve", [-10e-6, 10e-6], ids=["cold", "hot"])
def test_supply_shift_uses_local_slope(bench, curve):
    found = bench("supply", params={"supply": 1e-3, "curve": curve})

    # The slope -2 mV/C + 2 c (T - 40) falls to -0.8 mV/C at one end, so 0.6 mV reads 0.75 C.
    assert found["shift_mv"] == pytest.approx(0.6, rel=1e-4)
    assert found["shift_c"] == pytest.approx(0.75, rel=1e-4)


@pytest.mark.parametrize("least, on", [(19e-9, 0), (21e-9, 1)])
def test_supply_current_floor_at_low_supply(bench, least, on):
    # 1 uA/V less current at 3.0 V
    found = bench("supply", params={"idd": least + 0.3e-6, "idd_supply": 1e-6})
    assert found["on_state"] == on
    assert len(found) == 1 + 2 * on


@pytest.mark.parametrize("least, on", [(0.29, 0), (0.31, 1)])
def test_supply_held_node_at_low_supply(bench, block, least, on):
    # least held node at 100 C and 3.0 V: level - 6 mV - 30 mV; the slope points stay higher
    found = bench("supply", params=block.held(least + 0.036, -0.1e-3, supply=0.1))
    assert found["on_state"] == on
    assert len(found) == 1 + 2 * on


@pytest.mark.parametrize("least, on", [(0.29, 0), (0.31, 1)])
def test_supply_held_node_at_slope_point(bench, block, least, on):
    # least held node at 101 C, a slope point: level - 1.22 V; every sweep point is 20 mV higher
    found = bench("supply", params=block.held(least + 1.22, -20e-3))
    assert found["on_state"] == on


@pytest.mark.parametrize("least, on", [(19e-9, 0), (21e-9, 1)])
def test_supply_current_floor_at_slope_point(bench, least, on):
    # least current at 101 C, a slope point; every sweep point draws 2 nA more
    found = bench("supply", params={"idd": least + 61 * 2e-9, "idd_tilt": -2e-9})
    assert found["on_state"] == on


# ------------------------------------------------------------------------------
#  current
# ------------------------------------------------------------------------------

def test_current_by_hand(bench):
    found = bench("current", temp=85, params={"idd": 1.5e-6, "idd_tilt": -5e-9})

    # 1.5 uA - 45 C x 5 nA/C at the corner's 85 C
    assert found == {"on_state": 1, "idd_ua": pytest.approx(1.275, rel=1e-5)}


@pytest.mark.parametrize("least, on", [(19e-9, 0), (21e-9, 1)])
def test_current_floor_at_corner(bench, least, on):
    found = bench("current", params={"idd": least})
    if on:
        assert found == {"on_state": 1, "idd_ua": pytest.approx(least * 1e6, rel=1e-5)}
    else:
        assert found == {"on_state": 0}


@pytest.mark.parametrize("least, on", [(0.29, 0), (0.31, 1)])
def test_current_held_node(bench, block, least, on):
    # held node at 27 C is level + 26 mV
    found = bench("current", params=block.held(least - 0.026, -2e-3))
    assert found["on_state"] == on
    assert len(found) == 1 + on


# ------------------------------------------------------------------------------
#  Start-up decks
# ------------------------------------------------------------------------------

def test_startup_ramp_by_hand(bench, block):
    found = bench("startup", block.rc)

    # At the end of the 10 us ramp the RC lags its source by swing (tau / ramp) (1 - e^-1),
    # then decays; hand values 10 + 10 ln(1137.8) = 80.37 us for the 0.9 V swing of block A
    # and 10 + 10 ln(3034.2) = 90.18 us for the 2.4 V of block B.
    ramp = 10e-6
    lag = block.swing * TAU / ramp * (1 - math.exp(-ramp / TAU))
    assert found["on_state"] == 1
    assert found["settle_us"] == pytest.approx((ramp + TAU * math.log(lag / BAND)) * 1e6, rel=1e-3)


def test_startup_zero_by_hand(bench, block):
    found = bench("startup_zero", block.rc)

    # the reading released from 0 V: 10 ln(1800) = 74.96 us
    assert found["on_state"] == 1
    assert found["settle_us"] == pytest.approx(TAU * math.log(LEVEL / BAND) * 1e6, rel=1e-3)


def test_startup_slow_by_hand(bench, block):
    tau, ramp = 20e-6, 10e-3
    found = bench("startup_slow", block.rc, params={"resistance": "20meg"})

    # lag at the end of the ramp of 1.8 mV for block A and 4.8 mV for block B:
    # 20 ln(3.6) = 25.62 us and 20 ln(9.6) = 45.24 us after it
    lag = block.swing * tau / ramp
    assert found["settle_us"] == pytest.approx(tau * math.log(lag / BAND) * 1e6, rel=1e-3)


def test_startup_slow_settled_before_ramp_end(bench, block):
    # a 1 us RC lags 0.09 mV or 0.24 mV, inside the band before the ramp ends
    found = bench("startup_slow", block.rc, params={"resistance": "1meg"})
    assert found == {"on_state": 1, "settle_us": 0}


@pytest.mark.parametrize("deck", ["startup", "startup_zero"])
def test_settling_is_the_last_exit_from_the_band(bench, block, deck):
    # The reading, the held node and the current dip from 50 to 190 us, before the
    # on-state window, and the reading recovers from 0.29 V: 190 + 10 ln(1220) = 261.07 us.
    dip = {"dip_start": "50u", "dip_end": "190u", "level_dip": 0.29, block.held_dip: 0.29, "idd_dip": 19e-9}
    found = bench(deck, block.rc, params=dip)
    assert found["on_state"] == 1
    assert found["settle_us"] == pytest.approx((190e-6 + TAU * math.log((LEVEL - 0.29) / BAND)) * 1e6, rel=1e-3)


@pytest.mark.parametrize("deck", STARTUP_ENDS)
@pytest.mark.parametrize("place, least, on", [("inside", 19e-9, 0), ("inside", 21e-9, 1), ("before", 19e-9, 1)])
def test_startup_current_floor_late(bench, block, deck, place, least, on):
    # the current also starts from 0 A on the ramps
    found = bench(deck, block.rc, params=late_dip(deck, place) | {"idd_dip": least})
    assert found["on_state"] == on
    assert ("settle_us" in found) is bool(on)


@pytest.mark.parametrize("deck", STARTUP_ENDS)
@pytest.mark.parametrize("place, least, on", [("inside", 0.29, 0), ("inside", 0.31, 1), ("before", 0.29, 1)])
def test_startup_held_node_late(bench, block, deck, place, least, on):
    # Where OUT is the held node, it comes within 7 time constants of the dip level and
    # is back in the band at the end only after a dip before the window. VO3P dips alone.
    found = bench(deck, block.rc, params=late_dip(deck, place) | {block.held_dip: least})
    assert found["on_state"] == on
    assert ("settle_us" in found) is (bool(on) and (place == "before" or not block.held_is_output))


@pytest.mark.parametrize("deck", STARTUP_ENDS)
@pytest.mark.parametrize("node, least, on", [("held", 0.29, 0), ("held", 0.31, 1), ("idd", 19e-9, 0), ("idd", 21e-9, 1)])
def test_startup_reference_check(bench, block, deck, node, least, on):
    # A dip from 0 s holds the reference operating point alone and ends before the
    # window, as a reference from the zero state would.
    dip = {"dip_start": 0, "dip_end": STARTUP_ENDS[deck] - 110e-6}
    found = bench(deck, block.rc, params=dip | {block.held_dip if node == "held" else "idd_dip": least})
    assert found["on_state"] == on
    assert ("settle_us" in found) is (bool(on) and (node == "idd" or not block.held_is_output))


# ------------------------------------------------------------------------------
#  Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", DECKS)
def test_no_cell_fails(bench, deck):
    with pytest.raises(SimulationError, match="unknown subckt"):
        bench(deck, [])


@pytest.mark.parametrize("deck", DECKS)
def test_wrong_ports_fail(bench, block, deck):
    with pytest.raises(SimulationError):
        bench(deck, block.ports)


def test_missing_cell_file_fails(bench, block, tmp_path):
    with pytest.raises(InputError, match="no such cell netlist"):
        bench("current", tmp_path / f"{block.name}.spice")


def test_missing_include_fails_naming_it(bench, block, tmp_path):
    text = (block.benches / "supply.sp").read_text().replace("common/supply.sp", "common/supply_gone.sp")
    (tmp_path / "supply.sp").write_text(text)
    number = text.split("\n").index(".include $ROOT/benches/common/supply_gone.sp") + 1
    with pytest.raises(InputError, match=rf"supply.sp line {number}: .*common/supply_gone.sp.*no such file"):
        bench(tmp_path / "supply.sp")


@pytest.mark.parametrize("setting", ["reading", "held_node"])
def test_missing_setting_fails(bench, block, tmp_path, setting):
    text = re.sub(rf"(?m)^set {setting} = .*\n", "", (block.benches / "tempsweep.sp").read_text())
    (tmp_path / "tempsweep.sp").write_text(text)
    with pytest.raises(SimulationError, match=f"{setting}: no such variable"):
        bench(tmp_path / "tempsweep.sp")


def test_seed_lists_of_unequal_length_fail(bench, block, tmp_path):
    text, count = re.subn(r'(?m)^(set seed_readings = \(.*) "[^"]*" \)$', r"\1 )", (block.benches / "tempsweep.sp").read_text())
    assert count == 1
    (tmp_path / "tempsweep.sp").write_text(text)
    with pytest.raises(SimulationError, match="seed_names holds 6 names, seed_readings 5"):
        bench(tmp_path / "tempsweep.sp")
