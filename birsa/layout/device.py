from dataclasses import dataclass, field

from birsa import kit
from birsa.layout.canvas import Canvas, down, nm

LICON = nm(kit.LICON)
MCON = nm(kit.MCON)
VIA = nm(kit.VIA)
LICON_PITCH_SPACE = nm(kit.LICON_SPACE)
MCON_PITCH_SPACE = nm(kit.MCON_SPACE)
DIFF_ENCLOSURE = nm(kit.DIFF_LICON_ENCLOSURE_END)
LICON_GATE = nm(kit.DIFF_LICON_ENCLOSURE_END)  # held at 0.06, above licon.11
POLY_LICON_DIFF = nm(kit.POLY_LICON_PDIFF_SPACE)
POLY_ENCLOSURE = nm(kit.POLY_LICON_ENCLOSURE_END)
NPC_ENCLOSURE = nm(kit.NPC_LICON_ENCLOSURE)
LI_ENCLOSURE = nm(kit.LI_LICON_ENCLOSURE_END) + 5  # keeps a single-contact pad above li.6
M1_ENCLOSURE = nm(kit.M1_MCON_ENCLOSURE_END)
ENDCAP = nm(kit.POLY_ENDCAP)
M1_SPACE = nm(kit.M1_SPACE)
M2_SPACE = nm(kit.M2_SPACE)

# Metal that lands on a via is wide enough for via.5a and m2.5 on every side
WIRE = VIA + 2 * nm(kit.M1_VIA_ENCLOSURE_END)
TAP = LICON + 2 * DIFF_ENCLOSURE
RING_LI = LICON + 2 * nm(kit.LI_LICON_ENCLOSURE_END)
RING_M1 = MCON + 2 * M1_ENCLOSURE
HEAD = POLY_LICON_DIFF + LICON + POLY_ENCLOSURE
RING_DIFF = nm(kit.RING_DIFF_SPACE)
RING_POLY = nm(kit.RING_POLY_SPACE)
SDM = nm(kit.SDM_ENCLOSURE)


def region_width(length):
    """Source or drain width between gates, in nm.

    The contact needs 0.29 um. Shorter gates widen it so that a via-wide
    stub and a via-wide gate line still clear each other on met1.
    """
    contact = LICON + 2 * LICON_GATE
    metal = 2 * (WIRE + M1_SPACE) - length
    width = max(contact, metal)
    return -(-width // 10) * 10


@dataclass
class Row:
    left: int
    bottom: int
    right: int
    top: int
    regions: list        # centre x of each source or drain
    gates: list          # (left, right) x of each gate
    stubs: list = field(default_factory=list)  # met1 box over each region's mcons
    pads: list = field(default_factory=list)   # met1 box over each gate contact
    li_pads: list = field(default_factory=list)
    li_strips: list = field(default_factory=list)
    head: tuple = (0, 0)  # y span of the poly heads


def row(canvas, left, bottom, finger_width, length, gates, gate_side, metal=True):
    """One diffusion strip with `gates` fingers, contacted up to li1 or met1."""
    space = region_width(length)
    pitch = space + length
    right = left + gates * pitch + space
    top = bottom + finger_width
    canvas.rect("diff", left, bottom, right, top)

    info = Row(left, bottom, right, top, [], [])

    # SOURCE AND DRAIN CONTACTS
    for index in range(gates + 1):
        centre = left + index * pitch + space // 2
        info.regions.append(centre)
        cuts = canvas.squares("licon", LICON, LICON_PITCH_SPACE,
                              centre - LICON // 2, bottom + DIFF_ENCLOSURE,
                              centre + LICON // 2, top - DIFF_ENCLOSURE)
        li = (centre - LICON // 2, cuts[0][1] - LI_ENCLOSURE, centre + LICON // 2, cuts[-1][3] + LI_ENCLOSURE)
        canvas.rect("li1", *li)
        info.li_strips.append(li)
        if metal:
            vias = canvas.squares("mcon", MCON, MCON_PITCH_SPACE, *li)
            stub = (centre - WIRE // 2, vias[0][1] - M1_ENCLOSURE, centre + WIRE // 2, vias[-1][3] + M1_ENCLOSURE)
            canvas.rect("met1", *stub)
            info.stubs.append(stub)

    # GATES AND THEIR CONTACTS
    for index in range(gates):
        gate_left = left + index * pitch + space
        gate_right = gate_left + length
        info.gates.append((gate_left, gate_right))
        cut_left = gate_left + down((length - LICON) // 2)
        if gate_side == "top":
            cut_bottom = top + POLY_LICON_DIFF
            canvas.rect("poly", gate_left, bottom - ENDCAP, gate_right, top + HEAD)
            info.head = (top, top + HEAD)
        else:
            cut_bottom = bottom - POLY_LICON_DIFF - LICON
            canvas.rect("poly", gate_left, bottom - HEAD, gate_right, top + ENDCAP)
            info.head = (bottom - HEAD, bottom)
        cut = (cut_left, cut_bottom, cut_left + LICON, cut_bottom + LICON)
        canvas.rect("licon", *cut)
        canvas.rect("npc", cut[0] - NPC_ENCLOSURE, cut[1] - NPC_ENCLOSURE, cut[2] + NPC_ENCLOSURE, cut[3] + NPC_ENCLOSURE)
        li = (cut[0], cut[1] - LI_ENCLOSURE, cut[2], cut[3] + LI_ENCLOSURE)
        canvas.rect("li1", *li)
        info.li_pads.append(li)
        if metal:
            canvas.rect("mcon", *cut)
            centre = cut[0] + LICON // 2
            pad = (centre - WIRE // 2, cut[1] - M1_ENCLOSURE, centre + WIRE // 2, cut[3] + M1_ENCLOSURE)
            canvas.rect("met1", *pad)
            info.pads.append(pad)
    return info


# Contacts along a ring stand at three times the minimum pitch: a
# densely contacted ring gives the extraction with wire resistance a mesh
# of resistors that slows every simulation of the cell
RING_CUT_SPACE = 3 * (LICON + LICON_PITCH_SPACE) - LICON


def ring(canvas, inner, polarity, net):
    """Closed tap ring around `inner`, contacted up to met1; returns the outer box."""
    x0, y0, x1, y1 = inner
    outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
    ox0, oy0, ox1, oy1 = outer
    implant = "psdm" if polarity == "p" else "nsdm"
    sides = [
        (ox0, oy0, ox1, y0),
        (ox0, y1, ox1, oy1),
        (ox0, y0, x0, y1),
        (x1, y0, ox1, y1),
    ]
    for side in sides:
        canvas.rect("tap", *side)
        canvas.rect(implant, side[0] - SDM, side[1] - SDM, side[2] + SDM, side[3] + SDM)

    # CONTACTS ALONG THE RING
    # Corner cuts keep licon.7's 0.12 um of tap along the ring
    offset = DIFF_ENCLOSURE
    corner = nm(kit.TAP_LICON_ENCLOSURE_END)
    bottom = canvas.squares("licon", LICON, RING_CUT_SPACE, ox0 + corner, oy0 + offset, ox1 - corner, y0 - offset)
    canvas.squares("licon", LICON, RING_CUT_SPACE, ox0 + corner, y1 + offset, ox1 - corner, oy1 - offset)
    clear = bottom[0][3] - oy0 + RING_CUT_SPACE
    for left in (ox0 + offset, x1 + offset):
        canvas.squares("licon", LICON, RING_CUT_SPACE, left, oy0 + clear, left + LICON, oy1 - clear)

    middle = TAP // 2
    for width, layer in ((RING_LI, "li1"), (RING_M1, "met1")):
        half = width // 2
        canvas.rect(layer, ox0 + middle - half, oy0 + middle - half, ox1 - middle + half, oy0 + middle + half)
        canvas.rect(layer, ox0 + middle - half, oy1 - middle - half, ox1 - middle + half, oy1 - middle + half)
        canvas.rect(layer, ox0 + middle - half, oy0 + middle - half, ox0 + middle + half, oy1 - middle + half)
        canvas.rect(layer, ox1 - middle - half, oy0 + middle - half, ox1 - middle + half, oy1 - middle + half)

    half = MCON // 2
    bottom = canvas.squares("mcon", MCON, RING_CUT_SPACE, ox0 + middle - half, oy0 + middle - half,
                            ox1 - middle + half, oy0 + middle + half)
    canvas.squares("mcon", MCON, RING_CUT_SPACE, ox0 + middle - half, oy1 - middle - half,
                   ox1 - middle + half, oy1 - middle + half)
    clear = bottom[0][3] - oy0 + RING_CUT_SPACE
    for centre in (ox0 + middle, ox1 - middle):
        canvas.squares("mcon", MCON, RING_CUT_SPACE, centre - half, oy0 + clear, centre + half, oy1 - clear)

    canvas.pin("met1", net, ox0 + middle - RING_M1 // 2, oy0 + middle - RING_M1 // 2,
               ox0 + middle + RING_M1 // 2, oy0 + middle + RING_M1 // 2)
    return outer


def wells(canvas, polarity, devices_box, ring_outer):
    """Implant, thick-oxide and well layers over the devices of one ring."""
    x0, y0, x1, y1 = devices_box
    if polarity == "n":
        canvas.rect("nsdm", x0 - SDM, y0 - SDM, x1 + SDM, y1 + SDM)
        grow = nm(kit.HVNTM_ENCLOSURE)
        canvas.rect("hvntm", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        grow = nm(kit.HVI_ENCLOSURE)
        ox0, oy0, ox1, oy1 = ring_outer
        canvas.rect("hvi", ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)
        return (ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)
    canvas.rect("psdm", x0 - SDM, y0 - SDM, x1 + SDM, y1 + SDM)
    grow = nm(kit.NWELL_NTAP_ENCLOSURE)
    ox0, oy0, ox1, oy1 = ring_outer
    well = (ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)
    canvas.rect("nwell", *well)
    canvas.rect("hvi", *well)
    return well


def via(canvas, centre_x, centre_y):
    half = VIA // 2
    canvas.rect("via", centre_x - half, centre_y - half, centre_x + half, centre_y + half)


def mosfet(model, width, length, fingers, name=None):
    """A single thick-oxide device: fingers in one row, inside its own ring.

    Ports are D on met2, G, S and B on met1.
    """
    polarity = kit.DEVICES[model].polarity
    canvas = Canvas(name or f"{model.split('__')[1]}_w{width:g}_l{length:g}_nf{fingers}")
    finger_width = nm(width)
    gate_length = nm(length)

    info = row(canvas, 0, 0, finger_width, gate_length, fingers, "top")

    # SOURCES DOWN TO A MET1 BUS, DRAINS UP TO A MET2 BUS
    bus_top = min(stub[1] for stub in info.stubs) - M1_SPACE
    source_bus = (info.regions[0] - WIRE // 2, bus_top - WIRE, info.regions[-1] + WIRE // 2, bus_top)
    drain_y = (info.bottom + info.top) // 2
    canvas.rect("met1", *source_bus)
    canvas.rect("met2", source_bus[0], drain_y - WIRE // 2, source_bus[2], drain_y + WIRE // 2)
    for index, (x0, y0, x1, y1) in enumerate(info.stubs):
        if index % 2 == 0:
            canvas.rect("met1", x0, source_bus[1], x1, y1)
        else:
            via(canvas, (x0 + x1) // 2, drain_y)
    canvas.pin("met1", "S", source_bus[0], source_bus[1], source_bus[0] + WIRE, source_bus[3])
    canvas.pin("met2", "D", source_bus[0], drain_y - WIRE // 2, source_bus[0] + WIRE, drain_y + WIRE // 2)

    # GATES JOINED ON MET1 ABOVE THE HEADS
    bar_bottom = max(stub[3] for stub in info.stubs) + M1_SPACE
    gate_bar = (info.pads[0][0], bar_bottom, info.pads[-1][2], bar_bottom + WIRE)
    canvas.rect("met1", *gate_bar)
    for pad in info.pads:
        canvas.rect("met1", pad[0], min(pad[1], gate_bar[1]), pad[2], max(pad[3], gate_bar[3]))
    canvas.pin("met1", "G", gate_bar[0], gate_bar[1], gate_bar[0] + WIRE, gate_bar[3])

    # RING AND WELLS
    devices = (info.left, info.bottom, info.right, info.top)
    inner = (
        info.left - RING_DIFF,
        min(source_bus[1], info.bottom - ENDCAP) - RING_POLY,
        info.right + RING_DIFF,
        max(info.head[1], info.pads[0][3], gate_bar[3]) + RING_POLY,
    )
    ring_polarity = "p" if polarity == "n" else "n"
    outer = ring(canvas, inner, ring_polarity, "B")
    wells(canvas, polarity, devices, outer)
    return canvas.cell
