import math

from birsa import netlist, spice, study
from birsa.design_error import DesignError
from birsa.sizing.decks import cells_text, offset_searches
from birsa.sizing.settings import CONFIG, DEFAULT_EDGE, cell_config

SHIFT_MV = 20.0


def offset_rows(config=CONFIG):
    """Name, SAE edge and corners of every 3-sigma row of the offset bench."""
    all_corners = study.corners(config)
    rows = []
    for row in study.spec_rows(config):
        if row.get("figure") != "offset.offset_mv" or row.get("statistic") != "3sigma":
            continue
        tedge = row.get("at", {}).get("tedge", DEFAULT_EDGE)
        if not isinstance(tedge, str):
            raise DesignError(f"row {row['name']} of {config} runs at more than one SAE edge, {tedge}")
        rows.append((row["name"], tedge, row.get("corners", all_corners)))
    if not rows:
        raise DesignError(f"configuration {config} has no 3-sigma row of offset.offset_mv")
    return rows


def conditions(rows):
    """Each (corner, SAE edge) that an offset row needs, once."""
    return list(dict.fromkeys((corner, tedge) for _, tedge, corners in rows for corner in corners))


def sensitivities(devices, settings, tag, needed, wiring=None, circuit="sa_cross"):
    """Nominal offset and the input-referred shift of a known step on N1 and on P1.

    The searches of one corner share a deck, one nominal search and one with
    each step for every SAE edge needed there.
    """
    shift = SHIFT_MV * 1e-3
    edges = {}
    for corner, tedge in needed:
        edges.setdefault(corner, []).append(tedge)
    runs, cases_of = [], {}
    for corner, corner_edges in edges.items():
        cases = [(tedge, shift_n, shift_p) for tedge in corner_edges
                 for shift_n, shift_p in ((0, 0), (shift, 0), (0, shift))]
        body = (cells_text(devices, shifts=True, wiring=wiring, circuit=circuit)
                + offset_searches(settings, cases, netlist.cell_of(circuit)))
        figures = tuple(f"offset_mv_{number}" for number in range(1, len(cases) + 1))
        runs.append(spice.Run(f"{tag}/offset_{corner}", body, corner, 1, figures, may_fail=figures,
                              config=cell_config(netlist.cell_of(circuit))))
        cases_of[corner] = figures

    # A search that finds no decision within +-VDD/2 prints no figure; its
    # condition is None, because the latch there does not decide at all.
    found = {}
    for (corner, corner_edges), result in zip(edges.items(), spice.simulate_all(runs), strict=True):
        values = iter(result[name] for name in cases_of[corner])
        for tedge in corner_edges:
            nominal, pair, load = (next(values) for _ in range(3))
            if None in (nominal, pair, load):
                found[corner, tedge] = None
                continue
            found[corner, tedge] = {
                "mean_mv": nominal,
                "pair": abs(pair - nominal) / SHIFT_MV,
                "load": abs(load - nominal) / SHIFT_MV,
            }
    return found


def hand_sigma(devices, coefficients, corner, sensitivity):
    total = 0.0
    for role, polarity in (("pair", "n"), ("load", "p")):
        device = devices[role]
        fitted = coefficients[polarity].get(corner, coefficients[polarity]["all"])
        total += (sensitivity[role] * fitted / math.sqrt(device.finger_width * device.length * device.fingers)) ** 2
    return math.sqrt(total)


def worst_offset(devices, coefficients, measured, yield_sigma, kept=None):
    """The largest |mean| + yield_sigma x hand sigma over corners and edges, or over those kept."""
    judged = [(corner, values) for (corner, tedge), values in measured.items()
              if values is not None and (kept is None or (corner, tedge) in kept)]
    if not judged:
        raise DesignError("no offset condition is left to judge the pairs by")
    return max(abs(values["mean_mv"]) + yield_sigma * hand_sigma(devices, coefficients, corner, values)
               for corner, values in judged)
