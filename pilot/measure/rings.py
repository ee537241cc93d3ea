"""Guard ring measurement: python3 -m pilot.measure.rings GDS_FOLDER CELL [CELL ...]

A ring is a hole in a merged Activ polygon: a substrate ring where the polygon is
pSD outside NWell, a well ring where it lies in NWell without pSD. Its spacing is
the least distance from the guarded shape to the edge of the hole.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..layout import cells, row, tech

SUBSTRATE = "substrate"
WELL = "well"

# ring kind and stated spacing of each kind of guarded shape
STATED = {
    "npn13G2": (SUBSTRATE, row.NPN_RING_SPACING),
    "nMOS": (SUBSTRATE, row.NMOS_RING_SPACING),
    "pMOS": (WELL, row.WELL_RING_SPACING),
}


class RingError(ValueError):
    """The layout cannot be measured."""


@dataclass
class Item:
    what: str            # npn13G2, nMOS or pMOS
    net: str             # the precharged net, or "" for an npn13G2
    box: tuple           # bounding box of the guarded shape, um
    ring: str = ""       # kind of the enclosing ring, "" if none
    spacing: float = math.nan
    fault: str = ""

    @property
    def stated(self):
        return STATED[self.what][1]


@dataclass
class Report:
    cell: str
    items: list = field(default_factory=list)

    @property
    def failures(self):
        return [item for item in self.items if item.fault]

    def least(self):
        """Least measured spacing of each kind of guarded shape, over the items that have a ring."""
        result = {}
        for item in self.items:
            if item.ring and (item.what not in result or item.spacing < result[item.what]):
                result[item.what] = item.spacing
        return result


def _segments(points):
    return [(points[k], points[(k + 1) % len(points)]) for k in range(len(points))]


def _point_to_segment(p, a, b):
    ax, ay = a
    bx, by = b
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((p[0] - ax) * dx + (p[1] - ay) * dy) / length))
    return math.hypot(p[0] - ax - t * dx, p[1] - ay - t * dy)


def distance(inner, outer):
    """Least distance between the outlines of two polygons given as point lists.

    The outlines must not cross, as for a shape inside a ring's hole; the least
    distance between two such segments lies at an end of one of them.
    """
    best = math.inf
    for a in _segments(inner):
        for b in _segments(outer):
            best = min(best, _point_to_segment(a[0], *b), _point_to_segment(a[1], *b),
                       _point_to_segment(b[0], *a), _point_to_segment(b[1], *a))
    return best


def _points(polygon):
    return [(point.x, point.y) for point in polygon.each_point_hull()]


def _holes(polygon):
    return [db.Polygon([point for point in polygon.each_point_hole(k)]) for k in range(polygon.holes())]


class Layers:
    """The flattened shapes of a cell on the layers that the measurement reads."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        number, datatype = tech.layer(name)
        return self.layout.find_layer(number, datatype)

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()


def read(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{cell_name}: no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{cell_name}: {path} cannot be read as a layout: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingError(f"{cell_name}: {path} has no cell {cell_name}")
    return layout, cell


def _nets(layout, cell, layers):
    """Source/drain diffusion of each labelled net, as {net name: Region}."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(name):
        index = layers.index(name)
        return extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)

    activ, poly, contact = make("Activ"), make("GatPoly"), make("Cont")
    metal1, via1, metal2 = make("Metal1"), make("Via1"), make("Metal2")
    diffusion = activ - poly
    extractor.register(diffusion, "diffusion")
    conductors = [diffusion, poly, contact, metal1, via1, metal2]
    for conductor in conductors:
        extractor.connect(conductor)
    for lower, upper in [(diffusion, contact), (poly, contact), (contact, metal1), (metal1, via1),
                         (via1, metal2)]:
        extractor.connect(lower, upper)
    for metal, text in [(metal1, "Metal1.text"), (metal2, "Metal2.text")]:
        index = layers.index(text)
        if index is not None:
            extractor.connect(metal, extractor.make_text_layer(index, text))
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    result = {}
    if circuit is not None:
        for net in circuit.each_net():
            name = net.name
            if name:
                shapes = extractor.shapes_of_net(net, diffusion, True)
                result.setdefault(name, db.Region()).insert(shapes)
    return result


def _rings(activ, nwell, psd):
    """Every hole of a merged Activ polygon, as (hole, its area, ring kind)."""
    rings = []
    for polygon in activ.each():
        if polygon.holes() == 0:
            continue
        body = db.Region(polygon)
        in_well = not (body & nwell).is_empty()
        out_of_well = not (body - nwell).is_empty()
        has_psd = not (body & psd).is_empty()
        lacks_psd = not (body - psd).is_empty()
        if out_of_well and not in_well and not lacks_psd:
            kind = SUBSTRATE
        elif in_well and not out_of_well and not has_psd:
            kind = WELL
        else:
            kind = "other"
        for hole in _holes(polygon):
            rings.append((hole, hole.area(), kind))
    return rings


def _guard(item, shape, rings, activ, dbu):
    """Find the innermost ring around shape (a merged Polygon) and measure it into item."""
    inside = [ring for ring in rings if (db.Region(shape) - db.Region(ring[0])).is_empty()]
    want = STATED[item.what][0]
    if not inside:
        # an Activ polygon that spans the shape without touching it is a ring with a gap
        around = [polygon for polygon in activ.each()
                  if shape.bbox().inside(polygon.bbox()) and (db.Region(polygon) & db.Region(shape)).is_empty()]
        if around:
            item.fault = f"no closed {want} ring: the Activ around it is open"
        else:
            item.fault = f"no {want} ring"
        return
    hole, _, kind = min(inside, key=lambda ring: ring[1])
    item.ring = kind
    item.spacing = round(distance(_points(shape), _points(hole)) * dbu, 6)
    if kind != want:
        item.fault = f"its ring is a {kind} ring, not a {want} ring"
    elif item.spacing < item.stated - dbu / 2:
        item.fault = f"ring {item.spacing:.3f} um away, closer than the stated {item.stated:.3f} um"


def measure(path, cell_name, guarded):
    """Measure the rings of one cell against guarded (a cells.Guarded)."""
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    layers = Layers(layout, cell)
    activ = layers.region("Activ")
    nwell = layers.region("NWell")
    psd = layers.region("pSD")
    trans = layers.region("TRANS")
    rings = _rings(activ, nwell, psd)
    report = Report(cell_name)

    def box(polygon):
        b = polygon.bbox()
        return tuple(round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top))

    devices = sorted(trans.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if len(devices) != guarded.npn:
        raise RingError(f"{cell_name}: {guarded.npn} npn13G2 expected, the layout has {len(devices)} TRANS")
    for polygon in devices:
        item = Item("npn13G2", "", box(polygon))
        _guard(item, polygon, rings, activ, dbu)
        report.items.append(item)

    if guarded.precharged:
        nets = _nets(layout, cell, layers)
        for net in guarded.precharged:
            if net not in nets:
                raise RingError(f"{cell_name}: precharged net {net} has no label in the layout")
            pieces = sorted((nets[net] - trans).merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
            if not pieces:
                raise RingError(f"{cell_name}: precharged net {net} has no diffusion outside TRANS")
            for polygon in pieces:
                in_well = not (db.Region(polygon) & nwell).is_empty()
                item = Item("pMOS" if in_well else "nMOS", net, box(polygon))
                _guard(item, polygon, rings, activ, dbu)
                report.items.append(item)
    return report


def table(report):
    lines = [report.cell,
             f"  {'shape':9} {'net':4} {'box (um)':30} {'ring':10} {'stated':>7} {'least':>7}  verdict"]
    for item in report.items:
        box = "({:.3f}, {:.3f}) ({:.3f}, {:.3f})".format(*item.box)
        spacing = f"{item.spacing:7.3f}" if item.ring else f"{'-':>7}"
        lines.append(f"  {item.what:9} {item.net or '-':4} {box:30} {item.ring or '-':10} "
                     f"{item.stated:7.3f} {spacing}  {item.fault or 'ok'}")
    if not report.items:
        lines.append("  nothing to guard")
    for what, spacing in sorted(report.least().items()):
        lines.append(f"  least {what} ring spacing {spacing:.3f} um (stated {STATED[what][1]:.3f})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.measure.rings")
    parser.add_argument("folder", type=Path, help="folder of CELL.gds files")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    failed = []
    for name in args.cells:
        guarded = cells.GUARDED.get(name)
        if guarded is None:
            print(f"{name}: the library states nothing to guard for this cell", file=sys.stderr)
            failed.append(name)
            continue
        try:
            report = measure(args.folder / f"{name}.gds", name, guarded)
        except RingError as error:
            print(f"rings: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(table(report))
        if report.failures:
            failed.append(name)
    if failed:
        print(f"rings: FAIL in {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"rings: every ring of {len(args.cells)} cells is closed and at its stated spacing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
