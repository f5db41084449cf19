import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from birsa import design, netlist, spice, wiring
from birsa.design_error import DesignError
from birsa.sizing import Settings, cells_text, parse_value, read_body
from birsa.toml_file import read_toml

RUNS = Path("build/birsa")
TOLERANCE = 0.01                # of energy_pj, for the sum of the groups
READS = {1: "one", 2: "zero"}   # in the order of the read bench

# SUPPLY GROUPS OF SA_CROSS AND ITS VARIANTS, BY THE ROLE OF EACH DEVICE
# Names are netlist elements; fingers (_1, _2, ...) follow their device and
# * matches any run of characters.
ROLE_GROUPS = {
    "enable_p": "enable_inverters",
    "head": "head_and_latch",
    "gate_p": "transmission_gates",
    "nand_p": "output_gates",
    "nor_p": "output_gates",
    "output_p": "output_inverters",
    "reset_p": "reset_devices",
}
GROUP_NAME = re.compile(r"[a-z][a-z0-9_]*")


def groups_of(circuit="sa_cross"):
    """Supply groups of the amplifier or one of its variants, from the role of each device on VDD."""
    spec = netlist.circuit_spec("sa_cross", circuit)
    groups = {group: [] for group in dict.fromkeys(ROLE_GROUPS.values())}
    for name, drain, gate, source, body, role in spec["devices"]:
        if "VDD" in (drain, source, body):
            if role not in ROLE_GROUPS:
                raise DesignError(f"device {name} of {circuit} is on VDD in role {role}, which is in no supply group")
            groups[ROLE_GROUPS[role]].append(f"X{name}")
    groups["head_and_latch"] += [f"X{instance}" for instance, nets, _ in spec["instances"] if "VDD" in nets]
    groups = {group: names for group, names in groups.items() if names}
    groups["wiring"] = ["Cwire_*"]
    return groups


GROUPS = groups_of()

# A read window of the bench, reused for every group
WINDOW = re.compile(r"^\.meas tran charge([12]) integ i\(Vdd\) (from=\S+ to=\S+)\s*$", re.M)
DUT = re.compile(r"^(Xdut BL BLB SAE DOUT VDD VSS) sa_cross\s*$", re.M)


@dataclass(frozen=True)
class Split:
    read: int                   # 1 or 2, the one energy_pj takes
    vdd: float                  # V
    groups: dict                # group: pJ
    energy_pj: float
    sae_charge: float           # C, delivered by Vsae in that read

    @property
    def total(self):
        return sum(self.groups.values())

    @property
    def difference(self):
        return (self.total - self.energy_pj) / self.energy_pj


# NETLIST
def _matches(entry, name):
    if "*" in entry:
        return fnmatch.fnmatchcase(name.upper(), entry.upper())
    return re.fullmatch(rf"{re.escape(entry)}(_\d+)?", name, re.I) is not None


def split(text, cell, groups):
    """The netlist with each group's VDD terminals on a net of its own, fed from VDD by a 0 V source.

    The source of group g is V<g> between VDD and VDD_<G>, so its current is
    positive while the group draws from VDD.
    """
    for group in groups:
        if not GROUP_NAME.fullmatch(group):
            raise DesignError(f"group name {group!r} is not lower case letters, digits and _")
    header, end = wiring.subcircuit(text, cell)
    ports = header.group(2).split()
    if "VDD" not in [port.upper() for port in ports]:
        raise DesignError(f"subcircuit {cell} has no VDD port")

    lines = text[header.end():end].split("\n")
    owner, found = {}, {group: {entry: 0 for entry in entries} for group, entries in groups.items()}
    moved = dict.fromkeys(groups, 0)
    names, nets = set(), {port.upper() for port in ports}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0].startswith("+"):
            raise DesignError(f"subcircuit {cell} has a continuation line, which the split can't follow: {line.strip()}")
        names.add(words[0].upper())
        positions = wiring.terminals(words) if words[0][0].upper() in wiring.ELEMENTS else []
        nets.update(words[position].upper() for position in positions)
        for group, entries in groups.items():
            for entry in entries:
                if not _matches(entry, words[0]):
                    continue
                found[group][entry] += 1
                if owner.setdefault(words[0], group) != group:
                    raise DesignError(f"{words[0]} is in both groups {owner[words[0]]} and {group}")
        group = owner.get(words[0])
        if group is None:
            continue
        for position in wiring.terminals(words):
            if words[position].upper() == "VDD":
                words[position] = f"VDD_{group.upper()}"
                moved[group] += 1
        lines[index] = " ".join(words)

    missing = [f"{group}: {entry}" for group, entries in found.items() for entry, count in entries.items() if count == 0]
    if missing:
        raise DesignError(f"{cell} holds no device for {', '.join(missing)}")
    empty = [group for group, count in moved.items() if count == 0]
    if empty:
        raise DesignError(f"group {', '.join(empty)} of {cell} has no terminal on VDD")
    clashes = sorted(({f"VDD_{group.upper()}" for group in groups} & nets)
                     | ({f"V{group.upper()}" for group in groups} & names))
    if clashes:
        raise DesignError(f"subcircuit {cell} already holds {', '.join(clashes)}")

    sources = ["* SUPPLY GROUPS"] + [f"V{group} VDD VDD_{group.upper()} 0" for group in groups]
    return text[:header.end()] + "\n" + "\n".join(sources) + "\n".join(lines) + text[end:]


# BENCH
def deck_body(text, cell, groups, settings, tedge):
    """The read bench on the split netlist, with each group's charge and the SAE driver's charge in both reads."""
    body = read_body(settings, tedge)
    if not DUT.search(body):
        raise DesignError("benches/read.sp no longer instantiates sa_cross as Xdut BL BLB SAE DOUT VDD VSS")
    body = DUT.sub(rf"\1 {cell}", body)
    windows = dict(WINDOW.findall(body))
    if sorted(windows) != ["1", "2"]:
        raise DesignError("benches/read.sp no longer measures charge1 and charge2 as i(Vdd) over a window")

    lines = ["", "* CHARGE OF EACH SUPPLY GROUP, BOTH READS"]
    for read, window in sorted(windows.items()):
        lines += [f".meas tran q_{group}_{read} integ i(v.xdut.v{group}) {window}" for group in groups]
    lines.append(".meas tran supply_v param='vdd'")
    return split(text, cell, groups) + body + "\n".join(lines) + "\n"


def figure_names(groups):
    names = ["charge1", "charge2", "energy_pj", "supply_v", "sae_charge1", "sae_charge2"]
    return tuple(names + [f"q_{group}_{read}" for read in READS for group in groups])


def larger_read(charge1, charge2):
    """The read that energy_pj takes. i(Vdd) is negative while Vdd delivers, so it is the lower charge."""
    return 1 if charge1 <= charge2 else 2


def check_sum(total, energy_pj):
    """The groups' sum against the bench's energy_pj, as a fraction of energy_pj."""
    if energy_pj <= 0:
        raise DesignError(f"the bench's energy_pj is {energy_pj:.4g} pJ, so no energy was drawn to split")
    difference = (total - energy_pj) / energy_pj
    if abs(difference) > TOLERANCE:
        raise DesignError(f"the groups add up to {total:.4f} pJ but the bench's energy_pj is {energy_pj:.4f} pJ "
                          f"({100 * difference:+.2f} %, over {100 * TOLERANCE:g} %), so a VDD connection is in no group")
    return difference


def evaluate(figures, groups):
    read = larger_read(figures["charge1"], figures["charge2"])
    vdd = figures["supply_v"]
    energy_pj = figures["energy_pj"]
    drawn = -figures[f"charge{read}"] * vdd * 1e12
    if abs(drawn - energy_pj) > 1e-4 * abs(energy_pj) + 1e-9:
        raise DesignError(f"energy_pj = {energy_pj:.6g} pJ is not the charge of read {read} ({drawn:.6g} pJ); "
                          "benches/read.sp picks its read in another way")
    result = Split(read, vdd, {group: figures[f"q_{group}_{read}"] * vdd * 1e12 for group in groups},
                   energy_pj, figures[f"sae_charge{read}"])
    check_sum(result.total, energy_pj)
    return result


def measure(text, cell, groups, settings, corner, tedge, name, root=RUNS, config=spice.CONFIG):
    """Split a netlist's supply, run the read bench once at a corner and split its energy_pj."""
    edge = parse_value(tedge)
    if edge <= 0:
        raise DesignError(f"SAE edge {tedge} is not a time above zero")
    body = deck_body(text, cell, groups, settings, tedge)
    figures = spice.simulate(spice.Run(name, body, corner, 1, figure_names(groups)), config, root)
    return evaluate(figures, groups)


# REPORT
def table(result, title):
    other = READS[3 - result.read]
    lines = [title, f"The read of a {READS[result.read]} drew more than the read of a {other}, so its energy is split.",
             "", "| Supply group | Energy (pJ) | Share of energy_pj |", "|---|---|---|"]
    for group, value in result.groups.items():
        lines.append(f"| {group.replace('_', ' ')} | {value:.3f} | {100 * value / result.energy_pj:.1f} % |")
    lines += [f"| Sum of the groups | {result.total:.3f} | {100 * result.total / result.energy_pj:.1f} % |",
              f"| Bench energy_pj | {result.energy_pj:.3f} | 100.0 % |",
              f"| Difference | {result.total - result.energy_pj:+.3f} | {100 * result.difference:+.2f} % |",
              "",
              f"SAE driver, not in the sum: {result.sae_charge * 1e15:.1f} fC, {result.sae_charge * result.vdd * 1e12:.3f} pJ"]
    return "\n".join(lines)


def report(cell, corner, tedge, design_path, wiring_path, bitline_cap, precharge, root=None):
    """The energy split of a design file's back-annotated schematic; wiring_path None leaves the wiring out."""
    settings = Settings(parse_value(bitline_cap), parse_value(precharge), yield_sigma=0.0)
    circuit = read_toml(design_path, "design file").get("circuit", cell)
    devices = design.load(design_path, netlist.roles(cell, circuit))
    groups = groups_of(circuit)
    if wiring_path is None:
        text = cells_text(devices, circuit=circuit)
        del groups["wiring"]
        kind, source = "schematic", "no wiring"
    else:
        layer = wiring.load(wiring_path, cell)
        text = cells_text(devices, wiring=layer, circuit=circuit)
        if not any("VDD" in nets for nets in layer.capacitance):
            del groups["wiring"]
        kind, source = layer.kind, f"{layer.kind} wiring of {wiring_path}"
    name = f"energy/{cell}_{kind}_{corner}_{tedge}"
    root = root or RUNS
    result = measure(text, cell, groups, settings, corner, tedge, name, root)
    title = f"{circuit} of {design_path} with {source}, at {corner}, {tedge} SAE edges ({Path(root) / name})"
    return table(result, title)
