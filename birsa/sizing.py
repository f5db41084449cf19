import math
import re
from dataclasses import dataclass
from pathlib import Path

from birsa import design, kit, mismatch, netlist, spice, study
from birsa.design import Device
from birsa.design_error import DesignError
from birsa.layout import cells

CONFIG = Path("signoff/sa_cross.toml")
START = Path("design/sa_cross.start.toml")
CHOSEN = ("pair", "load", "foot")
SHIFT_MV = 20.0
TARGET = 0.75                   # of the offset row, for mean + yield-sigma x hand sigma
PERIPHERY_HEIGHT_UM = 14.0      # two device rows for the gates, foot, head and logic
ENERGY_CORNER = "ff_125C_3v63"
EDGES = ("100p", "500p")        # of the Monte Carlo outside CI
DEFAULT_EDGE = "100p"           # the benches' own tedge
PASSES = 3
FOOT_WINDOW = 0.05              # of the fastest foot's delay
FOOT_GLITCH = 0.25              # of the glitch row, for a foot to count
MIN_SWING_MV = 100.0
MAX_ENERGY_RUNS = 12
LOST_SHOWN = 8

# CANDIDATE GEOMETRIES, ON THE 0.005 UM GRID
FINGER_WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
LENGTHS = (0.5, 0.6, 0.7, 0.8, 1.0, 1.2)
FINGER_COUNTS = (4, 8)
FOOT_WIDTHS = (0.42, 0.7, 1.0, 1.5, 2.0, 3.0)
FOOT_LENGTHS = (0.5, 0.7, 1.0)


@dataclass(frozen=True)
class Loss:
    tag: str
    kind: str                   # target, energy or height
    pair: Device
    load: Device
    offset_mv: float
    energy_pj: float | None
    reason: str


@dataclass(frozen=True)
class Settings:
    bitline_cap: float          # F
    precharge: float            # fraction of VDD
    yield_sigma: float
    read_current: float = 50e-6  # A, the bitcell's, until it is drawn


def parse_value(text):
    """A SPICE number such as 0.3p or 50u."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumk])?\s*", str(text), re.I)
    if not match:
        raise DesignError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2) and match.group(2).lower()]


def limits(config=CONFIG):
    rows = {row["name"]: row for row in study.spec_rows(config)}
    try:
        return {
            "offset_mv": rows["offset"]["max"],
            "energy_pj": rows["energy"]["max"],
            "area_um2": rows["area"]["max"],
            "width_um": rows["width"]["max"],
            "delay_ns": rows["delay"]["max"],
            "current_na": rows["disabled_current"]["max"],
            "glitch_pct": rows["glitch"]["max"],
        }
    except KeyError as error:
        raise DesignError(f"configuration {config} lacks the row or bound {error.args[0]}") from None


# NETLISTS AND DECKS
def cells_text(devices, shifts=False):
    """The amplifier and both pairs, with a source of {shift_n} and {shift_p} in series with the gates of N1 and P1."""
    texts = {cell: netlist.spice(cell, devices, "the sizing step") for cell in ("sa_cross", "sa_cross_pair", "sa_cross_load")}
    if shifts:
        for device, cell, source, body, role, parameter in (("N1", "sa_cross_pair", "F", "VSS", "pair", "shift_n"),
                                                            ("P1", "sa_cross_load", "H", "VDD", "load", "shift_p")):
            text = texts[cell]
            header = f".subckt {cell} Q QB {source} {body}\n"
            text, fingers = re.subn(rf"^(X{device}(_\d+)? Q) QB ", r"\1 QB_SHIFT ", text, flags=re.M)
            if fingers != devices[role].fingers or header not in text:
                raise DesignError(f"the shift could not be placed on the gates of {device}")
            texts[cell] = text.replace(header, header + f"Vshift QB_SHIFT QB {{{parameter}}}\n")
        texts["sa_cross"] = ".param shift_n=0 shift_p=0\n" + texts["sa_cross"]
    return "".join(texts.values())


def bench_body(bench, settings, tedge=None, **params):
    """A bench of benches/ for an own run, at the settings' precharge and bitline capacitance.

    tedge and params (such as iread or swing) replace the bench's own .param lines.
    """
    lines = Path("benches", f"{bench}.sp").read_text().splitlines()
    body = "\n".join(lines[1:-1] if lines[-1].strip() == ".end" else lines[1:])
    replacements = [("{vdd/2", f"{{vdd*{settings.precharge:g}")]
    if bench in ("read", "ramp"):
        capacitance = f"{settings.bitline_cap * 1e15:g}f"
        replacements += [("Cbl NBL 0 0.3p", f"Cbl NBL 0 {capacitance}"), ("Cblb NBLB 0 0.3p", f"Cblb NBLB 0 {capacitance}")]
    if tedge:
        replacements.append((".param tedge=100p", f".param tedge={tedge}"))
    for name, value in params.items():
        found = re.search(rf"^\.param {name}=\S+$", body, re.M)
        if not found:
            raise DesignError(f"benches/{bench}.sp has no .param {name}")
        replacements.append((found.group(0), f".param {name}={value}"))
    for old, new in replacements:
        if old not in body:
            raise DesignError(f"benches/{bench}.sp no longer holds {old!r}")
        body = body.replace(old, new)
    return body


def offset_searches(settings, cases):
    """The offset bench's search, run once for each (tedge, shift_n, shift_p) in one deck.

    Model loading takes most of a run, so the searches of one corner share a deck.
    """
    body = bench_body("offset", settings)
    head, control = body.split(".control\n")
    search, tail = control.split(".endc")
    printed = 'echo "offset_mv = $&offset_mv"'
    if printed not in search:
        raise DesignError("benches/offset.sp no longer prints offset_mv as the sizing step expects")
    blocks = []
    for number, (tedge, shift_n, shift_p) in enumerate(cases, start=1):
        blocks.append(f"alterparam tedge = {parse_value(tedge):g}\nalterparam shift_n = {shift_n:g}\n"
                      f"alterparam shift_p = {shift_p:g}\n"
                      + search.replace(printed, f'echo "offset_mv_{number} = $&offset_mv"'))
    return head + ".control\n" + "".join(blocks) + ".endc" + tail


# OFFSET SENSITIVITIES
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


def sensitivities(devices, settings, tag, needed):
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
        body = cells_text(devices, shifts=True) + offset_searches(settings, cases)
        figures = tuple(f"offset_mv_{number}" for number in range(1, len(cases) + 1))
        runs.append(spice.Run(f"{tag}/offset_{corner}", body, corner, 1, figures))
        cases_of[corner] = figures

    found = {}
    for (corner, corner_edges), result in zip(edges.items(), spice.simulate_all(runs), strict=True):
        values = iter(result[name] for name in cases_of[corner])
        for tedge in corner_edges:
            nominal, pair, load = (next(values) for _ in range(3))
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


def worst_offset(devices, coefficients, measured, yield_sigma):
    """The largest |mean| + yield_sigma x hand sigma over corners and edges."""
    return max(abs(values["mean_mv"]) + yield_sigma * hand_sigma(devices, coefficients, corner, values)
               for (corner, _), values in measured.items())


# CANDIDATES
def outline(role, device, devices):
    cell = {"pair": "sa_cross_pair", "load": "sa_cross_load"}[role]
    (x0, y0), (x1, y1) = cells.build(cell, dict(devices, **{role: device})).top_level()[0].bounding_box()
    return round(x1 - x0, 3), round(y1 - y0, 3)


def candidates(role, devices, width_limit):
    model = devices[role].model
    found = []
    for finger_width in FINGER_WIDTHS:
        for length in LENGTHS:
            for fingers in FINGER_COUNTS:
                device = Device(model, finger_width, length, fingers)
                width, height = outline(role, device, devices)
                if width <= width_limit:
                    found.append((device, width, height))
    return found


def energy(devices, settings, name):
    body = cells_text(devices) + bench_body("read", settings, "500p")
    return spice.simulate(spice.Run(name, body, ENERGY_CORNER, 1, ("energy_pj",)))["energy_pj"]


def area(device):
    return device.finger_width * device.length * device.fingers


def order(item):
    """Smallest area first, then the lower cell, then the shorter gate."""
    device, _, height = item
    return round(area(device), 6), height, device.length, device.fingers, device.finger_width


# FOOT
def corner_groups(corner_names, config=CONFIG):
    """Slow corners for delay, fast ones for energy, hot ones for the disabled current."""
    known = spice.corners(config)
    missing = [name for name in corner_names if name not in known]
    if missing:
        raise DesignError(f"corners {', '.join(missing)} are not in {config}")
    chosen = [known[name] for name in corner_names]
    hottest = max(corner.temp for corner in chosen)
    groups = {
        "slow": [c.name for c in chosen if c.process == "ss"],
        "fast": [c.name for c in chosen if c.process == "ff"],
        "hot": [c.name for c in chosen if c.temp == hottest],
    }
    for group, names in groups.items():
        if not names:
            raise DesignError(f"the configuration has no {group} corner for the foot sweep")
    return groups


def foot_sweep(devices, settings, groups, tag):
    """Nominal read transients and operating points of every foot candidate."""
    model = devices["foot"].model
    feet = [Device(model, width, length, 1) for width in FOOT_WIDTHS for length in FOOT_LENGTHS]
    runs, keys = [], []
    for foot in feet:
        trial = dict(devices, foot=foot)
        cells = cells_text(trial)
        name = f"{tag}/w{foot.finger_width:g}_l{foot.length:g}"
        for corner in groups["slow"] + groups["fast"]:
            runs.append(spice.Run(f"{name}/read_{corner}", cells + bench_body("read", settings),
                                  corner, 1, ("delay_ns", "energy_pj", "glitch_pct")))
            keys.append((foot, "read", corner))
        for corner in groups["hot"]:
            runs.append(spice.Run(f"{name}/idle_{corner}", cells + bench_body("idle", settings),
                                  corner, 1, ("current_na",)))
            keys.append((foot, "idle", corner))
    return sweep_table(feet, keys, spice.simulate_all(runs), groups)


def sweep_table(feet, keys, results, groups):
    figures = {}
    for (foot, bench, corner), result in zip(keys, results, strict=True):
        for name, value in result.items():
            if name in ("delay_ns", "current_na") and value < 0:
                raise DesignError(f"the foot sweep's {bench} run at {corner} gave {name} = {value}")
            figures[foot, name, corner] = value
    table = []
    for foot in feet:
        try:
            table.append({
                "foot": foot,
                "delay_ns": max(figures[foot, "delay_ns", corner] for corner in groups["slow"]),
                "glitch_pct": max(figures[foot, "glitch_pct", corner] for corner in groups["slow"] + groups["fast"]),
                "energy_pj": max(figures[foot, "energy_pj", corner] for corner in groups["fast"]),
                "current_na": max(figures[foot, "current_na", corner] for corner in groups["hot"]),
            })
        except KeyError as error:
            raise DesignError(f"the foot sweep has no {error.args[0][1]} of foot {foot} at {error.args[0][2]}") from None
    return table


def choose_foot(table, bounds):
    """The smallest foot whose delay is within FOOT_WINDOW of the fastest that meets every row.

    A weak foot lets the head pull both latch nodes up before it has resolved
    them, so DOUT rises early in the read of a one and partly in the read of a
    zero. Such a foot is fast for the wrong reason, so a foot counts only while
    its nominal glitch stays within FOOT_GLITCH of the glitch row.
    """
    legal = [entry for entry in table
             if entry["energy_pj"] <= bounds["energy_pj"] and entry["current_na"] <= bounds["current_na"]
             and entry["glitch_pct"] <= FOOT_GLITCH * bounds["glitch_pct"] and entry["delay_ns"] <= bounds["delay_ns"]]
    if not legal:
        raise DesignError("no foot of the sweep meets the delay, energy and disabled current rows "
                          f"with its glitch within {100 * FOOT_GLITCH:g} % of the row")
    fastest = min(entry["delay_ns"] for entry in legal)
    near = [entry for entry in legal if entry["delay_ns"] <= fastest * (1 + FOOT_WINDOW)]
    return min(near, key=lambda entry: (round(area(entry["foot"]), 6), entry["delay_ns"], entry["foot"].finger_width))


# SENSE-ENABLE DELAY
def sense_delays(devices, settings, swing_mv, corner_names, tag):
    """Time from the start of the read current until Q - QB holds the swing, at each corner."""
    body = cells_text(devices) + bench_body("ramp", settings, iread=f"{settings.read_current:g}",
                                            swing=f"{swing_mv * 1e-3:g}")
    figures = ("bitline_ns", "lag_ns", "latch_ns")
    runs = [spice.Run(f"{tag}/ramp_{corner}", body, corner, 1, figures) for corner in corner_names]
    found = {}
    for corner, result in zip(corner_names, spice.simulate_all(runs), strict=True):
        if not 0 < result["bitline_ns"] <= result["latch_ns"]:
            raise DesignError(f"the ramp run at {corner} gave a latch time of {result['latch_ns']} ns "
                              f"before the bitline time of {result['bitline_ns']} ns")
        found[corner] = result
    return found


def hand_bitline_ns(settings, swing_mv):
    """C dV / I on the bitline."""
    return settings.bitline_cap * swing_mv * 1e-3 / settings.read_current * 1e9


# SIZING
def choose(devices, coefficients, measured, settings, bounds, tag, log):
    """The smallest input pair, with the smallest load from the present one up, that meets the target.

    Where no candidate meets both the target and the energy row, the smallest
    pair that meets the offset row itself is kept and the target gives way.
    """
    height_left = bounds["area_um2"] / bounds["width_um"] - PERIPHERY_HEIGHT_UM
    start_load = devices["load"]
    loads = [item for item in candidates("load", devices, bounds["width_um"]) if area(item[0]) >= area(start_load) - 1e-9]
    loads.sort(key=lambda item: (round(area(item[0]), 6), item[0] != start_load) + order(item)[1:])
    pairs = sorted(candidates("pair", devices, bounds["width_um"]), key=order)
    energy_runs = 0

    # The read energy grows with the gate area of either pair, so a trial
    # with both pairs at least as large as one over the energy row is not run.
    over_energy = []
    for limit, gave_way in ((TARGET * bounds["offset_mv"], None), (bounds["offset_mv"], "offset target")):
        for pair, _, pair_height in pairs:
            best = None
            for load, _, load_height in loads:
                trial = dict(devices, pair=pair, load=load)
                offset = worst_offset(trial, coefficients, measured, settings.yield_sigma)
                best = min(best or (offset, load), (offset, load), key=lambda item: item[0])
                if offset > limit:
                    continue
                if pair_height + load_height > height_left:
                    log.append(Loss(tag, "height", pair, load, offset, None, f"the pairs are {pair_height + load_height:.2f} "
                                    f"um high, over the {height_left:.2f} um left under the area row"))
                    continue
                if any(area(pair) >= big_pair - 1e-9 and area(load) >= big_load - 1e-9 for big_pair, big_load in over_energy):
                    break

                energy_runs += 1
                if energy_runs > MAX_ENERGY_RUNS:
                    raise DesignError(f"no choice after {MAX_ENERGY_RUNS} read-energy runs")
                pj = energy(trial, settings, f"{tag}/energy{energy_runs}")
                if pj <= bounds["energy_pj"]:
                    return pair, load, offset, pj, gave_way
                log.append(Loss(tag, "energy", pair, load, offset, pj, "read energy over the row"))
                over_energy.append((area(pair), area(load)))
                break
            else:
                if best[0] > limit and gave_way is None:
                    log.append(Loss(tag, "target", pair, best[1], best[0], None,
                                    f"over the {limit:.2f} mV target with its best load"))
    raise DesignError("no candidate pair meets the offset row within the width, height and energy rows")


def size_pairs(devices, coefficients, measured, settings, bounds, needed, tag, log, passes):
    """Pairs chosen and their sensitivities measured again, until the choice holds the target."""
    for number in range(len(passes) + 1, len(passes) + PASSES + 1):
        pair, load, offset, pj, gave_way = choose(devices, coefficients, measured, settings, bounds,
                                                  f"{tag}/pass{number}", log)
        devices = dict(devices, pair=pair, load=load)
        measured = sensitivities(devices, settings, f"{tag}/pass{number}", needed)
        settled = worst_offset(devices, coefficients, measured, settings.yield_sigma)
        passes.append({"pair": pair, "load": load, "foot": devices["foot"], "offset_mv": offset,
                       "settled_mv": settled, "energy_pj": pj})
        if gave_way or settled <= TARGET * bounds["offset_mv"]:
            return devices, measured, settled, gave_way
    raise DesignError(f"the choice did not settle in {PASSES} passes of the sensitivity measurement")


def size(settings, mismatch_path, start=START, config=CONFIG, tag="size"):
    if not 0 < settings.precharge < 1:
        raise DesignError(f"precharge {settings.precharge} is not a fraction of VDD")
    if min(settings.bitline_cap, settings.yield_sigma, settings.read_current) <= 0:
        raise DesignError("the bitline capacitance, the yield sigma and the read current must be positive")
    coefficients = mismatch.coefficients(mismatch_path)
    bounds = limits(config)
    corner_names = study.corners(config)
    groups = corner_groups(corner_names, config)
    rows = offset_rows(config)
    needed = conditions(rows)
    devices = design.load(start, list(design.ROLES))

    # Pairs on the start foot, then the foot on the chosen pairs. The
    # sensitivities move with the foot, so they are measured again on it,
    # and the pairs are chosen again where the target no longer holds.
    log, passes = [], []
    measured = sensitivities(devices, settings, f"{tag}/start", needed)
    devices, measured, settled, gave_way = size_pairs(devices, coefficients, measured, settings, bounds,
                                                      needed, tag, log, passes)
    sweep = foot_sweep(devices, settings, groups, f"{tag}/foot")
    foot = choose_foot(sweep, bounds)["foot"]
    if foot != devices["foot"]:
        devices = dict(devices, foot=foot)
        measured = sensitivities(devices, settings, f"{tag}/foot_chosen", needed)
        settled = worst_offset(devices, coefficients, measured, settings.yield_sigma)
        if settled > TARGET * bounds["offset_mv"] and not gave_way:
            devices, measured, settled, gave_way = size_pairs(devices, coefficients, measured, settings, bounds,
                                                              needed, tag, log, passes)

    swing_mv = max(settled, MIN_SWING_MV)
    return {
        "devices": devices,
        "measured": measured,
        "coefficients": coefficients,
        "offset_mv": settled,
        "energy_pj": energy(devices, settings, f"{tag}/final_energy"),
        "gave_way": gave_way,
        "log": log,
        "passes": passes,
        "bounds": bounds,
        "settings": settings,
        "sweep": sweep,
        "groups": groups,
        "rows": rows,
        "swing_mv": swing_mv,
        "sense": sense_delays(devices, settings, swing_mv, corner_names, f"{tag}/sense"),
    }


# DESIGN FILE
def _number(value, digits):
    rounded = round(value, digits)
    return repr(rounded if rounded != 0 else 0.0)


def _device_lines(role, device):
    return [
        f"[{role}]",
        f'device = "{device.model}"',
        f"finger_width_um = {_number(device.finger_width, 3)}",
        f"length_um = {_number(device.length, 3)}",
        f"fingers = {device.fingers}",
    ]


def design_text(result, command, start):
    devices, measured, coefficients = result["devices"], result["measured"], result["coefficients"]
    settings, bounds = result["settings"], result["bounds"]
    corner_names = [corner for corner, tedge in measured if tedge == DEFAULT_EDGE]
    lines = [
        f"# Generated by '{command}'",
        f"# from {start} and the fit of 'birsa mismatch'. Do not edit.",
        f'kit = "{kit.KITS[0]}"',
        "",
        "[sizing]",
        f"bitline_cap_pf = {_number(settings.bitline_cap * 1e12, 4)}",
        f"precharge = {_number(settings.precharge, 4)}",
        f"yield_sigma = {_number(settings.yield_sigma, 3)}",
        f"read_current_ua = {_number(settings.read_current * 1e6, 3)}",
        f"offset_target_mv = {_number(TARGET * bounds['offset_mv'], 3)}  # of the {bounds['offset_mv']:g} mV row",
        f"offset_mv = {_number(result['offset_mv'], 2)}  # mean + yield sigma x hand sigma, worst corner and edge",
        f"read_energy_pj = {_number(result['energy_pj'], 3)}  # {ENERGY_CORNER}, 500 ps SAE edges, nominal",
        f'gave_way = "{result["gave_way"] or "none"}"',
    ]

    # Chosen pairs, with their Pelgrom sigma by the fit
    for role, polarity in (("pair", "n"), ("load", "p")):
        device = devices[role]
        sigma = coefficients[polarity]["all"] / math.sqrt(area(device))
        lines += ["", f"# {device.fingers} x {device.finger_width:g} x {device.length:g} = {area(device):.3g} um2 a device, "
                  f"pair sigma {sigma:.2f} mV with {coefficients[polarity]['all']:g} mV um"]
        lines += _device_lines(role, device)

    # Foot, the smallest within the window of the fastest in the sweep
    foot = devices["foot"]
    lines += ["", f"# {foot.finger_width:g} / {foot.length:g} um, the smallest foot within {100 * FOOT_WINDOW:g} % of the "
              f"fastest delay of the sweep below, among feet whose glitch stays within {100 * FOOT_GLITCH:g} % of the row"]
    lines += _device_lines("foot", foot)

    lines += ["", "# Kept as given in the start file"]
    for role in design.ROLES:
        if role not in CHOSEN:
            lines += _device_lines(role, devices[role]) + [""]

    for row, tedge, corners in result["rows"]:
        lines.append(f"[hand_sigma_mv.{row}]  # {tedge[:-1]} ps SAE edges")
        for corner in corners:
            sigma = hand_sigma(devices, coefficients, corner, measured[corner, tedge])
            lines.append(f"{corner} = {_number(sigma, 2)}")
        lines.append("")

    lines.append(f"[hand_swing_6sigma_mv]  # mean + 6 hand sigma, {DEFAULT_EDGE[:-1]} ps SAE edges")
    for corner in corner_names:
        values = measured[corner, DEFAULT_EDGE]
        swing = abs(values["mean_mv"]) + 6 * hand_sigma(devices, coefficients, corner, values)
        lines.append(f"{corner} = {_number(swing, 2)}")
    lines.append("")

    for row, tedge, corners in result["rows"]:
        lines.append(f"[sensitivity.{row}]  # nominal offset and the shift of {SHIFT_MV:g} mV on N1 and on P1, input-referred")
        for corner in corners:
            values = measured[corner, tedge]
            lines.append(f"{corner} = {{mean_mv = {_number(values['mean_mv'], 2)}, "
                         f"pair = {_number(values['pair'], 3)}, load = {_number(values['load'], 3)}}}")
        lines.append("")

    # Sense-enable delay, the largest over the corners
    sense = result["sense"]
    slowest = max(sense, key=lambda corner: sense[corner]["latch_ns"])
    lines += [
        "[sense_enable]",
        f"delay_ns = {_number(sense[slowest]['latch_ns'], 3)}  # at {slowest}",
        f"swing_mv = {_number(result['swing_mv'], 2)}  # mean + yield sigma x hand sigma, at least {MIN_SWING_MV:g} mV",
        f"hand_bitline_ns = {_number(hand_bitline_ns(settings, result['swing_mv']), 3)}  # C dV / I",
        "",
        "[sense_enable.corners]  # from the start of the read current until Q - QB holds the swing",
    ]
    for corner, values in sense.items():
        lines.append(f"{corner} = {{delay_ns = {_number(values['latch_ns'], 3)}, "
                     f"bitline_ns = {_number(values['bitline_ns'], 3)}, lag_ns = {_number(values['lag_ns'], 3)}}}")
    lines.append("")

    groups = result["groups"]
    lines.append(f"# Foot sweep, nominal: delay the larger read at {' and '.join(groups['slow'])}, glitch at every "
                 f"one of these, energy at {' and '.join(groups['fast'])}, disabled current at {' and '.join(groups['hot'])}")
    for entry in result["sweep"]:
        lines += [
            "[[foot_sweep]]",
            f"finger_width_um = {_number(entry['foot'].finger_width, 3)}",
            f"length_um = {_number(entry['foot'].length, 3)}",
            f"delay_ns = {_number(entry['delay_ns'], 3)}",
            f"glitch_pct = {_number(entry['glitch_pct'], 2)}",
            f"energy_pj = {_number(entry['energy_pj'], 3)}",
            f"current_na = {_number(entry['current_na'], 3)}",
            "",
        ]
    return "\n".join(lines)


def summary(result):
    devices, bounds = result["devices"], result["bounds"]
    lines = []
    for role in CHOSEN:
        device = devices[role]
        lines.append(f"{role}: {device.fingers} x {device.finger_width:g} / {device.length:g} um, "
                     f"{area(device):.3g} um2 a device")
    lines.append(f"offset: {result['offset_mv']:.2f} mV at mean + {result['settings'].yield_sigma:g} hand sigma, "
                 f"target {TARGET * bounds['offset_mv']:.2f} mV")
    lines.append(f"read energy: {result['energy_pj']:.3f} pJ at {ENERGY_CORNER} with 500 ps edges")
    if result["gave_way"]:
        lines.append(f"gave way: {result['gave_way']}")
    sense = result["sense"]
    slowest = max(sense, key=lambda corner: sense[corner]["latch_ns"])
    lines.append(f"sense-enable delay: {sense[slowest]['latch_ns']:.3f} ns at {slowest}, to a split of "
                 f"{result['swing_mv']:.1f} mV on Q - QB; C dV / I gives {hand_bitline_ns(result['settings'], result['swing_mv']):.3f} ns")
    for entry in result["sweep"]:
        mark = " (chosen)" if entry["foot"] == devices["foot"] else ""
        lines.append(f"foot {entry['foot'].finger_width:g} / {entry['foot'].length:g}: {entry['delay_ns']:.3f} ns, "
                     f"{entry['glitch_pct']:.2f} %, {entry['energy_pj']:.3f} pJ, {entry['current_na']:.3f} nA{mark}")
    for pass_number, chosen in enumerate(result["passes"], start=1):
        lines.append(f"pass {pass_number}: pair {chosen['pair'].fingers} x {chosen['pair'].finger_width:g} / "
                     f"{chosen['pair'].length:g}, load {chosen['load'].fingers} x {chosen['load'].finger_width:g} / "
                     f"{chosen['load'].length:g}, foot {chosen['foot'].finger_width:g} / {chosen['foot'].length:g}, "
                     f"{chosen['offset_mv']:.2f} mV, then {chosen['settled_mv']:.2f} mV with the sensitivities measured on it")
    # every loss on energy or height, and the nearest misses of the target in the last pass
    last = result["log"][-1].tag if result["log"] else None
    misses = [loss for loss in result["log"] if loss.kind == "target" and loss.tag == last]
    for loss in [loss for loss in result["log"] if loss.kind != "target"] + misses[-LOST_SHOWN:]:
        energy_text = f"{loss.energy_pj:.3f} pJ" if loss.energy_pj is not None else "no energy run"
        lines.append(f"lost in {loss.tag}: pair {loss.pair.fingers} x {loss.pair.finger_width:g} / {loss.pair.length:g}, "
                     f"load {loss.load.fingers} x {loss.load.finger_width:g} / {loss.load.length:g}: "
                     f"{loss.offset_mv:.2f} mV, {energy_text}, {loss.reason}")
    return "\n".join(lines)
