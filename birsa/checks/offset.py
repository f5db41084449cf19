import math

from birsa import study
from birsa.design_error import DesignError
from birsa.toml_file import read_toml

FACTOR = 1.5
EXTRACTED = study.EXTRACTED
UNIT = "mV"


def check(cell, design, config, values):
    rows = offset_rows(cell, config)
    hand = hand_sigmas(design, config, rows)
    lines = study.read_values(values)
    drawn = layout_of(cell, config)

    # RATIO AT EVERY CORNER
    table = []
    netlists = {}
    for row in rows:
        netlists[row["name"]], sigmas = monte_carlo(values, row, lines)
        if drawn and netlists[row["name"]] != EXTRACTED:
            raise DesignError(f"configuration {config} draws {cell} ({drawn}), so its offset must be read on the "
                              f"extracted netlist, and {values} holds only schematic values of row {row['name']}")
        for corner, sigma in sigmas.items():
            table.append((row["name"], corner, hand[row["name"]][corner], sigma))

    # REPORT
    text = report(cell, values, table, netlists)
    beyond = [line for line in table if not 1 / FACTOR <= line[2] / line[3] <= FACTOR]
    if beyond:
        name, corner, _, _ = worst(beyond)
        raise DesignError(
            f"the hand sigma of {design} and the Monte Carlo sigma of {values} differ by more than a factor "
            f"of {FACTOR:g} at {len(beyond)} of {len(table)} corners, the worst being {name} at {corner}\n\n{text}")
    return text


def layout_of(cell, config):
    """The layout that the configuration gives the cell, or "" while it has none."""
    layout = ""
    for data in study.configurations(config):
        layout = data.get("library", {}).get("layout", layout)
    for data in study.configurations(config):
        for one in data.get("cell", []):
            if one.get("name") == cell and "layout" in one:
                layout = one["layout"]
    if not isinstance(layout, str):
        raise DesignError(f"configuration {config} gives {cell} a layout that is not a path")
    return layout.replace("{cell}", cell)


def offset_rows(cell, config):
    named = [one.get("name") for data in study.configurations(config) for one in data.get("cell", [])]
    if cell not in named:
        raise DesignError(f"configuration {config} has no [[cell]] named {cell}")
    corner_names = study.corners(config)
    rows = []
    for row in study.spec_rows(config):
        if row.get("statistic") != "3sigma":
            continue
        row = dict(row, corners=row.get("corners", corner_names))
        if not row["corners"]:
            raise DesignError(f"configuration {config} gives row {row['name']} no corner")
        rows.append(row)
    if not rows:
        raise DesignError(f"configuration {config} has no [[spec]] row with statistic = \"3sigma\"")
    return rows


def hand_sigmas(design, config, rows):
    data = read_toml(design, "design file")
    table = data.get("hand_sigma_mv")
    if not isinstance(table, dict):
        raise DesignError(f"design file {design} has no [hand_sigma_mv] table")

    # Every name must be a 3sigma row, because the hand figure is a sigma about the mean
    known = {row["name"]: row for row in study.spec_rows(config)}
    for name in table:
        if name not in known:
            raise DesignError(f"design file {design} has hand_sigma_mv.{name}, and configuration {config} has no such row")
        if known[name].get("statistic") != "3sigma":
            raise DesignError(f"design file {design} has hand_sigma_mv.{name}, and row {name} of configuration {config} "
                              f"is not a 3sigma row")

    hand = {}
    for row in rows:
        name = row["name"]
        corners = table.get(name)
        if not isinstance(corners, dict):
            raise DesignError(f"design file {design} has no [hand_sigma_mv.{name}] table")
        for corner in corners:
            if corner not in row["corners"]:
                raise DesignError(f"design file {design} has hand_sigma_mv.{name}.{corner}, a corner at which "
                                  f"configuration {config} does not run row {name}")
        for corner in row["corners"]:
            if corner not in corners:
                raise DesignError(f"design file {design} has no hand sigma of row {name} at {corner}")
            value = corners[corner]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise DesignError(f"design file {design}: hand_sigma_mv.{name}.{corner} = {value!r} is not a positive number")
        hand[name] = {corner: float(corners[corner]) for corner in row["corners"]}
    return hand


def monte_carlo(values, row, lines):
    """The netlist read and the Monte Carlo sigma at each corner of one row."""
    name = row["name"]
    mine = [line for line in lines if line["row"] == name]
    if not mine:
        raise DesignError(f"{values} holds no value of row {name}")
    for line in mine:
        if line["netlist"] not in ("schematic", EXTRACTED):
            raise DesignError(f"{values} holds row {name} on netlist {line['netlist']!r}, neither the schematic nor {EXTRACTED}")
        if line["corner"] not in row["corners"]:
            raise DesignError(f"{values} holds row {name} at {line['corner']!r}, a corner at which the configuration does not run it")
        if line["unit"] != UNIT:
            raise DesignError(f"{values} holds row {name} in {line['unit']!r}, not {UNIT}")

    # The extracted values are read wherever signoff has them, and never mixed with the schematic's
    netlist = EXTRACTED if any(line["netlist"] == EXTRACTED for line in mine) else "schematic"
    sigmas = {}
    for corner in row["corners"]:
        found = sorted(line["value"] for line in mine if line["corner"] == corner and line["netlist"] == netlist)
        if not found:
            raise DesignError(f"{values} has no {netlist} value of row {name} at {corner}")
        if len(found) != 2:
            raise DesignError(f"{values} holds {len(found)} {netlist} values of row {name} at {corner}, "
                              f"not the two of mean - 3 sigma and mean + 3 sigma")
        sigmas[corner] = (found[1] - found[0]) / 6
        if sigmas[corner] <= 0:
            raise DesignError(f"{values} gives row {name} a Monte Carlo sigma of zero at {corner}")
    return netlist, sigmas


def worst(table):
    """The line whose ratio is farthest from 1, above or below."""
    return max(table, key=lambda line: abs(math.log(line[2] / line[3])))


def report(cell, values, table, netlists):
    lines = [
        f"Offset of {cell}: hand sigma against the Monte Carlo sigma of {values}",
        "",
        "| Row | Corner | Hand (mV) | Monte Carlo (mV) | Ratio |",
        "|---|---|---|---|---|",
    ]
    for name, corner, hand, sigma in table:
        lines.append(f"| {name} | {corner} | {hand:g} | {sigma:.3f} | {hand / sigma:.3f} |")
    lines.append("")

    # NETLIST READ
    extracted = [name for name, netlist in netlists.items() if netlist == EXTRACTED]
    schematic = [name for name, netlist in netlists.items() if netlist == "schematic"]
    if extracted:
        lines.append(f"Read on the extracted netlist: {', '.join(extracted)}.")
    if schematic:
        lines.append(f"Read on the schematic, as the configuration gives {cell} no layout yet: {', '.join(schematic)}.")

    name, corner, hand, sigma = worst(table)
    ratio = hand / sigma
    side = "above" if ratio >= 1 else "below"
    lines.append(f"Worst ratio: {ratio:.3f} at {name} {corner}, the hand sigma a factor of "
                 f"{max(ratio, 1 / ratio):.3f} {side} the Monte Carlo sigma (limit {FACTOR:g}).")
    return "\n".join(lines)
