import gdstk

from birsa import kit


def nm(value):
    return int(round(value * 1000))


def down(value, step=5):
    return (value // step) * step


class Canvas:
    """A gdstk cell drawn in whole nanometres."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle {x0},{y0} {x1},{y1}")
        number, datatype = kit.LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def pin(self, layer, net, x0, y0, x1, y1):
        number, datatype = kit.PINS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        number, texttype = kit.LABELS[layer]
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=number, texttype=texttype))

    def squares(self, layer, size, space, x0, y0, x1, y1):
        """Fill a box with a centred array of cuts; returns their boxes."""
        pitch = size + space
        columns = max(0, (x1 - x0 - size) // pitch + 1)
        rows = max(0, (y1 - y0 - size) // pitch + 1)
        if columns == 0 or rows == 0:
            raise ValueError(f"no {layer} cut fits in {x0},{y0} {x1},{y1}")
        start_x = x0 + down((x1 - x0 - (columns * pitch - space)) // 2)
        start_y = y0 + down((y1 - y0 - (rows * pitch - space)) // 2)
        boxes = []
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * pitch
                y = start_y + row * pitch
                self.rect(layer, x, y, x + size, y + size)
                boxes.append((x, y, x + size, y + size))
        return boxes
