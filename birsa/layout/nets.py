"""Connectivity of drawn rectangles, read from the geometry of a GDS cell
and named by its labels: the layout tests and `birsa check layout` read
nets from what is drawn, not from the generator's records."""

from pathlib import Path

import gdstk

from birsa import kit
from birsa.design_error import DesignError

CONDUCTORS = ("poly", "li1", "met1", "met2")
CUTS = {"licon": ("poly", "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2")}
LABEL_LAYERS = {kit.LABELS["met1"]: "met1", kit.LABELS["met2"]: "met2"}


def boxes(cell, layer):
    number, datatype = kit.LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return found


def region(cell, layer):
    number, datatype = kit.LAYERS[layer]
    shapes = [p for p in cell.polygons if p.layer == number and p.datatype == datatype]
    return gdstk.boolean(shapes, [], "or") if shapes else []


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


class Nets:
    """Connectivity of the drawn rectangles, named by the cell's labels.

    By default the layers of a latch cell; the amplifier's tests pass its
    metal stack, on a flattened copy of the cell."""

    def __init__(self, cell, conductors=CONDUCTORS, cuts=CUTS, label_layers=LABEL_LAYERS):
        self.shapes = [(layer, box) for layer in conductors for box in boxes(cell, layer)]
        self.parent = list(range(len(self.shapes)))
        by_layer = {}
        for index, (layer, _) in enumerate(self.shapes):
            by_layer.setdefault(layer, []).append(index)
        for indices in by_layer.values():
            for n, i in enumerate(indices):
                for j in indices[n + 1:]:
                    if touches(self.shapes[i][1], self.shapes[j][1]):
                        self._join(i, j)
        for cut, (lower, upper) in cuts.items():
            for box in boxes(cell, cut):
                joined = [i for i in by_layer.get(lower, []) + by_layer.get(upper, []) if overlaps(self.shapes[i][1], box)]
                for i in joined:
                    self._join(i, joined[0])
        self.names = {}
        for label in cell.labels:
            layer = label_layers.get((label.layer, label.texttype))
            if layer is None:
                continue
            x, y = label.origin
            for i in by_layer.get(layer, []):
                box = self.shapes[i][1]
                if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                    self.names.setdefault(self._root(i), set()).add(label.text)

    def _root(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def _join(self, i, j):
        self.parent[self._root(i)] = self._root(j)

    def shapes_of(self, net):
        return {self.shapes[i] for i in range(len(self.shapes)) if net in self.names.get(self._root(i), ())}

    def net_at(self, layer, box):
        for i, (shape_layer, shape) in enumerate(self.shapes):
            if shape_layer == layer and overlaps(shape, box):
                names = self.names.get(self._root(i), set())
                return "/".join(sorted(names)) or None
        return None


def read_gds(path):
    """A GDS library, or a plain error for a missing or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"layout {path} not found")
    try:
        return gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises a bare error on a file that is not GDS
        raise DesignError(f"layout {path} is not a readable GDS file: {error}") from None
