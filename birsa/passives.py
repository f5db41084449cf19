"""The extracted wiring of sa_cross at the kit's minimum and maximum figures, layer by layer.

signoff's res and cap corners choose the kit's resistor and capacitor model
sections, while the wiring that it extracts keeps one R and C at every
corner. This probe, outside CI, writes two copies of an extracted netlist:
low, with each layer's wiring at the kit's minimum figures, and high, at its
maximum ones, for the slow corners with low R and C and the fast corners
with high R and C, and a copy of the signoff configuration for each netlist.

Figures. Resistance: the sheet resistance (RESISTANCE RPERSQ) of each
routing layer and the resistance (RESISTANCE) of each cut layer in the
kit's min, nom and max technology LEFs. Capacitance: the kit's min, nom and
max OpenRCX rules of the Calibre set (the Magic set's nom file is not on the
scale of its min and max files, and the other set holds one capacitance at
all three), one figure for each kind of capacitance that Magic extracts
(QUANTITIES). The rules hold one width a layer, the minimum, so the area and
fringe parts of a wire's capacitance cannot be told apart in them: both
take the factor of the whole. Layers that neither describes (poly, licon,
diffusion and the wells) take the ratio of the same line in the corner
styles of the kit's Magic tech file, ngspice(lrlc) and ngspice(hrhc); a line
with no such ratio takes the bound of BOUND.

Method. Magic's resistors each join several layers (a contact and the wires
on either side), and signoff reduces them further onto fewer nodes. So each
resistance line of the extraction section of the kit's Magic tech file is
changed in a copy of that file under the output folder and the cell
extracted again with resistance: the change of each of Magic's resistors
gives the share of that line in it. Each resistor is scaled by its lines'
factors, weighted by their shares, and the network reduced onto the nodes of
the given netlist, which at the nominal figures gives back its resistors
(checked). signoff's capacitors are each a share of the capacitance between
two nets, and Magic's capacitance is not linear in the lines (its fringe is
divided among neighbours), so the cell is extracted once more at each side
with every capacitance line at its factor, and each capacitor scaled as the
capacitance between its two nets. The capacitance lines' shares, from small
changes, only give the table the part of each layer.
"""

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from birsa.design_error import DesignError

CORNERS = ("min", "nom", "max")
SIDES = ("low", "high")
KIT_NAME = "sky130A"
LEF = "{kit}/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{corner}.tlef"
RULES = "{kit}/libs.tech/openlane/rules.openrcx.{kit}.{corner}.calibre"
TECH = "{kit}/libs.tech/magic/{kit}.tech"

# Routing layers from the bottom up; the rules call them Metal 1 to Metal 6
ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")
PLANES = {"locali": "li1", "metal1": "met1", "metal2": "met2", "metal3": "met3", "metal4": "met4",
          "metal5": "met5", "metali": "rdl", "well": "well", "dwell": "well", "cap1": "mim", "cap2": "mim"}
CUT_TYPES = {"mcon": "mcon", "m2c": "via", "m3c": "via2", "via3": "via3", "via4": "via4"}

# The quantity of the rules that each kind of Magic's capacitance takes
QUANTITIES = {
    "ground": "Metal N OVER 0, the isolated row (no coupling): the fringe column, all of a minimum-width wire's "
              "capacitance to the substrate",
    "coupling": "Metal N OVER 0, the row at minimum spacing: the coupling column",
    "over": "Metal N OVER M, the isolated row: the fringe column, to the layer M below",
    "under": "Metal N UNDER M, the isolated row: the fringe column, to the layer M above",
}
BOUND = ("a share of a resistor that no line of the tech file accounts for, or a line without a figure, takes "
         "the least factor of its kind (R or C) for low and the greatest for high, among the LEF's or the rules' "
         "factors of the lines that this cell's wiring holds")

# Magic's commands, as signoff's extraction gives them
_OPEN = "drc off\ngds read {gds}\nload flat\nselect top cell\nexpand\nextract do local\next2spice lvs\n" \
        "ext2spice hierarchy off\next2spice subcircuit top on\next2spice cthresh 0\n"
FIRST = _OPEN + "extract no resistance\nextract do aliases\nextract all\next2spice -o flat.spice\n"
WIRED = _OPEN + ("extresist simplify off\nport makeall\nextract all\nextresist threshold 0\nextresist tolerance 1e-6\n"
                 "extresist all\next2spice extresist on\next2spice -o flat.spice\n")
RC_FILE = ("tech load {tech}\nset scalefac [tech lambda]\nif {{[lindex $scalefac 1] < 2}} {{ scalegrid 1 2 }}\n"
           "drc off\next2spice scale off\nsnap lambda\n")
# Magic reads a resistance only as whole milliohms, so the runs that find
# the resistors' shares hold every resistance a hundred times over, and
# change one line by STEP of that
BASE = 100
STEP = 0.02
SUM_TOLERANCE = 0.05      # shares of one element that add up to within this of 1 are taken as whole
WORKERS = 3
MINUTES = 5
# Layers whose pin and label purposes Magic would take for metal; signoff leaves them out
UNPRINTED = {(layer, purpose) for layer in range(67, 73) for purpose in (5, 16)}
LABELLED = {*range(64, 73), 122}


@dataclass(frozen=True)
class Factor:
    low: float
    high: float
    source: str


# THE KIT'S FIGURES
def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_files(root=None, kit=KIT_NAME):
    root = Path(root) if root else kit_root()
    return ({corner: root / LEF.format(kit=kit, corner=corner) for corner in CORNERS},
            {corner: root / RULES.format(kit=kit, corner=corner) for corner in CORNERS},
            root / TECH.format(kit=kit))


def _number(text, path, number, what):
    try:
        value = float(text)
    except ValueError:
        raise DesignError(f"{path} line {number}: {text!r} is not {what}") from None
    if not math.isfinite(value) or value < 0:
        raise DesignError(f"{path} line {number}: {text!r} is not {what}")
    return value


def read_lef(path):
    """{layer: ohms}: RESISTANCE RPERSQ of each routing layer, RESISTANCE of each cut layer."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"technology LEF {path} not found")
    found, layer = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] == "LAYER":
            layer = words[1]
        elif len(words) == 2 and words[0] == "END" and words[1] == layer:
            layer = None
        elif layer and words and words[0] == "RESISTANCE":
            if len(words) == 4 and words[1] == "RPERSQ" and words[3] == ";":
                value = words[2]
            elif len(words) == 3 and words[2] == ";":
                value = words[1]
            else:
                raise DesignError(f"{path} line {number}: a RESISTANCE line that can't be read: {line.strip()}")
            found[layer] = _number(value, path, number, "a resistance")
    return found


_TABLE = re.compile(r"Metal (\d+) (OVER|UNDER|DIAGUNDER|RESOVER) (\d+)(?: UNDER (\d+))?")
_DIST = re.compile(r"DIST count (\d+) width (\S+)")


def read_rules(path):
    """{(metal, kind, other, under): rows of the least width}, each row (distance, coupling, fringe, resistance)."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"extraction rules {path} not found")
    tables, key, rows, count, width = {}, None, None, 0, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if rows is not None:
            if text == "END DIST":
                if len(rows) != count:
                    raise DesignError(f"{path} line {number}: Metal {key[0]} {key[1]} {key[2]} holds {len(rows)} rows, "
                                      f"not the {count} that it announces")
                if width < tables.get(key, (math.inf, None))[0]:
                    tables[key] = (width, rows)
                rows = None
                continue
            words = text.split()
            if len(words) != 4:
                raise DesignError(f"{path} line {number}: a row that can't be read: {text}")
            rows.append(tuple(_number(word, path, number, "a number of the rules") for word in words))
        elif match := _TABLE.fullmatch(text):
            key = (int(match[1]), match[2], int(match[3]), int(match[4]) if match[4] else None)
        elif text.startswith("DIST"):
            match = _DIST.fullmatch(text)
            if not match or key is None:
                raise DesignError(f"{path} line {number}: a DIST line that can't be read: {text}")
            count, width, rows = int(match[1]), _number(match[2], path, number, "a width"), []
    if rows is not None:
        raise DesignError(f"{path}: the table Metal {key[0]} {key[1]} {key[2]} has no END DIST")
    return {key: rows for key, (width, rows) in tables.items()}


def rules_figure(tables, path, layer, kind, other=None):
    """One figure of a layer in one corner's rules, as QUANTITIES names it."""
    metal = ROUTING.index(layer) + 1
    below = ROUTING.index(other) + 1 if other else 0
    key = (metal, "UNDER" if kind == "under" else "OVER", below, None)
    rows = tables.get(key)
    if not rows:
        raise DesignError(f"{path} has no table Metal {key[0]} {key[1]} {key[2]}, for the {kind} capacitance of {layer}")
    if kind == "coupling":
        coupled = [row for row in rows if row[0] > 0 and row[1] > 0]
        if not coupled:
            raise DesignError(f"{path}: Metal {metal} OVER 0 has no row with coupling")
        figure = min(coupled)[1]
    else:
        isolated = [row for row in rows if row[0] > 0 and row[1] == 0]
        if not isolated:
            raise DesignError(f"{path}: Metal {key[0]} {key[1]} {key[2]} has no isolated row (coupling 0)")
        figure = max(isolated)[2]
    if figure <= 0:
        raise DesignError(f"{path}: Metal {key[0]} {key[1]} {key[2]} gives {figure} for the {kind} capacitance of {layer}")
    return figure


def quantity_name(kind, other=None):
    return f"{kind} {other}" if other else kind


def resistance_factors(lefs, layers):
    """{layer: Factor} of each layer's resistance, from the three LEFs."""
    figures = {corner: read_lef(lefs[corner]) for corner in CORNERS}
    found = {}
    for layer in layers:
        values = {}
        for corner in CORNERS:
            if layer not in figures[corner]:
                raise DesignError(f"{lefs[corner]} gives no resistance for the layer {layer}")
            values[corner] = figures[corner][layer]
        if values["nom"] == 0:
            raise DesignError(f"{lefs['nom']} gives {layer} no resistance")
        kind = "RESISTANCE RPERSQ" if layer in ROUTING else "RESISTANCE"
        found[layer] = Factor(values["min"] / values["nom"], values["max"] / values["nom"],
                              f"{_files(lefs)}: {kind} {values['min']:g} / {values['nom']:g} / {values['max']:g}")
    return found


def capacitance_factors(rules, quantities):
    """{(layer, kind, other): Factor}, from the three rules files."""
    tables = {corner: read_rules(rules[corner]) for corner in CORNERS}
    found = {}
    for layer, kind, other in quantities:
        values = {corner: rules_figure(tables[corner], rules[corner], layer, kind, other) for corner in CORNERS}
        metal, below = ROUTING.index(layer) + 1, ROUTING.index(other) + 1 if other else 0
        table = f"Metal {metal} {'UNDER' if kind == 'under' else 'OVER'} {below}"
        row = "minimum spacing, coupling" if kind == "coupling" else "isolated, fringe"
        found[layer, kind, other] = Factor(values["min"] / values["nom"], values["max"] / values["nom"],
                                           f"{_files(rules)}: {table}, {row} "
                                           f"{values['min']:.4g} / {values['nom']:.4g} / {values['max']:.4g} pF/um")
    return found


def _files(paths):
    names = [Path(paths[corner]).name for corner in CORNERS]
    head, tail = os.path.commonprefix(names), os.path.commonprefix([name[::-1] for name in names])[::-1]
    return f"{head}{{{','.join(name[len(head):len(name) - len(tail)] for name in names)}}}{tail}"


def bound(factors):
    """The least low factor and the greatest high factor among some factors."""
    factors = list(factors)
    if not factors:
        raise DesignError("no factor to bound a share by")
    return Factor(min(factor.low for factor in factors), max(factor.high for factor in factors),
                  "bound: " + BOUND)


# THE MAGIC TECH FILE
@dataclass(frozen=True)
class TechLine:
    index: int          # line of the tech file, from 0
    words: tuple
    variants: frozenset | None     # None: every variant

    def active(self, variant):
        return self.variants is None or variant in self.variants

    @property
    def kind(self):
        return "R" if self.words[0] in ("resist", "contact") else "C"

    @property
    def value_at(self):
        return 3 if self.words[0] == "defaultsidewall" else 2 if self.kind == "R" else len(self.words) - 1

    @property
    def value(self):
        return float(self.words[self.value_at])

    @property
    def key(self):
        return tuple("*" if n == self.value_at else word for n, word in enumerate(self.words))


CAPACITANCE = ("defaultsidewall", "defaultareacap", "defaultperimeter", "defaultoverlap", "defaultsideoverlap")


def read_tech(path):
    """The lines of a Magic tech file's extract section that give a resistance or a capacitance."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"Magic tech file {path} not found")
    lines, found, inside, variants, styled = path.read_text().splitlines(), [], False, None, False
    for index, line in enumerate(lines):
        words = tuple(line.split("#", 1)[0].split())
        if not words:
            continue
        if not inside:
            inside = words == ("extract",)
            continue
        if words == ("end",):
            break
        if words[0] == "style":  # the first style is the one that Magic extracts with
            if styled:
                break
            styled, variants = True, None
        elif words[0] == "variants":
            names = "".join(words[1:])
            variants = None if names == "*" else frozenset(re.findall(r"\(([^)]*)\)", names))
        elif words[0] in ("resist", "contact") + CAPACITANCE:
            entry = TechLine(index, words, variants)
            if len(words) <= entry.value_at or (entry.kind == "R" and words[2] == "None"):
                continue
            _number(words[entry.value_at], path, index + 1, "a value of the tech file")
            found.append(entry)
    if not inside:
        raise DesignError(f"{path} has no extract section")
    return found


def _plane_layer(types, plane):
    if plane == "active":
        return "poly" if "poly" in types or types in ("mrp1", "rmp") else "diff"
    return PLANES.get(plane, plane)


def line_layer(line):
    """(layer, kind, other layer) of a line of the extract section."""
    words = line.words
    if words[0] == "resist":
        types, _, plane = words[1].rpartition("/")
        return _plane_layer(types, plane), "R", None
    if words[0] == "contact":
        types = words[1].split(",")
        cut = next((CUT_TYPES[name] for name in types if name in CUT_TYPES), None)
        return cut or ("mim" if any(name.startswith("mim") for name in types) else
                       "rdl" if "mrdlc" in types else "licon"), "R", None
    layer = _plane_layer(words[1], words[2])
    if words[0] == "defaultsidewall":
        return layer, "coupling", None
    if words[0] in ("defaultoverlap", "defaultsideoverlap"):
        other = _plane_layer(words[3], words[4])
        if layer in ROUTING and other in ROUTING:
            return layer, "over" if ROUTING.index(other) < ROUTING.index(layer) else "under", other
        if layer in ("poly", "diff") and other in ROUTING:
            return layer, "under", other
    # The rules' stack starts at li1: a wire over poly, diffusion or a well has there only its ground
    return layer, "ground", None


def variant_factor(line, lines):
    """Factor of a line from the tech file's own corner styles, or None where they hold no line of its form."""
    ratios = []
    for variant in ("lrlc", "hrhc"):
        same = [other for other in lines if other.active(variant) and other.key == line.key]
        if len(same) != 1 or line.value == 0:
            return None
        ratios.append(same[0].value / line.value)
    return Factor(*ratios, "Magic tech file, ngspice(lrlc) / ngspice(hrhc)")


def line_factors(lines, resistance, capacitance, bounds):
    """{index of a nominal line: Factor}: the LEF's or the rules' figure for its layer or quantity, else the tech
    file's own corner styles, else bounds["R"] or bounds["C"]."""
    found = {}
    for line in lines:
        if not line.active(""):
            continue
        layer, kind, other = line_layer(line)
        if kind == "R" and layer in resistance:
            found[line.index] = resistance[layer]
        elif kind != "R" and (layer, kind, other) in capacitance:
            found[line.index] = capacitance[layer, kind, other]
        else:
            found[line.index] = variant_factor(line, lines) or bounds[line.kind]
    return found


def used_bounds(figures, known, parts):
    """{"R", "C": the bound} over the factors from the LEF or the rules (known) of the lines that this cell's
    wiring holds: figures gives each line's factor, parts each line's part of the cell's R or C."""
    return {kind: bound(figures[index] for index, part in parts[kind].items()
                        if abs(part) > 1e-6 and any(figures.get(index) is factor for factor in known))
            for kind in ("R", "C")}


def nominal_quantities(lines):
    """The capacitance quantities of the rules that the nominal lines call for."""
    return sorted({line_layer(line) for line in lines if line.active("") and line.kind == "C"
                   and line_layer(line)[0] in ROUTING}, key=lambda q: (ROUTING.index(q[0]), q[1], q[2] or ""))


def changed_tech(path, lines, changes):
    """The tech file's text with some lines' values multiplied: {index: factor}. Resistances stay whole milliohms."""
    text = Path(path).read_text().splitlines()
    for line in lines:
        if line.index not in changes:
            continue
        words = list(line.words)
        value = line.value * changes[line.index]
        if line.kind == "R":
            if value >= 2 ** 31:
                raise DesignError(f"{path} line {line.index + 1}: {value:.0f} milliohms is more than Magic reads")
            words[line.value_at] = str(round(value))
        else:
            words[line.value_at] = f"{value:.9g}"
        text[line.index] = " " + " ".join(words)
    return "\n".join(text) + "\n"


# MAGIC
def flatten(gds, cell, out):
    """The cell flattened, without the metals' pin and label shapes, with the top cell's net labels."""
    gds = Path(gds)
    if not gds.is_file():
        raise DesignError(f"layout {gds} not found")
    library = gdstk.read_gds(str(gds))
    top = next((one for one in library.cells if one.name == cell), None)
    if top is None:
        raise DesignError(f"{gds} holds no cell {cell}")
    flat = gdstk.Cell("flat")
    flat.add(*[polygon for polygon in top.get_polygons() if (polygon.layer, polygon.datatype) not in UNPRINTED])
    flat.add(*[gdstk.Label(label.text, label.origin, layer=label.layer, texttype=label.texttype)
               for label in top.labels if label.layer in LABELLED])
    written = gdstk.Library(unit=library.unit, precision=library.precision)
    written.add(flat)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    written.write_gds(str(out))
    return Path(out)


def run_magic(folder, tech, commands, gds):
    """Magic's extraction of flat in gds, with a tech file, in its own folder; returns flat.spice's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rc").write_text(RC_FILE.format(tech=Path(tech).resolve()))
    (folder / "extract.tcl").write_text(
        "crashbackups stop\nif {[catch {\n" + commands.format(gds=Path(gds).resolve())
        + '} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }\nquit -noprompt\n')
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", "rc", "extract.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise DesignError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DesignError(f"magic took more than {MINUTES} minutes in {folder}") from None
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode or not re.search(r"^SCRIPT FINISHED$", result.stdout, re.M) \
            or not (folder / "flat.spice").is_file():
        raise DesignError(f"magic stopped early in {folder}; see {folder / 'extract.log'}")
    return (folder / "flat.spice").read_text()


_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def spice_value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnumk]?)", text, re.I)
    if not match:
        raise DesignError(f"{where}: {text!r} is not a number")
    return float(match[1]) * _SCALE[match[2].lower()]


@dataclass
class Extraction:
    """Magic's flat netlist: resistors in its order, capacitors and the devices' nodes."""
    resistors: list     # (a, b, ohms)
    capacitors: list    # (a, b, farads)
    devices: list       # node lists


def read_magic(text, where):
    found = Extraction([], [], [])
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("$", 1)[0].split()  # ext2spice marks a capacitor to the substrate "$ **FLOATING"
        if not words or words[0][0] in "*.":
            continue
        letter = words[0][0].upper()
        if letter in "RC":
            if len(words) != 4:
                raise DesignError(f"{where} line {number}: an element that can't be read: {line.strip()}")
            value = spice_value(words[3], f"{where} line {number}")
            (found.resistors if letter == "R" else found.capacitors).append((words[1], words[2], value))
        elif letter == "X":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            found.devices.append(nodes)
        else:
            raise DesignError(f"{where} line {number}: an element that can't be read: {line.strip()}")
    return found


# THE GIVEN NETLIST
TIES = ("Rtie", "Rlabel", "Rfloat", "Rsubstrate")


@dataclass
class Netlist:
    path: Path
    lines: list         # every line of the file
    ports: list
    resistors: dict     # line number (from 0): (a, b, ohms)
    capacitors: dict    # line number: (a, b, farads)
    devices: list       # node lists


def read_netlist(path, cell):
    """An extracted netlist that signoff wrote: Rw wires, Cw capacitors, ties and devices."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"extracted netlist {path} not found")
    lines = path.read_text().splitlines()
    netlist, inside, ended = Netlist(path, lines, [], {}, {}, []), False, False
    for index, line in enumerate(lines):
        words, where = line.split(), f"{path} line {index + 1}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == cell:
                inside, netlist.ports = True, words[2:]
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside:
            continue
        if words[0].startswith(("Rw", "Cw")):
            if len(words) != 4:
                raise DesignError(f"{where}: a wiring element that can't be read: {line.strip()}")
            value = spice_value(words[3], where)
            if value <= 0:
                raise DesignError(f"{where}: {words[3]} is no wiring value")
            (netlist.resistors if words[0][0] == "R" else netlist.capacitors)[index] = (words[1], words[2], value)
        elif words[0].startswith(TIES):
            continue
        elif words[0][0].upper() == "X":
            netlist.devices.append([word for word in words[1:] if "=" not in word][:-1])
        else:
            raise DesignError(f"{where}: neither wiring (Rw, Cw), one of signoff's ties nor a device: {line.strip()}")
    if not netlist.ports:
        raise DesignError(f"{path} holds no subcircuit {cell}")
    if not ended:
        raise DesignError(f"{path}: subcircuit {cell} has no .ends")
    if not netlist.resistors:
        raise DesignError(f"{path} has no wire resistor (Rw): extract it with parasitics = \"rc\"")
    return netlist


def net_of(node):
    return node.split("__", 1)[0]


def _given_bases(netlist):
    """{Magic's base name: net} as the given netlist's node names show it, and {net: its bases}."""
    bases, nets = {}, {}
    for a, b, _ in [*netlist.resistors.values(), *netlist.capacitors.values()]:
        for node in (a, b):
            if "__" not in node:
                continue
            net, rest = node.split("__", 1)
            base = re.fullmatch(r"(.+?)[nt]\d+", rest)
            if not base:
                raise DesignError(f"{netlist.path}: the node {node} is not named as signoff names a piece of a net")
            if bases.setdefault(base[1], net) != net:
                raise DesignError(f"{netlist.path}: {base[1]} is a piece of both {bases[base[1]]} and {net}")
            nets.setdefault(net, set()).add(base[1])
    return bases, nets


def _magic_piece(node):
    """(base, piece) of Magic's node name: (a_935_361, t3) for a_935_361.t3, (VDD, None) for VDD."""
    base, piece = re.fullmatch(r"(.+?)(?:\.([nt]\d+))?", node).groups()
    return base.rstrip("#"), piece


def namer(netlist, magic_nodes):
    """Magic's node name -> the given netlist's, as signoff names them: NET__BASEPIECE, or NET for a net's own node.

    An unlabelled net keeps Magic's base name (a_935_361); a labelled one has the label's text in this run
    and signoff's own name for the label (label3x) in the given netlist."""
    bases, nets = _given_bases(netlist)
    mine = {_magic_piece(node)[0] for node in magic_nodes}
    found = {base: (bases[base], base) for base in mine if base in bases}
    matched = {given for _, given in found.values()}
    for base in sorted(mine - set(found)):
        if base not in nets and base not in netlist.ports:
            raise DesignError(f"Magic finds a net {base} that {netlist.path} does not hold: "
                              "the netlist is not an extraction of this layout")
        others = nets.get(base, set()) - matched
        if len(others) > 1:
            raise DesignError(f"{netlist.path}: the net {base} has the pieces {sorted(others)}, "
                              "which can't be told from Magic's")
        found[base] = (base, others.pop() if others else base)

    def name(node):
        base, piece = _magic_piece(node)
        net, given = found[base]
        return f"{net}__{given}{piece}" if piece else net
    return name


def renamed(extraction, name, ports):
    """Magic's resistors and devices on the given netlist's names, with one piece of each net named as the net."""
    resistors = [(name(a), name(b), ohms) for a, b, ohms in extraction.resistors]
    devices = [[name(node) for node in nodes] for nodes in extraction.devices]
    wired = {node for a, b, _ in resistors for node in (a, b)} | {node for nodes in devices for node in nodes}
    last = {net_of(word): word for word in sorted(wired)}
    named = {word: net for net, word in last.items() if net not in wired and net not in ports}
    return [(named.get(a, a), named.get(b, b), ohms) for a, b, ohms in resistors]


def reduce(resistors, kept):
    """{(a, b): ohms}, a < b: the network seen from the kept nodes."""
    index, parent = {}, []

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for a, b, _ in resistors:
        for node in (a, b):
            if node not in index:
                index[node] = len(parent)
                parent.append(len(parent))
        parent[find(index[a])] = find(index[b])
    groups = {}
    for node, i in index.items():
        groups.setdefault(find(i), []).append(node)
    edges = {}
    for a, b, ohms in resistors:
        if a != b:
            edges.setdefault(find(index[a]), []).append((a, b, 1 / max(ohms, 1e-3)))
    found = {}
    for root, nodes in groups.items():
        keep = sorted(node for node in nodes if node in kept)
        if len(keep) < 2:
            continue
        order = keep + sorted(node for node in nodes if node not in kept)
        at = {node: n for n, node in enumerate(order)}
        matrix = np.zeros((len(order), len(order)))
        for a, b, siemens in edges.get(root, []):
            i, j = at[a], at[b]
            matrix[i, i] += siemens
            matrix[j, j] += siemens
            matrix[i, j] -= siemens
            matrix[j, i] -= siemens
        k = len(keep)
        reduced = matrix[:k, :k]
        if len(order) > k:
            reduced = reduced - matrix[:k, k:] @ np.linalg.solve(matrix[k:, k:], matrix[k:, :k])
        for i in range(k):
            for j in range(i + 1, k):
                if -reduced[i, j] > 1e-15:
                    found[keep[i], keep[j]] = 1 / -reduced[i, j]
    return found


def _pair(a, b):
    return (a, b) if a < b else (b, a)


def net_capacitance(capacitors, name):
    """{(net, net): farads} of Magic's capacitors, on the given netlist's nets."""
    found = {}
    for a, b, farads in capacitors:
        key = _pair(net_of(name(a)), net_of(name(b)))
        if key[0] != key[1] and farads > 0:
            found[key] = found.get(key, 0.0) + farads
    return found


# SHARES OF THE LINES
def matched(resistors):
    """{(node, node): ohms} of the resistors that alone join their two nodes."""
    found, twice = {}, set()
    for a, b, ohms in resistors:
        key = _pair(a, b)
        if key in found:
            twice.add(key)
        found[key] = ohms
    return {key: ohms for key, ohms in found.items() if key not in twice}


def shares(nominal, changed, steps):
    """{element: {line: share}}: the relative change of each element's value over the relative change of each
    line, from values at nominal and with each line changed by its step. An element gone is 0."""
    found = {}
    for element, value in nominal.items():
        found[element] = {}
        for line, values in changed.items():
            share = (values.get(element, 0.0) / value - 1) / steps[line] if value else 0.0
            if abs(share) > 1e-9:
                found[element][line] = share
    return found


def scale(value, share, factors, bounds, side, where):
    """A resistor times its lines' factors by their shares; what no line accounts for takes the bound.

    Returns the value and the part of it that took the bound. Shares that add up to within SUM_TOLERANCE
    of the whole are taken as the whole."""
    total = sum(share.values())
    if total > 1 + SUM_TOLERANCE:
        raise DesignError(f"{where}: the shares of its lines add up to {total:.3f}, more than the whole")
    whole = total >= 1 - SUM_TOLERANCE
    rest = 0.0 if whole else 1 - total
    factor = sum(part / (total if whole else 1.0) * getattr(factors[line], side) for line, part in share.items())
    return value * (factor + rest * getattr(bounds, side)), rest


def composition(found, totals):
    """{line: part of the whole} from the shares of each element."""
    whole, parts = sum(totals.values()), {}
    for element, share in found.items():
        for line, part in share.items():
            parts[line] = parts.get(line, 0.0) + part * totals[element] / whole
    return parts


# THE PROBE
@dataclass
class Probe:
    factors: dict           # line index of the tech file: Factor
    lines: dict             # line index: TechLine
    resistance: dict        # layer: Factor
    capacitance: dict       # (layer, kind, other): Factor
    values: dict            # side: {line of the netlist, from 0: value}
    bounded: dict           # side: (part of the resistance, part of the capacitance) that took the bound
    parts: dict             # "R" or "C": {line index: part of the whole}
    checked: tuple          # worst relative difference of R, of C between nets, against the given netlist
    lost: dict              # side: capacitance between nets that the given netlist has no capacitor for


def probe(netlist_path, gds, out_dir, cell="sa_cross", kit_root_path=None, workers=WORKERS):
    lefs, rules, tech = kit_files(kit_root_path)
    lines = read_tech(tech)
    by_line = {line.index: line for line in lines}
    resistance = resistance_factors(lefs, ROUTING + CUTS)
    capacitance = capacitance_factors(rules, nominal_quantities(lines))
    figures = line_factors(lines, resistance, capacitance, {"R": None, "C": None})
    netlist = read_netlist(netlist_path, cell)

    folder = Path(out_dir) / "magic"
    flat = flatten(gds, cell, folder / "flat.gds")
    r_lines = [line for line in lines if line.active("") and line.kind == "R"]
    c_lines = [line for line in lines if line.active("") and line.kind == "C"]
    base = {line.index: BASE for line in r_lines}
    jobs = {"nominal_first": (FIRST, None), "nominal_wired": (WIRED, None), "base": (WIRED, base)}
    jobs |= {f"r{line.index + 1}": (WIRED, base | {line.index: BASE * (1 + STEP)}) for line in r_lines}
    jobs |= {f"c{line.index + 1}": (FIRST, {line.index: 1 + STEP}) for line in c_lines}
    results = _extract(jobs, folder, tech, lines, flat, workers)

    # Names, and the given netlist found again in Magic's extraction
    wired, first = results["nominal_wired"], results["nominal_first"]
    name = namer(netlist, {node for a, b, _ in wired.resistors for node in (a, b)}
                 | {node for nodes in wired.devices for node in nodes}
                 | {node for a, b, _ in first.capacitors for node in (a, b)})
    raw = renamed(wired, name, netlist.ports)
    kept = {node for a, b, _ in netlist.resistors.values() for node in (a, b)}
    missing = kept - {node for a, b, _ in raw for node in (a, b)}
    if missing:
        raise DesignError(f"{netlist.path} has nodes that Magic's extraction of {gds} lacks: {sorted(missing)[:5]}")
    worst_r = _check(reduce(raw, kept), {_pair(a, b): ohms for a, b, ohms in netlist.resistors.values()},
                     netlist.path, "resistance between", 1e-3)
    nets = net_capacitance(first.capacitors, name)
    given_nets = {}
    for a, b, farads in netlist.capacitors.values():
        key = _pair(net_of(a), net_of(b))
        given_nets[key] = given_nets.get(key, 0.0) + farads
    worst_c = _check(nets, given_nets, netlist.path, "capacitance between the nets", 1e-3, absolute=2e-20)

    # The share of each line in each of Magic's resistors, on the same resistors, and in each pair of nets.
    # A changed line can make Magic merge the nodes of a mesh otherwise (seen in the rails' meshes), so each
    # resistor is found again by its two nodes; one that some run lacks, or that joins the same two nodes as
    # another, gets no share and takes the bound whole.
    runs = {key: matched(results[key].resistors) for key in ["base", *(f"r{line.index + 1}" for line in r_lines)]}
    keyed = [_pair(a, b) for a, b, _ in wired.resistors]
    common = {key for key in keyed if keyed.count(key) == 1 and all(key in found for found in runs.values())}
    steps = {line.index: round(line.value * BASE * (1 + STEP)) / round(line.value * BASE) - 1 for line in r_lines}
    r_shares = shares({n: runs["base"][key] for n, key in enumerate(keyed) if key in common},
                      {line.index: {n: runs[f"r{line.index + 1}"][key] for n, key in enumerate(keyed) if key in common}
                       for line in r_lines}, steps)
    r_shares |= {n: {} for n, key in enumerate(keyed) if key not in common}
    c_shares = shares(nets, {line.index: net_capacitance(results[f"c{line.index + 1}"].capacitors, name)
                             for line in c_lines}, {line.index: STEP for line in c_lines})
    parts = {"R": composition(r_shares, {n: ohms for n, (_, _, ohms) in enumerate(raw)}),
             "C": composition(c_shares, nets)}

    # Each side: the capacitance extracted again with every line at its factor
    bounds = used_bounds(figures, [*resistance.values(), *capacitance.values()], parts)
    factors = line_factors(lines, resistance, capacitance, bounds)
    sides = _extract({f"{side}_first": (FIRST, {line.index: getattr(factors[line.index], side) for line in c_lines})
                      for side in SIDES}, folder, tech, lines, flat, workers)
    without = [index for index, factor in factors.items() if factor is bounds["C"]]
    rest_c = sum(parts["C"].get(index, 0.0) for index in without)
    values, bounded, lost = {}, {}, {}
    for side in SIDES:
        corner = net_capacitance(sides[f"{side}_first"].capacitors, name)
        values[side], rest_r, lost[side] = scaled_values(netlist, raw, r_shares, factors, bounds["R"], nets, corner, side)
        bounded[side] = (rest_r + sum(parts["R"].get(index, 0.0) for index, factor in factors.items()
                                      if factor is bounds["R"]), rest_c)
    return Probe(factors, by_line, resistance, capacitance, values, bounded, parts, (worst_r, worst_c), lost)


def scaled_values(netlist, raw, r_shares, factors, bound_r, nets, corner, side):
    """{line of the netlist: value} at one side, the part of Magic's resistance that took the bound, and the
    capacitance between nets that the corner's extraction has and the given netlist has no capacitor for.

    raw holds Magic's resistors on the netlist's names and r_shares their lines' shares; nets and corner hold
    the capacitance between each pair of nets at the nominal figures and at the side's."""
    scaled, rest_r = [], 0.0
    for n, (a, b, ohms) in enumerate(raw):
        value, rest = scale(ohms, r_shares[n], factors, bound_r, side, f"Magic's resistor {a} {b}")
        scaled.append((a, b, value))
        rest_r += rest * ohms
    reduced = reduce(scaled, {node for a, b, _ in netlist.resistors.values() for node in (a, b)})
    values = {}
    for index, (a, b, _) in netlist.resistors.items():
        if _pair(a, b) not in reduced:
            raise DesignError(f"the {side} network has no resistance between {a} and {b}")
        values[index] = reduced[_pair(a, b)]
    for index, (a, b, farads) in netlist.capacitors.items():
        key = _pair(net_of(a), net_of(b))
        if key not in nets:
            raise DesignError(f"Magic's extraction has no capacitance between {key[0]} and {key[1]}")
        values[index] = farads * corner.get(key, 0.0) / nets[key]
    lost = sum(farads for key, farads in corner.items() if key not in nets)
    return values, rest_r / sum(ohms for _, _, ohms in raw), lost


def _extract(jobs, folder, tech, lines, flat, workers):
    """{name: Extraction} of Magic's runs, each with the kit's tech file or a copy with some lines changed."""
    def run(name):
        commands, changes = jobs[name]
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        used = tech
        if changes is not None:
            used = place / Path(tech).name
            used.write_text(changed_tech(tech, lines, changes))
        text = run_magic(place, used, commands, flat)
        if changes is not None:
            used.unlink()
        return read_magic(text, place / "flat.spice")

    with ThreadPoolExecutor(max(1, workers)) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


def _check(found, given, path, what, tolerance, absolute=2e-3):
    """Worst relative difference; fails where a value differs or a pair is missing on either side."""
    worst = 0.0
    for key, value in given.items():
        if key not in found:
            raise DesignError(f"{path}: Magic's extraction has no {what} {key[0]} and {key[1]}")
        difference = abs(found[key] - value)
        if difference > tolerance * value + absolute:
            raise DesignError(f"{path}: the {what} {key[0]} and {key[1]} is {value:.6g}, where Magic's extraction "
                              f"gives {found[key]:.6g}: the netlist is not this layout's extraction")
        worst = max(worst, difference / value)
    extra = [key for key, value in found.items() if key not in given and (what.startswith("capacitance") or value < 1e9)]
    if extra:
        raise DesignError(f"{path} lacks the {what} {extra[0][0]} and {extra[0][1]} that Magic's extraction gives")
    return worst


# OUTPUT
def scaled_text(netlist, values, side):
    """The given netlist with its wiring's values replaced; a capacitor that the corner loses is left as a comment."""
    lines = list(netlist.lines)
    for index, value in values.items():
        words = lines[index].split()
        words[3] = f"{value:.6g}"
        lines[index] = " ".join(words) if value > 0 else f"* {lines[index]} (none at the kit's {side} figures)"
    head = (f"* wiring at the kit's {'minimum' if side == 'low' else 'maximum'} figures, layer by layer "
            f"(birsa passives, from {netlist.path})")
    return "\n".join([lines[0], head, *lines[1:]]) + "\n"


def config_text(config, cell, extracted):
    """A copy of a signoff configuration whose cell is simulated on the given extracted netlist."""
    config = Path(config)
    if not config.is_file():
        raise DesignError(f"signoff configuration {config} not found")
    lines = config.read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip() == "[[cell]]"]
    for start in starts:
        end = next((n for n in range(start + 1, len(lines)) if lines[n].strip().startswith("[")), len(lines))
        named = [n for n in range(start + 1, end) if re.fullmatch(rf'\s*name\s*=\s*"{re.escape(cell)}"\s*', lines[n])]
        if named:
            body = [line for line in lines[start + 1:end] if not re.match(r"\s*extracted\s*=", line)]
            text = "\n".join([*lines[:start + 1], f'extracted = "{extracted}"', *body, *lines[end:]]) + "\n"
            cells = tomllib.loads(text).get("cell", [])
            if not any(one.get("name") == cell and one.get("extracted") == str(extracted) for one in cells):
                raise DesignError(f"the copy of {config} does not set extracted for {cell}")
            return text
    raise DesignError(f"{config} has no [[cell]] named {cell}")


def _row(name, low, high, part, source):
    return f"{name:18} {low:6.3f} {high:6.3f} {part:6.1%}  {source}"


def table(result, tech):
    """The factors of each layer, or each quantity of capacitance, with their part of this cell's wiring."""
    rows = ["Factors of the wiring against the kit's nominal figures: low = its minimum ones, high = its maximum",
            "(part: that layer's or quantity's share of the sum of Magic's resistors, or of the capacitance between nets)",
            "", f"{'resistance':18} {'low':>6} {'high':>6} {'part':>6}  from"]
    groups = {}
    for kind in ("R", "C"):
        for index, part in result.parts[kind].items():
            line = result.lines[index]
            layer, quantity, other = line_layer(line)
            group = layer if kind == "R" else f"{layer} {quantity_name(quantity, other)}"
            known = layer in result.resistance if kind == "R" else (layer, quantity, other) in result.capacitance
            key = (kind, group) if known else (kind, group, " ".join(line.words[1:line.value_at]))
            groups[key] = groups.get(key, 0.0) + part
    for layer, factor in result.resistance.items():
        rows.append(_row(layer, factor.low, factor.high, groups.get(("R", layer), 0.0), factor.source))
    for key in sorted(key for key in groups if key[0] == "R" and len(key) == 3):
        factor = _line_factor(result, key)
        rows.append(_row(key[1], factor.low, factor.high, groups[key], f"{key[2]}: {factor.source}"))
    rows += ["", f"{'capacitance':18} {'low':>6} {'high':>6} {'part':>6}  from"]
    for (layer, kind, other), factor in result.capacitance.items():
        name = f"{layer} {quantity_name(kind, other)}"
        if groups.get(("C", name)):
            rows.append(_row(name, factor.low, factor.high, groups[("C", name)], factor.source))
    for key in sorted(key for key in groups if key[0] == "C" and len(key) == 3):
        factor = _line_factor(result, key)
        rows.append(_row(key[1], factor.low, factor.high, groups[key], f"{key[2]}: {factor.source}"))
    total_r, total_c = (sum(result.parts[kind].values()) for kind in ("R", "C"))
    rows += ["", f"The lines' parts add up to {total_r:.3f} of the resistance and {total_c:.3f} of the capacitance.",
             f"Bound: {BOUND}. It took {result.bounded['low'][0]:.2%} of the resistance and "
             f"{result.bounded['low'][1]:.2%} of the capacitance.",
             f"Capacitance between nets that only a corner's extraction has, left out: "
             f"{result.lost['low'] * 1e15:.3g} fF low, {result.lost['high'] * 1e15:.3g} fF high.",
             f"The given netlist is Magic's extraction again: worst difference {result.checked[0]:.1e} in its resistors, "
             f"{result.checked[1]:.1e} in the capacitance between two nets.",
             *(f"{kind}: {meaning}" for kind, meaning in QUANTITIES.items()),
             f"Magic tech file: {tech}"]
    return "\n".join(rows)


def _line_factor(result, key):
    """The factor of a line that a row of the table names by its layer or quantity and its types."""
    kind, group, types = key
    for index, line in result.lines.items():
        layer, quantity, other = line_layer(line)
        name = layer if kind == "R" else f"{layer} {quantity_name(quantity, other)}"
        if line.kind == kind and name == group and " ".join(line.words[1:line.value_at]) == types \
                and index in result.factors:
            return result.factors[index]
    raise DesignError(f"no line of the tech file for {group} {types}")


def command(cell, netlist, gds, out_dir, config, workers=WORKERS):
    lefs, rules, tech = kit_files()
    result = probe(netlist, gds, out_dir, cell, workers=workers)
    given = read_netlist(netlist, cell)
    out_dir = Path(out_dir)
    written = []
    for side in SIDES:
        path = out_dir / f"{cell}.{side}.spice"
        path.write_text(scaled_text(given, result.values[side], side))
        written.append(path)
    for side, path in (("nominal", Path(netlist)), ("low", written[0]), ("high", written[1])):
        copy = out_dir / f"{cell}_{side}.toml"
        copy.write_text(config_text(config, cell, _relative(path)))
        written.append(copy)
    return table(result, tech) + "\n\n" + "\n".join(str(path) for path in written)


def _relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(Path.cwd())
    except ValueError:
        return path
