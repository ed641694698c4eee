# ==============================================================================
#  topology.py    device connections of each block
# ==============================================================================

from . import InputError

PORTS = ("VDD", "VSS", "OUT")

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


def topology(block):
    if block not in BLOCKS:
        raise InputError(f"block {block!r} is not known; known blocks: {', '.join(BLOCKS)}")
    return BLOCKS[block]


def units(block, devices):
    """(instance, kind, w, l, drain, gate, source, bulk) of every unit, series chains split."""
    connections = topology(block)
    missing = [name for name in connections if name not in devices]
    extra = [name for name in devices if name not in connections]
    if missing:
        raise InputError(f"{block}: device.{missing[0]} is missing from the size table")
    if extra:
        raise InputError(f"{block}: device.{extra[0]} has no place in the {block} circuit")
    found = []
    for name, (drain, gate, source, bulk) in connections.items():
        device = devices[name]
        nodes = [drain] + [f"{name}_S{k}" for k in range(1, device.series)] + [source]
        for k in range(device.series):
            instance = name if device.series == 1 else f"{name}_{k}"
            found.append((instance, device.type, device.w, device.l, nodes[k], gate, nodes[k + 1], bulk))
    return found
