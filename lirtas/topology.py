# ==============================================================================
#  topology.py    device connections of each block
# ==============================================================================

from . import InputError

PORTS   = ("VDD", "VSS", "OUT")
GRID_UM = 0.005
W_MIN   = 0.42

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
    "MSI": ("VDD", "SN",  "VO2", "VSS"),
    "MSN": ("SN",  "VO2", "VSS", "VSS"),
    "MSP": ("SN",  "VO2", "VDD", "VDD"),
}

BLOCKS = {"tsense_n": TSENSE_N}

# Ratioed mirror: output, input, and the cascode of each
MIRRORS = {"tsense_n": {"M4": "M4C", "M5": "M5C"}}


def topology(block):
    if block not in BLOCKS:
        raise InputError(f"block {block!r} is not known; known blocks: {', '.join(BLOCKS)}")
    return BLOCKS[block]


# ------------------------------------------------------------------------------
#  Ratioed mirror
# ------------------------------------------------------------------------------

def mirror(block):
    """(output, input, output cascode, input cascode) of the block's mirror."""
    (out, out_c), (inp, inp_c) = MIRRORS[block].items()
    return out, inp, out_c, inp_c


def split(block, devices):
    """Drawn fingers per unit: two when both counts are odd, which have no
    common-centroid order in one row, else one."""
    out, inp, _, _ = mirror(block)
    a, b = devices[out].fingers, devices[inp].fingers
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
    pairs = MIRRORS.get(block, {})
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
    out, inp, out_c, inp_c = mirror(block)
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
            if half < W_MIN or abs(round(half / GRID_UM) * GRID_UM - half) > 1e-9:
                raise InputError(f"{where}: device.{name}.w: with {devices[out].fingers} and "
                                 f"{devices[inp].fingers} fingers, both odd, each unit is drawn as two halves, "
                                 f"and {w} um does not halve to {W_MIN} um or more on the {GRID_UM} um grid")


def check(block, devices, where=None):
    """Every device of the block present and none other; the mirror's unit rule."""
    where = where or block
    connections = topology(block)
    missing = [name for name in connections if name not in devices]
    extra = [name for name in devices if name not in connections]
    if missing:
        raise InputError(f"{where}: device.{missing[0]} is missing from the size table")
    if extra:
        raise InputError(f"{where}: device.{extra[0]} has no place in the {block} circuit")
    _check_mirror(block, devices, where)


def units(block, devices):
    """(instance, kind, w, l, drain, gate, source, bulk) of every drawn unit:
    series chains split into units, mirror devices into fingers."""
    check(block, devices)
    halves = split(block, devices) if block in MIRRORS else 1
    found = []
    for name, (drain, gate, source, bulk) in topology(block).items():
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
