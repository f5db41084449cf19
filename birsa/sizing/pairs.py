from dataclasses import dataclass

from birsa import netlist
from birsa.design import Device
from birsa.design_error import DesignError
from birsa.layout import cells
from birsa.sizing.offset import sensitivities, worst_offset
from birsa.sizing.rows import TIE
from birsa.sizing.settings import TARGET

PERIPHERY_HEIGHT_UM = 14.0      # two device rows for the gates, foot, head and logic, of a cell not drawn yet
PASSES = 3
TRIES = 4           # options measured on themselves in one pass
READS = 12          # options read in full in one pass; where none of them reads, the least energy is taken

# CANDIDATE GEOMETRIES, ON THE 0.005 UM GRID
FINGER_WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
LENGTHS = (0.5, 0.6, 0.7, 0.8, 1.0, 1.2)
FINGER_COUNTS = (4, 8)


@dataclass(frozen=True)
class Loss:
    tag: str
    kind: str                   # target, height, row, rows or reads
    pair: Device
    load: Device
    offset_mv: float
    reason: str


def outline(role, device, devices, amplifier="sa_cross"):
    cell = dict(zip(("pair", "load"), netlist.AMPLIFIERS[amplifier], strict=True))[role]
    (x0, y0), (x1, y1) = cells.build(cell, dict(devices, **{role: device})).top_level()[0].bounding_box()
    return round(x1 - x0, 3), round(y1 - y0, 3)


def periphery_height(devices, circuit):
    """Height of the drawn amplifier less its two latch cells, in um."""
    (_, y0), (_, y1) = cells.build("sa_cross", devices, circuit).top_level()[0].bounding_box()
    return round(y1 - y0 - outline("pair", devices["pair"], devices)[1] - outline("load", devices["load"], devices)[1], 3)


def candidates(role, devices, width_limit, amplifier="sa_cross"):
    model = devices[role].model
    found = []
    for finger_width in FINGER_WIDTHS:
        for length in LENGTHS:
            for fingers in FINGER_COUNTS:
                device = Device(model, finger_width, length, fingers)
                width, height = outline(role, device, devices, amplifier)
                if width <= width_limit:
                    found.append((device, width, height))
    return found


def area(device):
    return device.finger_width * device.length * device.fingers


def size(device):
    """Total W and gate area, the two measures by which one pair can be no smaller than another."""
    return round(device.width, 6), round(area(device), 6)


def order(item):
    """Smallest area first, then the lower cell, then the shorter gate."""
    device, _, height = item
    return round(area(device), 6), height, device.length, device.fingers, device.finger_width


def _fitting(devices, bounds, height_left, amplifier):
    """Every input pair and load whose cells fit the width row and, stacked, the height left under the area row."""
    loads = sorted(candidates("load", devices, bounds["width_um"], amplifier), key=order)
    pairs = sorted(candidates("pair", devices, bounds["width_um"], amplifier), key=order)
    found, high = [], []
    for pair, _, pair_height in pairs:
        for load, _, load_height in loads:
            (found if pair_height + load_height <= height_left else high).append((pair, load))
    return found, high


def _no_larger(one, other):
    return all(first <= second for first, second in zip(one, other))


def _undominated(options):
    """Options less those that another option beats in both pairs, by W and by gate area, and so in energy too."""
    grouped = {}
    for pair, load, value in options:
        grouped.setdefault(size(pair), {}).setdefault(size(load), []).append((pair, load, value))

    def least(sizes):
        return [item for item in sizes if not any(other != item and _no_larger(other, item) for other in sizes)]

    loads = {pair: least(list(found)) for pair, found in grouped.items()}
    kept = []
    for pair, minimal in loads.items():
        for load in minimal:
            if not any(other != pair and _no_larger(other, pair) and any(_no_larger(item, load) for item in loads[other])
                       for other in loads):
                kept += grouped[pair][load]
    return kept


def feasible(devices, coefficients, measured, settings, bounds, height_left, kept, tag, log, amplifier="sa_cross"):
    """The pairs and loads that fit and hold the offset target, less the dominated ones, and what gave way.

    Where none holds the target, those that hold the row are taken and the
    target gives way. Where none holds the row, the one of least offset is
    kept and the row gives way, so that the verdict names it. Only the
    conditions kept are judged.
    """
    fitting, high = _fitting(devices, bounds, height_left, amplifier)

    def offset(pair, load):
        return worst_offset(dict(devices, pair=pair, load=load), coefficients, measured, settings.yield_sigma, kept)

    if not fitting:
        raise DesignError(f"no candidate pair and load fit the {height_left:.2f} um left under the area row")
    offsets = {(pair, load): offset(pair, load) for pair, load in fitting}
    best = min(offsets, key=lambda key: (offsets[key], area(key[0]) + area(key[1])))
    for limit, gave_way in ((TARGET * bounds["offset_mv"], None), (bounds["offset_mv"], "offset target")):
        options = [(pair, load, value) for (pair, load), value in offsets.items() if value <= limit]
        if options:
            if gave_way:
                log.append(Loss(tag, "target", best[0], best[1], offsets[best], f"the least offset of any pair and "
                                f"load that fit, over the {TARGET * bounds['offset_mv']:.2f} mV target"))
            lower = [(pair, load) for pair, load in high if offset(pair, load) <= limit]
            if lower:
                least = min(lower, key=lambda key: area(key[0]) + area(key[1]))
                log.append(Loss(tag, "height", least[0], least[1], offset(*least), f"{len(lower)} pairs and loads "
                                f"within {limit:.2f} mV are over the {height_left:.2f} um left under the area row, "
                                f"the smallest shown"))
            return _undominated(options), gave_way
    log.append(Loss(tag, "row", best[0], best[1], offsets[best], f"the least offset of any pair and load that fit, "
                    f"over the {bounds['offset_mv']:g} mV row"))
    return [(best[0], best[1], offsets[best])], "offset row"


def _key(device):
    return device.length, device.fingers, device.finger_width


def ranked(devices, options, energy, tie=TIE):
    """Options with their energy, least first; energies within tie of the least go to the smaller gate area."""
    energies = energy([dict(devices, pair=pair, load=load) for pair, load, _ in options])
    found = [(pair, load, offset, value) for (pair, load, offset), value in zip(options, energies, strict=True)]
    least = min(energies)
    equal = sorted((item for item in found if item[3] <= least * (1 + tie)),
                   key=lambda item: (round(area(item[0]) + area(item[1]), 6), item[3], _key(item[0]), _key(item[1])))
    rest = sorted((item for item in found if item[3] > least * (1 + tie)),
                  key=lambda item: (item[3], _key(item[0]), _key(item[1])))
    return equal + rest


@dataclass
class PairStep:
    """What the pair step needs beside the design: the fit, the rows and the runs."""
    coefficients: dict
    settings: object
    bounds: dict
    needed: list
    height_left: float
    checks: list                # rows of the read and idle benches
    energy: object              # designs -> read energy with the SAE charge of each, at the energy corner
    judge: object               # devices -> Evaluation at every condition of the rows
    log: list
    passes: list
    folder: str                 # where the step's runs are kept, for messages
    wiring: object = None
    circuit: str = "sa_cross"
    report: object = None       # one line of progress

    def say(self, text):
        if self.report:
            self.report(text)


def name(device):
    return f"{device.fingers} x {device.finger_width:g} / {device.length:g}"


def _measure(step, trial, offset, value, kept, tag, folder):
    """An option's sensitivities measured on itself, and its offset; an offset over the target is logged."""
    target = TARGET * step.bounds["offset_mv"]
    measured = sensitivities(trial, step.settings, folder, step.needed, step.wiring, step.circuit)
    settled = worst_offset(trial, step.coefficients, measured, step.settings.yield_sigma, kept)
    step.passes.append({"pair": trial["pair"], "load": trial["load"], "offset_mv": offset, "settled_mv": settled})
    if settled > target:
        step.log.append(Loss(tag, "target", trial["pair"], trial["load"], settled,
                             f"{value:.3f} pJ, but over the {target:.2f} mV target with the sensitivities measured on it"))
    return measured, settled


def _lost(step, trial, start):
    """The rows that the start meets at their bound and the trial misses."""
    return [check.row for check in step.checks if start.worst(check) <= check.bound < trial.worst(check)]


def _improve(step, devices, measured, present, kept, tag):
    """A start that holds the target is left only for pairs of less energy that keep its rows and the target."""
    target = TARGET * step.bounds["offset_mv"]
    amplifier = netlist.cell_of(step.circuit)
    options, _ = feasible(devices, step.coefficients, measured, step.settings, step.bounds, step.height_left, kept,
                          tag, step.log, amplifier)
    start_energy = step.energy([devices])[0]
    options = ranked(devices, options, step.energy)
    cheaper = [item for item in options if item[3] < start_energy * (1 - TIE)
               and (item[0], item[1]) != (devices["pair"], devices["load"])]
    step.say(f"{tag}: the start's pairs hold {present:.2f} mV against the {target:.2f} mV target at "
             f"{start_energy:.3f} pJ; {len(options)} pairs and loads within the target, {len(cheaper)} of less energy")
    if not cheaper:
        return devices, measured, present
    start = step.judge(devices)
    for number, (pair, load, offset, value) in enumerate(cheaper[:TRIES], start=1):
        trial = dict(devices, pair=pair, load=load)
        lost = _lost(step, step.judge(trial), start)
        if lost:
            step.log.append(Loss(tag, "rows", pair, load, offset, f"{value:.3f} pJ, but misses {', '.join(lost)}, "
                                 f"which the start meets"))
            continue
        trial_measured, settled = _measure(step, trial, offset, value, kept, tag, f"{tag}/try{number}")
        if settled > target:
            continue
        step.say(f"{tag}: pair {name(pair)}, load {name(load)}, {settled:.2f} mV, {value:.3f} pJ against the "
                 f"start's {start_energy:.3f} pJ")
        return trial, trial_measured, settled
    step.say(f"{tag}: no pairs of less energy keep the start's rows and the target; the start's pairs are kept")
    return devices, measured, present


def size_pairs(step, devices, measured, kept, tag):
    """Pairs of least energy that hold the target, with their sensitivities measured again until the choice holds."""
    target = TARGET * step.bounds["offset_mv"]
    amplifier = netlist.cell_of(step.circuit)
    present = worst_offset(devices, step.coefficients, measured, step.settings.yield_sigma, kept)
    heights = [outline(role, devices[role], devices, amplifier) for role in ("pair", "load")]
    if present <= target and sum(height for _, height in heights) <= step.height_left \
            and all(width <= step.bounds["width_um"] for width, _ in heights):
        devices, measured, settled = _improve(step, devices, measured, present, kept, tag)
        return devices, measured, settled, None

    tried = []
    for number in range(len(step.passes) + 1, len(step.passes) + PASSES + 1):
        options, gave_way = feasible(devices, step.coefficients, measured, step.settings, step.bounds,
                                     step.height_left, kept, f"{tag}/pass{number}", step.log, amplifier)
        options = ranked(devices, options, step.energy)
        step.say(f"{tag}/pass{number}: {len(options)} pairs and loads within "
                 f"{'the target' if gave_way is None else 'the row' if gave_way == 'offset target' else 'reach'}, "
                 f"least energy {options[0][3]:.3f} pJ")

        # The least energy that reads a one and holds the target on its own sensitivities. The hand
        # estimate carries the present design's nominal offset over to every option, which moves with
        # the pairs (by tens of mV in the mirror), so the first few options are measured before one is taken.
        readable = []
        for item in options[:READS] if len(options) > 1 else options:
            if len(readable) == TRIES:
                break
            if len(options) == 1 or step.judge(dict(devices, pair=item[0], load=item[1])).reads():
                readable.append(item)
            else:
                step.log.append(Loss(f"{tag}/pass{number}", "reads", item[0], item[1], item[2], f"{item[3]:.3f} pJ, "
                                     f"but its read of a one does not reach full rail at every condition"))
        this_pass = []
        for count, (pair, load, offset, value) in enumerate(readable or options[:1], start=1):
            trial = dict(devices, pair=pair, load=load)
            trial_measured, settled = _measure(step, trial, offset, value, kept, f"{tag}/pass{number}",
                                               f"{tag}/pass{number}/try{count}")
            this_pass.append((settled, value, trial, trial_measured))
            step.say(f"{tag}/pass{number}: pair {name(pair)}, load {name(load)}, {offset:.2f} mV, then "
                     f"{settled:.2f} mV with the sensitivities measured on it, {value:.3f} pJ")
            if settled <= target:
                return trial, trial_measured, settled, gave_way
        settled, _, devices, measured = min(this_pass, key=lambda item: (item[0], item[1]))
        tried.append((settled, devices["pair"], devices["load"]))
        if gave_way:
            return devices, measured, settled, gave_way
    settled, pair, load = min(tried, key=lambda item: item[0])
    raise DesignError(f"the pairs did not settle in {PASSES} passes of the sensitivity measurement: the best, pair "
                      f"{name(pair)} and load {name(load)}, holds {settled:.2f} mV against the {target:.2f} mV "
                      f"target; runs in {step.folder}/{tag}")
