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
CHOSEN = ("pair", "load")
SHIFT_MV = 20.0
TARGET = 0.75                   # of the offset row, for mean + yield-sigma x hand sigma
PERIPHERY_HEIGHT_UM = 14.0      # two device rows for the gates, foot, head and logic
ENERGY_CORNER = "ff_125C_3v63"
EDGES = {"100p": "offset", "500p": "offset_slow_sae"}
PASSES = 3
MAX_ENERGY_RUNS = 12
LOST_SHOWN = 8

# CANDIDATE GEOMETRIES, ON THE 0.005 UM GRID
FINGER_WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
LENGTHS = (0.5, 0.6, 0.7, 0.8, 1.0, 1.2)
FINGER_COUNTS = (4, 8)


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


def bench_body(bench, settings, tedge="100p"):
    lines = Path("benches", f"{bench}.sp").read_text().splitlines()
    body = "\n".join(lines[1:-1] if lines[-1].strip() == ".end" else lines[1:])
    replacements = [(".param tedge=100p", f".param tedge={tedge}")]
    if bench == "offset":
        replacements += [("{vdd/2+split/2}", f"{{vdd*{settings.precharge:g}+split/2}}"),
                         ("{vdd/2-split/2}", f"{{vdd*{settings.precharge:g}-split/2}}")]
    else:
        capacitance = f"{settings.bitline_cap * 1e15:g}f"
        replacements += [("Cbl NBL 0 0.3p", f"Cbl NBL 0 {capacitance}"), ("Cblb NBLB 0 0.3p", f"Cblb NBLB 0 {capacitance}")]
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
def sensitivities(devices, settings, tag, corner_names):
    """Nominal offset and the input-referred shift of a known step on N1 and on P1."""
    shift = SHIFT_MV * 1e-3
    cases = [(tedge, shift_n, shift_p) for tedge in EDGES for shift_n, shift_p in ((0, 0), (shift, 0), (0, shift))]
    body = cells_text(devices, shifts=True) + offset_searches(settings, cases)
    figures = tuple(f"offset_mv_{number}" for number in range(1, len(cases) + 1))
    runs = [spice.Run(f"{tag}/offset_{corner}", body, corner, 1, figures) for corner in corner_names]

    found = {}
    for corner, result in zip(corner_names, spice.simulate_all(runs)):
        values = iter(result[name] for name in figures)
        for tedge in EDGES:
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


def size(settings, mismatch_path, start=START, config=CONFIG, tag="size"):
    if not 0 < settings.precharge < 1:
        raise DesignError(f"precharge {settings.precharge} is not a fraction of VDD")
    if settings.bitline_cap <= 0 or settings.yield_sigma <= 0:
        raise DesignError("the bitline capacitance and the yield sigma must be positive")
    coefficients = mismatch.coefficients(mismatch_path)
    bounds = limits(config)
    corner_names = study.corners(config)
    devices = design.load(start, list(design.ROLES))

    log, passes = [], []
    measured = sensitivities(devices, settings, f"{tag}/start", corner_names)
    for number in range(1, PASSES + 1):
        pair, load, offset, pj, gave_way = choose(devices, coefficients, measured, settings, bounds,
                                                  f"{tag}/pass{number}", log)
        devices = dict(devices, pair=pair, load=load)
        measured = sensitivities(devices, settings, f"{tag}/pass{number}", corner_names)
        settled = worst_offset(devices, coefficients, measured, settings.yield_sigma)
        passes.append({"pair": pair, "load": load, "offset_mv": offset, "settled_mv": settled, "energy_pj": pj})
        if gave_way or settled <= TARGET * bounds["offset_mv"]:
            break
    else:
        raise DesignError(f"the choice did not settle in {PASSES} passes of the sensitivity measurement")

    return {
        "devices": devices,
        "measured": measured,
        "coefficients": coefficients,
        "offset_mv": settled,
        "energy_pj": passes[-1]["energy_pj"],
        "gave_way": gave_way,
        "log": log,
        "passes": passes,
        "bounds": bounds,
        "settings": settings,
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
    corner_names = list(dict.fromkeys(corner for corner, _ in measured))
    lines = [
        f"# Generated by '{command}'",
        f"# from {start} and the fit of 'birsa mismatch'. Do not edit.",
        f'kit = "{kit.KITS[0]}"',
        "",
        "[sizing]",
        f"bitline_cap_pf = {_number(settings.bitline_cap * 1e12, 4)}",
        f"precharge = {_number(settings.precharge, 4)}",
        f"yield_sigma = {_number(settings.yield_sigma, 3)}",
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

    lines += ["", "# Kept as given in the start file"]
    for role in design.ROLES:
        if role not in CHOSEN:
            lines += _device_lines(role, devices[role]) + [""]

    for tedge, row in EDGES.items():
        lines.append(f"[hand_sigma_mv.{row}]  # {tedge[:-1]} ps SAE edges")
        for corner in corner_names:
            sigma = hand_sigma(devices, coefficients, corner, measured[corner, tedge])
            lines.append(f"{corner} = {_number(sigma, 2)}")
        lines.append("")

    lines.append(f"[hand_swing_6sigma_mv]  # mean + 6 hand sigma, 100 ps SAE edges")
    for corner in corner_names:
        values = measured[corner, "100p"]
        swing = abs(values["mean_mv"]) + 6 * hand_sigma(devices, coefficients, corner, values)
        lines.append(f"{corner} = {_number(swing, 2)}")
    lines.append("")

    for tedge, row in EDGES.items():
        lines.append(f"[sensitivity.{row}]  # nominal offset and the shift of {SHIFT_MV:g} mV on N1 and on P1, input-referred")
        for corner in corner_names:
            values = measured[corner, tedge]
            lines.append(f"{corner} = {{mean_mv = {_number(values['mean_mv'], 2)}, "
                         f"pair = {_number(values['pair'], 3)}, load = {_number(values['load'], 3)}}}")
        lines.append("")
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
    for pass_number, chosen in enumerate(result["passes"], start=1):
        lines.append(f"pass {pass_number}: pair {chosen['pair'].fingers} x {chosen['pair'].finger_width:g} / "
                     f"{chosen['pair'].length:g}, load {chosen['load'].fingers} x {chosen['load'].finger_width:g} / "
                     f"{chosen['load'].length:g}, {chosen['offset_mv']:.2f} mV, then {chosen['settled_mv']:.2f} mV "
                     f"with the sensitivities measured on it")
    # every loss on energy or height, and the nearest misses of the target in the last pass
    last = result["log"][-1].tag if result["log"] else None
    misses = [loss for loss in result["log"] if loss.kind == "target" and loss.tag == last]
    for loss in [loss for loss in result["log"] if loss.kind != "target"] + misses[-LOST_SHOWN:]:
        energy_text = f"{loss.energy_pj:.3f} pJ" if loss.energy_pj is not None else "no energy run"
        lines.append(f"lost in {loss.tag}: pair {loss.pair.fingers} x {loss.pair.finger_width:g} / {loss.pair.length:g}, "
                     f"load {loss.load.fingers} x {loss.load.finger_width:g} / {loss.load.length:g}: "
                     f"{loss.offset_mv:.2f} mV, {energy_text}, {loss.reason}")
    return "\n".join(lines)
