import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from birsa.design_error import DesignError
from birsa.toml_file import read_toml

RAILS = ("VDD", "VSS")
KINDS = ("extracted", "estimate")
FEMTO = 1e-15


@dataclass(frozen=True)
class Wiring:
    cell: str
    kind: str                   # extracted or estimate
    capacitance: dict           # (net, net) in name order: farads
    path: Path

    def nets(self):
        return sorted({net for pair in self.capacitance for net in pair})

    def total(self, net):
        return sum(value for pair, value in self.capacitance.items() if net in pair)


def net_name(piece):
    """The schematic net of one piece of an extracted net: Q for q__a_564_1586t16."""
    return piece.split("__", 1)[0].upper()


def pair(first, second):
    return tuple(sorted((first, second)))


# EXTRACTED NETLIST
def _subcircuit_lines(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"extracted netlist {path} not found")
    lines, inside, found = [], False, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            lines.append((number, line))
    if not found:
        raise DesignError(f"{path} holds no subcircuit {cell}")
    if inside:
        raise DesignError(f"{path}: subcircuit {cell} has no .ends")
    return lines


def extracted(path, cell):
    """Capacitance between each pair of nets of a netlist that signoff extracted.

    The pieces of a net are summed, the rails' pieces merged, and the
    capacitance between the two rails is left out.
    """
    capacitance = {}
    for number, line in _subcircuit_lines(path, cell):
        words = line.split()
        if not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise DesignError(f"{path} line {number}: a capacitor line that can't be read: {line.strip()}")
        _, first, second, text = words
        try:
            value = float(text)
        except ValueError:
            raise DesignError(f"{path} line {number}: {text!r} is not a capacitance") from None
        if not math.isfinite(value) or value < 0:
            raise DesignError(f"{path} line {number}: {text} is not a capacitance")
        nets = pair(net_name(first), net_name(second))
        if nets[0] == nets[1] or set(nets) == set(RAILS):
            continue
        capacitance[nets] = capacitance.get(nets, 0.0) + value
    if not capacitance:
        raise DesignError(f"{path}: subcircuit {cell} holds no wiring capacitance")
    return capacitance


# WIRING FILE
def text(cell, kind, capacitance, header):
    """A wiring file: the header's comment lines, then every pair of nets in fF."""
    if kind not in KINDS:
        raise DesignError(f"wiring kind {kind!r} is neither of {', '.join(KINDS)}")
    lines = [f"# {line}" for line in header]
    lines += [f'cell = "{cell}"', f'kind = "{kind}"', "", "# Capacitance between each pair of nets, fF", "[capacitance_ff]"]
    for (first, second), value in sorted(capacitance.items()):
        lines.append(f'"{first} {second}" = {round(value / FEMTO, 4)!r}')
    return "\n".join(lines) + "\n"


def load(path, cell=None):
    path = Path(path)
    data = read_toml(path, "wiring file")
    for key in ("cell", "kind", "capacitance_ff"):
        if key not in data:
            raise DesignError(f"wiring file {path} has no {key}")
    if cell and data["cell"] != cell:
        raise DesignError(f"wiring file {path} is for {data['cell']}, not {cell}")
    if data["kind"] not in KINDS:
        raise DesignError(f"wiring file {path}: kind {data['kind']!r} is neither of {', '.join(KINDS)}")
    if not isinstance(data["capacitance_ff"], dict):
        raise DesignError(f"wiring file {path}: capacitance_ff is not a table")
    capacitance = {}
    for key, value in data["capacitance_ff"].items():
        nets = key.split()
        if len(nets) != 2 or nets[0] == nets[1]:
            raise DesignError(f"wiring file {path}: {key!r} does not name two nets")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DesignError(f"wiring file {path}: {key} = {value!r} is not a capacitance in fF")
        nets = pair(*nets)
        if nets in capacitance:
            raise DesignError(f"wiring file {path} names {' '.join(nets)} twice")
        capacitance[nets] = value * FEMTO
    if not capacitance:
        raise DesignError(f"wiring file {path} lists no capacitance")
    return Wiring(data["cell"], data["kind"], capacitance, path)


# BACK-ANNOTATION
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def subcircuit(text, cell):
    """The header match of one subcircuit in a netlist's text, and where its .ends starts."""
    headers = [match for match in SUBCKT.finditer(text) if match.group(1) == cell]
    if not headers:
        raise DesignError(f"the netlist holds no subcircuit {cell}")
    if len(headers) > 1:
        raise DesignError(f"the netlist holds subcircuit {cell} twice")
    header = headers[0]
    end = text.find("\n.ends", header.end())
    if end < 0:
        raise DesignError(f"subcircuit {cell} has no .ends")
    return header, end


ELEMENTS = "XMCRLD"     # the element lines whose nets are read


def terminals(words):
    """Positions of the nets of one element line."""
    kind = words[0][0].upper()
    if kind == "X":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return plain[1:-1]
    if kind == "M":
        return [1, 2, 3, 4]
    if kind in "CRLD":
        return [1, 2]
    raise DesignError(f"element {words[0]} is of a kind whose nets can't be read")


def schematic_nets(text, cell):
    """Every net of one subcircuit of a netlist: its ports and each terminal of its element lines."""
    header, end = subcircuit(text, cell)
    nets = set(header.group(2).split())
    for line in text[header.end():end].splitlines():
        words = line.split()
        if words and words[0][0].upper() in ELEMENTS:
            nets.update(words[position] for position in terminals(words))
    return nets, end


def annotate(text, wiring, cell):
    """The netlist with the wiring's capacitors added to one subcircuit.

    A net of the wiring that the subcircuit does not hold is an error, so a
    wiring file of another circuit is never laid over this one.
    """
    nets, end = schematic_nets(text, cell)
    missing = sorted(set(wiring.nets()) - nets)
    if missing:
        raise DesignError(f"wiring file {wiring.path} names nets {', '.join(missing)}, which {cell} does not hold")
    capacitors = [f"Cwire_{first}_{second} {first} {second} {value:.6g}"
                  for (first, second), value in sorted(wiring.capacitance.items())]
    return text[:end] + "\n* WIRING, " + wiring.kind.upper() + "\n" + "\n".join(capacitors) + text[end:]


# ESTIMATE OF A CIRCUIT NOT DRAWN YET
# The nets that run through both pair cells, with those cells' own wiring:
# the latch nodes of sa_cross, and the mirror's two drain nets of sa_mirror
BUDGET_FF = {"sa_cross": {"Q": 14.0, "QB": 14.0}, "sa_mirror": {"OUT": 14.0, "M": 14.0}}
PAIR_CELLS = {"sa_cross": "latch cells", "sa_mirror": "pair cells"}
INNER_NETS = ("XM", "XBM", "XN", "XBN", "YM", "YBM")
INNER_FF = 0.2                          # series nodes of a gate, joined in the diffusion
SIGNAL_FF = 3.0                         # every other signal net


def budget(net, cell="sa_cross"):
    if net in BUDGET_FF[cell]:
        return BUDGET_FF[cell][net]
    return INNER_FF if net in INNER_NETS else SIGNAL_FF


def circuit_nets(spec):
    nets = set(spec["ports"])
    for _, instance_nets, _ in spec.get("instances", []):
        nets.update(instance_nets)
    for _, drain, gate, source, body, _ in spec["devices"]:
        nets.update((drain, gate, source, body))
    return sorted(nets - set(RAILS))


def estimate_command(cell, circuit, out):
    """Writes an estimate of a circuit's wiring: every signal net at its budget, all of it to VSS."""
    from birsa import netlist

    spec = netlist.circuit_spec(cell, circuit)
    if cell not in BUDGET_FF:
        raise DesignError(f"no wiring budget is set for {cell}")
    capacitance = {pair(net, "VSS"): budget(net, cell) * FEMTO for net in circuit_nets(spec)}
    wide = " and ".join(BUDGET_FF[cell])
    words = f"birsa wiring {cell} --estimate" + (f" --circuit {circuit}" if circuit not in (None, cell) else "")
    header = [
        f"Generated by '{words} --out {out}'. Do not edit.",
        f"An estimate: circuit {circuit or cell} has no extraction yet, so every signal net is listed at its wiring",
        f"budget of the floorplan, all of it to VSS: {wide} {max(BUDGET_FF[cell].values()):g} fF with the {PAIR_CELLS[cell]}, the series nodes",
        f"of a gate {INNER_FF:g} fF, and every other net {SIGNAL_FF:g} fF.",
    ]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(cell, "estimate", capacitance, header))
    return f"{out}: {summary(capacitance)}"


# COMMAND
def default_netlist(cell):
    return Path("build") / "extracted" / f"{cell}.spice"


def default_out(cell):
    return Path("design") / f"{cell}.wiring.toml"


def _git(*words):
    try:
        result = subprocess.run(["git", *words], capture_output=True, text=True, timeout=60)
    except OSError as error:
        raise DesignError(f"git could not be run: {error}") from None
    if result.returncode != 0:
        raise DesignError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout


# What the layout is drawn from: the generators, the kit's rules and the sizes
LAYOUT_SOURCES = ("birsa/layout", "birsa/kit.py", "design/sa_cross.toml")


def layout_source(out):
    """The commit of the layout's generators and design file, as git sees the working tree."""
    commit = _git("rev-parse", "--short", "HEAD").strip()
    root = Path(_git("rev-parse", "--show-toplevel").strip())
    written = Path(out).resolve()
    changes = [line for line in _git("status", "--porcelain", "--", *LAYOUT_SOURCES).splitlines()
               if (root / line[3:].strip('"')).resolve() != written]
    if changes:
        return f"commit {commit} with uncommitted changes of its generators or design file"
    return f"commit {commit}"


def summary(capacitance):
    """Pairs, total and each net's share, the largest net first."""
    totals = {}
    for pair_of_nets, value in capacitance.items():
        for net in pair_of_nets:
            totals[net] = totals.get(net, 0.0) + value
    lines = [f"{len(capacitance)} net pairs, {sum(capacitance.values()) / FEMTO:.1f} fF", "net      fF"]
    for net, value in sorted(totals.items(), key=lambda item: (-item[1], item[0])):
        lines.append(f"{net:<8} {value / FEMTO:.2f}")
    return "\n".join(lines)


def command(cell, netlist, out):
    """Writes the wiring file of a cell from its extracted netlist and returns a summary."""
    netlist, out = Path(netlist), Path(out)
    capacitance = extracted(netlist, cell)
    words = [f"birsa wiring {cell}"]
    if netlist != default_netlist(cell):
        words.append(f"--netlist {netlist}")
    if out != default_out(cell):
        words.append(f"--out {out}")
    header = [
        f"Generated by '{' '.join(words)}' from {netlist}. Do not edit.",
        f"The netlist is signoff's extraction of the layout at {layout_source(out)}.",
        "Pieces of a net are summed, and the capacitance between VDD and VSS is left out.",
    ]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(cell, "extracted", capacitance, header))
    return f"{out}: {summary(capacitance)}"
