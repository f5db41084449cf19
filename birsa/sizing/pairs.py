from dataclasses import dataclass

from birsa import netlist
from birsa.design import Device
from birsa.design_error import DesignError
from birsa.layout import cells
from birsa.sizing.offset import sensitivities, worst_offset
from birsa.sizing.settings import TARGET

PERIPHERY_HEIGHT_UM = 14.0      # two device rows for the gates, foot, head and logic, of a cell not drawn yet
PASSES = 3

# CANDIDATE GEOMETRIES, ON THE 0.005 UM GRID
FINGER_WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
LENGTHS = (0.5, 0.6, 0.7, 0.8, 1.0, 1.2)
FINGER_COUNTS = (4, 8)


@dataclass(frozen=True)
class Loss:
    tag: str
    kind: str                   # target or height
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


def order(item):
    """Smallest area first, then the lower cell, then the shorter gate."""
    device, _, height = item
    return round(area(device), 6), height, device.length, device.fingers, device.finger_width


def choose(devices, coefficients, measured, settings, bounds, height_left, kept, tag, log, amplifier="sa_cross"):
    """The smallest input pair, with the smallest load from the present one up, that meets the target.

    Only the conditions kept are judged. The read energy grows with the gate
    area of either pair, so the smallest pair that meets the target is also
    the one of least energy. Where no candidate meets the target, the
    smallest pair that meets the offset row itself is kept and the target
    gives way.
    """
    start_load = devices["load"]
    loads = [item for item in candidates("load", devices, bounds["width_um"], amplifier)
             if area(item[0]) >= area(start_load) - 1e-9]
    loads.sort(key=lambda item: (round(area(item[0]), 6), item[0] != start_load) + order(item)[1:])
    pairs = sorted(candidates("pair", devices, bounds["width_um"], amplifier), key=order)
    if amplifier in BY_TOTAL_AREA:
        return choose_by_total_area(devices, coefficients, measured, settings, bounds, height_left, kept, tag, log,
                                    pairs, loads)

    for limit, gave_way in ((TARGET * bounds["offset_mv"], None), (bounds["offset_mv"], "offset target")):
        for pair, _, pair_height in pairs:
            best = None
            for load, _, load_height in loads:
                trial = dict(devices, pair=pair, load=load)
                offset = worst_offset(trial, coefficients, measured, settings.yield_sigma, kept)
                best = min(best or (offset, load), (offset, load), key=lambda item: item[0])
                if offset > limit:
                    continue
                if pair_height + load_height > height_left:
                    log.append(Loss(tag, "height", pair, load, offset, f"the pairs are {pair_height + load_height:.2f} "
                                    f"um high, over the {height_left:.2f} um left under the area row"))
                    continue
                return pair, load, offset, gave_way
            if best[0] > limit and gave_way is None:
                log.append(Loss(tag, "target", pair, best[1], best[0], f"over the {limit:.2f} mV target with its best load"))
    raise DesignError("no candidate pair meets the offset row within the width and height rows")


# The mirror's gates hang on M, which the tail must pull down within the
# delay row, so its two pairs are chosen by their area together; the latch's
# load turns on after the input pair has split the nodes, and its smallest
# input pair is kept
BY_TOTAL_AREA = ("sa_mirror",)


def choose_by_total_area(devices, coefficients, measured, settings, bounds, height_left, kept, tag, log, pairs, loads):
    """The pair and load of least gate area together that meet the target, else the row.

    Where none meets the row, the pair and load of least offset that fit
    the height are kept and the row gives way: the mirror's nominal offset
    moves with its other roles, which the step sizes next.
    """
    combinations = sorted(((pair, load) for pair in pairs for load in loads),
                          key=lambda items: (round(area(items[0][0]) + area(items[1][0]), 6), order(items[0]), order(items[1])))
    offsets = {}
    for limit, gave_way in ((TARGET * bounds["offset_mv"], None), (bounds["offset_mv"], "offset target")):
        for (pair, _, pair_height), (load, _, load_height) in combinations:
            key = (pair, load)
            if key not in offsets:
                offsets[key] = worst_offset(dict(devices, pair=pair, load=load), coefficients, measured,
                                            settings.yield_sigma, kept)
            if offsets[key] > limit:
                continue
            if pair_height + load_height > height_left:
                log.append(Loss(tag, "height", pair, load, offsets[key], f"the pairs are {pair_height + load_height:.2f} "
                                f"um high, over the {height_left:.2f} um left under the area row"))
                continue
            return pair, load, offsets[key], gave_way
        if gave_way is None:
            best = min(offsets, key=offsets.get)
            log.append(Loss(tag, "target", best[0], best[1], offsets[best], f"the least offset of any pair and load, "
                            f"over the {limit:.2f} mV target"))
    fitting = [(pair, load) for (pair, _, pair_height), (load, _, load_height) in combinations
               if pair_height + load_height <= height_left]
    if not fitting:
        raise DesignError("no candidate pair and load fit the height left under the area row")
    best = min(fitting, key=lambda key: (offsets[key], area(key[0]) + area(key[1])))
    log.append(Loss(tag, "row", best[0], best[1], offsets[best], f"the least offset of any pair and load that fit, "
                    f"over the {bounds['offset_mv']:g} mV row"))
    return best[0], best[1], offsets[best], "offset row"


def size_pairs(devices, coefficients, measured, settings, bounds, needed, height_left, kept, tag, log, passes,
               wiring=None, circuit="sa_cross"):
    """Pairs chosen and their sensitivities measured again, until the choice holds the target."""
    for number in range(len(passes) + 1, len(passes) + PASSES + 1):
        pair, load, offset, gave_way = choose(devices, coefficients, measured, settings, bounds, height_left, kept,
                                              f"{tag}/pass{number}", log, netlist.cell_of(circuit))
        devices = dict(devices, pair=pair, load=load)
        measured = sensitivities(devices, settings, f"{tag}/pass{number}", needed, wiring, circuit)
        settled = worst_offset(devices, coefficients, measured, settings.yield_sigma, kept)
        passes.append({"pair": pair, "load": load, "offset_mv": offset, "settled_mv": settled})
        if gave_way or settled <= TARGET * bounds["offset_mv"]:
            return devices, measured, settled, gave_way
    raise DesignError(f"the choice did not settle in {PASSES} passes of the sensitivity measurement")
