"""Device primitives: npn13G2, guard rings, contacts and vias. MOS strips are in strips.py."""

import math

from . import row, tech
from .draw import Drawing

# Activ edge to a gate contact's centre: past Cnt.e, and far enough that the gate's
# Via1 pad keeps M1.b to the next source/drain column
GATE_CONTACT_OFFSET = 0.27
GATE_PAD = tech.Cnt_a + 2 * tech.Cnt_d                    # GatPoly square under a gate contact
CONTACT_PITCH = tech.Cnt_a + tech.Cnt_b

# Via1 pads: long along their wire, narrow across it
VIA_M1_LONG = tech.V1_a + 2 * tech.V1_c1
VIA_M1_SHORT = tech.V1_a + 2 * tech.V1_c
VIA_M2_LONG = tech.V1_a + 2 * tech.Mn_c1
VIA_M2_SHORT = tech.V1_a + 2 * tech.Mn_c

RING_SIDES = ("left", "right", "bottom", "top")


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


def via1(d, x, y, m1_along="y", m2_along="y"):
    """Via1 with a Metal1 and a Metal2 pad, each long along its own wire."""
    d.box("Via1", x, y, tech.V1_a, tech.V1_a)
    if m1_along == "y":
        d.box("Metal1", x, y, VIA_M1_SHORT, VIA_M1_LONG)
    else:
        d.box("Metal1", x, y, VIA_M1_LONG, VIA_M1_SHORT)
    if m2_along == "y":
        d.box("Metal2", x, y, VIA_M2_SHORT, VIA_M2_LONG)
    else:
        d.box("Metal2", x, y, VIA_M2_LONG, VIA_M2_SHORT)


def _ring_sides(x0, y0, x1, y1, width, sides):
    boxes = {
        "left": (x0 - width, y0 - width, x0, y1 + width),
        "right": (x1, y0 - width, x1 + width, y1 + width),
        "bottom": (x0 - width, y0 - width, x1 + width, y0),
        "top": (x0 - width, y1, x1 + width, y1 + width),
    }
    unknown = set(sides) - set(boxes)
    if unknown:
        raise ValueError(f"unknown ring side {sorted(unknown)}")
    return [boxes[side] for side in sides]


def substrate_ring(d, x0, y0, x1, y1, spacing, sides=RING_SIDES, width=row.RING_WIDTH, psd_to_inner=False):
    """Activ ring with pSD around the box x0, y0, x1, y1, at spacing from it.

    pSD reaches npnG2.c past the ring's Activ. A side left out is one that another
    tie forms, such as the VSS tie under a cell's lower side. With psd_to_inner,
    pSD also fills the space between the ring and the box, as around TRANS in the
    kit's npn13G2.
    """
    grow = tech.npnG2_c
    for bx0, by0, bx1, by1 in _ring_sides(x0 - spacing, y0 - spacing, x1 + spacing, y1 + spacing, width, sides):
        d.rect("Activ", bx0, by0, bx1, by1)
        d.rect("pSD", bx0 - grow, by0 - grow, bx1 + grow, by1 + grow)
    if psd_to_inner and spacing > 0:
        for box in _ring_sides(x0, y0, x1, y1, spacing, RING_SIDES):
            d.rect("pSD", *box)


def well_ring(d, x0, y0, x1, y1, spacing, sides=RING_SIDES, width=row.RING_WIDTH):
    """Activ ring around the box x0, y0, x1, y1 inside NWell, where it is N+ without a drawn layer."""
    for box in _ring_sides(x0 - spacing, y0 - spacing, x1 + spacing, y1 + spacing, width, sides):
        d.rect("Activ", *box)


def strap(d, x0, y0, x1, y1, contacts_to=None):
    """Metal1 along a ring side, with a contact every second site.

    On a vertical side the contacts stop at contacts_to, short of a crossing side
    that has its own row of contacts.
    """
    d.rect("Metal1", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        contact_row(d, (y0 + y1) / 2, x0, x1, pitch=2 * row.SITE_WIDTH)
        return
    y = y0 + tech.Cnt_c + tech.Cnt_a / 2
    last = y1 if contacts_to is None else contacts_to
    while y + tech.Cnt_a / 2 + tech.Cnt_c <= last + 1e-9:
        d.box("Cont", (x0 + x1) / 2, y, tech.Cnt_a, tech.Cnt_a)
        y = tech.snap(y + 2 * row.SITE_WIDTH)
