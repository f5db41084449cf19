import gdstk

from birsa import kit
from birsa.design_error import DesignError
from birsa.layout import device
from birsa.layout.canvas import Canvas, nm
from birsa.layout.device import M1_SPACE, M2_SPACE, WIRE, via

# Nets of the pair cells. Device A drives the first drain net and device B
# the second, and gates holds the gate net of A, then of B.
LATCHES = {
    "sa_cross_pair": {"role": "pair", "drains": ("Q", "QB"), "gates": ("QB", "Q"), "source": "F", "bulk": "VSS"},
    "sa_cross_load": {"role": "load", "drains": ("Q", "QB"), "gates": ("QB", "Q"), "source": "H", "bulk": "VDD"},
}
MIRRORS = {
    "sa_mirror_pair": {"role": "pair", "drains": ("OUT", "M"), "gates": ("BL", "BLB"), "source": "T", "bulk": "VSS"},
    "sa_mirror_load": {"role": "load", "drains": ("M", "OUT"), "gates": ("M", "M"), "source": "VDD", "bulk": "VDD"},
}
PAIRS = {**LATCHES, **MIRRORS}
CHANNEL_MARGIN = 120
# Gate contacts face the channel, so that no gate line runs along a finger
# beside a drain stub of the other latch node
GATE_SIDE = {"top": "bottom", "bottom": "top"}
DUMMY_SPACE = nm(kit.DUMMY_DIFF_SPACE)
JUMPER_PITCH = WIRE + M1_SPACE


def patterns(fingers):
    """Gate order of the top and bottom rows, ABBA over BAAB."""
    repeat = fingers // 4
    return list("ABBA" * repeat), list("BAAB" * repeat)


def region_nets(pattern, drains, source):
    """Net of each source or drain region along a row."""
    nets = []
    for index in range(len(pattern) + 1):
        if index % 2:
            nets.append(source)
        else:
            owner = pattern[min(index, len(pattern) - 1)]
            nets.append(drains[0] if owner == "A" else drains[1])
    return nets


def gate_nets(pattern, gates):
    return [gates[0] if owner == "A" else gates[1] for owner in pattern]


def inputs(spec):
    """Gate nets that are no drain net, so need tracks of their own."""
    return [net for net in dict.fromkeys(spec["gates"]) if net not in spec["drains"]]


def track_plan(spec):
    """Channel tracks, top to bottom.

    Each row has a track for every drain and input net, and the common
    source has one between the rows. The input tracks lie next to the
    source track, so each device's gate track runs beside the other
    device's drain track in one row only.
    """
    drains, source = spec["drains"], spec["source"]
    gates = inputs(spec)
    return [("top", net) for net in (*drains, *gates)] + [source] + [("bottom", net) for net in (*gates, *drains)]


def latch_pair(name, design_device):
    spec = PAIRS[name]
    polarity = kit.DEVICES[design_device.model].polarity
    canvas = Canvas(name)
    width = nm(design_device.finger_width)
    length = nm(design_device.length)
    drains, source, bulk = spec["drains"], spec["source"], spec["bulk"]
    top_pattern, bottom_pattern = patterns(design_device.fingers)

    # ROWS
    plan = track_plan(spec)
    tracks = len(plan)
    channel = tracks * WIRE + (tracks - 1) * M2_SPACE + 2 * CHANNEL_MARGIN
    bottom_row_y = 0
    top_row_y = width + channel
    top = device.row(canvas, 0, top_row_y, width, length, len(top_pattern), GATE_SIDE["top"])
    bottom = device.row(canvas, 0, bottom_row_y, width, length, len(bottom_pattern), GATE_SIDE["bottom"])
    track_y = [top_row_y - CHANNEL_MARGIN - WIRE // 2 - k * (WIRE + M2_SPACE) for k in range(tracks)]
    track_of = {key: index for index, key in enumerate(plan)}

    # SOURCE AND DRAIN STUBS DOWN OR UP TO THEIR TRACKS
    for side, info, pattern in (("top", top, top_pattern), ("bottom", bottom, bottom_pattern)):
        for stub, net in zip(info.stubs, region_nets(pattern, drains, source)):
            x0, y0, x1, y1 = stub
            centre = (x0 + x1) // 2
            if net == source:
                if side == "top":
                    canvas.rect("met1", x0, bottom.stubs[0][1], x1, y1)
                    via(canvas, centre, track_y[track_of[source]])
                continue
            y = track_y[track_of[(side, net)]]
            if side == "top":
                canvas.rect("met1", x0, y - WIRE // 2, x1, y1)
            else:
                canvas.rect("met1", x0, y0, x1, y + WIRE // 2)
            via(canvas, centre, y)

        # GATE CONTACTS TO THEIR TRACKS
        for pad, net in zip(info.pads, gate_nets(pattern, spec["gates"])):
            x0, y0, x1, y1 = pad
            y = track_y[track_of[(side, net)]]
            canvas.rect("met1", x0, min(y0, y - WIRE // 2), x1, max(y1, y + WIRE // 2))
            via(canvas, (x0 + x1) // 2, y)

    # JUMPERS JOINING THE TRACKS OF BOTH ROWS
    # Drains take the inner jumpers and inputs the outer ones, device A's
    # nets on the left and device B's on the right.
    left_jumper = top.regions[0] - WIRE // 2 - M1_SPACE - WIRE // 2
    right_jumper = top.regions[-1] + WIRE // 2 + M1_SPACE + WIRE // 2
    outer_jumpers = (left_jumper - JUMPER_PITCH, right_jumper + JUMPER_PITCH)
    jumpers = [(left_jumper, drains[0]), (right_jumper, drains[1]), *zip(outer_jumpers, inputs(spec))]
    for centre, net in jumpers:
        upper = track_y[track_of[("top", net)]]
        lower = track_y[track_of[("bottom", net)]]
        canvas.rect("met1", centre - WIRE // 2, lower - WIRE // 2, centre + WIRE // 2, upper + WIRE // 2)
        via(canvas, centre, upper)
        via(canvas, centre, lower)
    track_left = min(centre for centre, _ in jumpers) - WIRE // 2
    track_right = max(centre for centre, _ in jumpers) + WIRE // 2
    for y in track_y:
        canvas.rect("met2", track_left, y - WIRE // 2, track_right, y + WIRE // 2)
    labels = {net: track_of[("top", net)] for net in (*drains, *inputs(spec))}
    labels[source] = track_of[source]
    for net, index in labels.items():
        y = track_y[index]
        canvas.pin("met2", net, track_left, y - WIRE // 2, track_left + WIRE, y + WIRE // 2)

    # DUMMIES, A SEPARATE DIFFUSION AT EACH END OF EACH ROW
    dummy_span = 2 * device.region_width(length) + length
    dummies = []
    for side, info in (("top", top), ("bottom", bottom)):
        for left in (info.left - DUMMY_SPACE - dummy_span, info.right + DUMMY_SPACE):
            dummies.append((side, device.row(canvas, left, info.bottom, width, length, 1, GATE_SIDE[side], metal=False)))
    devices_box = (dummies[0][1].left, bottom.bottom, dummies[1][1].right, top.top)

    # RING, WELLS AND DUMMY TIES
    inner = (
        devices_box[0] - device.RING_DIFF,
        bottom.bottom - device.ENDCAP - device.RING_POLY,
        devices_box[2] + device.RING_DIFF,
        top.top + device.ENDCAP + device.RING_POLY,
    )
    ring_polarity = "p" if polarity == "n" else "n"
    outer = device.ring(canvas, inner, ring_polarity, bulk)
    device.wells(canvas, polarity, devices_box, outer)
    ring_li = (outer[0] + device.TAP // 2 - device.RING_LI // 2, outer[2] - device.TAP // 2 + device.RING_LI // 2)
    for side, dummy in dummies:
        shapes = dummy.li_strips + dummy.li_pads
        y0 = min(shape[1] for shape in shapes)
        y1 = max(shape[3] for shape in shapes)
        if dummy.left < 0:
            canvas.rect("li1", ring_li[0], y0, max(shape[2] for shape in shapes), y1)
        else:
            canvas.rect("li1", min(shape[0] for shape in shapes), y0, ring_li[1], y1)

    # SOURCES ON THE RING'S NET
    # A source on the bulk net runs on to the ring's met1 above and below
    # the rows, which keeps that net in one piece inside the cell.
    if source == bulk:
        ring_bottom = outer[1] + device.TAP // 2
        ring_top = outer[3] - device.TAP // 2
        for x0, _, x1, _ in top.stubs[1::2]:
            canvas.rect("met1", x0, ring_bottom, x1, ring_top)
    return canvas.cell


def build(cell, devices, circuit=None):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    if cell == "sa_cross":
        from birsa.layout import amplifier

        if circuit not in (None, amplifier.CIRCUIT):
            raise DesignError(f"the floorplan of sa_cross draws circuit {amplifier.CIRCUIT}, not {circuit}")

        pair = latch_pair("sa_cross_pair", devices["pair"])
        load = latch_pair("sa_cross_load", devices["load"])
        library.add(amplifier.build(devices, pair, load), pair, load)
        return library
    if cell == "sa_mirror":
        raise DesignError("sa_mirror has no floorplan yet (only its pair cells sa_mirror_pair and sa_mirror_load are drawn)")
    if cell not in PAIRS:
        raise DesignError(f"no layout generator for {cell}")
    role = PAIRS[cell]["role"]
    if role not in devices:
        raise DesignError(f"{cell} is drawn from the design's [{role}] table, which is missing")
    library.add(latch_pair(cell, devices[role]))
    return library
