import fnmatch
import math
from dataclasses import dataclass
from pathlib import Path

from birsa import netlist, study
from birsa.design_error import DesignError
from birsa.sizing.offset import hand_sigma
from birsa.sizing.settings import TARGET

PASS, OPEN, FAIL = "SIZING PASS", "SIZING OPEN", "SIZING FAIL"


@dataclass(frozen=True)
class Miss:
    row: str
    kind: str                   # row or aim
    value: float                # inf where the read of a one never reaches full rail
    limit: float                # what the figure is held to: the row's bound, or the aim under it
    bound: float                # the row's bound
    unit: str
    condition: tuple            # worst (corner, SAE edge), the edge None for the idle bench
    count: int = 1              # conditions that miss
    of: int = 1                 # conditions judged
    note: str = ""

    def text(self):
        corner, tedge = self.condition
        where = f"{corner} {tedge[:-1]} ps" if tedge else corner
        unit = f" {self.unit}" if self.unit else ""
        figure = "no full-rail output" if math.isinf(self.value) else f"{self.value:.4g}{unit}"
        if self.kind == "row":
            against = f"limit {self.limit:.4g}{unit}"
        else:
            against = f"aim {self.limit:.4g}{unit}, {100 * (1 - self.limit / self.bound):.3g} % under the {self.bound:.4g}{unit} row"
        spread = f", {self.count} of {self.of} conditions" if self.of > 1 else ""
        if self.note:
            return f"{self.row} at {where}: {self.note} ({against}{spread})"
        return f"{self.row} {figure} at {where} ({against}{spread})"


def _judged(evaluation, check, limit, kind):
    """A miss of one row or aim at its worst condition, or None; the first condition wins a tie."""
    values = [(evaluation.value(check, *condition), condition) for condition in check.conditions]
    over = [item for item in values if not item[0] <= limit]
    if not over:
        return None
    value, condition = max(over, key=lambda item: item[0])
    return Miss(check.row, kind, value, limit, check.bound, check.unit, condition, len(over), len(values))


def _offsets(result):
    """mean + yield sigma x hand sigma of each offset row at each condition kept, and its conditions set aside."""
    devices, measured, coefficients = result["devices"], result["measured"], result["coefficients"]
    sigmas = result["settings"].yield_sigma
    found = []
    for row, tedge, corners in result["rows"]:
        conditions = [(corner, tedge) for corner in corners]
        judged = [(abs(measured[condition]["mean_mv"])
                   + sigmas * hand_sigma(devices, coefficients, condition[0], measured[condition]), condition)
                  for condition in conditions
                  if condition in result["kept"] and measured.get(condition) is not None]
        aside = [condition for condition in conditions if condition in result["set_aside"]
                 or measured.get(condition) is None]
        found.append((row, judged, aside))
    return found


def misses(result):
    """Each row of the specification and each aim that the sized design misses, rows first."""
    evaluation, bounds = result["evaluation"], result["bounds"]
    rows, aims = [], []
    for check in result["checks"]:
        row = _judged(evaluation, check, check.bound, "row")
        aim = None if row else _judged(evaluation, check, check.limit, "aim")
        rows += [row] if row else []
        aims += [aim] if aim else []
    for check in result.get("energy_checks", []):
        row = _judged(evaluation, check, check.bound, "row")
        rows += [row] if row else []

    # Offset: the hand estimate against the row and against the target, whatever step gave way
    bound = bounds["offset_mv"]
    for row, judged, aside in _offsets(result):
        of = len(judged) + len(aside)
        if aside:
            rows.append(Miss(row, "row", math.nan, bound, bound, "mV", aside[0], len(aside), of,
                             "not judged, as the read misses the delay row there or the search finds no decision"))
        for limit, kind, found in ((bound, "row", rows), (TARGET * bound, "aim", aims)):
            over = [item for item in judged if item[0] > limit]
            if over:
                value, condition = max(over, key=lambda item: item[0])
                found.append(Miss(row, kind, value, limit, bound, "mV", condition, len(over), of))
                break
    return rows, aims


def pending_keys(path):
    """The keys of a pending list, one a row; a row that can't be read fails."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"pending list {path} not found")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        if key.count(":") < 1:
            raise DesignError(f"pending list {path} line {number}: {key} is not a key of the form NAME:CHECK[:ITEM]")
        keys.append(key)
    return keys


def drawn(config, cell):
    """Whether the configuration judges the cell on a layout; one with layout = "" holds its schematic."""
    return not any(table.get("name") == cell and table.get("layout") == ""
                   for data in study.configurations(config) for table in data.get("cell", []))


def listed(cell, miss, keys, on_layout=True):
    """Whether a pending key names the row as the sizing judges it, on the schematic.

    A cell that is not drawn has every row open until it is, so only its
    ROW/schematic items say that the schematic misses a row.
    """
    items = (f"{cell}:spec:{miss.row}/schematic",) + ((f"{cell}:spec:{miss.row}",) if on_layout else ())
    return any(fnmatch.fnmatchcase(item, key) for key in keys for item in items)


def verdict(result, pending=None):
    """The verdict line and whether the run passes: every row met, or every row missed listed as open."""
    rows, aims = misses(result)
    names = list(dict.fromkeys(miss.row for miss in rows))
    aim_words = f"; aims missed: {', '.join(dict.fromkeys(miss.row for miss in aims))}" if aims else ""
    if not rows:
        return f"{PASS}: every row met{aim_words}", True
    cell = netlist.cell_of(result["circuit"])
    keys = pending_keys(pending) if pending else []
    on_layout = result.get("drawn", True)
    unlisted = [name for name in names
                if not any(listed(cell, miss, keys, on_layout) for miss in rows if miss.row == name)]
    if pending and not unlisted:
        return f"{OPEN}: misses {', '.join(names)}, each open in {pending}{aim_words}", True
    where = f", not open in {pending}: {', '.join(unlisted)}" if pending else ""
    return f"{FAIL}: misses {', '.join(names)}{where}{aim_words}", False
