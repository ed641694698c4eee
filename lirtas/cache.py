# ==============================================================================
#  cache.py    bench figures keyed by their whole deck
# ==============================================================================

import hashlib
import json
import math
import os
import tempfile
from pathlib import Path

from . import ROOT, InputError

FOLDER = ROOT / "build" / "cache"


def key(text):
    return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    """Figures of bench runs, one file a deck. The key is the hash of the whole
    deck text (models, options, temperature, netlist at its sizes, bench and
    control lines), so a figure is served only for the very deck that made it."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.asked = 0
        self.served = 0
        self.stored = 0

    def path(self, text):
        name = key(text)
        return self.folder / name[:2] / f"{name}.json"

    def get(self, text):
        """The figures of this deck, or None."""
        self.asked += 1
        path = self.path(text)
        if not path.is_file():
            return None
        try:
            figures = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise InputError(f"{path}: not valid JSON: {error}") from None
        if not isinstance(figures, dict) or not figures or not all(
                isinstance(values, list) and values and all(isinstance(v, (int, float)) for v in values)
                for values in figures.values()):
            raise InputError(f"{path}: not a table of figures (name: [numbers])")
        self.served += 1
        return {name: [float(v) for v in values] for name, values in figures.items()}

    def put(self, text, figures):
        """Keeps the figures of this deck; one with no number or a nan is not kept."""
        if not figures or not all(math.isfinite(v) for values in figures.values() for v in values):
            return False
        path = self.path(text)
        path.parent.mkdir(parents=True, exist_ok=True)
        # whole file or none, for readers in other threads
        with tempfile.NamedTemporaryFile("w", dir=path.parent, delete=False, suffix=".part") as spare:
            json.dump(figures, spare, sort_keys=True)
        os.replace(spare.name, path)
        self.stored += 1
        return True
