# ==============================================================================
#  topology.py    device connections of each block
# ==============================================================================

import math
from dataclasses import dataclass
from types import MappingProxyType
from typing import NamedTuple

from . import ROOT, InputError

PORTS   = ("VDD", "VSS", "OUT")
GRID_UM = 0.005
W_MIN   = 0.42


def on_grid(um):
    """A size in um snapped to the 5 nm grid; the tool's one snap."""
    if isinstance(um, bool) or not isinstance(um, (int, float)) or not math.isfinite(um):
        raise InputError(f"size {um!r} is not a finite number")
    return round(round(um / GRID_UM) * GRID_UM, 6)

# ------------------------------------------------------------------------------
#  Block A core
# ------------------------------------------------------------------------------

# The planted faults of sign-off patch these lines as they stand, so the kinds
# are kept in a table of their own.

# drain, gate, source, bulk; OUT is VO1 of the plan
TSENSE_N = {
    "M1":  ("VO3", "VO2", "VSS", "VSS"),
    "M2":  ("VO2", "VO2", "OUT", "OUT"),
    "M3":  ("OUT", "OUT", "VSS", "VSS"),
    "M4":  ("X4",  "VO3", "VDD", "VDD"),
    "M5":  ("X5",  "VO3", "VDD", "VDD"),
    "M4C": ("VO2", "VBP", "X4",  "VDD"),
    "M5C": ("VO3", "VBP", "X5",  "VDD"),
    "MBN": ("VBP", "VO2", "VSS", "VSS"),
    "MBP": ("VBP", "VBP", "VDD", "VDD"),
}

KINDS = {"M1": "nfet", "M2": "nfet", "M3": "nfet", "M4": "pfet", "M5": "pfet",
         "M4C": "pfet", "M5C": "pfet", "MBN": "nfet", "MBP": "pfet"}

# Longest unit of block B's M1P and MBP chains, in um. A long 5 V PMOS at ff carries
# 0.2 to 0.37 % of its drain current as bulk current, which enters the drain
# node; at 4 to 5 um it is about 0.001 %.
SHORT_UNIT_L = 5.0


class Connection(NamedTuple):
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


class Rails(NamedTuple):
    sense: str           # rail of M1, M3 and the bias copy
    mirror: str          # rail of the mirror and the bias diode


class Nodes(NamedTuple):
    vo1: str
    vo2: str
    vo3: str
    vbias: str
    x4: str
    x5: str


class Roles(NamedTuple):
    m1: str
    m2: str
    m3: str
    m4: str
    m5: str
    m4c: str
    m5c: str
    bias_copy: str
    bias_diode: str
    injector: str
    detector: str
    holder: str


class Mirror(NamedTuple):
    output: str
    input: str
    output_cascode: str
    input_cascode: str


# ------------------------------------------------------------------------------
#  Block A described
# ------------------------------------------------------------------------------

CORE = {name: Connection(KINDS[name], *pins) for name, pins in TSENSE_N.items()}

CORE_ROLES = Roles("M1", "M2", "M3", "M4", "M5", "M4C", "M5C", "MBN", "MBP", "MSI", "MSN", "MSP")
CORE_NODES = Nodes("OUT", "VO2", "VO3", "VBP", "X4", "X5")

# ------------------------------------------------------------------------------
#  Block B: block A with kinds and rails swapped
# ------------------------------------------------------------------------------

SWAP_KIND = {"nfet": "pfet", "pfet": "nfet"}
SWAP_RAIL = {"VDD": "VSS", "VSS": "VDD"}

MIRRORED_DEVICES = {"M1": "M1P", "M2": "M2P", "M3": "M3P", "M4": "M4N", "M5": "M5N",
                    "M4C": "M4NC", "M5C": "M5NC", "MBN": "MBP", "MBP": "MBN"}
MIRRORED_NODES   = {"VO2": "VO2P", "VO3": "VO3P", "VBP": "VBN"} | SWAP_RAIL

# ------------------------------------------------------------------------------
#  Start-up branches
# ------------------------------------------------------------------------------

# Each block has a start-up branch of its own design; block B's is not derived.
# The injector drives VO2 (VO2P) while the loop is off, the detector is a copy
# of the sensing device that holds SN off once the core runs, and the holder
# pulls SN the other way.
STARTUP = {
    "tsense_n": {
        "MSI": Connection("nfet", "VDD",  "SN",   "VO2",  "VSS"),
        "MSN": Connection("nfet", "SN",   "VO2",  "VSS",  "VSS"),
        "MSP": Connection("pfet", "SN",   "VO2",  "VDD",  "VDD"),
    },
    "tsense_p": {
        "MSI": Connection("pfet", "VSS",  "SN",   "VO2P", "VDD"),
        "MSP": Connection("pfet", "SN",   "VO2P", "VDD",  "VDD"),
        "MSN": Connection("nfet", "SN",   "VO2P", "VSS",  "VSS"),
    },
}

# injector, detector, holder
STARTUP_ROLES = {"tsense_n": ("MSI", "MSN", "MSP"), "tsense_p": ("MSI", "MSP", "MSN")}

POLARITY = {"tsense_n": "n", "tsense_p": "p"}


# ------------------------------------------------------------------------------
#  Block
# ------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Block:
    name: str
    polarity: str                   # "n" for block A, "p" for block B
    connections: MappingProxyType   # device -> Connection
    rails: Rails
    nodes: Nodes
    devices: Roles
    mirror: Mirror
    reading: str                    # ngspice expression of the output figure
    folder: object                  # blocks/NAME
    short_units: tuple = ()         # devices whose units are SHORT_UNIT_L long or less

    @property
    def table(self):
        """The sized table once the search has written it, the start point before."""
        sized = self.folder / "sizes.toml"
        return sized if sized.is_file() else self.folder / "start.toml"

    @property
    def start(self):
        return self.folder / "start.toml"

    @property
    def netlist(self):
        return self.folder / f"{self.name}.spice"

    def kind(self, device):
        return self.connections[device].kind

    def from_rail(self, voltage, vdd):
        """A node voltage measured from the rail of the sensing devices, and
        back again: block B's VO1 is VDD - V(OUT)."""
        return voltage if self.rails.sense == "VSS" else vdd - voltage

    def __repr__(self):
        return f"Block({self.name!r})"


def _mirrored(core):
    """Block A's core with kinds and rails swapped and every name mapped."""
    found = {}
    for name, (kind, *pins) in core.items():
        found[MIRRORED_DEVICES[name]] = Connection(SWAP_KIND[kind], *(MIRRORED_NODES.get(pin, pin) for pin in pins))
    return found


def _build(name):
    polarity = POLARITY[name]
    if polarity == "n":
        core, roles, nodes, rails, short = CORE, CORE_ROLES, CORE_NODES, Rails("VSS", "VDD"), ()
    else:
        core = _mirrored(CORE)
        roles = Roles(*(MIRRORED_DEVICES[device] for device in CORE_ROLES[:9]), *STARTUP_ROLES[name])
        nodes = Nodes(*(MIRRORED_NODES.get(node, node) for node in CORE_NODES))
        rails = Rails("VDD", "VSS")
        short = (roles.m1, roles.bias_copy)
    connections = MappingProxyType(dict(core, **STARTUP[name]))
    reading = "v(out)" if rails.sense == "VSS" else "v(vdd)-v(out)"
    return Block(name, polarity, connections, rails, nodes, roles,
                 Mirror(roles.m4, roles.m5, roles.m4c, roles.m5c), reading, ROOT / "blocks" / name, short)


_BUILT = {}


def resolve(name):
    """The block of that name, built on first use."""
    if name not in POLARITY:
        raise InputError(f"block {name!r} is not known; known blocks: {', '.join(POLARITY)}")
    if name not in _BUILT:
        _BUILT[name] = _build(name)
    return _BUILT[name]


# ------------------------------------------------------------------------------
#  Ratioed mirror
# ------------------------------------------------------------------------------

def split(block, devices):
    """Drawn fingers per unit: two when both counts are odd, which have no
    common-centroid order in one row, else one."""
    a, b = devices[block.mirror.output].fingers, devices[block.mirror.input].fingers
    return 2 if a % 2 and b % 2 else 1


def order(a, b):
    """Common-centroid row of a fingers A and b fingers B, as a palindrome."""
    if a % 2 and b % 2:
        raise ValueError(f"{a} and {b} fingers are both odd; split each unit first")
    centre = "A" if a % 2 else ("B" if b % 2 else "")
    rows = []
    for first, second in (("A", "B"), ("B", "A")):
        count = {"A": a // 2, "B": b // 2}
        half = _spread(count[first], count[second], first, second)
        rows.append(half + centre + half[::-1])
    # fewest equal neighbours in a run; ABBA before BAAB on a tie
    return min(rows, key=_longest_run)


def _spread(n_first, n_second, first, second):
    """n_first and n_second letters, the second spread evenly after the first."""
    total = n_first + n_second
    half = ""
    for k in range(total):
        placed = half.count(second)
        if n_second and (placed + 0.5) * total / n_second < k + 1:
            half += second
        else:
            half += first
    return half


def _longest_run(row):
    longest = run = 1
    for left, right in zip(row, row[1:]):
        run = run + 1 if left == right else 1
        longest = max(longest, run)
    return longest


def _check_mirror(block, devices, where):
    out, inp, out_c, inp_c = block.mirror
    pairs = {out: out_c, inp: inp_c}
    roles = set(pairs) | set(pairs.values())
    for name, device in devices.items():
        if device.fingers is not None and name not in roles:
            raise InputError(f"{where}: device.{name}.fingers: only the mirror "
                             f"{', '.join(sorted(roles))} is drawn in unit fingers")
    for name in sorted(roles):
        device = devices[name]
        if device.fingers is None:
            raise InputError(f"{where}: device.{name}: missing key 'fingers'")
        if device.series != 1:
            raise InputError(f"{where}: device.{name}.series: a mirror device is drawn in parallel fingers, "
                             f"not in series units")
    for first, second in ((out, inp), (out_c, inp_c)):
        a, b = devices[first], devices[second]
        for key in ("w", "l", "type"):
            if getattr(a, key) != getattr(b, key):
                raise InputError(f"{where}: device.{second}.{key}: the fingers of {first} and {second} are "
                                 f"one unit, so {key} must be {getattr(a, key)}, not {getattr(b, key)}")
    for device, cascode in pairs.items():
        if devices[cascode].fingers != devices[device].fingers:
            raise InputError(f"{where}: device.{cascode}.fingers: the cascode follows {device}, so it must be "
                             f"{devices[device].fingers}, not {devices[cascode].fingers}")
    if split(block, devices) == 2:
        for name in (out, out_c):
            w = devices[name].w
            half = w / 2
            if half < W_MIN or abs(on_grid(half) - half) > 1e-9:
                raise InputError(f"{where}: device.{name}.w: with {devices[out].fingers} and "
                                 f"{devices[inp].fingers} fingers, both odd, each unit is drawn as two halves, "
                                 f"and {w} um does not halve to {W_MIN} um or more on the {GRID_UM} um grid")


# ------------------------------------------------------------------------------
#  Size table against the block
# ------------------------------------------------------------------------------

def check(block, devices, where=None):
    """Every device of the block present with its kind and none other; the unit rules."""
    where = where or block.name
    connections = block.connections
    # a device of the other block is named before the devices it stands in for
    extra = [name for name in devices if name not in connections]
    missing = [name for name in connections if name not in devices]
    if extra:
        raise InputError(f"{where}: device.{extra[0]} has no place in the {block.name} circuit")
    if missing:
        raise InputError(f"{where}: device.{missing[0]} is missing from the size table")
    for name, connection in connections.items():
        if devices[name].type != connection.kind:
            raise InputError(f"{where}: device.{name}.type: must be {connection.kind} for {block.name}, "
                             f"not {devices[name].type}")
    for name in block.short_units:
        length = devices[name].l
        if length > SHORT_UNIT_L + 1e-9:
            raise InputError(f"{where}: device.{name}.l: a unit of {block.name} must be {SHORT_UNIT_L:g} um "
                             f"long or less, not {length}, because a long 5 V PMOS at ff leaks bulk current "
                             f"into its drain")
    _check_mirror(block, devices, where)


def units(block, devices):
    """(instance, kind, w, l, drain, gate, source, bulk) of every drawn unit:
    series chains split into units, mirror devices into fingers."""
    check(block, devices)
    halves = split(block, devices)
    found = []
    for name, (_, drain, gate, source, bulk) in block.connections.items():
        device = devices[name]
        if device.fingers is not None:
            w = round(device.w / halves, 3)
            for k in range(device.fingers * halves):
                found.append((f"{name}_{k}", device.type, w, device.l, drain, gate, source, bulk))
            continue
        nodes = [drain] + [f"{name}_S{k}" for k in range(1, device.series)] + [source]
        for k in range(device.series):
            instance = name if device.series == 1 else f"{name}_{k}"
            found.append((instance, device.type, device.w, device.l, nodes[k], gate, nodes[k + 1], bulk))
    return found
