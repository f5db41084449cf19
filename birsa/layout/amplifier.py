"""The whole sa_cross amplifier.

The latch cells stand at the top, the load pair directly above the input
pair and on the VDD rail, so Q and QB are short straps. Under them lie
the transmission gates' nMOS with the foot, the transmission gates' pMOS
with the head, and the logic: the NAND gates, the output inverters and
the SAE inverter in a pMOS row and an nMOS row whose channels meet, over
the VSS rail. The pMOS rows have a well of their own with a tap strip
between them. Every device of the Q side has its mirror image on the QB
side about the vertical centre line, the foot and the head are two
fingers about it, and only the bitlines, the latch nodes, F, H and VDD
pass a latch cell.

Layers: met1 for device stubs, the rails and the straps at the sides;
met2 for horizontal tracks in the channel beside each row, which that row
feeds; met3 for the vertical lanes between channels.
"""

from dataclasses import dataclass

import gdstk

from birsa import kit, netlist
from birsa.design_error import DesignError
from birsa.layout import device
from birsa.layout.canvas import Canvas, nm
from birsa.layout.device import M1_SPACE, M2_SPACE, WIRE, via

CIRCUIT = netlist.DRAWN["sa_cross"]     # the enable and output path that the floorplan draws
WIDTH = nm(14.0)               # two columns of the 7.0 um bitcell pitch
CENTRE = WIDTH // 2
COLUMN = nm(7.0)
EDGE = 600                     # row diffusion from the cell's sides, clear of the straps
STRAP = WIRE                   # met1 straps at the sides, from the rails to the supply tracks
RAIL = 650                     # met1 rails
RAIL_CLEAR = 200               # from a rail to the nearest row's poly
FEED = 200                     # first track from the row that feeds the channel
CLEAR = M1_SPACE + WIRE // 2   # last track centre from the far side of the channel
TRACK_PITCH = WIRE + M2_SPACE
ENDCAP = device.ENDCAP
HEAD = max(device.HEAD, device.POLY_LICON_DIFF + device.LICON + device.NPC_ENCLOSURE)
VIA2 = nm(kit.VIA2)
M2_AROUND_VIA2 = VIA2 // 2 + nm(kit.M2_VIA2_ENCLOSURE_END)
LANE = VIA2 + nm(kit.M3_VIA2_ENCLOSURE) + nm(kit.M3_VIA2_ENCLOSURE_END)  # via2.5 on one side
LANE_PITCH = LANE + nm(kit.M3_SPACE)
SDM = nm(kit.SDM_ENCLOSURE)
HVNTM = nm(kit.HVNTM_ENCLOSURE)
HVI = nm(kit.HVI_ENCLOSURE)

# Each net of the Q side and its mirror image on the QB side
MIRROR = {"BL": "BLB", "Q": "QB", "X": "XB", "XM": "XBM", "DOUT": "DOUTB"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})

# Vertical met3 lanes, as offsets from the centre line, each beside its
# mirror image or on the centre line. Only BL, Q, F and H and their
# images pass a latch cell, and each spans the cell whole. The logic
# rows' nets stay below the latch cells: X between the two logic
# channels, SAE and SAEB on to the channels of the gates, and DOUT from
# the pMOS row to its pin, under BL's lane. VDD reaches the pMOS rows and
# their well by lanes at the sides, as the straps there carry VSS.
SIDE_LANE = 700 - CENTRE       # clear of the straps
SIDE_PITCH = 900               # wider than the lane pitch, to keep the side lanes apart
BITLINE = COLUMN // 2 - CENTRE
LATCH_LANE = -2250
LANES = {
    "BL": (BITLINE,), "BLB": (-BITLINE,),
    "DOUT": (BITLINE,), "DOUTB": (-BITLINE,),
    "Q": (LATCH_LANE,), "QB": (-LATCH_LANE,),
    "VDD": (SIDE_LANE, -SIDE_LANE),
    "SAE": (SIDE_LANE + SIDE_PITCH, -SIDE_LANE - SIDE_PITCH),
    "X": (SIDE_LANE + 2 * SIDE_PITCH,), "XB": (-SIDE_LANE - 2 * SIDE_PITCH,),
    "SAEB": (-2 * LANE_PITCH, 2 * LANE_PITCH),
    "F": (-LANE_PITCH, LANE_PITCH), "H": (0,),
}
LATCH_NETS = {"Q", "QB"}
SUPPLIES = {"VDD", "VSS"}
INNER_NETS = {"XM", "XBM"}     # NAND series nodes, joined in the diffusion
TAP_SPACE = 400               # from a pMOS row to the well tap, implants apart
TAP_EDGE = STRAP + M1_SPACE    # the well tap's met1 from the cell's sides, clear of the straps


def mirror(net):
    return MIRROR.get(net, net)


@dataclass
class Placed:
    """A device of a row: its schematic names, the role that sizes it, the
    nets of its sources and drains and of its gates, left to right, and
    the x of its diffusion's left edge, which moves outward where the
    centre group needs the room. Devices of one role that share a
    diffusion are one entry, named NAME+NAME."""
    name: str
    role: str
    regions: tuple
    gates: tuple
    left: int = None


def _width(size, gates):
    length = nm(size.length)
    space = device.region_width(length)
    return gates * (space + length) + space


def mirrored(placed, size):
    return Placed(
        placed.name, placed.role,
        tuple(mirror(net) for net in reversed(placed.regions)),
        tuple(mirror(net) for net in reversed(placed.gates)),
        WIDTH - placed.left - _width(size, len(placed.gates)),
    )


# ROWS: (polarity, gap, the side of the channel that the row feeds, the
# Q side's devices from the outside in, the centre's devices from left to
# right). The QB side is the mirror image of the Q side, and the centre's
# devices are packed about the centre line with the gap between
# diffusions: nMOS diffusions either share their high-voltage implant
# (0.31 to 0.37 um apart) or stand 1.07 um apart.
ROWS = {
    # the output inverter, the NAND and the SAE inverter
    "row_n": ("n", 350, "up", [
        Placed("NO", "output_n", ("DOUT", "VSS"), ("X",), 650),
        Placed("NA2+NA1", "nand_n", ("VSS", "XM", "X"), ("SAE", "Q"), 2340),
    ], [
        Placed("NE", "enable_n", ("VSS", "SAEB"), ("SAE",)),
    ]),
    # the same in pMOS
    "row_p": ("p", 300, "down", [
        Placed("PO", "output_p", ("DOUT", "VDD"), ("X",), 650),
        Placed("PA2+PA1", "nand_p", ("VDD", "X", "VDD"), ("SAE", "Q"), 2340),
    ], [
        Placed("PE", "enable_p", ("VDD", "SAEB"), ("SAE",)),
    ]),
    # the transmission gates' pMOS and the head
    "row_head": ("p", 300, "up", [Placed("TP1", "gate_p", ("BL", "Q"), ("SAE",), 3600)], [
        Placed("PH", "head", ("VDD", "H", "VDD"), ("SAEB", "SAEB")),
    ]),
    # the transmission gates' nMOS and the foot, under the input pair
    "row_gate": ("n", 350, "up", [Placed("TN1", "gate_n", ("BL", "Q"), ("SAEB",), 3600)], [
        Placed("NF", "foot", ("VSS", "F", "VSS"), ("SAE", "SAE")),
    ]),
}
# Each row and the channel that it feeds, bottom to top, and the supply
# that reaches each channel by the straps at the cell's sides
FEEDS = {"row_n": "A", "row_p": "D", "row_head": "C", "row_gate": "B"}
STRAPPED = {"A": {"VSS"}, "B": {"VSS"}, "C": set(), "D": set()}


class Channel:
    """Horizontal met2 tracks beside a row, fed by met1 stubs from that row
    and by met3 lanes landing on them. The first track lies next to the
    row, and `side` says whether the channel lies above it or below it."""

    def __init__(self, name, side="up", strapped=("VDD", "VSS")):
        self.name = name
        self.side = side
        self.strapped = set(strapped)
        self.points = {}          # net: [(x, kind)]
        self.pin = None

    def stub(self, net, x):
        self.points.setdefault(net, []).append((x, "via"))

    def land(self, net, x):
        self.points.setdefault(net, []).append((x, "via2"))

    def intervals(self):
        found = {}
        for net, points in self.points.items():
            if net in SUPPLIES:
                found[net] = (0, WIDTH)   # to the straps at both sides
                continue
            if len(points) < 2:
                raise DesignError(f"channel {self.name}: net {net} has only one connection")
            ends = []
            for x, kind in points:
                half = WIRE // 2 if kind == "via" else M2_AROUND_VIA2
                ends += [x - half, x + half]
            left, right = min(ends), max(ends)
            if net == self.pin:
                left = 0
            found[net] = (left, right)
        # A net without a mirror image whose track passes a stub or lane of
        # one latch node reaches on to the mirror image of that point, so
        # that it crosses Q and QB alike
        latch = [x for net in LATCH_NETS for x, _ in self.points.get(net, [])]
        for net, (left, right) in found.items():
            if net in SUPPLIES or mirror(net) != net:
                continue
            for x in latch:
                if left < x < right:
                    image = WIDTH - x
                    left, right = min(left, image - M2_AROUND_VIA2), max(right, image + M2_AROUND_VIA2)
            found[net] = (left, right)
        return found

    def plan(self):
        """Pack the nets into tracks, a net and its mirror image together.

        The latch nets take the last track, farthest from the row, and a
        supply takes the track before it, so that a latch track has no
        switching neighbour of its own."""
        spans = self.intervals()
        groups = []
        for net in sorted(spans, key=lambda n: (spans[n][0], n)):
            if any(net in group for group in groups):
                continue
            other = mirror(net)
            if other != net and other in spans:
                left, right = spans[net]
                if spans[other] != (WIDTH - right, WIDTH - left):
                    raise DesignError(f"channel {self.name}: {net} and {other} are not mirror images")
                groups.append((net, other))
            else:
                groups.append((net,))
        tracks, last = [], []
        for group in groups:
            if set(group) & (LATCH_NETS | SUPPLIES):
                last.append(list(group))
                continue
            for track in tracks:
                if all(_apart(spans[a], spans[b]) for a in group for b in track):
                    track.extend(group)
                    break
            else:
                tracks.append(list(group))
        last.sort(key=lambda group: bool(set(group) & LATCH_NETS))
        # SAE next to the row, so that it never runs beside a supply track,
        # and SAEB apart from it
        tracks.sort(key=lambda track: 0 if "SAE" in track else 2 if "SAEB" in track else 1)
        self.order = tracks + last
        self.spans = spans
        return len(self.order)

    def height(self):
        return FEED + WIRE // 2 + max(len(self.order) - 1, 0) * TRACK_PITCH + CLEAR

    def draw(self, canvas, row_edge, edges):
        """Draw the tracks with the channel's edge at the feeding row at
        `row_edge`; `edges` gives the y span of each stub by (net, x).
        Returns the channel's other edge."""
        sign = 1 if self.side == "up" else -1
        self.y = {}
        for index, nets in enumerate(self.order):
            y = row_edge + sign * (FEED + WIRE // 2 + index * TRACK_PITCH)
            for net in nets:
                self.y[net] = y
                x0, x1 = self.spans[net]
                canvas.rect("met2", x0, y - WIRE // 2, x1, y + WIRE // 2)
        for net, points in self.points.items():
            y = self.y[net]
            for x, kind in points:
                if kind == "via":
                    if (net, x) not in edges:
                        raise DesignError(f"channel {self.name}: no {net} stub drawn at x = {x / 1000} um")
                    y0, y1 = edges[net, x]
                    canvas.rect("met1", x - WIRE // 2, min(y0, y - WIRE // 2), x + WIRE // 2, max(y1, y + WIRE // 2))
                    via(canvas, x, y)
                else:
                    via2(canvas, x, y)
            if net in self.strapped:
                for x in (STRAP // 2, WIDTH - STRAP // 2):
                    via(canvas, x, y)
        if self.pin:
            y = self.y[self.pin]
            canvas.pin("met2", self.pin, 0, y - WIRE // 2, WIRE, y + WIRE // 2)
        return row_edge + sign * self.height()


def tap_strip(canvas, x0, x1, bottom, polarity):
    """A tap strip contacted up to met1: n+ ties a well, p+ the substrate. Returns its met1 box."""
    top = bottom + device.TAP
    canvas.rect("tap", x0, bottom, x1, top)
    implant = "nsdm" if polarity == "n" else "psdm"
    canvas.rect(implant, x0 - SDM, bottom - SDM, x1 + SDM, top + SDM)
    corner = nm(kit.TAP_LICON_ENCLOSURE_END)
    middle = (bottom + top) // 2
    canvas.squares("licon", device.LICON, device.RING_CUT_SPACE, x0 + corner, bottom + device.DIFF_ENCLOSURE,
                   x1 - corner, top - device.DIFF_ENCLOSURE)
    canvas.rect("li1", x0, middle - device.RING_LI // 2, x1, middle + device.RING_LI // 2)
    canvas.squares("mcon", device.MCON, device.RING_CUT_SPACE, x0 + corner, middle - device.MCON // 2,
                   x1 - corner, middle + device.MCON // 2)
    box = (x0, middle - device.RING_M1 // 2, x1, middle + device.RING_M1 // 2)
    canvas.rect("met1", *box)
    return box


def via_stack(canvas, x, y):
    """met1 up to met3 at one point, through a met2 pad."""
    via(canvas, x, y)
    canvas.rect("met2", x - M2_AROUND_VIA2, y - M2_AROUND_VIA2, x + M2_AROUND_VIA2, y + M2_AROUND_VIA2)
    via2(canvas, x, y)


def _apart(a, b):
    return a[1] + M2_SPACE <= b[0] or b[1] + M2_SPACE <= a[0]


def via2(canvas, x, y):
    half = VIA2 // 2
    canvas.rect("via2", x - half, y - half, x + half, y + half)


def _box(polygons):
    xs = [x for polygon in polygons for x, _ in polygon.points]
    ys = [y for polygon in polygons for _, y in polygon.points]
    return (nm(min(xs)), nm(min(ys)), nm(max(xs)), nm(max(ys)))


def layer_box(cell, layer):
    number, datatype = kit.LAYERS[layer]
    shapes = [p for p in cell.get_polygons() if p.layer == number and p.datatype == datatype]
    if not shapes:
        raise DesignError(f"{cell.name} has no {layer}")
    return _box(shapes)


def port_track(cell, net):
    """The met2 track that a latch cell labels with `net`, in nm."""
    number, texttype = kit.LABELS["met2"]
    layer, datatype = kit.LAYERS["met2"]
    for label in cell.labels:
        if label.text == net and label.layer == number and label.texttype == texttype:
            for polygon in cell.polygons:
                if polygon.layer == layer and polygon.datatype == datatype and polygon.contain(label.origin):
                    return _box([polygon])
    raise DesignError(f"{cell.name} has no met2 track labelled {net}")


def _shift(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


class Amplifier:
    def __init__(self, devices, pair, load):
        self.devices = devices
        self.pair = pair
        self.load = load
        self.canvas = Canvas("sa_cross")
        self.rows = {name: self._arrange(name, *row) for name, row in ROWS.items()}

    def _arrange(self, name, polarity, gap, side_of_channel, side, centre):
        side = [Placed(**vars(p)) for p in side]
        centre = [Placed(**vars(p)) for p in centre]
        for placed in side + centre:
            size = self.devices[placed.role]
            if kit.DEVICES[size.model].polarity != polarity:
                raise DesignError(f"{placed.name} is drawn in the {polarity}MOS row {name}")
            if len(placed.regions) != len(placed.gates) + 1:
                raise DesignError(f"{placed.name}: regions and gates do not alternate")
            if len(placed.gates) != size.fingers * len(placed.name.split("+")):
                raise DesignError(f"{placed.name} is drawn with {len(placed.gates)} gates, so [{placed.role}] "
                                  f"must have {len(placed.gates) // len(placed.name.split('+'))} fingers")
        width = {id(p): _width(self.devices[p.role], len(p.gates)) for p in side + centre}
        total = sum(width[id(p)] for p in centre) + gap * (len(centre) - 1)
        x = (WIDTH - total) // 2
        for placed in centre:
            placed.left = x
            x += width[id(placed)] + gap
        # side devices without an x are packed outward from the centre group,
        # and one with an x moves outward where the centre group needs the room
        x = centre[0].left - gap if centre else CENTRE - gap // 2
        for placed in reversed(side):
            packed = x - width[id(placed)]
            placed.left = packed if placed.left is None else min(placed.left, packed)
            x = placed.left - gap
        placed = side + centre + [mirrored(p, self.devices[p.role]) for p in side]
        placed.sort(key=lambda p: p.left)
        ends = [(item.left, item.left + _width(self.devices[item.role], len(item.gates))) for item in placed]
        if min(left for left, _ in ends) < EDGE or max(right for _, right in ends) > WIDTH - EDGE:
            raise DesignError(f"row {name} does not fit the {WIDTH / 1000:g} um width")
        for (item, (left, _)), (_, right) in zip(list(zip(placed, ends))[1:], ends):
            if left - right < nm(kit.HV_DIFF_SPACE):
                raise DesignError(f"row {name}: {item.name} overlaps its neighbour")
        return polarity, side_of_channel, placed

    def terminals(self, name):
        """(net, x) of every source, drain and gate contact of a row."""
        found = []
        for placed in self.rows[name][2]:
            size = self.devices[placed.role]
            length = nm(size.length)
            space = device.region_width(length)
            pitch = space + length
            for index, net in enumerate(placed.regions):
                found.append((net, placed.left + index * pitch + space // 2))
            for index, net in enumerate(placed.gates):
                gate_left = placed.left + index * pitch + space
                found.append((net, gate_left + device.down((length - device.LICON) // 2) + device.LICON // 2))
        return found

    def draw_row(self, name, low):
        """Draw a row, gate contacts towards its channel, whose lowest
        shape is at `low`; returns the y span of each stub by (net, x),
        the diffusion box and the edge of the row at its channel."""
        polarity, towards, placed_list = self.rows[name]
        tallest = max(nm(self.devices[p.role].finger_width) for p in placed_list)
        edges, diffs = {}, []
        for placed in placed_list:
            size = self.devices[placed.role]
            width = nm(size.finger_width)
            # gate contacts level along the row
            if towards == "up":
                bottom = low + ENDCAP + tallest - width
                gate_side = "top"
            else:
                bottom = low + HEAD
                gate_side = "bottom"
            info = device.row(self.canvas, placed.left, bottom, width, nm(size.length), len(placed.gates), gate_side)
            diffs.append((info.left, info.bottom, info.right, info.top))
            for net, (x0, y0, x1, y1) in zip(placed.regions, info.stubs):
                edges[net, (x0 + x1) // 2] = (y0, y1)
            for net, (x0, y0, x1, y1) in zip(placed.gates, info.pads):
                edges[net, (x0 + x1) // 2] = (y0, y1)
        box = (min(d[0] for d in diffs), min(d[1] for d in diffs), max(d[2] for d in diffs), max(d[3] for d in diffs))
        implant = "nsdm" if polarity == "n" else "psdm"
        self.canvas.rect(implant, box[0] - SDM, box[1] - SDM, box[2] + SDM, box[3] + SDM)
        if polarity == "n":
            self.canvas.rect("hvntm", box[0] - HVNTM, box[1] - HVNTM, box[2] + HVNTM, box[3] + HVNTM)
        if towards == "up":
            return edges, box, box[3] + HEAD, box[3] + HEAD
        return edges, box, box[1] - HEAD, box[3] + ENDCAP

    def build(self):
        canvas = self.canvas
        pair, load = self.pair, self.load
        pair_tap = layer_box(pair, "tap")
        load_tap = layer_box(load, "tap")
        load_well = layer_box(load, "nwell")

        # CHANNELS, planned from x alone: each is fed by the row beside it
        channels = {letter: Channel(f"{letter}, beside {row}", ROWS[row][2], STRAPPED[letter])
                    for row, letter in FEEDS.items()}
        channels["A"].pin = "SAE"
        for row, letter in FEEDS.items():
            for net, x in self.terminals(row):
                if net not in INNER_NETS:
                    channels[letter].stub(net, x)
        lanes = {net: [CENTRE + offset for offset in offsets] for net, offsets in LANES.items()}
        for channel in channels.values():
            for net in list(channel.points):
                for x in lanes.get(net, []):
                    channel.land(net, x)
            channel.plan()

        # VSS RAIL AND THE LOGIC: the nMOS row, its channel and the pMOS
        # row's channel back to back, then the pMOS row under its well tap
        edges, _, edge, _ = self.draw_row("row_n", RAIL + RAIL_CLEAR)
        y = channels["A"].draw(canvas, edge, edges)
        well_bottom = y
        channel_d_top = y + channels["D"].height()
        edges, row_p, edge, _ = self.draw_row("row_p", channel_d_top)
        if channels["D"].draw(canvas, edge, edges) != y:
            raise DesignError("channel D does not meet channel A")
        tap_bottom = row_p[3] + TAP_SPACE
        tap = tap_strip(canvas, TAP_EDGE, WIDTH - TAP_EDGE, tap_bottom, "n")

        # THE GATES' pMOS AND THE HEAD, THEN THE GATES' nMOS AND THE FOOT
        edges, row_head, edge, _ = self.draw_row("row_head", tap_bottom + device.TAP + TAP_SPACE - ENDCAP)
        y = channels["C"].draw(canvas, edge, edges)
        well_top = row_head[3] + HEAD + nm(kit.NWELL_PDIFF_ENCLOSURE)
        canvas.rect("nwell", 0, well_bottom, WIDTH, well_top)
        edges, row_gate, edge, _ = self.draw_row("row_gate", y)
        if row_gate[1] - well_top < nm(kit.NWELL_NDIFF_SPACE):
            raise DesignError("the logic's n-well comes too close to the gates' nMOS row")
        y = channels["B"].draw(canvas, edge, edges)

        # INPUT PAIR, THEN THE LOAD PAIR, WHOSE WELL KEEPS CLEAR OF THE INPUT
        # PAIR'S RING, AND THE VDD RAIL ON THE LOAD PAIR'S RING
        pair_origin = (CENTRE - (pair_tap[0] + pair_tap[2]) // 2, y - pair_tap[1])
        pair_ring = _shift(pair_tap, pair_origin)
        canvas.cell.add(gdstk.Reference(pair, (pair_origin[0] / 1000, pair_origin[1] / 1000)))
        load_well_bottom = pair_ring[3] + nm(kit.NWELL_PTAP_SPACE)
        load_origin = (CENTRE - (load_tap[0] + load_tap[2]) // 2, load_well_bottom - load_well[1])
        load_ring = _shift(load_tap, load_origin)
        canvas.cell.add(gdstk.Reference(load, (load_origin[0] / 1000, load_origin[1] / 1000)))
        if load_well_bottom - well_top < nm(kit.HV_NWELL_SPACE):
            raise DesignError("the load pair's well comes too close to the logic's well")
        height = -(-(load_ring[3] + RAIL) // 10) * 10
        self.height = height
        canvas.rect("met1", 0, 0, WIDTH, RAIL)
        # The substrate tie under the VSS rail keeps the logic's nMOS row
        # within latch-up distance of a p+ tap. Its ends stop short of the
        # cell's sides, where the hvi ends, by the kit's hvi enclosure.
        tap_strip(canvas, HVI, WIDTH - HVI, (RAIL - device.TAP) // 2, "p")
        canvas.rect("met1", 0, load_ring[3] - device.TAP, WIDTH, height)
        canvas.pin("met1", "VSS", 0, 0, WIRE, RAIL)
        canvas.pin("met1", "VDD", 0, height - RAIL, WIRE, height)
        canvas.rect("hvi", 0, 0, WIDTH, height)

        # VSS STRAPS AT BOTH SIDES, from the rail to the supply tracks and
        # on to the input pair's ring at its middle
        pair_middle = (pair_ring[1] + pair_ring[3]) // 2
        for x0, x1 in ((0, STRAP), (WIDTH - STRAP, WIDTH)):
            canvas.rect("met1", x0, RAIL // 2, x1, pair_middle + WIRE // 2)
        canvas.rect("met1", STRAP // 2, pair_middle - WIRE // 2, pair_ring[0] + device.TAP, pair_middle + WIRE // 2)
        canvas.rect("met1", pair_ring[2] - device.TAP, pair_middle - WIRE // 2, WIDTH - STRAP // 2, pair_middle + WIRE // 2)

        # LANES
        landings = {}
        for channel in channels.values():
            for net, points in channel.points.items():
                if any(kind == "via2" for _, kind in points):
                    landings.setdefault(net, []).append(channel.y[net])
        for cell, origin, nets in ((pair, pair_origin, ("Q", "QB", "F")), (load, load_origin, ("Q", "QB", "H"))):
            for net in nets:
                track = _shift(port_track(cell, net), origin)
                y_track = (track[1] + track[3]) // 2
                for x in lanes[net]:
                    if not (track[0] + M2_AROUND_VIA2 <= x <= track[2] - M2_AROUND_VIA2):
                        raise DesignError(f"lane {net} misses the track of {cell.name}")
                    via2(canvas, x, y_track)
                landings.setdefault(net, []).append(y_track)
        # VDD's lanes land on the well tap and on the rail
        for y_stack in ((tap[1] + tap[3]) // 2, height - RAIL // 2):
            for x in lanes["VDD"]:
                via_stack(canvas, x, y_stack)
            landings["VDD"].append(y_stack)
        reach = VIA2 // 2 + nm(kit.M3_VIA2_ENCLOSURE_END)
        drawn = []
        for net, ys in landings.items():
            # a lane and its mirror image span the same height, and F and H
            # span their latch cells whole, so that each passes Q and QB alike
            ys = ys + landings.get(mirror(net), [])
            y0, y1 = min(ys) - reach, max(ys) + reach
            if net == "F":
                y1 = pair_ring[3]
            if net == "H":
                y1 = load_ring[3]
            if net in ("DOUT", "DOUTB"):
                y0 = 0
            for x in lanes[net]:
                if net in ("BL", "BLB"):
                    y1 = height
                    canvas.pin("met3", net, x - LANE // 2, height - LANE, x + LANE // 2, height)
                if net == "DOUT":
                    canvas.pin("met3", net, x - LANE // 2, 0, x + LANE // 2, LANE)
                for other, x_other, y0_other, y1_other in drawn:
                    if x_other == x and y0 < y1_other + nm(kit.M3_SPACE) and y0_other < y1 + nm(kit.M3_SPACE):
                        raise DesignError(f"lanes {other} and {net} at x = {x / 1000} um meet")
                drawn.append((net, x, y0, y1))
                canvas.rect("met3", x - LANE // 2, y0, x + LANE // 2, y1)
        return canvas.cell


def build(devices, pair, load):
    return Amplifier(devices, pair, load).build()
