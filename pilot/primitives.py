"""Device primitives: MOS, npn13G2, guard rings, contacts and vias."""

import math
from dataclasses import dataclass, field

import gdstk

from . import row, tech
from .draw import Drawing

# MOS geometry
SD_TO_GATE = tech.Cnt_f                                   # contact edge to gate edge
SD_COLUMN = tech.Cnt_a
SD_END = tech.Cnt_c + tech.Cnt_a + tech.Cnt_f             # Activ past the outer gate, 0.34
GATE_CONTACT_OFFSET = 0.27                                # Activ edge to gate contact centre, past Cnt.e
# and far enough that a gate via pad keeps M1.b to the next source/drain column
GATE_PAD = tech.Cnt_a + 2 * tech.Cnt_d                    # GatPoly square under a gate contact
CONTACT_PITCH = tech.Cnt_a + tech.Cnt_b
VIA1_PITCH = tech.V1_a + tech.V1_b


@dataclass
class Mos:
    kind: str
    x: float
    y: float
    w: float
    l: float
    fingers: int
    columns: list = field(default_factory=list)   # x of each source/drain column
    gates: list = field(default_factory=list)     # x of each gate centre
    pad_y: float = 0.0                            # y of the gate contacts

    @property
    def top(self):
        return round(self.y + self.w, 6)

    @property
    def right(self):
        return round(self.columns[-1] + SD_COLUMN / 2 + tech.Cnt_c, 6)


def contacts_in(length):
    """Contacts that fit in a column of this Activ length."""
    usable = length - 2 * tech.Cnt_c
    return max(0, math.floor((usable + tech.Cnt_b) / CONTACT_PITCH + 1e-9))


def contact_column(d, x, y0, y1):
    """Contacts centred on x, spread over y0..y1 of Activ; returns the Metal1 span that covers them."""
    count = contacts_in(y1 - y0)
    if count == 0:
        raise ValueError(f"{d.name}: no contact fits in {y1 - y0:.3f} um of Activ at x = {x}")
    span = count * tech.Cnt_a + (count - 1) * tech.Cnt_b
    start = tech.snap((y0 + y1) / 2 - span / 2)
    for k in range(count):
        bottom = tech.snap(start + k * CONTACT_PITCH)
        d.rect("Cont", x - tech.Cnt_a / 2, bottom, x + tech.Cnt_a / 2, bottom + tech.Cnt_a)
    return start - tech.M1_c1, start + span + tech.M1_c1


def contact_row(d, y, x0, x1, pitch=None):
    """Contacts centred on y, along x0..x1 of Activ, at a fixed pitch from x0 when given."""
    if pitch:
        x = x0 + tech.Cnt_c + tech.Cnt_a / 2
        placed = 0
        while x + tech.Cnt_a / 2 + tech.Cnt_c <= x1 + 1e-9:
            d.box("Cont", x, y, tech.Cnt_a, tech.Cnt_a)
            x = tech.snap(x + pitch)
            placed += 1
        return placed
    count = contacts_in(x1 - x0)
    span = count * tech.Cnt_a + (count - 1) * tech.Cnt_b
    start = tech.snap((x0 + x1) / 2 - span / 2)
    for k in range(count):
        left = tech.snap(start + k * CONTACT_PITCH)
        d.rect("Cont", left, y - tech.Cnt_a / 2, left + tech.Cnt_a, y + tech.Cnt_a / 2)
    return count


def mos(d, kind, x, y, w, l, fingers=1, gate_side="top", contacted=None, strap=True):
    """An nMOS or pMOS with straight vertical GatPoly.

    x, y is the lower left corner of Activ. contacted lists, for each source/drain
    column from the left, whether it gets contacts (a series node shared by two
    gates needs none). A gate contact sits on gate_side, one for each finger, and
    strap joins the fingers' gates with GatPoly at the contact level.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown MOS kind {kind!r}")
    for name, value in (("w", w), ("l", l), ("x", x), ("y", y)):
        if not tech.on_grid(value):
            raise ValueError(f"{d.name}: MOS {name} = {value} um is off the {tech.GRID} um grid")
    if w < 2 * tech.Cnt_c + tech.Cnt_a:
        raise ValueError(f"{d.name}: MOS width {w} um is below the contacted minimum of 0.30 um")
    if l < tech.Gat_a:
        raise ValueError(f"{d.name}: MOS length {l} um is below Gat.a")
    if contacted is None:
        contacted = [True] * (fingers + 1)
    if len(contacted) != fingers + 1:
        raise ValueError(f"{d.name}: {fingers} fingers need {fingers + 1} source/drain columns")

    device = Mos(kind, x, y, w, l, fingers)
    pitch = tech.snap(l + 2 * SD_TO_GATE + SD_COLUMN)
    column = tech.snap(x + tech.Cnt_c + SD_COLUMN / 2)
    for k in range(fingers + 1):
        device.columns.append(tech.snap(column + k * pitch))
    for k in range(fingers):
        device.gates.append(tech.snap(device.columns[k] + SD_COLUMN / 2 + SD_TO_GATE + l / 2))
    right = device.right
    d.rect("Activ", x, y, right, y + w)

    for k, x_column in enumerate(device.columns):
        if contacted[k]:
            bottom, top = contact_column(d, x_column, y, y + w)
            d.rect("Metal1", x_column - tech.M1_a / 2, bottom, x_column + tech.M1_a / 2, top)

    if gate_side == "top":
        device.pad_y = tech.snap(y + w + GATE_CONTACT_OFFSET)
    else:
        device.pad_y = tech.snap(y - GATE_CONTACT_OFFSET)
    for x_gate in device.gates:
        d.rect("GatPoly", x_gate - l / 2, y - tech.Gat_c, x_gate + l / 2, y + w + tech.Gat_c)
        d.rect("GatPoly", x_gate - l / 2, min(y, device.pad_y), x_gate + l / 2, max(y + w, device.pad_y))
        d.box("GatPoly", x_gate, device.pad_y, max(GATE_PAD, l), GATE_PAD)
        d.box("Cont", x_gate, device.pad_y, tech.Cnt_a, tech.Cnt_a)
    if strap and fingers > 1:
        d.rect("GatPoly", device.gates[0], device.pad_y - GATE_PAD / 2,
               device.gates[-1], device.pad_y + GATE_PAD / 2)

    if kind == "pmos":
        d.rect("pSD", x - tech.pSD_c, y - tech.pSD_i, right + tech.pSD_c, y + w + tech.pSD_i)
    return device


def gate_metal(d, device, x0=None, x1=None):
    """Metal1 over a MOS's gate contacts, from x0 to x1 (default: over the contacts)."""
    first, last = device.gates[0], device.gates[-1]
    x0 = first - tech.Cnt_a / 2 - tech.M1_c1 if x0 is None else x0
    x1 = last + tech.Cnt_a / 2 + tech.M1_c1 if x1 is None else x1
    d.rect("Metal1", x0, device.pad_y - tech.M1_a / 2 - 0.01, x1, device.pad_y + tech.M1_a / 2 + 0.01)


def via1(d, x, y):
    """Via1 with Metal1 and Metal2 pads at the endcap enclosures."""
    d.box("Via1", x, y, tech.V1_a, tech.V1_a)
    d.box("Metal1", x, y, tech.V1_a + 2 * tech.V1_c1, tech.V1_a + 2 * tech.V1_c1)
    d.box("Metal2", x, y, tech.V1_a + 2 * tech.Mn_c1, tech.V1_a + 2 * tech.Mn_c1)


def poly_contact(d, x, y):
    d.box("GatPoly", x, y, GATE_PAD, GATE_PAD)
    d.box("Cont", x, y, tech.Cnt_a, tech.Cnt_a)


# npn13G2, the kit's predefined device inside TRANS, about the kit's own origin.
# The layout rules (section 6.1) forbid any change inside TRANS, so these are the
# kit's coordinates. The DRC deck finds the device by its pin shapes and TEXT labels,
# so those are drawn too; a test reads the kit's device and compares every layer.
NPN13G2_SHAPES = {
    "TRANS": [[(-2.45, -2.43), (2.45, -2.43), (2.45, 2.88), (-2.45, 2.88)]],
    "Activ": [[(-0.925, 0.98), (0.925, 0.98), (0.925, 1.28), (-0.925, 1.28)]],
    "Activ.mask": [[(-0.235, -0.83), (0.235, -0.83), (0.445, -0.62), (0.925, -0.62),
                    (0.925, 0.98), (-0.925, 0.98), (-0.925, -0.62), (-0.445, -0.62)]],
    "nSD.block": [[(-0.975, -2.43), (0.975, -2.43), (0.975, -0.9), (0.555, -0.48),
                   (0.555, 0.69), (0.305, 0.94), (-0.305, 0.94), (-0.555, 0.69),
                   (-0.555, -0.48), (-0.975, -0.9)]],
    "EmWind": [[(-0.035, -0.45), (0.035, -0.45), (0.035, 0.45), (-0.035, 0.45)]],
    "HeatTrans": [[(-0.085, -0.5), (0.085, -0.5), (0.085, 0.5), (-0.085, 0.5)]],
    "Cont": [[(-0.76, -1.22), (0.76, -1.22), (0.76, -1.06), (-0.76, -1.06)],
             [(-0.825, 1.05), (0.825, 1.05), (0.825, 1.21), (-0.825, 1.21)]],
    "Metal1": [[(-0.975, -1.26), (0.975, -1.26), (0.975, -1.02), (-0.975, -1.02)],
               [(-0.925, 1.01), (0.925, 1.01), (0.925, 1.25), (-0.925, 1.25)],
               [(-0.35, -0.785), (0.35, -0.785), (0.35, 0.77), (-0.35, 0.77)]],
    "Via1": [[(x0, y0), (x0 + 0.19, y0), (x0 + 0.19, y0 + 0.19), (x0, y0 + 0.19)]
             for x0 in (-0.3, 0.11) for y0 in (-0.72, -0.31, 0.1, 0.51)],
    "Metal2": [[(-0.925, -0.785), (0.925, -0.785), (0.925, 0.77), (-0.925, 0.77)]],
    "Metal1.pin": [[(-0.965, -1.26), (0.975, -1.26), (0.975, -1.02), (-0.965, -1.02)],
                   [(-0.915, 1.01), (0.925, 1.01), (0.925, 1.25), (-0.915, 1.25)]],
    "Metal2.pin": [[(-0.745, -0.78), (0.745, -0.78), (0.745, 0.77), (-0.745, 0.77)]],
}
NPN13G2_LABELS = [("npn13G2", 0.015, 2.31), ("E", 0.0, -0.005), ("B", 0.005, -1.14), ("C", 0.005, 1.13)]
NPN13G2_TRANS = (-2.45, -2.43, 2.45, 2.88)
# terminals about the device origin: base and collector Metal1 strips, emitter Metal2
NPN13G2_BASE = (-0.975, -1.26, 0.975, -1.02)
NPN13G2_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
NPN13G2_EMITTER = (-0.925, -0.785, 0.925, 0.77)


def npn13g2_cell():
    d = Drawing("pc_npn13g2")
    for layer, polygons in NPN13G2_SHAPES.items():
        for points in polygons:
            d.polygon(layer, points)
    for text, x, y in NPN13G2_LABELS:
        d.label("TEXT", text, x, y)
    return d.cell


def ring(d, layer_set, x0, y0, x1, y1, width=row.RING_WIDTH, sides=("left", "right", "bottom", "top")):
    """A rectangular Activ ring whose inner edge is the box x0, y0, x1, y1.

    layer_set is "substrate" (Activ with pSD at npnG2.c past it) or "well" (nSD Activ).
    A side left out is one that another shape of the same tie already forms.
    """
    boxes = {
        "left": (x0 - width, y0 - width, x0, y1 + width),
        "right": (x1, y0 - width, x1 + width, y1 + width),
        "bottom": (x0 - width, y0 - width, x1 + width, y0),
        "top": (x0 - width, y1, x1 + width, y1 + width),
    }
    for side in sides:
        bx0, by0, bx1, by1 = boxes[side]
        d.rect("Activ", bx0, by0, bx1, by1)
        if layer_set == "substrate":
            grow = row.PWELL_RING_PSD
            d.rect("pSD", bx0 - grow, by0 - grow, bx1 + grow, by1 + grow)
        elif layer_set != "well":
            raise ValueError(f"unknown ring kind {layer_set!r}")
