"""Structure of the latch cells of a drawn amplifier, read from its GDS.

The check reads the geometry: gates are poly over diffusion, nets come
from the drawn conductors and cuts and the cell's labels, and the guard
ring is the p+ tap. So it judges a patched or hand-edited GDS as well as
the generator's. It fails when

- the input pair has no p+ guard ring, or its ring does not close around
  the pair's gates;
- a row of gates of either latch cell does not end in a dummy, a gate on
  the net of the cell's ring, at each end;
- the input pair's gates are not ABBA over BAAB by net.
"""

import gdstk

from birsa.design_error import DesignError
from birsa.layout.nets import Nets, boxes, read_gds, region

INPUT_PAIR = "sa_cross_pair"
LOAD_PAIR = "sa_cross_load"
LATCH_CELLS = {"sa_cross": (INPUT_PAIR, LOAD_PAIR), INPUT_PAIR: (INPUT_PAIR,), LOAD_PAIR: (LOAD_PAIR,)}


def check(cell, gds):
    if cell not in LATCH_CELLS:
        raise DesignError(f"no layout check for {cell}; known cells: {', '.join(sorted(LATCH_CELLS))}")
    cells = {item.name: item for item in read_gds(gds).cells}
    if cell not in cells:
        raise DesignError(f"layout {gds} has no cell {cell}")
    lines = [f"Layout structure of {cell} in {gds}"]
    failures = []
    for name in LATCH_CELLS[cell]:
        if name not in cells:
            failures.append(f"{name}: the layout holds no such cell")
            continue
        found, text = latch(cells[name], input_pair=name == INPUT_PAIR)
        failures += [f"{name}: {item}" for item in found]
        lines += [f"{name}: {item}" for item in text]
    if failures:
        raise DesignError("\n".join(["the layout structure check fails:"] + failures + [""] + lines))
    return "\n".join(lines)


def latch(cell, input_pair):
    """Failures and report lines of one latch cell."""
    failures, text = [], []
    gates = gate_boxes(cell)
    if not gates:
        return [f"no gate is drawn (poly over diffusion)"], text
    nets = Nets(cell)

    # GUARD RING
    ring = p_ring(cell)
    if input_pair:
        if not ring:
            failures.append("the input pair has no p+ guard ring (tap under psdm)")
        elif not closed_around(ring, gates):
            failures.append("the p+ guard ring does not close around the input pair's gates")
        else:
            text.append(f"p+ guard ring closed around all {len(gates)} gates")
    ring_net = ring_net_of(cell, nets)

    # ROWS AND THEIR DUMMIES
    rows = {}
    for box in gates:
        rows.setdefault((box[1], box[3]), []).append(box)
    named = {box: nets.net_at("poly", box) for box in gates}
    for (y0, y1), row in sorted(rows.items(), reverse=True):
        row.sort()
        where = f"row at y = {y0:g} to {y1:g} um"
        for end, box in (("left", row[0]), ("right", row[-1])):
            if ring_net is None or named[box] != ring_net:
                failures.append(f"the {where} has no dummy at its {end} end: its {end}most gate is on "
                                f"{named[box] or 'no named net'}, not on {ring_net or 'the ring, which has no named net'}")
        text.append(f"{where}: " + " ".join(named[box] or "?" for box in row))

    # COMMON CENTROID OF THE INPUT PAIR
    if input_pair:
        active = [[named[box] for box in sorted(row) if named[box] != ring_net]
                  for _, row in sorted(rows.items(), reverse=True)]
        problem = centroid_problem(active)
        if problem:
            failures.append(f"the input pair's gates are not ABBA over BAAB by net: {problem}")
        else:
            text.append("input pair ABBA over BAAB by net")
    return failures, text


def gate_boxes(cell):
    poly, diff = region(cell, "poly"), region(cell, "diff")
    found = []
    for polygon in gdstk.boolean(poly, diff, "and") if poly and diff else []:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


def p_ring(cell):
    """The tap under psdm, merged."""
    tap, psdm = region(cell, "tap"), region(cell, "psdm")
    return gdstk.boolean(tap, psdm, "and") if tap and psdm else []


def closed_around(ring, gates):
    """Whether the ring leaves an inner hole that holds every gate."""
    xs = [x for polygon in ring for x, _ in polygon.points] + [b[0] for b in gates] + [b[2] for b in gates]
    ys = [y for polygon in ring for _, y in polygon.points] + [b[1] for b in gates] + [b[3] for b in gates]
    frame = gdstk.rectangle((min(xs) - 1, min(ys) - 1), (max(xs) + 1, max(ys) + 1))
    (fx0, fy0), (fx1, fy1) = frame.bounding_box()
    centres = [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in gates]
    for piece in gdstk.boolean(frame, ring, "not"):
        (x0, y0), (x1, y1) = piece.bounding_box()
        if x0 <= fx0 or y0 <= fy0 or x1 >= fx1 or y1 >= fy1:
            continue   # the outside
        if all(gdstk.inside([centre], piece)[0] for centre in centres):
            return True
    return False


def ring_net_of(cell, nets):
    """The net of the cell's ring: the met1 over its tap, or, with no tap,
    the outermost met1, which the ring's met1 is."""
    for box in boxes(cell, "tap"):
        net = nets.net_at("met1", box)
        if net:
            return net
    metal = boxes(cell, "met1")
    if not metal:
        return None
    left = min(box[0] for box in metal)
    return nets.net_at("met1", next(box for box in metal if box[0] == left))


def centroid_problem(active):
    """Why two rows of gate nets are not ABBA over BAAB, or None."""
    if len(active) != 2:
        return f"{len(active)} rows of gates, not two"
    top, bottom = active
    names = sorted(set(top) | set(bottom))
    if len(names) != 2 or None in names:
        return f"the gates are on {', '.join(str(name) for name in names)}, not on two nets"
    if len(top) != len(bottom) or len(top) % 4:
        return f"rows of {len(top)} and {len(bottom)} gates, not one multiple of 4"
    a, b = top[0], top[1]
    want_top = [a, b, b, a] * (len(top) // 4)
    want_bottom = [b, a, a, b] * (len(top) // 4)
    if a == b or top != want_top or bottom != want_bottom:
        return f"top row {' '.join(top)}, bottom row {' '.join(bottom)}"
    return None
