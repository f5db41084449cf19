import math
from dataclasses import dataclass

from birsa import netlist, spice, study
from birsa.design import ROLES
from birsa.design_error import DesignError
from birsa.sizing.decks import bench_body, cells_text, offset_searches, read_body
from birsa.sizing.settings import CONFIG, DEFAULT_EDGE, EDGES, ENERGY_CORNER, MARGIN, cell_config

READ_FIGURES = ("delay_ns", "kickback_mv", "glitch_pct", "energy_pj", "sae_pj")
READ_MAY_FAIL = ("dout_rise", "delay_one_ns", "delay_ns")   # a read of a one that never reaches 90 %
WINDOW = 0.05       # of the best figure, where no candidate meets a row
TIE = 0.01          # of the least energy, within which candidates count as equal


@dataclass(frozen=True)
class Check:
    row: str
    bench: str                  # read, idle or offset
    figure: str
    limit: float                # the row's bound less the margin
    bound: float                # the row's bound
    conditions: tuple           # (corner, SAE edge), the edge None for the idle bench
    unit: str = ""


@dataclass(frozen=True, eq=False)
class OffsetCheck(Check):
    """The offset target: the nominal offset plus yield sigma times the hand sigma of the pairs."""
    sigma: object = None        # (devices, corner, tedge) -> hand sigma in mV


def checks(config=CONFIG, margin=MARGIN):
    """Every row of the read and idle benches but the energy's, at its bound less the margin.

    The read energy is what the sizing minimises, so it is no check.
    """
    all_corners = study.corners(config)
    found = []
    for row in study.spec_rows(config):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench not in ("read", "idle") or figure == "energy_pj" or row.get("stretch"):
            continue
        if "max" not in row or "min" in row:
            raise DesignError(f"row {row['name']} of {config} is not an upper bound, which the sizing expects")
        tedge = row.get("at", {}).get("tedge", DEFAULT_EDGE) if bench == "read" else None
        if bench == "read" and not isinstance(tedge, str):
            raise DesignError(f"row {row['name']} of {config} runs at more than one SAE edge, {tedge}")
        corners = row.get("corners", all_corners)
        found.append(Check(row["name"], bench, figure, row["max"] * (1 - margin), row["max"],
                           tuple((corner, tedge) for corner in corners), row.get("unit", "")))
    if not any(check.figure == "delay_ns" for check in found):
        raise DesignError(f"configuration {config} has no row of read.delay_ns")
    if ENERGY_CORNER not in all_corners:
        raise DesignError(f"configuration {config} has no corner {ENERGY_CORNER} for the read energy")
    return found


def energy_checks(config=CONFIG):
    """The rows of the read energy at the energy corner, the one corner where the sizing reads it."""
    found = []
    for row in study.spec_rows(config):
        if row.get("figure") != "read.energy_pj" or row.get("stretch"):
            continue
        tedge = row.get("at", {}).get("tedge", DEFAULT_EDGE)
        if ENERGY_CORNER not in row.get("corners", study.corners(config)) or tedge not in EDGES:
            continue
        found.append(Check(row["name"], "read", "energy_pj", row["max"], row["max"], ((ENERGY_CORNER, tedge),),
                           row.get("unit", "")))
    return found


def read_conditions(found):
    """Each (corner, SAE edge) of a read run, with both edges at the energy corner."""
    wanted = [condition for check in found if check.bench == "read" for condition in check.conditions]
    return list(dict.fromkeys(wanted + [(ENERGY_CORNER, edge) for edge in EDGES]))


def idle_corners(found):
    return list(dict.fromkeys(corner for check in found if check.bench == "idle" for corner, _ in check.conditions))


@dataclass
class Evaluation:
    devices: dict
    figures: dict               # (bench, corner, tedge): {figure: value}

    def value(self, check, corner, tedge):
        try:
            value = self.figures[check.bench, corner, tedge][check.figure]
        except KeyError:
            raise DesignError(f"no {check.bench} run at {corner} {tedge or ''} for row {check.row}") from None
        if value is None:
            return math.inf
        if isinstance(check, OffsetCheck):
            return abs(value) + check.sigma(self.devices, corner, tedge)
        return value

    def worst(self, check):
        """The largest figure of a row over its corners, infinite where a read gave no delay."""
        return max(self.value(check, corner, tedge) for corner, tedge in check.conditions)

    def energy(self, edge):
        return self.figures["read", ENERGY_CORNER, edge]["energy_pj"]

    def sae(self, edge):
        return self.figures["read", ENERGY_CORNER, edge]["sae_pj"]

    def reads(self):
        """Whether the read of a one reaches full rail at every condition run."""
        return all(result["delay_ns"] is not None for (bench, _, _), result in self.figures.items() if bench == "read")

    def objective(self):
        """Read energy with the SAE charge, the larger of both SAE edges at the energy corner."""
        return max(self.energy(edge) + self.sae(edge) for edge in EDGES)

    def excess(self, check):
        return self.worst(check) / check.limit


def offset_conditions(found):
    return list(dict.fromkeys(condition for check in found if check.bench == "offset" for condition in check.conditions))


def evaluate(designs, settings, found, tag, wiring=None, circuit="sa_cross"):
    """Nominal read, idle and offset runs of each (name, devices) at every condition of the checks."""
    reads, idles, offsets = read_conditions(found), idle_corners(found), offset_conditions(found)
    cell = netlist.cell_of(circuit)
    config = cell_config(cell)
    runs, keys = [], []
    for name, devices in designs:
        cells = cells_text(devices, wiring=wiring, circuit=circuit)
        for corner, tedge in reads:
            runs.append(spice.Run(f"{tag}/{name}/read_{corner}_{tedge}", cells + read_body(settings, tedge, cell),
                                  corner, 1, READ_FIGURES, may_fail=READ_MAY_FAIL, config=config))
            keys.append((name, ("read", corner, tedge)))
        for corner in idles:
            runs.append(spice.Run(f"{tag}/{name}/idle_{corner}", cells + bench_body("idle", settings, cell=cell),
                                  corner, 1, ("current_na",), config=config))
            keys.append((name, ("idle", corner, None)))
        if offsets:
            # One deck a corner, one search for each of its SAE edges
            shifted = cells_text(devices, shifts=True, wiring=wiring, circuit=circuit)
            edges = {}
            for corner, tedge in offsets:
                edges.setdefault(corner, []).append(tedge)
            for corner, corner_edges in edges.items():
                names = tuple(f"offset_mv_{number}" for number in range(1, len(corner_edges) + 1))
                body = shifted + offset_searches(settings, [(tedge, 0, 0) for tedge in corner_edges], cell)
                runs.append(spice.Run(f"{tag}/{name}/offset_{corner}", body, corner, 1, names, may_fail=names,
                                      config=config))
                keys.append((name, ("offset", corner, tuple(corner_edges))))

    figures = {name: {} for name, _ in designs}
    for (name, key), result in zip(keys, spice.simulate_all(runs), strict=True):
        if key[0] == "offset":
            for number, tedge in enumerate(key[2], start=1):
                figures[name]["offset", key[1], tedge] = {"offset_mv": result[f"offset_mv_{number}"]}
            continue
        for figure in ("delay_ns", "current_na"):
            if result.get(figure) is not None and result[figure] < 0:
                raise DesignError(f"{tag}/{name}: the {key[0]} run at {key[1]} gave {figure} = {result[figure]}")
        figures[name][key] = result
    return [Evaluation(devices, figures[name]) for name, devices in designs]


# CHOICE
def gate_area(devices, roles):
    return sum(devices[role].width * devices[role].length for role in roles)


def meeting(evaluations, found):
    return [item for item in evaluations if all(item.worst(check) <= check.limit for check in found)]


def choose(evaluations, found, roles=None, present=None):
    """The candidate of least energy among those that read at every condition and meet every check.

    Where no candidate meets every check, the checks that the fewest
    candidates meet give way, one at a time, until some candidate meets the
    rest. Of a check that gave way, only the candidates within WINDOW of
    the best figure among those are kept, and none worse than the present
    design where it is among them, so that a row that gives way in sweep
    after sweep never drifts. Energies within TIE of the least count as
    equal, and then the smallest gate area of the roles swept wins.
    Returns the chosen evaluation and the names of the rows that gave way.
    """
    if not evaluations:
        raise DesignError("no candidate to choose from")

    # A design whose read of a one never reaches full rail somewhere does not
    # work at all: it could meet the kickback or glitch rows only for that.
    evaluations = [item for item in evaluations if item.reads()]
    if not evaluations:
        raise DesignError("no candidate reads a one to full rail at every condition")
    kept, unmet = list(found), []
    legal = meeting(evaluations, kept)
    while not legal:
        hardest = min(kept, key=lambda check: sum(item.worst(check) <= check.limit for item in evaluations))
        kept.remove(hardest)
        unmet.append(hardest)
        legal = meeting(evaluations, kept)
    now = next((item for item in legal if present is not None and item.devices == present), None)
    for check in unmet:
        best = min(item.worst(check) for item in legal)
        limit = best * (1 + WINDOW) if now is None else min(best * (1 + WINDOW), max(best, now.worst(check)))
        legal = [item for item in legal if item.worst(check) <= limit]

    least = min(item.objective() for item in legal)
    equal = [item for item in legal if item.objective() <= least * (1 + TIE)]
    roles = roles or [role for role in ROLES if role in legal[0].devices]
    chosen = min(equal, key=lambda item: (round(gate_area(item.devices, roles), 6), item.objective()))
    return chosen, [check.row for check in found if check in unmet]
