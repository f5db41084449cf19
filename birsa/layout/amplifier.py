"""The whole sa_cross amplifier.

The input pair sits at the VSS rail, the load pair at the VDD rail, and
the logic in between: two rows of nMOS devices (the transmission gates,
the second delay stage and the foot; then the NAND gates with the output
inverters, the SAE inverter and the first delay stage) and two rows of
pMOS devices (the NAND gates, the output inverters, the SAE inverter and
the first delay stage; then the transmission gates, the second delay
stage and the head), all pMOS devices in one n-well with the load pair.
Every device of the Q side has its mirror image on the QB side about the
vertical centre line, and Q and QB run on mirrored wires of the same
length, layers and neighbours; in each channel their track lies farthest
from the row that feeds it, beside a supply track where there is one.

Layers: met1 for device stubs, the rails and the straps at the sides;
met2 for horizontal tracks in the channel above each row, which that row
feeds; met3 for the vertical lanes between channels, which also cross
over the latch cells.
"""

from dataclasses import dataclass

import gdstk

from birsa import kit
from birsa.design_error import DesignError
from birsa.layout import device
from birsa.layout.canvas import Canvas, nm
from birsa.layout.device import M1_SPACE, M2_SPACE, WIRE, via

WIDTH = nm(14.0)               # two columns of the 7.0 um bitcell pitch
CENTRE = WIDTH // 2
COLUMN = nm(7.0)
EDGE = 600                     # row diffusion from the cell's sides, clear of the straps
STRAP = WIRE                   # met1 straps at the sides, from the rails to the supply tracks
RAIL = 650                     # met1 rails, on which the latch cells' rings rest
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

# Each net of the Q side and its mirror image on the QB side
MIRROR = {"BL": "BLB", "Q": "QB", "X": "XB", "XM": "XBM", "DOUT": "DOUTB"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})

# Vertical met3 lanes, at a pitch from the bitlines, which sit at the
# centres of the two bitcell columns; a lane at -d from the centre line
# has its mirror image at +d. Q and QB land on the latch cells' tracks.
# Beside each runs a lane that F (under the logic), X or XB (in it) and H
# (over it) share, as their spans do not meet, so each latch lane has the
# mirror image of its neighbours along its whole length.
#
# The enable nets switch while Q and QB float, when a femtofarad more of
# coupling to one of them than to the other moves it by tens of
# millivolts. So each runs on the centre line or on a lane and its mirror
# image, and its tracks reach both: SAEDB on the centre line, SAED
# beside the centre, SAEB and SAE (with its pin) at the cell's sides.
# DOUT swings the whole supply while the bitlines float, so its lane runs
# at the side too, beyond SAEB's, far from the bitline's.
SIDE_LANE = nm(kit.M3_SPACE) // 2 + LANE // 2   # half a spacing from the cell's side
BITLINE = COLUMN // 2 - CENTRE
SHARED = (BITLINE + 3 * LANE_PITCH, -BITLINE - 3 * LANE_PITCH)
LANES = {
    "BL": (BITLINE,), "BLB": (-BITLINE,),
    "DOUT": (SIDE_LANE + 2 * LANE_PITCH - CENTRE,), "DOUTB": (CENTRE - SIDE_LANE - 2 * LANE_PITCH,),
    "Q": (BITLINE + 2 * LANE_PITCH,), "QB": (-BITLINE - 2 * LANE_PITCH,),
    "F": SHARED, "H": SHARED, "X": SHARED[:1], "XB": SHARED[1:],
    "SAED": (BITLINE + 4 * LANE_PITCH, -BITLINE - 4 * LANE_PITCH),
    "SAEDB": (0,),
    "SAE": (SIDE_LANE - CENTRE, CENTRE - SIDE_LANE),
    "SAEB": (SIDE_LANE + LANE_PITCH - CENTRE, CENTRE - SIDE_LANE - LANE_PITCH),
}
LATCH_NETS = {"Q", "QB"}
SUPPLIES = {"VDD", "VSS"}
INNER_NETS = {"XM", "XBM"}     # NAND series nodes, joined in the diffusion


def mirror(net):
    return MIRROR.get(net, net)


@dataclass
class Placed:
    """A device of a row: its schematic names, the role that sizes it, the
    nets of its sources and drains and of its gates, left to right, and
    the x of its diffusion's left edge. Devices that share a diffusion are
    one entry, and `same` names the roles that must be sized alike."""
    name: str
    role: str
    regions: tuple
    gates: tuple
    left: int = None
    same: tuple = ()


def _width(size, gates):
    length = nm(size.length)
    space = device.region_width(length)
    return gates * (space + length) + space


def mirrored(placed, size):
    return Placed(
        placed.name, placed.role,
        tuple(mirror(net) for net in reversed(placed.regions)),
        tuple(mirror(net) for net in reversed(placed.gates)),
        WIDTH - placed.left - _width(size, len(placed.gates)), placed.same,
    )


# ROWS, bottom to top: (polarity, gap, the Q side's devices from the
# outside in, the centre's devices from left to right). The QB side is the
# mirror image of the Q side, and the centre's devices are packed about
# the centre line with the gap between diffusions: nMOS diffusions either
# share their high-voltage implant (0.31 to 0.37 um apart) or stand
# 1.07 um apart. Every row feeds the channel above it. The centre's
# devices carry the enable nets, which have no mirror image, so each
# centre group ends in a supply region on both sides, and its switching
# regions stand a micrometre or more from the Q and QB lanes.
ROWS = {
    # over the input pair: the transmission gates' nMOS, the second delay
    # stage and the foot
    "row_gate": ("n", 350, [Placed("TN1", "gate_n", ("BL", "Q"), ("SAEB",), 1900)], [
        Placed("NDB", "enable_n", ("VSS", "SAEDB"), ("SAED",)),
        Placed("NF", "foot", ("F", "VSS"), ("SAED",)),
    ]),
    # the output inverter and the NAND in one diffusion, the SAE inverter
    # and the first delay stage
    "row_n": ("n", 350, [
        Placed("NO+NA2+NA1", "nand_n", ("DOUT", "VSS", "XM", "X"), ("X", "SAE", "Q"), 650, same=("output_n",)),
    ], [
        Placed("NE", "enable_n", ("VSS", "SAEB"), ("SAE",)),
        Placed("ND", "enable_n", ("SAED", "VSS"), ("SAEB",)),
    ]),
    # the output inverter and the NAND, the SAE inverter and the first delay stage
    "row_p": ("p", 300, [
        Placed("PO", "output_p", ("DOUT", "VDD"), ("X",), 850),
        Placed("PA2+PA1", "nand_p", ("VDD", "X", "VDD"), ("SAE", "Q"), 2490),
    ], [
        Placed("PE", "enable_p", ("VDD", "SAEB"), ("SAE",)),
        Placed("PD", "enable_p", ("SAED", "VDD"), ("SAEB",)),
    ]),
    # the transmission gates' pMOS, the second delay stage and the head,
    # under the load pair
    "row_head": ("p", 300, [Placed("TP1", "gate_p", ("BL", "Q"), ("SAE",), 3000)], [
        Placed("PDB", "enable_p", ("VDD", "SAEDB"), ("SAED",)),
        Placed("PH", "head", ("H", "VDD"), ("SAEDB",)),
    ]),
}


class Channel:
    """Horizontal met2 tracks above a row, fed by met1 stubs from that row
    and by met3 lanes landing on them."""

    def __init__(self, name):
        self.name = name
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
        self.order = tracks + last
        self.spans = spans
        return len(self.order)

    def height(self):
        return FEED + WIRE // 2 + max(len(self.order) - 1, 0) * TRACK_PITCH + CLEAR

    def draw(self, canvas, bottom, edges):
        """Draw the tracks with the channel's lower edge at `bottom`;
        `edges` gives the top of each stub by (net, x)."""
        self.y = {}
        for index, nets in enumerate(self.order):
            y = bottom + FEED + WIRE // 2 + index * TRACK_PITCH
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
                    canvas.rect("met1", x - WIRE // 2, edges[net, x], x + WIRE // 2, y + WIRE // 2)
                    via(canvas, x, y)
                else:
                    via2(canvas, x, y)
            if net in SUPPLIES:
                for x in (STRAP // 2, WIDTH - STRAP // 2):
                    via(canvas, x, y)
        if self.pin:
            y = self.y[self.pin]
            canvas.pin("met2", self.pin, 0, y - WIRE // 2, WIRE, y + WIRE // 2)
        return bottom + self.height()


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

    def _arrange(self, name, polarity, gap, side, centre):
        side = [Placed(**vars(p)) for p in side]
        centre = [Placed(**vars(p)) for p in centre]
        for placed in side + centre:
            size = self.devices[placed.role]
            for role in placed.same:
                if self.devices[role] != size:
                    raise DesignError(f"{placed.name} share one diffusion, so [{placed.role}] and [{role}] "
                                      f"must have the same size")
            if kit.DEVICES[size.model].polarity != polarity:
                raise DesignError(f"{placed.name} is drawn in the {polarity}MOS row {name}")
            if len(placed.regions) != len(placed.gates) + 1:
                raise DesignError(f"{placed.name}: regions and gates do not alternate")
        width = {id(p): _width(self.devices[p.role], len(p.gates)) for p in side + centre}
        total = sum(width[id(p)] for p in centre) + gap * (len(centre) - 1)
        x = (WIDTH - total) // 2
        for placed in centre:
            placed.left = x
            x += width[id(placed)] + gap
        # side devices without an x are packed outward from the centre group
        x = centre[0].left - gap if centre else CENTRE - gap // 2
        for placed in reversed(side):
            if placed.left is None:
                placed.left = x - width[id(placed)]
            x = placed.left - gap
        placed = side + centre + [mirrored(p, self.devices[p.role]) for p in side]
        placed.sort(key=lambda p: p.left)
        ends = [(item.left, item.left + _width(self.devices[item.role], len(item.gates))) for item in placed]
        if min(left for left, _ in ends) < EDGE or max(right for _, right in ends) > WIDTH - EDGE:
            raise DesignError(f"row {name} does not fit the {WIDTH / 1000:g} um width")
        for (item, (left, _)), (_, right) in zip(list(zip(placed, ends))[1:], ends):
            if left - right < nm(kit.HV_DIFF_SPACE):
                raise DesignError(f"row {name}: {item.name} overlaps its neighbour")
        return polarity, placed

    def terminals(self, name):
        """(net, x) of every source, drain and gate contact of a row."""
        found = []
        for placed in self.rows[name][1]:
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

    def row_height(self, name):
        tallest = max(nm(self.devices[p.role].finger_width) for p in self.rows[name][1])
        return ENDCAP + tallest + HEAD

    def draw_row(self, name, low):
        """Draw a row, gate contacts up, whose lowest shape is at `low`;
        returns the top of each stub by (net, x) and the diffusion box."""
        polarity, placed_list = self.rows[name]
        tallest = max(nm(self.devices[p.role].finger_width) for p in placed_list)
        edges, diffs = {}, []
        for placed in placed_list:
            size = self.devices[placed.role]
            width = nm(size.finger_width)
            bottom = low + ENDCAP + tallest - width   # gate contacts level along the row
            info = device.row(self.canvas, placed.left, bottom, width, nm(size.length), len(placed.gates), "top")
            diffs.append((info.left, info.bottom, info.right, info.top))
            for net, (x0, y0, x1, y1) in zip(placed.regions, info.stubs):
                edges[net, (x0 + x1) // 2] = y1
            for net, (x0, y0, x1, y1) in zip(placed.gates, info.pads):
                edges[net, (x0 + x1) // 2] = y1
        box = (min(d[0] for d in diffs), min(d[1] for d in diffs), max(d[2] for d in diffs), max(d[3] for d in diffs))
        implant = "nsdm" if polarity == "n" else "psdm"
        self.canvas.rect(implant, box[0] - SDM, box[1] - SDM, box[2] + SDM, box[3] + SDM)
        if polarity == "n":
            self.canvas.rect("hvntm", box[0] - HVNTM, box[1] - HVNTM, box[2] + HVNTM, box[3] + HVNTM)
        return edges, box

    def build(self):
        canvas = self.canvas
        pair, load = self.pair, self.load
        pair_tap = layer_box(pair, "tap")
        load_tap = layer_box(load, "tap")

        # CHANNELS, planned from x alone: each is fed by the row under it
        feeds = {"row_gate": "A", "row_n": "B", "row_p": "C", "row_head": "D"}
        channels = {letter: Channel(f"{letter}, above {row}") for row, letter in feeds.items()}
        channels["B"].pin = "SAE"
        for row, letter in feeds.items():
            for net, x in self.terminals(row):
                if net not in INNER_NETS:
                    channels[letter].stub(net, x)
        lanes = {net: [CENTRE + offset for offset in offsets] for net, offsets in LANES.items()}
        for channel in channels.values():
            for net in list(channel.points):
                for x in lanes.get(net, []):
                    channel.land(net, x)
            channel.plan()

        # VSS RAIL, THE INPUT PAIR, AND OVER IT THE TRANSMISSION GATES' nMOS AND THE FOOT
        # the ring's met1 rests on the rail
        pair_origin = (CENTRE - (pair_tap[0] + pair_tap[2]) // 2, RAIL - pair_tap[1])
        pair_ring = _shift(pair_tap, pair_origin)
        canvas.cell.add(gdstk.Reference(pair, (pair_origin[0] / 1000, pair_origin[1] / 1000)))
        # the row's n-diffusions keep clear of the ring's p-tap and of the
        # high-voltage implant that Magic grows from the pair's diffusions
        pair_diff = _shift(layer_box(pair, "diff"), pair_origin)
        low = max(pair_ring[3] + nm(kit.HV_NDIFF_PTAP_SPACE), pair_diff[3] + nm(kit.HV_NDIODE_SPACE)) - ENDCAP
        edges, row_gate = self.draw_row("row_gate", low + CLEAR)
        y = channels["A"].draw(canvas, row_gate[3] + HEAD, edges)

        # LOGIC ROWS
        edges, row_n = self.draw_row("row_n", y)
        y = channels["B"].draw(canvas, row_n[3] + HEAD, edges)
        edges, row_p = self.draw_row("row_p", y)
        well_bottom = row_p[1] - nm(kit.NWELL_PDIFF_ENCLOSURE)
        if well_bottom - row_n[3] < nm(kit.NWELL_NDIFF_SPACE):
            raise DesignError("the n-well comes too close to the nMOS row")
        y = channels["C"].draw(canvas, row_p[3] + HEAD, edges)
        edges, row_head = self.draw_row("row_head", y)
        y = channels["D"].draw(canvas, row_head[3] + HEAD, edges)

        # LOAD PAIR AND VDD RAIL
        load_origin = (CENTRE - (load_tap[0] + load_tap[2]) // 2, y - load_tap[1])
        load_ring = _shift(load_tap, load_origin)
        canvas.cell.add(gdstk.Reference(load, (load_origin[0] / 1000, load_origin[1] / 1000)))
        height = -(-(load_ring[3] + RAIL) // 10) * 10
        self.height = height
        canvas.rect("met1", 0, 0, WIDTH, RAIL)
        canvas.rect("met1", 0, height - RAIL, WIDTH, height)
        canvas.pin("met1", "VSS", 0, 0, WIRE, RAIL)
        canvas.pin("met1", "VDD", 0, height - RAIL, WIRE, height)
        canvas.rect("nwell", 0, well_bottom, WIDTH, height)
        canvas.rect("hvi", 0, 0, WIDTH, height)

        # SUPPLY TRACKS TO THE RAILS BY STRAPS; the latch cells' rings rest
        # on the rails and tie the well and the substrate
        vss = channels["B"].y["VSS"]
        vdd = min(channels[letter].y["VDD"] for letter in "CD")
        for x0, x1 in ((0, STRAP), (WIDTH - STRAP, WIDTH)):
            canvas.rect("met1", x0, RAIL // 2, x1, vss + WIRE // 2)
            canvas.rect("met1", x0, vdd - WIRE // 2, x1, height - RAIL // 2)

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
        reach = VIA2 // 2 + nm(kit.M3_VIA2_ENCLOSURE_END)
        drawn = []
        for net, ys in landings.items():
            # a lane and its mirror image span the same height, though the
            # latch cells' tracks of Q and QB lie at different heights
            ys = ys + landings.get(mirror(net), [])
            y0, y1 = min(ys) - reach, max(ys) + reach
            for x in lanes[net]:
                if net in ("BL", "BLB"):
                    y1 = height
                    canvas.pin("met3", net, x - LANE // 2, height - LANE, x + LANE // 2, height)
                if net == "DOUT":
                    y0 = 0
                    canvas.pin("met3", net, x - LANE // 2, 0, x + LANE // 2, LANE)
                for other, x_other, y0_other, y1_other in drawn:
                    if x_other == x and y0 < y1_other + nm(kit.M3_SPACE) and y0_other < y1 + nm(kit.M3_SPACE):
                        raise DesignError(f"lanes {other} and {net} at x = {x / 1000} um meet")
                drawn.append((net, x, y0, y1))
                canvas.rect("met3", x - LANE // 2, y0, x + LANE // 2, y1)
        return canvas.cell


def build(devices, pair, load):
    return Amplifier(devices, pair, load).build()
