from pathlib import Path

from birsa.design import ROLES
from birsa.design_error import DesignError

# Each device is (name, drain, gate, source, body, role); each instance is
# (name, nets, cell).
CELLS = {
    "sa_cross_pair": {
        "ports": ["Q", "QB", "F", "VSS"],
        "devices": [("N1", "Q", "QB", "F", "VSS", "pair"), ("N2", "QB", "Q", "F", "VSS", "pair")],
    },
    "sa_cross_load": {
        "ports": ["Q", "QB", "H", "VDD"],
        "devices": [("P1", "Q", "QB", "H", "VDD", "load"), ("P2", "QB", "Q", "H", "VDD", "load")],
    },
    "sa_cross": {
        "ports": ["BL", "BLB", "SAE", "DOUT", "VDD", "VSS"],
        "instances": [
            ("PAIR", ["Q", "QB", "F", "VSS"], "sa_cross_pair"),
            ("LOAD", ["Q", "QB", "H", "VDD"], "sa_cross_load"),
        ],
        "devices": [
            # transmission gates, on while SAE is low
            ("TN1", "BL", "SAEB", "Q", "VSS", "gate_n"),
            ("TP1", "BL", "SAE", "Q", "VDD", "gate_p"),
            ("TN2", "BLB", "SAEB", "QB", "VSS", "gate_n"),
            ("TP2", "BLB", "SAE", "QB", "VDD", "gate_p"),
            # foot and head, switched in that order after both halves of
            # the transmission gates are off, however slow the SAE edge
            ("NF", "F", "SAED", "VSS", "VSS", "foot"),
            ("PH", "H", "SAEDB", "VDD", "VDD", "head"),
            # SAE inverter and the two stages that time the foot and head
            ("NE", "SAEB", "SAE", "VSS", "VSS", "enable_n"),
            ("PE", "SAEB", "SAE", "VDD", "VDD", "enable_p"),
            ("ND", "SAED", "SAEB", "VSS", "VSS", "enable_n"),
            ("PD", "SAED", "SAEB", "VDD", "VDD", "enable_p"),
            ("NDB", "SAEDB", "SAED", "VSS", "VSS", "enable_n"),
            ("PDB", "SAEDB", "SAED", "VDD", "VDD", "enable_p"),
            # output NAND on Q and inverter to DOUT
            ("NA1", "X", "Q", "XM", "VSS", "nand_n"),
            ("NA2", "XM", "SAE", "VSS", "VSS", "nand_n"),
            ("PA1", "X", "Q", "VDD", "VDD", "nand_p"),
            ("PA2", "X", "SAE", "VDD", "VDD", "nand_p"),
            ("NO", "DOUT", "X", "VSS", "VSS", "output_n"),
            ("PO", "DOUT", "X", "VDD", "VDD", "output_p"),
            # the same on QB, so that both latch nodes carry the same load
            ("NB1", "XB", "QB", "XBM", "VSS", "nand_n"),
            ("NB2", "XBM", "SAE", "VSS", "VSS", "nand_n"),
            ("PB1", "XB", "QB", "VDD", "VDD", "nand_p"),
            ("PB2", "XB", "SAE", "VDD", "VDD", "nand_p"),
            ("NOB", "DOUTB", "XB", "VSS", "VSS", "output_n"),
            ("POB", "DOUTB", "XB", "VDD", "VDD", "output_p"),
        ],
    },
    # The current-mirror amplifier: N1 on BL pulls OUT down against the copy
    # of N2's current that P2 mirrors from the diode P1, so OUT falls when BL
    # is above BLB. OUT is held at VDD while SAE is low, so DOUT, its inverse,
    # rests low and no device conducts. M is not held: it stays near the
    # diode's level between reads, so P2 holds OUT up from the first
    # picosecond of a read of a zero (sa_mirror schematic study, Glitch).
    "sa_mirror_pair": {
        "ports": ["OUT", "M", "BL", "BLB", "T", "VSS"],
        "devices": [("N1", "OUT", "BL", "T", "VSS", "pair"), ("N2", "M", "BLB", "T", "VSS", "pair")],
    },
    "sa_mirror_load": {
        "ports": ["M", "OUT", "VDD"],
        "devices": [("P1", "M", "M", "VDD", "VDD", "load"), ("P2", "OUT", "M", "VDD", "VDD", "load")],
    },
    "sa_mirror": {
        "ports": ["BL", "BLB", "SAE", "DOUT", "VDD", "VSS"],
        "instances": [
            ("PAIR", ["OUT", "M", "BL", "BLB", "T", "VSS"], "sa_mirror_pair"),
            ("LOAD", ["M", "OUT", "VDD"], "sa_mirror_load"),
        ],
        "devices": [
            ("NT", "T", "SAE", "VSS", "VSS", "tail"),
            ("PR", "OUT", "SAE", "VDD", "VDD", "reset_p"),
            ("NO", "DOUT", "OUT", "VSS", "VSS", "output_n"),
            ("PO", "DOUT", "OUT", "VDD", "VDD", "output_p"),
        ],
    },
}

# The amplifiers, each with its two pair cells, and the circuit that each draws
AMPLIFIERS = {"sa_cross": ("sa_cross_pair", "sa_cross_load"), "sa_mirror": ("sa_mirror_pair", "sa_mirror_load")}
DRAWN = {"sa_cross": "short_enable", "sa_mirror": "sa_mirror"}


def amplifier_of(cell):
    """The amplifier that a cell belongs to."""
    for amplifier, pairs in AMPLIFIERS.items():
        if cell == amplifier or cell in pairs:
            return amplifier
    raise DesignError(f"cell {cell} belongs to no amplifier")


# VARIANTS OF THE AMPLIFIER'S ENABLE AND OUTPUT PATH, NOT DRAWN YET
_LATCH = CELLS["sa_cross"]["devices"][:4]       # the transmission gates
_ENABLE = CELLS["sa_cross"]["devices"][4:12]    # foot, head and the three enable inverters
_OUTPUT = CELLS["sa_cross"]["devices"][12:]     # NAND gates and output inverters


def _variant(devices):
    return {"ports": CELLS["sa_cross"]["ports"], "instances": CELLS["sa_cross"]["instances"], "devices": devices}


def _late_nand(node, output, inner, second):
    """NAND of a latch node with SAE and its delayed copy SAED, so it turns off with SAE."""
    prefix = "NA" if node == "Q" else "NB"
    return [
        (f"{prefix}1", output, node, inner, "VSS", "nand_n"),
        (f"{prefix}2", inner, "SAE", second, "VSS", "nand_n"),
        (f"{prefix}3", second, "SAED", "VSS", "VSS", "nand_n"),
        (f"P{prefix[1]}1", output, node, "VDD", "VDD", "nand_p"),
        (f"P{prefix[1]}2", output, "SAE", "VDD", "VDD", "nand_p"),
        (f"P{prefix[1]}3", output, "SAED", "VDD", "VDD", "nand_p"),
    ]


def _nor(node, output, inner, matched):
    """NOR of a latch node with SAEB, high only while SAE is high and the node low."""
    prefix = "R" if not matched else "S"
    return [
        (f"N{prefix}1", output, node, "VSS", "VSS", "nor_n"),
        (f"N{prefix}2", output, "SAEB", "VSS", "VSS", "nor_n"),
        (f"P{prefix}1", output, node, inner, "VDD", "nor_p"),
        (f"P{prefix}2", inner, "SAEB", "VDD", "VDD", "nor_p"),
    ]


VARIANTS = {
    # output gates enabled only once the foot is on
    "late_enable": _variant(_LATCH + _ENABLE + _late_nand("Q", "X", "XM", "XN") + _OUTPUT[4:6]
                            + _late_nand("QB", "XB", "XBM", "XBN") + _OUTPUT[10:]),
    # a NOR of QB and SAEB drives DOUT, one stage instead of two
    "nor_output": _variant(_LATCH + _ENABLE + _nor("QB", "DOUT", "YM", False) + _nor("Q", "DOUTB", "YBM", True)),
    # another latch: the input pair's gates on the bitlines, the cross-coupled
    # pairs above it, every node reset to VDD while SAE is low, and an
    # inverter from each latch node, so DOUT is low while Q is reset high
    "bitline_input": {
        "ports": CELLS["sa_cross"]["ports"],
        "senses": "bitlines",   # the latch nodes are reset, not fed from the bitlines, before SAE
        "instances": [("LOAD", ["Q", "QB", "VDD", "VDD"], "sa_cross_load")],
        "devices": [
            ("NI1", "P", "BL", "F", "VSS", "pair"),
            ("NI2", "PB", "BLB", "F", "VSS", "pair"),
            ("NL1", "Q", "QB", "P", "VSS", "latch_n"),
            ("NL2", "QB", "Q", "PB", "VSS", "latch_n"),
            ("NF", "F", "SAE", "VSS", "VSS", "foot"),
            ("PR1", "Q", "SAE", "VDD", "VDD", "reset_p"),
            ("PR2", "QB", "SAE", "VDD", "VDD", "reset_p"),
            ("PR3", "P", "SAE", "VDD", "VDD", "reset_p"),
            ("PR4", "PB", "SAE", "VDD", "VDD", "reset_p"),
            ("NO", "DOUT", "Q", "VSS", "VSS", "output_n"),
            ("PO", "DOUT", "Q", "VDD", "VDD", "output_p"),
            ("NOB", "DOUTB", "QB", "VSS", "VSS", "output_n"),
            ("POB", "DOUTB", "QB", "VDD", "VDD", "output_p"),
        ],
    },
    # foot on SAE and head on SAEB, without the two delay stages
    "short_enable": _variant(_LATCH + [
        ("NF", "F", "SAE", "VSS", "VSS", "foot"),
        ("PH", "H", "SAEB", "VDD", "VDD", "head"),
        ("NE", "SAEB", "SAE", "VSS", "VSS", "enable_n"),
        ("PE", "SAEB", "SAE", "VDD", "VDD", "enable_p"),
    ] + _OUTPUT),
}


def cell_of(circuit):
    """The amplifier that a circuit draws: its own name, or sa_cross for a variant of sa_cross."""
    if circuit in AMPLIFIERS:
        return circuit
    if circuit in VARIANTS:
        return "sa_cross"
    raise DesignError(f"unknown circuit {circuit}; amplifiers: {', '.join(AMPLIFIERS)}; variants: {', '.join(sorted(VARIANTS))}")


def circuit_spec(cell, circuit=None):
    """A cell's table, or that of a variant of the amplifier's enable and output path."""
    if circuit in (None, cell):
        return CELLS[cell]
    if cell != "sa_cross" or circuit not in VARIANTS:
        raise DesignError(f"unknown circuit {circuit} of {cell}; variants: {', '.join(sorted(VARIANTS))}")
    return VARIANTS[circuit]


def roles(cell, circuit=None):
    """Device tables that a cell and the cells it instantiates need."""
    spec = circuit_spec(cell, circuit)
    needed = {device[5] for device in spec["devices"]}
    for _, _, subcell in spec.get("instances", []):
        needed.update(roles(subcell))
    return sorted(needed, key=list(ROLES).index)


def spice(cell, devices, design_path, name=None, circuit=None):
    spec = circuit_spec(cell, circuit)
    command = f"birsa netlist {cell}" + (f" --name {name}" if name else "")
    source = f"{design_path}" + (f", circuit {circuit}" if circuit not in (None, cell) else "")
    name = name or cell
    lines = [
        f"* {name}",
        f"* Generated by '{command}' from {source}. Do not edit.",
        f".subckt {name} {' '.join(spec['ports'])}",
    ]
    for instance, nets, subcell in spec.get("instances", []):
        lines.append(f"X{instance} {' '.join(nets)} {subcell}")
    # One instance a finger, as drawn, so that each finger draws its own
    # mismatch; the kit's models give an instance with m > 1 a single draw.
    for device_name, drain, gate, source, body, role in spec["devices"]:
        device = devices[role]
        for finger in range(device.fingers):
            suffix = f"_{finger + 1}" if device.fingers > 1 else ""
            lines.append(
                f"X{device_name}{suffix} {drain} {gate} {source} {body} {device.model} "
                f"W={device.finger_width:g} L={device.length:g}"
            )
    lines += [".ends", ""]
    return "\n".join(lines)


def write(cell, devices, design_path, out, name=None, circuit=None):
    out = Path(out)
    text = spice(cell, devices, design_path, name, circuit)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
