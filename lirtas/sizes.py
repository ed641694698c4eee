# ==============================================================================
#  sizes.py    start and sized device tables of a block
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import InputError
from .topology import GRID_UM, W_MIN, check, on_grid

KITS        = ("sky130",)
KINDS       = ("nfet", "pfet")
L_MIN       = 0.5
L_MAX       = 20.0
FINGERS_MAX = 8


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float
    series: int = 1
    fingers: int | None = None


def _number(table, key, where):
    if key not in table:
        raise InputError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _on_grid(value, key, where):
    snapped = on_grid(value)
    if abs(snapped - value) > 1e-9:
        raise InputError(f"{where}: '{key}' = {value} is off the {GRID_UM} um grid")
    return snapped


def parse(text, source, block):
    """Device table of the block from the text of a start.toml or sizes.toml."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{source}: not valid TOML: {error}") from None
    if not isinstance(data.get("block"), str):
        raise InputError(f"{source}: missing key 'block'")
    if data["block"] != block.name:
        raise InputError(f"{source}: 'block' is {data['block']!r}, not {block.name!r}")
    if "kit" not in data:
        raise InputError(f"{source}: missing key 'kit'")
    if data["kit"] not in KITS:
        raise InputError(f"{source}: 'kit' must be one of {', '.join(KITS)}, not {data['kit']!r}")
    table = data.get("device")
    if not isinstance(table, dict) or not table:
        raise InputError(f"{source}: missing table 'device'")
    devices = {}
    for name, entry in table.items():
        where = f"{source}: device.{name}"
        if not isinstance(entry, dict):
            raise InputError(f"{where}: must be a table")
        unknown = set(entry) - {"type", "w", "l", "series", "fingers"}
        if unknown:
            raise InputError(f"{where}: unknown key '{sorted(unknown)[0]}'")
        kind = entry.get("type")
        if kind not in KINDS:
            raise InputError(f"{where}: 'type' must be one of {', '.join(KINDS)}, not {kind!r}")
        w = _on_grid(_number(entry, "w", where), "w", where)
        l = _on_grid(_number(entry, "l", where), "l", where)
        if w < W_MIN:
            raise InputError(f"{where}: 'w' = {w} is below the {W_MIN} um minimum")
        if not L_MIN <= l <= L_MAX:
            raise InputError(f"{where}: 'l' = {l} is outside {L_MIN} to {L_MAX} um, where the kit has model bins")
        series = entry.get("series", 1)
        if isinstance(series, bool) or not isinstance(series, int) or series < 1:
            raise InputError(f"{where}: 'series' must be a whole number of 1 or more, not {series!r}")
        fingers = entry.get("fingers")
        if fingers is not None and (isinstance(fingers, bool) or not isinstance(fingers, int)
                                    or not 1 <= fingers <= FINGERS_MAX):
            raise InputError(f"{where}: 'fingers' must be a whole number from 1 to {FINGERS_MAX}, not {fingers!r}")
        devices[name] = Device(name, kind, w, l, series, fingers)
    check(block, devices, source)
    return devices


def load(path, block):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    return parse(path.read_text(), str(path), block)
