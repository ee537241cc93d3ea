"""Rows of MOS devices that share diffusion, with their contacts and escapes.

A strip is a list that alternates source/drain nets and gates, such as
["X", ("A", "MNA"), "~n1", ("CK", "MNK"), "VSS"]. A net written with a leading ~
is a series node without contacts. Supply columns run on Metal1 to their rail.
Every other column and every gate escapes on Metal2 through a Via1, towards the
channel between the nMOS and the pMOS rows. A clock gate and a guarded column (a
precharged node or an npn13G2 base) keep a free Metal2 track between their escapes.
"""

from dataclasses import dataclass

from . import row, tech
from .primitives import (GATE_CONTACT_OFFSET, GATE_PAD, VIA_M1_LONG, VIA_M1_SHORT, VIA_M2_LONG,
                         contact_column, via1)

M2_PITCH = tech.Mn_a + tech.Mn_b                 # two Metal2 escapes side by side
COLUMN_TO_GATE = tech.Cnt_a / 2 + tech.Cnt_f      # plus half the gate length
STEP_TO_GATE = tech.Cnt_a / 2 + tech.Cnt_c + tech.Gat_d   # where Activ narrows at a column
PAD_TO_PAD = GATE_PAD + tech.Gat_b
ACTIV_PAST_COLUMN = tech.Cnt_c + tech.Cnt_a / 2
STRIP_GAP = tech.Act_b

COLUMN_M1_LENGTH = 0.57                          # keeps M1.d on a narrow device
GATE_M1_LENGTH = 0.32                            # the gate via pad grows away from Activ, for M1.d


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    side: str      # "below" (nMOS, npn13G2), "above" (pMOS), "pin" or "strap" (cellroute.py)


def _split(items):
    columns = items[0::2]
    gates = items[1::2]
    if len(columns) != len(gates) + 1:
        raise ValueError(f"strip {items} must start and end with a source/drain net")
    return columns, gates


def _escapes(net, supplies):
    return not net.startswith("~") and net not in supplies


def kinds_of(clocks, guarded):
    """{net: "clock" or "guarded"} of a cell's clock nets and guarded nets."""
    both = set(clocks) & set(guarded)
    if both:
        raise ValueError(f"{', '.join(sorted(both))} both clock and guarded")
    return {**{net: "clock" for net in clocks}, **{net: "guarded" for net in guarded}}


def opposed(kinds, net, other):
    """True for a clock net and a guarded net, which are kept apart."""
    return {kinds.get(net), kinds.get(other)} == {"clock", "guarded"}


def plan(items, sizes, supplies, kinds=None):
    """x offsets of the columns and gates of a strip, from its first column.

    kinds maps a net to "clock" or "guarded".
    """
    kinds = kinds or {}
    columns, gates = _split(items)
    if columns[0].startswith("~") or columns[-1].startswith("~"):
        raise ValueError(f"strip {items} cannot end in a series node")
    xs = [0.0]
    for k, (gate, device) in enumerate(gates):
        w, l = sizes[device]
        left, right = columns[k], columns[k + 1]
        left_w = sizes[gates[k - 1][1]][0] if k > 0 else w
        right_w = sizes[gates[k + 1][1]][0] if k + 1 < len(gates) else w
        if left.startswith("~"):
            previous_w, previous_l = sizes[gates[k - 1][1]]
            gap = max(PAD_TO_PAD, max(GATE_PAD, previous_l) / 2 + tech.Gat_b + max(GATE_PAD, l) / 2)
            if previous_w != w:
                # the wider device's Activ runs past the series node to the narrower one's gate
                narrow_l = previous_l if previous_w < w else l
                gap = max(gap, 2 * (ACTIV_PAST_COLUMN + tech.Gat_d) + narrow_l)
            gate_x = xs[-2] + gap
        else:
            gap = COLUMN_TO_GATE + l / 2
            if left_w > w:
                gap = max(gap, STEP_TO_GATE + l / 2)
            if _escapes(left, supplies):
                gap = max(gap, 2 * M2_PITCH if opposed(kinds, left, gate) else M2_PITCH)
            gate_x = xs[-1] + gap
        xs.append(tech.snap(gate_x))
        if right.startswith("~"):
            xs.append(None)
            continue
        gap = COLUMN_TO_GATE + l / 2
        if right_w > w:
            gap = max(gap, STEP_TO_GATE + l / 2)
        if _escapes(right, supplies):
            gap = max(gap, 2 * M2_PITCH if opposed(kinds, right, gate) else M2_PITCH)
        xs.append(tech.snap(gate_x + gap))
    for k in range(0, len(xs), 2):
        if xs[k] is None:
            xs[k] = tech.snap((xs[k - 1] + xs[k + 1]) / 2)
    return xs


def width_of(items, sizes, supplies, kinds=None):
    xs = plan(items, sizes, supplies, kinds)
    return xs[-1] + 2 * ACTIV_PAST_COLUMN


def draw(d, kind, x0, edge, items, sizes, supplies, kinds=None, labels=()):
    """Draw a strip whose Activ starts at x0.

    edge is the y where every device's Activ is aligned: the top for nMOS (gate
    contacts above), the bottom for pMOS (gate contacts below). A series node
    named in labels (without its ~) gets a label on its Activ, since no metal
    reaches it. Returns the terminals and the right edge of the Activ.
    """
    columns, gates = _split(items)
    xs = [tech.snap(x0 + ACTIV_PAST_COLUMN + x) for x in plan(items, sizes, supplies, kinds)]
    nmos = kind == "nmos"
    terminals = []

    def span(w):
        return (tech.snap(edge - w), edge) if nmos else (edge, tech.snap(edge + w))

    # Activ, device by device, so that widths may step at a shared column
    for k, (gate, device) in enumerate(gates):
        w, l = sizes[device]
        y0, y1 = span(w)
        d.rect("Activ", xs[2 * k] - ACTIV_PAST_COLUMN, y0, xs[2 * k + 2] + ACTIV_PAST_COLUMN, y1)
        if not nmos:
            d.rect("pSD", xs[2 * k] - ACTIV_PAST_COLUMN - tech.pSD_c, y0 - tech.pSD_i,
                   xs[2 * k + 2] + ACTIV_PAST_COLUMN + tech.pSD_c, y1 + tech.pSD_i)

        # gate, its contact and its escape
        x = xs[2 * k + 1]
        pad_y = tech.snap(y1 + GATE_CONTACT_OFFSET if nmos else y0 - GATE_CONTACT_OFFSET)
        d.rect("GatPoly", x - l / 2, y0 - tech.Gat_c, x + l / 2, y1 + tech.Gat_c)
        d.rect("GatPoly", x - l / 2, min(y0, pad_y), x + l / 2, max(y1, pad_y))
        d.box("GatPoly", x, pad_y, max(GATE_PAD, l), GATE_PAD)
        d.box("Cont", x, pad_y, tech.Cnt_a, tech.Cnt_a)
        via1(d, x, pad_y, m1_along="x")
        near = pad_y - VIA_M1_SHORT / 2 if nmos else pad_y + VIA_M1_SHORT / 2
        far = near + GATE_M1_LENGTH if nmos else near - GATE_M1_LENGTH
        d.rect("Metal1", x - VIA_M1_LONG / 2, near, x + VIA_M1_LONG / 2, far)
        terminals.append(Terminal(gate, x, pad_y, "below" if nmos else "above"))

    # source/drain columns
    for k, net in enumerate(columns):
        x = xs[2 * k]
        widths = [sizes[gates[j][1]][0] for j in (k - 1, k) if 0 <= j < len(gates)]
        y0, y1 = span(min(widths))
        if net.startswith("~"):
            if net[1:] in labels:
                d.label("Activ", net[1:], x, (y0 + y1) / 2)
            continue
        bottom, top = contact_column(d, x, y0, y1)
        if net in supplies:
            rail = 0.0 if net == "VSS" else row.ROW_HEIGHT
            bottom, top = min(bottom, rail), max(top, rail)
        else:
            bottom = min(bottom, top - COLUMN_M1_LENGTH)
        d.rect("Metal1", x - tech.M1_a / 2, bottom, x + tech.M1_a / 2, top)
        if net not in supplies:
            y = tech.snap((y0 + y1) / 2)
            via1(d, x, y)
            terminals.append(Terminal(net, x, y, "below" if nmos else "above"))
    return terminals, xs[-1] + ACTIV_PAST_COLUMN
