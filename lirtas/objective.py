# ==============================================================================
#  objective.py    search objective and feasibility of a block
# ==============================================================================

import math
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, InputError
from . import spice
from .oppoint import LEAKAGE_SHARE
from .search import Outcome
from .session import Session

CORNERS    = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES   = (3.0, 3.6)
INL_TT     = 0.5         # C, row inl_tt; the objective's own figure is the block's guard.toml
INL_TOOL   = 0.25        # C, row inl_tt_tool, less the guard band of each block
INL_CORNER = 1.0         # C, row cal_error
SHIFT      = 0.5         # C, row supply_shift
FLOOR_NA   = 20.0        # nA, on-state current
OUT_FLOOR  = 0.3         # V, on-state OUT
CURRENT_UA = 3.0         # uA, supply current at tt, 27 C, 3.3 V
CURRENT_V  = 0.1         # V of violation for each uA over CURRENT_UA
ROOM       = 0.05        # V above VDSAT
RESEED     = 0.3         # V, second nodeset of VO3 away from the mirror rail
SHARE      = "startup_share"    # start-up current over I2, search_feasible
WORKING_CHUNK = 2        # working-set runs a stage: both cores busy, the same stages for any count of workers


def reseeded(block):
    """The .param of the VO3 nodeset, measured from the mirror rail: drop_vo3 below
    VDD in block A, seed_vo3p above VSS in block B."""
    name = ("drop_" if block.rails.mirror == "VDD" else "seed_") + block.nodes.vo3.lower()
    return name, re.compile(rf"^(\.param\b.*\b{name}=)([0-9.]+)", re.I | re.M)

FIGURE = {"tempsweep": "inl_c", "supply": "shift_c"}
SPAN   = {"tempsweep": "-20 to 100 C", "supply": "-20 to 100 C", "search_feasible": "-20 to 125 C",
          "current": "27 C"}

# 3 sigma threshold shifts of M1 and M3, each sign
SHIFTS = ((+1, +1), (+1, -1), (-1, +1), (-1, -1))

# Pelgrom coefficients of the 5 V thresholds, V um; test_objective.py measures
# them again on 100 instances of the kit's tt_mm section at 27 C.
AVT = {"nfet": 8.9e-3, "pfet": 13.1e-3}


def sigma(kind, w, l, series=1):
    """One sigma of the threshold in V, for series units of w by l."""
    if kind not in AVT:
        raise InputError(f"device type {kind!r} has no Pelgrom coefficient; known: {', '.join(AVT)}")
    return AVT[kind] / math.sqrt(w * l * series)


def shift_expression(kind, device, series, sign):
    """sign times 3 sigma of a device's threshold, as an ngspice expression of its
    size parameters, so that a session's shift follows the sizes it is sent."""
    if kind not in AVT:
        raise InputError(f"device type {kind!r} has no Pelgrom coefficient; known: {', '.join(AVT)}")
    if sign not in (-1, 1) or not (isinstance(series, int) and series >= 1):
        raise InputError(f"shift of {device}: sign {sign!r} and series units {series!r}")
    name = device.lower()
    return f"{{{3 * sign}*{AVT[kind]!r}/sqrt(w_{name}*l_{name}*{series})}}"


def shifted(block, netlist, dv1, dv3):
    """The block netlist with the gates of M1 and M3 moved by dv1 and dv3 below their nets,
    a threshold shift for the search deck only: up for an NMOS, down in magnitude for a PMOS.
    Each is a number in V or an expression in braces."""
    m1, m3 = block.devices.m1, block.devices.m3
    chain, single = f"x{m1.lower()}_", f"x{m3.lower()}"
    lines = netlist.split("\n")
    result = []
    device = None
    for line in lines:
        if line and not line.startswith("+"):
            device = line.split()[0].lower() if line.split() else None
        if line.startswith("+ ") and device and device.startswith((chain, single)) and len(line.split()) == 5:
            drain, gate, source, bulk = line.split()[1:]
            gate = "M1G" if device.startswith(chain) else "M3G"
            line = f"+ {drain} {gate} {source} {bulk}"
        if line.upper().startswith(".ENDS"):
            dv1, dv3 = (dv if isinstance(dv, str) else f"{dv:.6f}" for dv in (dv1, dv3))
            result += [f"Vshift1 {block.connections[m1].gate} M1G {dv1}",
                       f"Vshift3 {block.connections[m3].gate} M3G {dv3}"]
        result.append(line)
    return "\n".join(result)


class Evaluator:
    """Objective and feasibility of size points, in sessions kept per netlist and corner."""

    def __init__(self, block, mismatch, netlists, folder=None, workers=5, cache=None, inl_tt=INL_TT, rank=None):
        self.block = block
        self.inl_tt = inl_tt                  # C, what INL at tt is scored against
        self.cache = cache
        self.mismatch = mismatch              # {M1: (type, series units), M3: ...} by device name
        self.netlists = netlists              # fingers (a, b) -> netlist text
        self.spare = None if folder else tempfile.TemporaryDirectory(prefix="lirtas-search-")
        self.folder = Path(folder or self.spare.name)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.workers = workers
        self.sessions = {}
        self.retries = 0
        self.rank = rank                      # results -> working set, least margin first
        self.working = None                   # search_feasible runs that a step meets first

    def deck(self, bench, text, seed):
        """The bench deck for this netlist: the unit of M1 on its rail where the deck
        probes it, and the second nodeset where seed is 1."""
        deck = (ROOT / "benches" / self.block.name / f"{bench}.sp").read_text()
        chain = f"x{self.block.devices.m1.lower()}_"
        units = [int(k) for k in re.findall(rf"^{chain}(\d+)\b", text, re.I | re.M)]
        if units:
            # the unit with its source on the rail
            deck = deck.replace(f"{chain}1.", f"{chain}{max(units)}.")
        if seed:
            name, pattern = reseeded(self.block)
            deck, count = pattern.subn(lambda m: f"{m[1]}{float(m[2]) + RESEED:g}", deck)
            if not count:
                raise InputError(f"benches/{self.block.name}/{bench}.sp: no .param {name} of the "
                                 f"{self.block.nodes.vo3} nodeset to move")
        return deck

    def session(self, fingers, bench, corner, shift=(0, 0), seed=0):
        key = (fingers, bench, corner, shift, seed)
        if key not in self.sessions:
            text = self.netlists(fingers)
            name = f"a{fingers[0]}b{fingers[1]}_{bench}_{corner}_{shift[0]:+d}{shift[1]:+d}" + ("_seed2" if seed else "")
            deck = self.folder / f"{name}.sp"
            deck.write_text(self.deck(bench, text, seed))
            if shift != (0, 0):
                (m1, kind1, series1), (m3, kind3, series3) = (
                    (device, *self.mismatch[device]) for device in (self.block.devices.m1, self.block.devices.m3))
                text = shifted(self.block, text, shift_expression(kind1, m1, series1, shift[0]),
                               shift_expression(kind3, m3, series3, shift[1]))
            path = self.folder / f"{name}.spice"
            path.write_text(text)
            self.sessions[key] = Session(corner, deck, netlist=path, folder=self.folder / name, cache=self.cache)
        return self.sessions[key]

    def close(self):
        for session in self.sessions.values():
            session.close()
        self.sessions = {}

    def run(self, fingers, sizes, bench, corner, shift=(0, 0), vdd=None):
        """Figures of one bench; a zero state is retried once with the second nodeset."""
        figures = self.session(fingers, bench, corner, shift).evaluate(sizes, vdd=vdd)
        if not on(figures):
            self.retries += 1
            figures = self.session(fingers, bench, corner, shift, seed=1).evaluate(sizes, vdd=vdd)
        return figures

    def outcome(self, point, bound=math.inf):
        """Outcome of a point. With an infinite bound every run goes at once, and the
        first such evaluation sets the working set. With a finite bound (the objective
        to beat) the runs go in stages, each ending the evaluation once the point is
        infeasible or its objective cannot fall below the bound: tt with the supply
        current at tt, 27 C, 3.3 V; the working set's search_feasible runs, least
        margin first, WORKING_CHUNK at a time; the other figures; every other
        search_feasible run. A run of that last stage that fails joins the working set."""
        fingers = (int(point["a"]), int(point["b"]))
        sizes = {name: value for name, value in point.items() if name not in ("a", "b")}
        first = [("tempsweep", "tt", (0, 0), None), ("current", "tt", (0, 0), None)]
        figures = [("tempsweep", corner, (0, 0), None) for corner in CORNERS[1:]]
        figures += [("tempsweep", "tt", shift, None) for shift in SHIFTS]
        figures += [("supply", corner, (0, 0), None) for corner in CORNERS]
        every = [("search_feasible", corner, shift, vdd) for shift in ((0, 0),) + SHIFTS
                 for vdd in SUPPLIES for corner in CORNERS]
        results = {}
        if not math.isfinite(bound):
            # in full: the restoring search needs the whole violation
            self.runs(fingers, sizes, first + figures + every, results)
            if self.working is None and self.rank is not None:
                self.working = list(self.rank({job: results[job] for job in every}))
            return judge(results, self.inl_tt)

        def ended():
            if any(not feasible_run(key, figures_) for key, figures_ in results.items()):
                return judge(results, self.inl_tt)
            low = lower_bound(results, self.inl_tt)
            if low >= bound:
                return Outcome(low, True, f"no gain: {low:.4f} or more after {len(results)} runs", runs=len(results))
            return None

        working = self.working or []
        chunks = [working[k:k + WORKING_CHUNK] for k in range(0, len(working), WORKING_CHUNK)]
        # the working set before the other figures: its runs are the cheap ones
        for stage in [first] + chunks + [figures]:
            self.runs(fingers, sizes, stage, results)
            outcome = ended()
            if outcome is not None:
                return outcome
        rest = [job for job in every if job not in results]
        self.runs(fingers, sizes, rest, results)
        failed = [job for job in rest if not feasible_run(job, results[job])]
        if failed and self.working is not None:
            self.working += sorted(failed, key=str)
        return judge(results, self.inl_tt)

    def runs(self, fingers, sizes, jobs, results):
        # one worker a session, so sessions are never shared between threads
        by_session = {}
        for job in jobs:
            by_session.setdefault(job[:3], []).append(job)

        def work(group):
            for bench, corner, shift, vdd in group:
                results[(bench, corner, shift, vdd)] = self.run(fingers, sizes, bench, corner, shift, vdd)

        with ThreadPoolExecutor(self.workers) as pool:
            list(pool.map(work, by_session.values()))


def lower_bound(results, inl_tt=INL_TT):
    """The least the objective can be, from the figures found so far."""
    ratios = [0.0]
    for (bench, corner, shift, vdd), figures in results.items():
        value = figures.get(FIGURE.get(bench, ""))
        if not value:
            continue
        if bench == "tempsweep":
            ratios.append(value[-1] / INL_CORNER)
            if corner == "tt" and shift == (0, 0):
                ratios.append(value[-1] / inl_tt)
        elif bench == "supply":
            ratios.append(value[-1] / SHIFT)
    return max(ratios)


def on(figures):
    values = figures.get("on_state")
    if values is not None:
        return values[-1] == 1
    low = figures.get("idd_min_na")
    return bool(low) and low[-1] >= FLOOR_NA and figures.get("out_min_v", [0])[-1] >= OUT_FLOOR


def feasible_run(key, figures):
    """False for a run in the zero state, or a feasibility run short of headroom."""
    if not on(figures):
        return False
    if key[0] == "current":
        current = figures.get("idd_ua")
        return bool(current) and current[-1] <= CURRENT_UA
    if key[0] != "search_feasible":
        return True
    share = figures.get(SHARE)
    return (bool(share) and share[-1] <= LEAKAGE_SHARE
            and all(values[-1] >= need(name) for name, values in figures.items() if name.startswith("room_")))


def need(name):
    """Headroom asked of a room_ figure in V: 50 mV over VDSAT, and 0 for M1 and
    VO2P, whose figures have their margins (0.2 V over Vov1, 0.1 V over the two
    NMOS saturation voltages) taken off in the bench."""
    return 0.0 if name[5:].upper() in ("M1", "VO2P") else ROOM


def judge(results, inl_tt=INL_TT):
    """Outcome of one point from the figures of every run; an infeasible point also
    carries its violation, the headroom missing in V summed, CURRENT_V for each uA
    of supply current over CURRENT_UA, and 1 for each zero state. A feasible one
    carries its figures: INL at tt, the worst INL, the worst supply shift, in C."""
    inl = {}
    shifts = []
    reasons = []
    violation = 0.0
    for (bench, corner, shift, vdd), figures in sorted(results.items(), key=lambda item: str(item[0])):
        where = f"{bench} at {corner}" + (f", {vdd:g} V" if vdd else "") + (f", shift {shift}" if shift != (0, 0) else "")
        if not on(figures):
            reasons.append(f"zero state from {SPAN[bench]} in {where}")
            violation += 1.0
            continue
        if bench == "search_feasible":
            share = figures.get(SHARE)
            if not share:
                reasons.append(f"no {SHARE} in {where}")
                violation += 1.0
            elif not share[-1] <= LEAKAGE_SHARE:
                reasons.append(f"start-up current {share[-1] * 100:.3g} % of I2 from -20 to 125 C in {where}")
                # in V as the headroom: 0.1 V for each tenfold past the budget, at most 1
                ratio = share[-1] / LEAKAGE_SHARE
                violation += min(1.0, 0.1 * (1 + math.log10(ratio))) if math.isfinite(ratio) else 1.0
            for name, values in figures.items():
                if name.startswith("room_"):
                    if values[-1] < need(name):
                        reasons.append(f"{name[5:].upper()} headroom {values[-1]:.3f} V at -20 C in {where}")
                        violation += need(name) - values[-1]
        elif bench == "current":
            current = figures.get("idd_ua")
            if not current or not math.isfinite(current[-1]):
                reasons.append(f"no idd_ua in {where}")
                violation += 1.0
            elif current[-1] > CURRENT_UA:
                reasons.append(f"supply current {current[-1]:.3f} uA over {CURRENT_UA:g} uA in {where}")
                violation += CURRENT_V * (current[-1] - CURRENT_UA)
        elif bench in FIGURE:
            value = figures.get(FIGURE[bench])
            if not value:
                reasons.append(f"no {FIGURE[bench]} in {where}")
                violation += 1.0
            elif bench == "tempsweep":
                inl[(corner, shift)] = value[-1]
            else:
                shifts.append(value[-1])
    if reasons:
        more = f" and {len(reasons) - 1} more" if len(reasons) > 1 else ""
        return Outcome(math.nan, False, reasons[0] + more, violation, runs=len(results), reasons=reasons)
    figures = {"inl_tt": inl[("tt", (0, 0))], "inl_worst": max(inl.values()), "shift_worst": max(shifts)}
    return Outcome(scored(figures, inl_tt), True, "", runs=len(results), figures=figures)


def scored(figures, inl_tt=INL_TT):
    """The objective of a feasible point's figures: the largest of INL at tt over
    inl_tt, the worst INL over INL_CORNER and the worst shift over SHIFT."""
    if not inl_tt > 0:
        raise InputError(f"INL at tt is scored against {inl_tt} C; a figure above 0 is needed")
    return max(figures["inl_tt"] / inl_tt, figures["inl_worst"] / INL_CORNER, figures["shift_worst"] / SHIFT)
