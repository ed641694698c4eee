# ==============================================================================
#  draw.py    mismatch draw of one bench on one netlist
# ==============================================================================

import math
import queue
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, InputError
from .spice import PROCESSES, SimulationError, run_bench

SEED_BASE = 38000        # the project's own seeds: sample k runs with seed 38000 + k
FIGURES   = {"startup": ("settle_us", 100.0, "us"), "startup_zero": ("settle_us", 100.0, "us")}


@dataclass
class Sample:
    seed: int
    figures: dict = field(default_factory=dict)
    error: str = ""

    @property
    def on(self):
        return self.figures.get("on_state") == 1


def draw(block, bench, cell, corner, temp, vdd, samples, workers=2, folder=None, seed_base=SEED_BASE):
    """Each sample of the kit's mismatch section at one condition, one run folder a
    worker; a run that fails keeps its error and is never dropped."""
    if bench not in FIGURES:
        raise InputError(f"bench {bench!r}: a draw runs {', '.join(FIGURES)}")
    if corner not in PROCESSES:
        raise InputError(f"corner {corner!r} is not one of {', '.join(PROCESSES)}")
    if not (isinstance(samples, int) and samples >= 1):
        raise InputError(f"samples {samples!r}: a count of 1 or more is needed")
    deck = ROOT / "benches" / block.name / f"{bench}.sp"
    if not deck.is_file():
        raise InputError(f"{deck}: no such bench deck")
    if not Path(cell).is_file():
        raise InputError(f"{cell}: no such cell netlist")
    found = [Sample(seed_base + k) for k in range(1, samples + 1)]
    folders = queue.Queue()
    for k in range(workers):
        folders.put(Path(folder) / f"worker{k}" if folder else None)

    def one(sample):
        where = folders.get()
        try:
            values = run_bench(deck, cell, corner, temp, vdd, seed=sample.seed, folder=where)
            sample.figures = {name: numbers[-1] for name, numbers in values.items()}
        except (InputError, SimulationError) as error:
            sample.error = str(error)
        finally:
            folders.put(where)

    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(one, found))
    return found


@dataclass
class Summary:
    count: int
    figure: str
    limit: float
    unit: str
    worst: float = math.nan
    worst_seed: int = 0
    mean: float = math.nan
    sigma: float = math.nan
    past: list = field(default_factory=list)        # seeds past the limit
    off: list = field(default_factory=list)         # seeds in the zero state
    failed: list = field(default_factory=list)      # (seed, error) of runs that failed

    @property
    def met(self):
        return not (self.past or self.off or self.failed)


def summary(samples, bench):
    """Worst, mean and sigma of the bench's figure over the samples on; every sample
    past the limit, in the zero state or failed is named."""
    figure, limit, unit = FIGURES[bench]
    found = Summary(len(samples), figure, limit, unit)
    values = []
    for sample in samples:
        if sample.error:
            found.failed.append((sample.seed, sample.error))
        elif not sample.on:
            found.off.append(sample.seed)
        elif figure not in sample.figures or not math.isfinite(sample.figures[figure]):
            found.failed.append((sample.seed, f"no {figure} printed"))
        else:
            value = sample.figures[figure]
            values.append(value)
            if value > limit:
                found.past.append(sample.seed)
            if not value <= found.worst:
                found.worst, found.worst_seed = value, sample.seed
    if values:
        found.mean = statistics.fmean(values)
        found.sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return found


def text(block, bench, corner, temp, vdd, samples, found):
    lines = [f"# draw of {bench} on {block.name}, {corner}, {temp:g} C, {vdd:g} V: {found.count} samples of the "
             f"kit's {corner}_mm section, seeds {samples[0].seed} to {samples[-1].seed}", ""]
    lines += [f"seed {sample.seed}: " + (f"failed: {sample.error}" if sample.error else
                                         ", ".join(f"{k}={v:g}" for k, v in sample.figures.items()))
              for sample in samples]
    lines += ["", f"{found.figure}: worst {found.worst:.3f} {found.unit} (seed {found.worst_seed}), mean "
                  f"{found.mean:.3f}, sigma {found.sigma:.3f}, over {found.count - len(found.off) - len(found.failed)} "
                  f"samples on",
              f"past {found.limit:g} {found.unit}: {len(found.past)}" + (f" ({', '.join(map(str, found.past))})"
                                                                        if found.past else ""),
              f"zero state: {len(found.off)}" + (f" ({', '.join(map(str, found.off))})" if found.off else ""),
              f"failed runs: {len(found.failed)}" + "".join(f"\n  seed {s}: {e}" for s, e in found.failed),
              f"row {bench}, {found.limit:g} {found.unit}: " + ("met by every sample" if found.met else
              f"missed by {len(found.past) + len(found.off) + len(found.failed)} samples")]
    return "\n".join(lines) + "\n"
