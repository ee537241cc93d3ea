"""A gdstk cell with drawing helpers on the kit's layers and grid."""

import gdstk

from . import tech


class OffGrid(ValueError):
    pass


def _grid(value, what):
    if not tech.on_grid(value):
        raise OffGrid(f"{what} = {value} um is off the {tech.GRID} um drawing grid")
    return tech.snap(value)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.name = name

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((_grid(x0, "x"), _grid(x1, "x")))
        y0, y1 = sorted((_grid(y0, "y"), _grid(y1, "y")))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle ({x0}, {y0}) ({x1}, {y1}) in {self.name}")
        number, datatype = tech.layer(layer)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def box(self, layer, cx, cy, wx, wy):
        return self.rect(layer, cx - wx / 2, cy - wy / 2, cx + wx / 2, cy + wy / 2)

    def polygon(self, layer, points):
        number, datatype = tech.layer(layer)
        points = [(_grid(x, "x"), _grid(y, "y")) for x, y in points]
        self.cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, datatype = tech.layer(layer)
        self.cell.add(gdstk.Label(text, (tech.snap(x), tech.snap(y)), layer=number, texttype=datatype))

    def place(self, subcell, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(subcell, (tech.snap(x), tech.snap(y)),
                                      rotation=rotation, x_reflection=x_reflection))
