# ==============================================================================
#  report.py    start, engine and searched points side by side
# ==============================================================================

import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, InputError
from . import spice
from .engine import predict, prediction_held
from .oppoint import netlisted
from .sizes import load

CORNERS = ("tt", "ss", "ff", "sf", "fs")
POINTS  = (("start", "start.toml"), ("engine", "engine.toml"), ("searched", "sizes.toml"))
LIMIT   = 0.10           # of the start point's d2VO1/dT2, review R1


@dataclass
class Column:
    name: str
    table: Path
    figures: dict        # (bench, corner) -> {name: [numbers]}
    check: object = None # engine against ngspice, d2VO1/dT2
    prediction: object = None  # INL at tt that the engine predicts


def measure(block, table, folder, workers):
    """Figures of the tempsweep, supply and current benches at every corner, fresh runs."""
    load(table, block)
    cell = Path(folder) / f"{block.name}.spice"
    cell.write_text(netlisted(block, table))
    jobs = [(bench, corner) for bench in ("tempsweep", "supply") for corner in CORNERS] + [("current", "tt")]

    def one(job):
        bench, corner = job
        deck = ROOT / "benches" / block.name / f"{bench}.sp"
        return job, spice.run_bench(deck, cell, corner, 27, 3.3, folder=Path(folder) / f"{bench}_{corner}")

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, jobs))


def second_derivative(block, table):
    """The engine's d2VO1/dT2 against central differences of the block's figure at tt, 27 C."""
    from .engine import CHECK_STEP, check, evaluate, out_at
    devices = load(table, block)
    evaluation = evaluate(block, table)
    outs = out_at(block, table, devices, "tt", 27.0, 3.3, CHECK_STEP)
    # the noise bound is held by the tempsweep column of the same table
    return check(evaluation, outs, 0.0)[1]


def figure(column, bench, corner, name):
    values = column.figures.get((bench, corner), {}).get(name)
    if not values or not math.isfinite(values[-1]):
        raise InputError(f"{column.table}: {bench} at {corner} printed no {name}")
    return values[-1]


def columns(block, workers=4):
    found = []
    for name, file in POINTS:
        table = block.folder / file
        if not table.is_file():
            raise InputError(f"{table}: no such size table; run 'lirtas size {block.name}' and copy its tables")
        with tempfile.TemporaryDirectory(prefix=f"lirtas-report-{name}-") as scratch:
            found.append(Column(name, table, measure(block, table, scratch, workers),
                                second_derivative(block, table), predict(block, table, workers=min(workers, 3))))
    return found


def rows(found):
    """(label, unit, [value of each column]) for the table."""
    table = [("INL at tt", "C", [figure(c, "tempsweep", "tt", "inl_c") for c in found]),
             ("INL at tt, engine prediction", "C", [c.prediction.inl for c in found])]
    for corner in CORNERS[1:]:
        table.append((f"INL at {corner}", "C", [figure(c, "tempsweep", corner, "inl_c") for c in found]))
    table.append(("Supply shift, worst corner", "C",
                  [max(figure(c, "supply", corner, "shift_c") for corner in CORNERS) for c in found]))
    table.append(("Slope at tt", "mV/C", [figure(c, "tempsweep", "tt", "slope_mv_c") for c in found]))
    table.append(("Supply current at tt, 27 C", "uA", [figure(c, "current", "tt", "idd_ua") for c in found]))
    table.append(("Noise on OUT at tt", "uV", [figure(c, "tempsweep", "tt", "noise_uv") for c in found]))
    table.append(("d2VO1/dT2, engine", "uV/C2", [c.check.engine * 1e6 for c in found]))
    table.append(("d2VO1/dT2, ngspice", "uV/C2", [c.check.simulated * 1e6 for c in found]))
    table.append(("d2VO1/dT2, engine less ngspice", "uV/C2", [c.check.absolute * 1e6 for c in found]))
    return table


def held(found):
    """Review R1: the engine's error at the engine and searched points within 10 % of
    the start point's second derivative, in absolute terms. [(name, error, bound, met)]"""
    bound = LIMIT * abs(found[0].check.simulated)
    return [(c.name, c.check.absolute, bound, abs(c.check.absolute) <= bound) for c in found[1:]]


def predictions(found):
    """The engine's INL at tt against the tempsweep at the engine and searched points,
    within 20 % or 0.05 C. [(name, predicted, measured, met)]"""
    rows = []
    for c in found[1:]:
        measured = figure(c, "tempsweep", "tt", "inl_c")
        rows.append((c.name, c.prediction.inl, measured, prediction_held(c.prediction.inl, measured)))
    return rows


def text(block, found):
    names = [c.name for c in found]
    width = 40
    rule = "=" * width + " " + " ".join("=" * 10 for _ in names)
    lines = [rule, f"{'Figure':{width}s} " + " ".join(f"{n:>10s}" for n in names), rule]
    for label, unit, values in rows(found):
        lines.append(f"{label + ' (' + unit + ')':{width}s} " + " ".join(f"{v:10.4f}" for v in values))
    lines.append(rule)
    lines += ["", "Engine error against 10 % of the start point's d2VO1/dT2 (review R1):", ""]
    for name, error, bound, met in held(found):
        lines.append(f"  {name:9s} {error * 1e6:+8.4f} uV/C2 against {bound * 1e6:.4f}  {'met' if met else 'MISSED'}")
    lines += ["", "Engine's INL at tt against the tempsweep, within 20 % or 0.05 C:", ""]
    for name, predicted, measured, met in predictions(found):
        lines.append(f"  {name:9s} {predicted:8.4f} C against {measured:.4f} C  {'met' if met else 'MISSED'}")
    return "\n".join(lines)
