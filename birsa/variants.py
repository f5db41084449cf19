import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from birsa import design, energy, netlist, spice, study, wiring
from birsa.design_error import DesignError
from birsa.sizing import EDGES, ENERGY_CORNER, MARGIN, Settings, cells_text, limits, read_body
from birsa.sizing.rows import READ_FIGURES, READ_MAY_FAIL, checks
from birsa.toml_file import read_toml

CELL = "sa_cross"
FOLDER = "variants"          # of the runs, under build/birsa/
DELAY_CORNERS = ("ss_125C_2v97", "fs_125C_2v97", "ff_125C_3v63")
KICKBACK_EDGE = "500p"
SPLIT_EDGE = "500p"
AFTER_EDGE = "100p"

# After SAE falls the transmission gates reconnect the latch to the
# bitlines, and output gates that are still enabled could drive DOUT high
# again. Each window is the nanosecond from SAE falling through VDD/2.
# The fall in the read of a one is the last one through 10 % since SAE
# rose, so it is negative where DOUT was low before SAE reached half swing.
AFTER_FALL = """
* AFTER SAE FALLS
.meas tran after_peak2 max v(DOUT) from='t2+thigh+tedge/2' to='t2+thigh+tedge/2+1n'
.meas tran after_peak_pct param='100*after_peak2/vdd'
.meas tran after_low1 when v(DOUT)='0.1*vdd' fall=last from='t1' to='t1+thigh+tedge/2+1n'
.meas tran after_fall_ns param='(after_low1-(t1+thigh+tedge/2))*1e9'
.meas tran after_end1 find v(DOUT) at='t1+thigh+tedge/2+1n'
.meas tran after_held1 param='after_end1 > 0.1*vdd ? 1 : 0'
.meas tran after_charge1 integ i(Vdd) from='t1+thigh+tedge/2' to='t1+thigh+tedge/2+1n'
.meas tran after_charge2 integ i(Vdd) from='t2+thigh+tedge/2' to='t2+thigh+tedge/2+1n'
.meas tran after_one_pj param='-after_charge1*vdd*1e12'
.meas tran after_zero_pj param='-after_charge2*vdd*1e12'
.meas tran after_one_ua param='-after_charge1*1e15'
.meas tran after_zero_ua param='-after_charge2*1e15'
"""
AFTER_FIGURES = ("after_peak_pct", "after_fall_ns", "after_held1", "after_one_pj", "after_zero_pj",
                 "after_one_ua", "after_zero_ua")
AFTER_MAY_FAIL = ("after_low1", "after_fall_ns")    # DOUT never above 10 % in the read of a one, or still high


# DESIGN FILES
@dataclass(frozen=True)
class Variant:
    path: Path
    circuit: str
    devices: dict
    sized: tuple
    wiring: wiring.Wiring
    settings: Settings
    offset_mv: float
    yield_sigma: float
    set_aside: tuple
    means: dict                 # (row, corner): nominal offset in mV


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} = {value!r} is not a number")
    return float(value)


def _strings(value, where):
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise DesignError(f"{where} is not a list of names")
    return tuple(value)


def _means(data, path):
    tables = data.get("sensitivity")
    if not isinstance(tables, dict) or not tables:
        raise DesignError(f"design file {path} has no [sensitivity.*] table")
    means = {}
    for row, table in tables.items():
        if not isinstance(table, dict) or not table:
            raise DesignError(f"design file {path}: [sensitivity.{row}] holds no corner")
        for corner, values in table.items():
            where = f"design file {path} [sensitivity.{row}] {corner}"
            if values == "no decision":
                continue
            if not isinstance(values, dict) or "mean_mv" not in values:
                raise DesignError(f"{where} has no mean_mv")
            means[row, corner] = _number(values["mean_mv"], f"{where} mean_mv")
    return means


def load(path):
    """A design file of birsa size, with its devices, its own wiring file and its nominal offsets."""
    path = Path(path)
    data = read_toml(path, "design file")
    circuit = data.get("circuit")
    if not isinstance(circuit, str):
        raise DesignError(f"design file {path} names no circuit, so it was not written by birsa size")
    devices = design.load(path, netlist.roles(CELL, circuit))
    sizing = data.get("sizing")
    if not isinstance(sizing, dict):
        raise DesignError(f"design file {path} has no [sizing] table")
    if not isinstance(sizing.get("wiring"), str):
        raise DesignError(f"design file {path} names no wiring file in [sizing]")
    for key in ("bitline_cap_pf", "precharge", "yield_sigma", "read_current_ua", "offset_mv", "offset_set_aside"):
        if key not in sizing:
            raise DesignError(f"design file {path} has no {key} in [sizing]")
    number = {key: _number(sizing[key], f"design file {path} [sizing] {key}")
              for key in ("bitline_cap_pf", "precharge", "yield_sigma", "read_current_ua", "offset_mv")}
    settings = Settings(number["bitline_cap_pf"] * 1e-12, number["precharge"], number["yield_sigma"],
                        number["read_current_ua"] * 1e-6)
    return Variant(
        path=path,
        circuit=circuit,
        devices=devices,
        sized=_strings(data.get("sized"), f"design file {path}: sized"),
        wiring=wiring.load(sizing["wiring"], CELL),
        settings=settings,
        offset_mv=number["offset_mv"],
        yield_sigma=number["yield_sigma"],
        set_aside=_strings(sizing["offset_set_aside"], f"design file {path} [sizing] offset_set_aside"),
        means=_means(data, path),
    )


# PICKING
def worst(values):
    """The key of the largest value, the first one where values are equal."""
    if not values:
        raise DesignError("no value to pick the worst from")
    key = max(values, key=values.get)
    return key, values[key]


def largest_mean(means):
    """The (row, corner) of the largest nominal offset either way, with its signed value."""
    if not means:
        raise DesignError("no nominal offset to pick from")
    key = max(means, key=lambda item: abs(means[item]))
    return key, means[key]


# RUNS
@dataclass(frozen=True)
class Plan:
    delay: tuple                # (corner, SAE edge)
    kickback: tuple
    glitch: tuple

    def reads(self):
        energy_runs = [(ENERGY_CORNER, edge) for edge in EDGES]
        return list(dict.fromkeys(energy_runs + list(self.delay) + list(self.kickback) + list(self.glitch)))


def plan(config=spice.CONFIG):
    """Read conditions of the table: the kickback rows at 500 ps edges and every glitch row."""
    found = checks(config)
    kickback = [condition for check in found if check.figure == "kickback_mv"
                for condition in check.conditions if condition[1] == KICKBACK_EDGE]
    glitch = [condition for check in found if check.figure == "glitch_pct" for condition in check.conditions]
    if not kickback:
        raise DesignError(f"configuration {config} has no kickback row at {KICKBACK_EDGE[:-1]} ps SAE edges")
    if not glitch:
        raise DesignError(f"configuration {config} has no glitch row")
    delay = tuple((corner, edge) for corner in DELAY_CORNERS for edge in EDGES)
    return Plan(delay, tuple(dict.fromkeys(kickback)), tuple(dict.fromkeys(glitch)))


def after_fall_body(settings, tedge=AFTER_EDGE):
    """The read bench with the SAE charge and the measures of the nanosecond after SAE falls."""
    body = read_body(settings, tedge)
    for parameter in ("t1", "t2", "thigh", "tedge"):
        if f".param {parameter}=" not in body:
            raise DesignError(f"benches/read.sp no longer sets .param {parameter}, which the after-fall measures use")
    taken = [name for name in AFTER_FIGURES + AFTER_MAY_FAIL if f" {name} " in body]
    if taken:
        raise DesignError(f"benches/read.sp already measures {', '.join(taken)}")
    return body + AFTER_FALL


def after_fall(figures):
    held = figures["after_held1"] == 1
    return {
        "peak_pct": figures["after_peak_pct"],
        "fall_ns": None if held else figures["after_fall_ns"],
        "held": held,
        "one_pj": figures["after_one_pj"],
        "zero_pj": figures["after_zero_pj"],
        "one_ua": figures["after_one_ua"],
        "zero_ua": figures["after_zero_ua"],
    }


def after_fall_run(name, cells, settings, corner=ENERGY_CORNER):
    return spice.Run(name, cells + after_fall_body(settings), corner, 1, READ_FIGURES + AFTER_FIGURES,
                     may_fail=READ_MAY_FAIL + AFTER_MAY_FAIL)


def read_runs(variant, conditions):
    cells = cells_text(variant.devices, wiring=variant.wiring, circuit=variant.circuit)
    runs = []
    for corner, tedge in conditions:
        name = f"{FOLDER}/{variant.circuit}/read_{corner}_{tedge}"
        if (corner, tedge) == (ENERGY_CORNER, AFTER_EDGE):
            runs.append(after_fall_run(name, cells, variant.settings, corner))
        else:
            runs.append(spice.Run(name, cells + read_body(variant.settings, tedge), corner, 1, READ_FIGURES,
                                  may_fail=READ_MAY_FAIL))
    return runs


def summarize(reads, conditions):
    """The table's figures of one variant from its read runs, {(corner, tedge): figures}."""
    for (corner, tedge), figures in reads.items():
        if figures.get("delay_ns") is not None and figures["delay_ns"] < 0:
            raise DesignError(f"the read at {corner} {tedge} gave delay_ns = {figures['delay_ns']}")
    return {
        "energy": {edge: (reads[ENERGY_CORNER, edge]["energy_pj"], reads[ENERGY_CORNER, edge]["sae_pj"])
                   for edge in EDGES},
        "delay": {condition: reads[condition]["delay_ns"] for condition in conditions.delay},
        "kickback": worst({condition: reads[condition]["kickback_mv"] for condition in conditions.kickback}),
        "glitch": worst({condition: reads[condition]["glitch_pct"] for condition in conditions.glitch}),
        "after": after_fall(reads[ENERGY_CORNER, AFTER_EDGE]),
    }


def split_groups(variant):
    """Supply groups of the variant, without the wiring group where no wiring capacitor is on VDD."""
    groups = energy.groups_of(variant.circuit)
    if not any("VDD" in nets for nets in variant.wiring.capacitance):
        del groups["wiring"]
    return groups


def measure(variants, config=spice.CONFIG, root=spice.RUNS, workers=None):
    """Every read run of every variant, then each variant's energy split, workers ngspice runs at a time."""
    conditions = plan(config)
    reads = conditions.reads()
    runs = [run for variant in variants for run in read_runs(variant, reads)]
    results = iter(spice.simulate_all(runs, config, root, workers))
    figures = {variant.circuit: {condition: next(results) for condition in reads} for variant in variants}

    def split(variant):
        text = cells_text(variant.devices, wiring=variant.wiring, circuit=variant.circuit)
        name = f"{FOLDER}/{variant.circuit}/split_{ENERGY_CORNER}_{SPLIT_EDGE}"
        return energy.measure(text, CELL, split_groups(variant), variant.settings, ENERGY_CORNER, SPLIT_EDGE,
                              name, root, config)

    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0)) or 1) as pool:
        splits = list(pool.map(split, variants))
    return [dict(summarize(figures[variant.circuit], conditions), split=found)
            for variant, found in zip(variants, splits, strict=True)]


# TABLE
def bounds(config=spice.CONFIG):
    """Bounds of the rows that the table shows, and the sizing's aim for the delay."""
    found = limits(config)
    kickback = [row for row in study.spec_rows(config) if row["name"] == "kickback"]
    if not kickback or "max" not in kickback[0]:
        raise DesignError(f"configuration {config} lacks the row or bound kickback")
    return {"energy_pj": found["energy_pj"], "delay_ns": found["delay_ns"],
            "delay_aim_ns": found["delay_ns"] * (1 - MARGIN), "kickback_mv": kickback[0]["max"],
            "glitch_pct": found["glitch_pct"], "offset_mv": found["offset_mv"]}


def judged(value, digits, bound, aim=None, detail=""):
    """A figure and its detail, marked where it is over its row's bound or over the aim."""
    if value is None:
        return "none"
    text = f"{value:.{digits}f}{detail}"
    if value > bound:
        return text + " (over)"
    if aim is not None and value > aim:
        return text + " (over the aim)"
    return text


def _edge(tedge):
    return f"{tedge[:-1]} ps"


def fall_text(after):
    if after["held"]:
        return "> 1"
    return "none" if after["fall_ns"] is None else f"{after['fall_ns']:.3f}"


def figure_rows(variants, results, limit):
    """Rows of the figures table, each a label and a cell a variant."""
    rows = []
    for edge in EDGES:
        rows.append((f"Read energy at {ENERGY_CORNER}, {_edge(edge)} edges (pJ, at most {limit['energy_pj']:g})",
                     [judged(result["energy"][edge][0], 3, limit["energy_pj"]) for result in results]))
        rows.append((f"Read energy with the SAE charge, {_edge(edge)} edges (pJ)",
                     [f"{sum(result['energy'][edge]):.3f}" for result in results]))

    groups = list(dict.fromkeys(group for result in results for group in result["split"].groups))
    rows.append((f"Read split by supply group, the larger at {ENERGY_CORNER}, {_edge(SPLIT_EDGE)} edges",
                 [energy.READS[result["split"].read] for result in results]))
    for group in groups:
        rows.append((f"Supply group {group.replace('_', ' ')} (pJ)",
                     [f"{result['split'].groups[group]:.3f}" if group in result["split"].groups else "-"
                      for result in results]))

    for corner in DELAY_CORNERS:
        for edge in EDGES:
            rows.append((f"Delay, larger read, at {corner}, {_edge(edge)} edges (ns, at most {limit['delay_ns']:g}, "
                         f"aim {limit['delay_aim_ns']:g})",
                         [judged(result["delay"][corner, edge], 3, limit["delay_ns"], limit["delay_aim_ns"])
                          for result in results]))

    kickback, glitch = [], []
    for result in results:
        (corner, _), value = result["kickback"]
        kickback.append(judged(value, 2, limit["kickback_mv"], detail=f" at {corner}"))
        (corner, edge), value = result["glitch"]
        glitch.append(judged(value, 2, limit["glitch_pct"], detail=f" at {corner}, {_edge(edge)}"))
    rows.append((f"Worst kickback, {_edge(KICKBACK_EDGE)} edges (mV, at most {limit['kickback_mv']:g})", kickback))
    rows.append((f"Worst glitch over the glitch rows (%, at most {limit['glitch_pct']:g})", glitch))

    largest = [largest_mean(variant.means) for variant in variants]
    rows.append(("Largest nominal offset, mean (mV)",
                 [f"{mean:+.2f} at {corner}, {row}" for (row, corner), mean in largest]))
    rows.append((f"Offset, mean + yield sigma x hand sigma (mV, at most {limit['offset_mv']:g})",
                 [judged(variant.offset_mv, 2, limit["offset_mv"], detail=f", {variant.yield_sigma:g} sigma")
                  for variant in variants]))
    rows.append(("Offset conditions set aside", [", ".join(variant.set_aside) or "none" for variant in variants]))

    after = [result["after"] for result in results]
    rows += [
        (f"DOUT peak after SAE falls, read of a zero ({ENERGY_CORNER}, {_edge(AFTER_EDGE)} edges, % of VDD)",
         [f"{item['peak_pct']:.2f}" for item in after]),
        ("DOUT below 10 % after SAE falls, read of a one (ns)", [fall_text(item) for item in after]),
        ("VDD energy in the ns after SAE falls, read of a one (pJ)", [f"{item['one_pj']:.3f}" for item in after]),
        ("VDD energy in the ns after SAE falls, read of a zero (pJ)", [f"{item['zero_pj']:.3f}" for item in after]),
        ("Mean VDD current in the ns after SAE falls, read of a one (uA)", [f"{item['one_ua']:.1f}" for item in after]),
        ("Mean VDD current in the ns after SAE falls, read of a zero (uA)",
         [f"{item['zero_ua']:.1f}" for item in after]),
    ]
    return rows


def size_rows(variants):
    roles = [role for role in design.ROLES if any(role in variant.devices for variant in variants)]
    rows = []
    for role in roles:
        cells = []
        for variant in variants:
            device = variant.devices.get(role)
            if device is None:
                cells.append("-")
                continue
            text = f"{device.fingers} x {device.finger_width:g} / {device.length:g}"
            cells.append(text if role in variant.sized else text + " (kept)")
        rows.append((role, cells))
    return rows


def _table(first, names, rows):
    lines = [f"| {first} | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    lines += [f"| {label} | " + " | ".join(cells) + " |" for label, cells in rows]
    return lines


def text(variants, results, limit, command):
    names = [variant.circuit for variant in variants]
    files = [(f"{variant.path}", f"{variant.wiring.path} ({variant.wiring.kind})") for variant in variants]
    lines = [
        f"# Variants of {CELL}",
        "",
        f"Generated by '{command}'. Do not edit.",
        "",
        f"Nominal read runs of each design file with its own wiring file, in {spice.RUNS / FOLDER}. A figure over "
        f"its row's bound is marked, and a delay over the sizing's aim of the bound less {100 * MARGIN:g} % as well.",
        "",
    ]
    lines += _table("Figure", names, [("Design file", [path for path, _ in files]),
                                      ("Wiring file", [layer for _, layer in files])]
                    + figure_rows(variants, results, limit))
    lines += ["", "## Sizes", "",
              "Fingers x finger width / length in um. A role marked kept was not sized and keeps its start size.", ""]
    lines += _table("Role", names, size_rows(variants))
    return "\n".join(lines) + "\n"


# COMMAND
def command(paths, out, config=spice.CONFIG, workers=None):
    if workers is not None and workers < 1:
        raise DesignError(f"--workers {workers} is not a count of runs")
    variants = [load(path) for path in paths]
    circuits = [variant.circuit for variant in variants]
    twice = sorted({circuit for circuit in circuits if circuits.count(circuit) > 1})
    if twice:
        raise DesignError(f"more than one design file of {', '.join(twice)}, "
                          f"whose runs would share {spice.RUNS / FOLDER}/")
    limit = bounds(config)
    results = measure(variants, config, workers=workers)
    words = ["birsa variants", *(str(path) for path in paths), f"--out {out}"]
    if Path(config) != spice.CONFIG:
        words.append(f"--config {config}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(variants, results, limit, " ".join(words)))
    return out
