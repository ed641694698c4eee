# ==============================================================================
#  spice.py    ngspice batch runs of project decks
# ==============================================================================

import functools
import math
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

from . import ROOT, InputError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
OPTIONS_FILE = ROOT / "signoff" / "spice.toml"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"""^\s*\.include\s+(['"]?)\$ROOT/(benches/[^'"\s]+)\1\s*$""", re.I)
SETTINGS = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nset numdgt=10\n"


class SimulationError(Exception):
    """ngspice failed, or printed an error line."""


def options(path=OPTIONS_FILE):
    """The one options line that every project simulation uses."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML: {error}") from None
    line = data.get("spice", {}).get("options")
    if not isinstance(line, str) or not line.strip():
        raise InputError(f"{path}: missing key 'spice.options'")
    return line


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise InputError(f"PDK_ROOT: no model library at {path}")
    return path


@functools.lru_cache(maxsize=None)
def section(path, name):
    """One section of the kit's model library as its own lines, includes made absolute.

    ngspice takes about 4 s to read a '.lib FILE tt' line against 0.2 s for the
    same section's lines (one fresh run, 2026-12-24), so the tool writes them out.
    """
    lines = Path(path).read_text().split("\n")
    begin = [i for i, line in enumerate(lines) if line.split()[:2] == [".lib", name]]
    end = [i for i, line in enumerate(lines) if line.split()[:2] == [".endl", name]]
    if len(begin) != 1 or len(end) != 1 or end[0] < begin[0]:
        raise InputError(f"{path}: no single section '.lib {name}' ... '.endl {name}'")
    result = []
    for line in lines[begin[0] + 1:end[0]]:
        words = line.split()
        if words and words[0].lower() == ".lib":
            raise InputError(f"{path}: section {name} holds a .lib line, which is not expanded")
        if words and words[0].lower() == ".include":
            target = Path(path).parent / words[1].strip("'\"")
            if not target.is_file():
                raise InputError(f"{path}: section {name} includes {target}, no such file")
            line = f".include {target}"
        result.append(line)
    return "\n".join(result)


def header(process, temp, seed=None, option_line=None):
    """Models, options and temperature; a seed selects the mismatch section."""
    if process not in PROCESSES:
        raise InputError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    name = process + ("_mm" if seed else "")
    line = options() if option_line is None else option_line
    return "\n".join([
        section(str(library()), name),
        f".option seed={seed or 1} {line}",
        f".temp {temp}",
    ]) + "\n"


def body(deck_path):
    """A bench deck less its title line and .end, with the project's own
    includes written out."""
    path = Path(deck_path)
    if not path.is_file():
        raise InputError(f"{path}: no such deck")
    lines = path.read_text().split("\n")
    return "\n".join(expanded(path, lines[1:], 2, (path.resolve(),)))


def expanded(path, lines, first, within):
    """Lines of a deck or an included file, each '.include $ROOT/benches/...'
    replaced by the lines of that file. Sessions split the text into circuit and
    control blocks, and the bench cache keys on it, so both need the whole text."""
    result = []
    for number, line in enumerate(lines, first):
        if line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line)
        if not match:
            result.append(line)
            continue
        target = ROOT / match[2]
        if not target.is_file():
            raise InputError(f"{path} line {number}: '{line.strip()}': no such file {target}")
        if target.resolve() in within:
            raise InputError(f"{path} line {number}: '{line.strip()}' includes itself")
        result += expanded(target, target.read_text().split("\n"), 1, within + (target.resolve(),))
    return result


def values(text):
    """{name: [numbers]} of every 'name = number' line; nan where the number does not parse."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                number = float(match[2])
            except ValueError:
                number = math.nan
            found.setdefault(match[1].lower(), []).append(number)
    return found


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|Undefined parameter", re.M)


@functools.lru_cache(maxsize=None)
def version():
    """The banner of the ngspice on PATH."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    banner = [line for line in done.stdout.split("\n") if "ngspice-" in line]
    if not banner:
        raise SimulationError("ngspice -v printed no version")
    return banner[0].strip("* ").strip()


def run(text, folder=None, minutes=10):
    """Run a whole deck in batch mode, one thread. Returns the log."""
    with tempfile.TemporaryDirectory() as spare:
        where = Path(folder or spare)
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text(text)
        (where / ".spiceinit").write_text(SETTINGS)
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True,
                                  timeout=minutes * 60, env=os.environ | {"SPICE_USERINIT_DIR": str(where)})
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice had not finished after {minutes} minutes") from None
        log = done.stdout + done.stderr
        (where / "run.log").write_text(log)
    errors = ERROR.findall(log) and [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed: {(errors or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def run_bench(deck, cells, process="tt", temp=27, vdd=3.3, seed=None, params=None, folder=None, option_line=None):
    """Figures of one bench deck with the given cell netlists, as sign-off assembles it."""
    # The last .param wins, as in sign-off, so a deck's own defaults give way.
    last = "".join(f".param {name}={value}\n" for name, value in {"vdd": vdd, **(params or {})}.items())
    paths = [Path(path) for path in ([cells] if isinstance(cells, (str, Path)) else cells)]
    for path in paths:
        if not path.is_file():
            raise InputError(f"{path}: no such cell netlist")
    cell_text = "\n".join(path.read_text() for path in paths)
    text = f"* {Path(deck).stem}\n{header(process, temp, seed, option_line)}{cell_text}\n{body(deck)}\n{last}.end\n"
    return values(run(text, folder))
