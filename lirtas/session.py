# ==============================================================================
#  session.py    long-lived ngspice sessions, one per corner
# ==============================================================================

import math
import os
import re
import selectors
import subprocess
import tempfile
import time
from pathlib import Path

from . import InputError
from . import spice, topology

BLOCK_NETLIST = topology.resolve("tsense_n").netlist
VDD           = 3.3         # V, supply of the bench decks
TIMEOUT       = 120         # s, one request
LOAD_TIMEOUT  = 300         # s, start and model load

INSTANCE = re.compile(r"^x(\w+?)(?:_\d+)?$", re.I)
SIZE     = re.compile(r"\b([wl])='([^']*)'")
PROMPT   = re.compile(r"^(ngspice \d+ ->|>)")
CONTROL  = re.compile(r"^\s*\.control\b(.*?)^\s*\.endc\b[^\n]*\n?", re.I | re.M | re.S)
DEFAULT  = re.compile(r"\b(\w+)=([-+]?[0-9.]+(?:e[-+]?\d+)?)(?=\s|$)", re.I)


class Broken(Exception):
    """One answer that cannot be used; the session restarts once on it."""


# ------------------------------------------------------------------------------
#  Sizes and netlist
# ------------------------------------------------------------------------------

def snap(um):
    """A size in um on the 5 nm grid, as the text ngspice is sent."""
    value = topology.on_grid(um)
    if value <= 0:
        raise InputError(f"size {um!r} um is not above the 5 nm grid")
    # decimal text, no binary residue
    return f"{value:.3f}".rstrip("0").rstrip(".")


def number(value):
    return repr(float(value))


def parameter_line(sizes):
    return ".param " + " ".join(f"{name}={value}" for name, value in sizes.items()) + "\n"


def parameterise(text):
    """The block netlist with w and l of every device as parameters, and the
    values found: (text, {name: value as written})."""
    found = {}
    lines = []
    device = None
    for line_number, line in enumerate(text.split("\n"), 1):
        # card of a kit device
        if not line.startswith("+"):
            words = line.split()
            match = INSTANCE.match(words[0]) if words else None
            device = match[1].lower() if match else None
        if device is None:
            lines.append(line)
            continue

        def parameter(size):
            name = f"{size[1].lower()}_{device}"
            try:
                value = float(size[2])
            except ValueError:
                raise InputError(f"netlist line {line_number}: {size[0]} is not a number") from None
            # one pair a device
            if name in found and float(found[name]) != value:
                raise InputError(f"netlist line {line_number}: {size[0]} differs from {found[name]} "
                                 f"of another unit of {device.upper()}")
            found.setdefault(name, size[2])
            return f"{size[1]}={{{name}}}"

        lines.append(SIZE.sub(parameter, line))
    if not found:
        raise InputError("netlist: no w or l of a kit device")

    # Parameters stand at the top level, ahead of the subcircuit, so that a
    # plain 'alterparam NAME=VALUE' reaches them.
    for index, line in enumerate(lines):
        if line.lstrip().lower().startswith(".subckt"):
            lines.insert(index, parameter_line(found).rstrip("\n"))
            break
    else:
        raise InputError("netlist: no .SUBCKT line")
    return "\n".join(lines), found


def split(deck):
    """A bench deck's body less its .control blocks, and the commands of those blocks."""
    text = spice.body(deck)
    blocks = CONTROL.findall(text)
    if not blocks:
        raise InputError(f"{deck}: no .control block")
    return CONTROL.sub("", text), "".join(blocks)


def defaults(circuit):
    """Numeric .param values of a deck's own circuit: {name: text}."""
    found = {}
    for line in circuit.split("\n"):
        if line.lower().startswith(".param"):
            found.update((name.lower(), value) for name, value in DEFAULT.findall(line))
    return found


def commands(control):
    """Control text as sent over the pipe: no blank or comment lines."""
    kept = [line.rstrip() for line in control.split("\n")]
    return "\n".join(line for line in kept if line.strip() and not line.lstrip().startswith("*"))


# ------------------------------------------------------------------------------
#  Session
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process for one corner, holding block A and one bench deck.

    Sizes are named w_DEVICE and l_DEVICE in lower case (w_m2, l_mbn), in um,
    and persist from one evaluation to the next. 'figures' names the values
    that every answer must hold; 'control' replaces the deck's own .control
    block. A folder given is kept; without one a temporary folder is used.
    """

    def __init__(self, corner, deck, netlist=BLOCK_NETLIST, vdd=VDD, figures=(), control=None,
                 folder=None, timeout=TIMEOUT, cache=None):
        # inputs
        netlist = Path(netlist)
        if not netlist.is_file():
            raise InputError(f"{netlist}: no such cell netlist")
        self.corner = corner
        self.vdd = vdd
        self.figures = [name.lower() for name in figures]
        self.timeout = timeout
        self.restarts = 0
        self.load_seconds = math.nan
        self.last_request = ""
        self.last_answer = ""
        self.process = None
        self.count = 0
        self.cache = cache

        self.netlist, self.written = parameterise(netlist.read_text())
        self.sizes = {name: float(value) for name, value in self.written.items()}
        self.circuit, own_control = split(deck)
        self.control = commands(own_control if control is None else control)
        self.defaults = defaults(self.circuit)
        self.title = Path(deck).stem

        # run folder
        self.spare = None if folder else tempfile.TemporaryDirectory(prefix="lirtas-session-")
        self.folder = Path(folder or self.spare.name)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "session.sp").write_text(self.deck_text())
        # spice.run leaves the project .spiceinit in its folder, so a small
        # batch run there gives the session the very settings of batch runs.
        spice.run("* settings\nV1 a 0 1\nR1 a 0 1\n.control\nop\n.endc\n.end\n", self.folder)
        try:
            self.start()
        except Broken as error:
            self.stop()
            raise spice.SimulationError(f"ngspice session {corner}: {error}") from None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def start(self):
        begin = time.perf_counter()
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            env=os.environ | {"SPICE_USERINIT_DIR": str(self.folder)})
        except FileNotFoundError:
            raise spice.SimulationError("ngspice is not on PATH") from None
        # reads never block
        os.set_blocking(self.process.stdout.fileno(), False)
        self.exchange("set noaskquit\nsource session.sp", LOAD_TIMEOUT)
        self.load_seconds = time.perf_counter() - begin

    def stop(self):
        if self.process is None:
            return
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        for pipe in (self.process.stdin, self.process.stdout):
            pipe.close()
        self.process = None

    def close(self):
        """Quit ngspice and drop a temporary folder."""
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                pass
        self.stop()
        if self.spare is not None:
            self.spare.cleanup()
            self.spare = None

    def exchange(self, request, timeout):
        """Send commands and read up to the marker echoed after them; the answer
        less prompts and echoed commands. Raises Broken."""
        if self.process is None or self.process.poll() is not None:
            raise Broken("ngspice is not running")
        # request, then marker
        self.count += 1
        marker = f"lirtas-session-{self.count}-done"
        self.last_request = request
        try:
            self.process.stdin.write(f"{request}\necho {marker}\n".encode())
            self.process.stdin.flush()
        except OSError:
            raise Broken("ngspice died before the request") from None

        # The timeout only tells a hung process; the limit of work is a count
        # of evaluations, kept by the caller.
        deadline = time.monotonic() + timeout
        end = re.compile(rf"^{marker}\r?$", re.M)
        received = b""
        with selectors.DefaultSelector() as selector:
            selector.register(self.process.stdout, selectors.EVENT_READ)
            while True:
                left = deadline - time.monotonic()
                if left <= 0 or not selector.select(left):
                    self.last_answer = received.decode(errors="replace")
                    raise Broken(f"no answer marker within {timeout:g} s")
                chunk = os.read(self.process.stdout.fileno(), 1 << 16)
                if not chunk:
                    self.last_answer = received.decode(errors="replace")
                    raise Broken(f"ngspice ended without the answer marker (exit code {self.process.wait()})")
                received += chunk
                text = received.decode(errors="replace")
                found = end.search(text)
                if found:
                    break

        # prompts and echoed commands out
        answer = "\n".join(line for line in text[:found.start()].split("\n") if not PROMPT.match(line))
        self.last_answer = answer
        # error lines
        errors = [line.strip() for line in answer.split("\n") if spice.ERROR.search(line)]
        if errors:
            raise Broken(f"ngspice error: {errors[0]}")
        return answer

    def request(self, temp, vdd):
        # plots of earlier requests
        lines = ["destroy all"]
        # Every size goes out on every request, so a fresh process needs the
        # same request and nothing else.
        lines += [f"alterparam {name}={snap(value)}" for name, value in self.sizes.items()]
        # The supply goes in as a parameter ahead of the reset, so that the
        # deck's nodesets below VDD follow it as in a fresh run.
        lines.append(f"alterparam vdd={number(self.vdd if vdd is None else vdd)}")
        # A deck that seeds its nodesets by alterparam would otherwise start
        # the next request from the last point's seeds, not from its own.
        lines += [f"alterparam {name}={value}" for name, value in self.defaults.items()]
        lines.append("reset")
        # after reset, which restores .temp
        if temp is not None:
            lines.append(f"option temp={number(temp)}")
        return "\n".join(lines) + "\n" + self.control

    def answer(self, request):
        figures = spice.values(self.exchange(request, self.timeout))
        for name in self.figures:
            if name not in figures:
                raise Broken(f"no value of {name}")
            if not all(math.isfinite(value) for value in figures[name]):
                raise Broken(f"no number in the value of {name}")
        return figures

    def evaluate(self, sizes=None, temp=None, vdd=None):
        """Figures of the deck at these sizes, temperature and supply: {name: [numbers]}."""
        # sizes on the grid
        changed = {}
        for name, value in (sizes or {}).items():
            if name.lower() not in self.sizes:
                raise InputError(f"size {name!r} is not a parameter of the netlist")
            changed[name.lower()] = float(snap(value))
        # temperature and supply
        for name, value in (("temp", temp), ("vdd", vdd)):
            if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise InputError(f"{name} {value!r} is not a finite number")
        # reset puts back the .temp of the deck
        if temp is not None and re.search(r"^\s*reset\b", self.control, re.M):
            raise InputError(f"temp: the control block of {self.title} resets the circuit, "
                             f"which would undo the temperature")
        self.sizes.update(changed)
        request = self.request(temp, vdd)

        # the run that this request stands for
        deck = None
        if self.cache is not None:
            deck = self.cache_text(temp, vdd)
            found = self.cache.get(deck)
            if found is not None:
                return found
        figures = self.evaluate_request(request)
        if deck is not None:
            self.cache.put(deck, figures)
        return figures

    def evaluate_request(self, request):
        try:
            return self.answer(request)
        except Broken as first:
            reason = first

        # one restart
        self.restarts += 1
        self.stop()
        try:
            self.start()
            return self.answer(request)
        except Broken as second:
            self.stop()
            raise spice.SimulationError(f"ngspice session {self.corner}: {second} "
                                        f"(after one restart on: {reason})") from None

    def cache_text(self, temp=None, vdd=None):
        """What a request stands for: the ngspice version, its settings and the whole batch
        deck. Comment lines are left out, since the netlister names its temporary size
        table in one."""
        deck = self.batch_deck(27 if temp is None else temp, vdd).split("\n")
        kept = [deck[0]] + [line for line in deck[1:] if not line.startswith("*")]
        return "".join([spice.version(), "\n", spice.SETTINGS, "\n".join(kept)])

    def batch_deck(self, temp=27, vdd=None):
        """The whole deck at the present sizes, control block included, for a batch run."""
        return self.deck_text(temp, vdd, {name: snap(value) for name, value in self.sizes.items()}, self.control)

    def deck_text(self, temp=27, vdd=None, sizes=None, control=None):
        netlist = self.netlist
        if sizes is not None:
            netlist = netlist.replace(parameter_line(self.written), parameter_line(sizes), 1)
        block = "" if control is None else f".control\n{control}\n.endc\n"
        return (f"* {self.title} session\n{spice.header(self.corner, temp)}{netlist}\n{self.circuit}\n"
                f".param vdd={number(self.vdd if vdd is None else vdd)}\n{block}.end\n")
