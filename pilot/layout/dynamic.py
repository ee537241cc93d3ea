"""BiCMOS dynamic cells: an nMOS zone between two npn13G2, pMOS above."""

import collections
import itertools
import math

from . import cellroute, row, strips, tech
from .frame import row_cell
from .primitives import (GATE_CONTACT_OFFSET, NPN13G2_TRANS, VIA_M1_LONG, VIA_M1_SHORT, VIA_M2_LONG, npn13g2_cell,
                         strap, substrate_ring, via1, well_ring)
from .strips import Terminal

SUPPLIES = {"nmos": ("VSS",), "pmos": ("VDD",)}

# npn13G2 placement: device origin above the rail, each TRANS just inside its ring,
# one npn13G2 against each cell side
NPN_Y = row.TRANS_BOTTOM - NPN13G2_TRANS[1]
NPN_MARGIN = row.SIDE_RING_LEFT + row.RING_WIDTH + row.NPN_RING_SPACING + row.TRANS_WIDTH / 2
LEFT_NPN_X = NPN_MARGIN
# base and collector strips of the kit's device (0.24 tall, ending at x = +-0.925 and
# +-0.975), and the escapes that take them to Metal2 beside the emitter pad
NPN_ESCAPE = 1.44
NPN_BASE_Y = -1.14
NPN_COLLECTOR_Y = 1.13
NPN_STRIP_HALF = 0.12
NPN_STRIP_OVERLAP = 0.9
NPN_EMITTER_ESCAPE = 0.67                  # inside the emitter's Metal2 pad, which ends at 0.77

# a Via1 on a rail sits this far inside the cell, clear of its mirror in a flipped row
RAIL_VIA = 0.215
SHIFTS = [round(0.1 * k, 1) for k in range(11)]

# clearances that set the zones
NPN_TO_NMOS = row.TRANS_WIDTH / 2 + tech.npnG2_d
NMOS_LEFT = LEFT_NPN_X + NPN_TO_NMOS
PIN_TOP = row.PMOS_TOP
EDGE_TO_ACTIV = row.SIDE_RING_LEFT + row.RING_WIDTH + row.NMOS_RING_SPACING
PMOS_LEFT = row.SIDE_RING_LEFT + row.RING_WIDTH + row.WELL_RING_SPACING
Y_CLEAR = tech.M1_b + cellroute.TRACK_WIDTH / 2      # track centre to other Metal1
# a base escape's Via1 to the Via1 of its track: V1.b, and Mn.d of the Metal2 between
SHORTEST_ESCAPE = max(tech.V1_a + tech.V1_b, tech.Mn_d / tech.Mn_a - VIA_M2_LONG)
X_CLEAR = tech.M1_b + cellroute.TRACK_END            # track end to other Metal1


def _rail_via(d, x, y):
    """Via1 onto a rail, with both pads long along the rail so that it keeps Mn.b
    and V1.b to its mirror image in the flipped row."""
    via1(d, x, y, m1_along="x", m2_along="x")


def _npn(d, device, x, nets, terminals, base_side):
    """Place one npn13G2 and bring its base out on base_side of the emitter pad, its
    collector on the other side."""
    d.place(device, x, NPN_Y)
    y_base = tech.snap(NPN_Y + NPN_BASE_Y)
    y_collector = tech.snap(NPN_Y + NPN_COLLECTOR_Y)
    half = NPN_STRIP_HALF
    sign = -1 if base_side == "left" else 1
    escapes = {"B": (tech.snap(x + sign * NPN_ESCAPE), y_base),
               "C": (tech.snap(x - sign * NPN_ESCAPE), y_collector),
               "E": (x, tech.snap(NPN_Y + NPN_EMITTER_ESCAPE))}
    for terminal in "BC":
        tx, ty = escapes[terminal]
        near = x + (NPN_STRIP_OVERLAP if tx > x else -NPN_STRIP_OVERLAP)
        far = tx + (VIA_M1_LONG / 2 if tx > x else -VIA_M1_LONG / 2)
        d.rect("Metal1", min(near, far), ty - half, max(near, far), ty + half)
        via1(d, tx, ty, m1_along="x")
    for terminal, net in nets.items():
        tx, ty = escapes[terminal]
        if net == "VSS":
            # only an emitter is tied low: Metal2 down to the rail
            d.rect("Metal2", tx - tech.Mn_a / 2, RAIL_VIA, tx + tech.Mn_a / 2, ty)
            _rail_via(d, tx, RAIL_VIA)
        terminals.append(Terminal(net, tx, ty, "below"))


def _rings(d, width, npn_xs, long_straps=True):
    """Substrate rings of both npn13G2 and of the nMOS zone between them, well ring
    of the pMOS zone.

    The lower side of the substrate rings is the VSS tie and the upper side of the
    well ring is the VDD tie. The nMOS zone has only its upper side of its own.
    The outer sides of the rings are strapped on Metal1 to their rail. With
    long_straps, so are the upper side of the substrate rings and the lower side of
    the well ring, across the cell; without, those two sides are tied through their
    Activ to the strapped sides (and the substrate rings also through the sides of
    each npn13G2 ring down to the VSS tie), and channel tracks may cross them; the
    well ring's lower side then has contacts under small Metal1 pads, so that none of
    its Activ lies further than LU.d from a contact.
    Returns the bands of the channel that the straps take, as (centre, width), and the
    pads, as boxes (x0, y0, x1, y1).
    """
    ring = row.RING_WIDTH
    half = row.TRANS_WIDTH / 2
    for x in npn_xs:
        substrate_ring(d, x - half, row.TRANS_BOTTOM, x + half, row.TRANS_TOP, row.NPN_RING_SPACING,
                       sides=("left", "right", "top"), psd_to_inner=True)
    left_x, right_x = npn_xs
    zone_left = left_x + half + row.NPN_RING_SPACING + ring
    zone_right = right_x - half - row.NPN_RING_SPACING - ring
    substrate_ring(d, zone_left, row.TIE_HALF, zone_right, row.PWELL_RING_BOTTOM, 0, sides=("top",))

    # pSD runs to both cell edges, so that it merges with an abutted ring
    left = left_x - half - row.NPN_RING_SPACING - ring
    right = right_x + half + row.NPN_RING_SPACING + ring
    top = row.PWELL_RING_TOP + row.PWELL_RING_PSD
    d.rect("pSD", 0, 0, left, top)
    d.rect("pSD", right, 0, width, top)

    # straps to VSS: the upper side, and the outer sides down to the rail
    if long_straps:
        strap(d, left, row.PWELL_RING_BOTTOM, right, row.PWELL_RING_TOP)
    for x0 in (left, right - ring):
        strap(d, x0, row.TIE_HALF + tech.M1_b, x0 + ring, row.PWELL_RING_TOP,
              contacts_to=row.PWELL_RING_BOTTOM - tech.Cnt_b if long_straps else None)
        d.rect("Metal1", x0, 0, x0 + ring, row.PWELL_RING_TOP)

    # well ring, strapped to VDD along both sides and, with long_straps, its lower side
    x0, x1 = row.SIDE_RING_LEFT, width - row.SIDE_RING_LEFT
    well_ring(d, x0 + ring, row.NWELL_RING_TOP, x1 - ring, row.ROW_HEIGHT - ring, 0,
              sides=("left", "right", "bottom"))
    if long_straps:
        strap(d, x0, row.NWELL_RING_BOTTOM, x1, row.NWELL_RING_TOP)
    side_bottom = row.NWELL_RING_TOP + tech.Cnt_b if long_straps else row.NWELL_RING_BOTTOM
    for a in (x0, x1 - ring):
        strap(d, a, side_bottom, a + ring, row.ROW_HEIGHT - row.TIE_HALF - tech.Cnt_b)
        d.rect("Metal1", a, row.NWELL_RING_BOTTOM, a + ring, row.ROW_HEIGHT)
    if long_straps:
        return [((row.PWELL_RING_BOTTOM + row.PWELL_RING_TOP) / 2, ring),
                ((row.NWELL_RING_BOTTOM + row.NWELL_RING_TOP) / 2, ring)], []
    # the side straps' contacts are the ends; the pads split the span between them
    # into parts no longer than twice LU.d, less a margin of 0.25 um at each end
    first, last = x0 + ring / 2, x1 - ring / 2
    parts = math.ceil((last - first) / (2 * (tech.LU_d - 0.25)))
    y = (row.NWELL_RING_BOTTOM + row.NWELL_RING_TOP) / 2
    pads = []
    for k in range(1, parts):
        x = tech.snap(first + k * (last - first) / parts)
        d.box("Cont", x, y, tech.Cnt_a, tech.Cnt_a)
        d.box("Metal1", x, y, ring, ring)
        pads.append((x - ring / 2, y - ring / 2, x + ring / 2, y + ring / 2))
    return [], pads


def bicmos_cell(name, nmos, pmos, sizes, npns, pins, clocks=(), guarded=(), probes=(), anchor="left", shift=0.0,
                vdd="drop", long_straps=True):
    """A dynamic cell.

    nmos and pmos are lists of strips (see strips.py), sizes maps a device to
    (w, l) in um, npns gives the two npn13G2, left and right of the nMOS zone, each
    as a map of its terminals B, C, E to nets, and pins
    lists the signal pins, which are brought out on Metal2 beside the pMOS zone.
    A pin of a net in clocks keeps one free Metal2 track from the pin of any other net,
    and the channel keeps clock nets apart from the guarded ones.
    Each net in probes is labelled on Metal2, with no pin, so that a bench can probe it
    on any extraction of the cell; a series node is labelled on its Activ.
    A device named in several places of the strips is drawn as that many fingers
    that share its width.
    The pMOS strips are tried in every order and direction, the given one first,
    from the left edge with the pins right of them and from the right edge with
    the pins left of them and moved left in steps, the given anchor and shift first,
    until the channel routes.
    vdd says how the collector of Q1 reaches VDD: "drop", a Metal2 drop off the rail
    beside the pMOS zone, or "strap", a channel track to the well ring's strap at the
    left cell side, which spares a track the width of the pMOS zone. long_straps
    says whether the substrate and well rings are strapped on Metal1 across the cell
    (see _rings); without, the channel gains the tracks that the straps take.
    """
    fingers = collections.Counter(g[1] for items in nmos + pmos for g in items[1::2])
    missing = set(fingers) - set(sizes)
    if missing:
        raise ValueError(f"{name}: no size for {', '.join(sorted(missing))}")
    for device, (w, l) in sizes.items():
        if device in fingers and not (tech.on_grid(w / fingers[device]) and tech.on_grid(l)):
            raise ValueError(f"{name}: {device} w = {w} um in {fingers[device]} fingers, l = {l} um "
                             f"is off the {tech.GRID} um grid")
    sizes = {device: (tech.snap(w / fingers[device]), l) for device, (w, l) in sizes.items() if device in fingers}
    failures = []
    attempts = [("left", 0.0)] + [("right", step) for step in SHIFTS]
    attempts.sort(key=lambda attempt: (attempt[0] != anchor, attempt[1] != shift))
    for anchor, shift in attempts:
        for order in itertools.permutations(range(len(pmos))):
            for flips in itertools.product((False, True), repeat=len(pmos)):
                arranged = [pmos[k][::-1] if flip else pmos[k] for k, flip in zip(order, flips)]
                try:
                    return _draw(name, nmos, arranged, sizes, npns, pins, clocks, guarded, probes, anchor, shift,
                                 vdd, long_straps)
                except cellroute.Unroutable as error:
                    failures.append(str(error))
    raise cellroute.Unroutable(f"{name}: no arrangement of the pMOS strips routes; first: {failures[0]}")


def strip_gaps(strip_list, kinds):
    """Activ gaps between neighbouring strips of a row. Their end columns escape side by
    side, so a clock column and a guarded one keep a free Metal2 track between them,
    as inside a strip."""
    opposed = tech.snap(max(strips.STRIP_GAP, 2 * strips.M2_PITCH - 2 * strips.ACTIV_PAST_COLUMN))
    return [opposed if strips.opposed(kinds, left[-1], right[0]) else strips.STRIP_GAP
            for left, right in zip(strip_list, strip_list[1:])]


def pmos_strips(d, x, bottom, pmos, sizes, kinds, gaps, probes=()):
    """Draw the pMOS strips from x, their Activ from bottom up, with gaps between them;
    returns their terminals. pSD of two strips whose Activ lies further apart than their
    own enclosures but closer than pSD.b past them would leave a gap: it is bridged."""
    terminals = []
    for k, (items, gap) in enumerate(zip(pmos, list(gaps) + [0.0])):
        found, right = strips.draw(d, "pmos", x, bottom, items, sizes, SUPPLIES["pmos"], kinds, labels=probes)
        terminals += found
        x = tech.snap(right + gap)
        if k + 1 < len(pmos) and 2 * tech.pSD_c < gap < 2 * tech.pSD_c + tech.pSD_b:
            shorter = min(sizes[items[-2][1]][0], sizes[pmos[k + 1][1][1]][0])
            d.rect("pSD", right, bottom - tech.pSD_i, x, tech.snap(bottom + shorter + tech.pSD_i))
    return terminals


def _draw(name, nmos, pmos, sizes, npns, pins, clocks, guarded, probes, anchor, shift, vdd="drop",
          long_straps=True):
    kinds = strips.kinds_of(clocks, guarded)
    # nMOS zone between the npn13G2, each base escape facing it
    n_top = tech.snap(row.NMOS_BOTTOM + max(sizes[g[1]][0] for s in nmos for g in s[1::2]))
    x = NMOS_LEFT
    n_placements = []
    for items in nmos:
        n_placements.append((x, items))
        x = tech.snap(x + strips.width_of(items, sizes, SUPPLIES["nmos"]) + strips.STRIP_GAP)
    n_right = x - strips.STRIP_GAP
    width = n_right + NPN_TO_NMOS + NPN_MARGIN
    sites = math.ceil(width / row.SITE_WIDTH - 1e-9)
    d = row_cell(name, sites)
    width = d.width

    device = npn13g2_cell()
    terminals = []
    npn_xs = (LEFT_NPN_X, tech.snap(width - NPN_MARGIN))
    for x, nets, base_side in zip(npn_xs, npns, ("right", "left")):
        _npn(d, device, x, nets, terminals, base_side)
    y_collector = tech.snap(NPN_Y + NPN_COLLECTOR_Y)
    straps, pads = _rings(d, width, npn_xs, long_straps)

    for x0, items in n_placements:
        found, _ = strips.draw(d, "nmos", x0, n_top, items, sizes, SUPPLIES["nmos"], labels=probes)
        terminals += found

    # pMOS zone as high as it goes, from the left edge or against the right one
    p_bottom = tech.snap(row.PMOS_TOP - max(sizes[g[1]][0] for s in pmos for g in s[1::2]))
    p_widths = [strips.width_of(items, sizes, SUPPLIES["pmos"], kinds) for items in pmos]
    p_gaps = strip_gaps(pmos, kinds)
    p_span = sum(p_widths) + sum(p_gaps)
    if anchor == "left":
        x = PMOS_LEFT
    else:
        x = tech.snap(width - EDGE_TO_ACTIV - p_span - shift)
    p_left, p_right = x, tech.snap(x + p_span)
    p_activ_left, p_activ_right = p_left, p_right
    if p_left < PMOS_LEFT - 1e-9 or p_right > width - EDGE_TO_ACTIV + 1e-9:
        raise cellroute.Unroutable(f"{name}: the pMOS strips do not fit from the {anchor} edge")
    terminals += pmos_strips(d, x, p_bottom, pmos, sizes, kinds, p_gaps, probes)

    # VSS enters the channel from Q2's emitter only where a pMOS needs it; VDD
    # from a Metal2 drop off the rail, for Q1's collector, or from the well ring's
    # strap at the left side, which runs on Metal1 from the ring up to the rail
    if not any(t.net == "VSS" and t.side == "above" for t in terminals):
        terminals = [t for t in terminals if t.net != "VSS"]
    if vdd == "strap" and any(t.net == "VDD" for t in terminals):
        terminals.append(Terminal("VDD", row.SIDE_RING_LEFT + cellroute.TRACK_END, row.NWELL_RING_BOTTOM, "strap"))
    elif vdd != "drop":
        raise ValueError(f"{name}: vdd must be drop or strap, not {vdd!r}")
    elif any(t.net == "VDD" for t in terminals):
        x = tech.snap(p_right + strips.M2_PITCH if anchor == "left" else p_left - strips.M2_PITCH)
        d.rect("Metal2", x - tech.Mn_a / 2, PIN_TOP, x + tech.Mn_a / 2, row.ROW_HEIGHT - RAIL_VIA)
        _rail_via(d, x, row.ROW_HEIGHT - RAIL_VIA)
        terminals.append(Terminal("VDD", x, PIN_TOP, "above"))
        p_left, p_right = min(p_left, x), max(p_right, x)

    # pins on the Metal2 grid beside the pMOS zone; one above a rising escape
    # is allowed, and the router then keeps that escape's track below the pin's
    low = row.SIDE_RING_LEFT + row.RING_WIDTH + X_CLEAR
    high = width - low
    if anchor == "left":
        low = p_right + strips.M2_PITCH
    else:
        high = p_left - strips.M2_PITCH
    candidates = [row.pin_x(k) for k in range(int(width / row.TRACK_X)) if low <= row.pin_x(k) <= high]
    pin_places = []
    for net in pins:
        own = [t.x for t in terminals if t.net == net]
        centre = sum(own) / len(own)

        def cost(x):
            crowded = sum(1 for t in terminals if t.net != net and abs(t.x - x) < strips.M2_PITCH)
            return (crowded, abs(x - centre))
        def apart(x, other, other_x):
            # a clock pin beside a data or output pin couples onto a dynamic node
            pitches = 2 if (net in clocks) != (other in clocks) else 1
            if strips.opposed(kinds, net, other):
                pitches = 3
            return abs(x - other_x) >= pitches * strips.M2_PITCH - 1e-9
        # a stub beside an escape of its own net, closer than the Metal2 pitch, leaves a notch
        free = [x for x in candidates
                if all(apart(x, other, other_x) for other, other_x in pin_places)
                and all(abs(x - t) < 1e-9 or abs(x - t) >= strips.M2_PITCH - 1e-9 for t in own)]
        if not free:
            raise cellroute.Unroutable(f"{name}: no room for pin {net} beside the pMOS zone")
        pin_places.append((net, min(free, key=cost)))

    # tracks: low ones between the base escapes, high ones only beside the pMOS zone
    n_pad_top = n_top + GATE_CONTACT_OFFSET - VIA_M1_SHORT / 2 + strips.GATE_M1_LENGTH
    p_pad_bottom = p_bottom - GATE_CONTACT_OFFSET + VIA_M1_SHORT / 2 - strips.GATE_M1_LENGTH
    npn_top = y_collector + VIA_M1_LONG / 2
    base_top = tech.snap(NPN_Y + NPN_BASE_Y) + NPN_STRIP_HALF
    low_left = npn_xs[0] + NPN_ESCAPE - cellroute.TRACK_END
    low_right = npn_xs[1] - NPN_ESCAPE + cellroute.TRACK_END
    side = row.SIDE_RING_LEFT + row.RING_WIDTH + X_CLEAR
    tracks = []
    y = tech.snap(max(max(n_pad_top, base_top) + Y_CLEAR, tech.snap(NPN_Y + NPN_BASE_Y) + SHORTEST_ESCAPE))
    while y <= PIN_TOP - Y_CLEAR + 1e-9:
        blocked = [(centre, half) for centre, half in straps if abs(y - centre) < half / 2 + Y_CLEAR - 1e-6]
        if blocked:
            centre, half = blocked[0]
            y = tech.snap(centre + half / 2 + Y_CLEAR)
            continue
        if y >= npn_top + Y_CLEAR:
            x_min, x_max = side, width - side
        else:
            x_min, x_max = low_left, low_right
        if y > p_pad_bottom - Y_CLEAR:
            # beside the pMOS zone only
            if anchor == "left":
                x_min = max(x_min, p_activ_right + X_CLEAR)
            else:
                x_max = min(x_max, p_activ_left - X_CLEAR)
        # a track that passes a ring's contact pad is cut in two around it
        ranges = [(x_min, x_max)]
        for px0, py0, px1, py1 in pads:
            if py0 - tech.M1_b < y + cellroute.TRACK_WIDTH / 2 and y - cellroute.TRACK_WIDTH / 2 < py1 + tech.M1_b:
                ranges = [piece for a, b in ranges
                          for piece in ((a, min(b, px0 - tech.M1_b)), (max(a, px1 + tech.M1_b), b)) if piece[1] > piece[0]]
        tracks += [(y, a, b) for a, b in ranges]
        y = tech.snap(y + cellroute.TRACK_PITCH)
    cellroute.route(d, terminals, tracks, pins=pin_places, pin_top=PIN_TOP, kinds=kinds)
    series = {net[1:] for items in nmos + pmos for net in items[0::2] if net.startswith("~")}
    for net in probes:
        own = [t for t in terminals if t.net == net]
        if own:
            d.label("Metal2.text", net, own[0].x, own[0].y)
        elif net not in series:
            raise ValueError(f"{name}: no terminal of {net} to label")
    return d
