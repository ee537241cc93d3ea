"""Routing inside a cell: Metal2 escapes, Metal1 tracks.

Terminals below the channel (nMOS, npn13G2) rise on Metal2 to a track, terminals
above it (pMOS) descend to one, and pin stubs rise from a track to the top of the
pin zone. Each net is cut at its terminals into pieces, and every piece gets a
track of its own (a dogleg at each inner terminal). Tracks are handed out by the
left-edge rule with vertical constraints: where a rising and a descending escape
of two nets lie closer than the Metal2 pitch, the rising piece takes a track far
enough below for the two Via1 pads to keep their Metal2 space.

Pieces whose terminals all lie above the channel take tracks from the top down,
the others from the bottom up, so that escapes stay short. A clock piece and a
guarded piece (a precharged node or an npn13G2 base) never share a track or sit
on neighbouring tracks where their spans come within SEPARATION of each other.

A terminal on the "strap" side is a vertical Metal1 supply strap at the cell side: a
track reaches it on Metal1 alone, with no Via1 and no escape, at or above its y.
"""

import itertools
from collections import defaultdict

from . import tech
from .primitives import VIA_M1_LONG, VIA_M1_SHORT, VIA_M2_LONG, via1
from .strips import M2_PITCH, Terminal, opposed

TRACK_PITCH = 0.42
TRACK_WIDTH = VIA_M1_SHORT
TRACK_END = VIA_M1_LONG / 2
TRACK_GAP = 2 * TRACK_END + tech.M1_b       # between two nets on one track
STACK_GAP = VIA_M2_LONG + tech.Mn_b          # between a rising and a falling escape
SEPARATION = 2 * M2_PITCH                   # clock to guarded piece, along neighbouring tracks


class Unroutable(ValueError):
    pass


def _pieces(net, members):
    """Cut a net at its terminals: a list of (left x, right x, [(column x, terminal)]).

    Terminals of the net closer than the Metal2 pitch to one another form one
    column at the x of the leftmost; the others reach its Via1 through a Metal2
    bridge.
    """
    columns = []
    for terminal in sorted(members, key=lambda t: t.x):
        if columns and terminal.x - columns[-1][-1].x < M2_PITCH - 1e-9:
            columns[-1].append(terminal)
        else:
            columns.append([terminal])
    ends = [[(column[0].x, t) for t in column] for column in columns]
    xs = [column[0].x for column in columns]
    if len(xs) == 1:
        return [(xs[0], xs[0], ends[0])]
    return [(xs[k], xs[k + 1], ends[k] + ends[k + 1]) for k in range(len(xs) - 1)]


def _apart(kinds, net_a, span_a, net_b, span_b):
    """False for a clock and a guarded piece whose spans come within SEPARATION."""
    if not opposed(kinds, net_a, net_b):
        return True
    return span_a[0] - span_b[1] >= SEPARATION - 1e-9 or span_b[0] - span_a[1] >= SEPARATION - 1e-9


def route(d, terminals, tracks, pins=(), pin_top=None, kinds=None, pin_length=0.0):
    """Route every net of terminals.

    tracks is a list of (y, x_min, x_max), from the bottom up: the part of the channel
    that a track at y may use. pins is a list of (net, x): a stub from the net's track
    up to pin_top. kinds maps a net to "clock" or "guarded" (strips.kinds_of); the
    two kinds are kept apart in the channel. A piece with a pin takes a track at least
    pin_length below pin_top, so that the stub has the Metal2 area it needs.
    Returns {net: [track y of each piece]}.
    """
    kinds = kinds or {}
    nets = defaultdict(list)
    for terminal in terminals:
        nets[terminal.net].append(terminal)
    for net, x in pins:
        nets[net].append(Terminal(net, x, None, "pin"))
    pieces = []
    for net, members in sorted(nets.items()):
        if len(members) < 2:
            raise Unroutable(f"{d.name}: net {net} has a single terminal at x = {members[0].x}")
        for left, right, ends in _pieces(net, members):
            pieces.append((net, left, right, ends))

    # vertical constraints between pieces of different nets
    below = defaultdict(set)
    for upper, (net_u, _, _, ends_u) in enumerate(pieces):
        for lower, (net_l, _, _, ends_l) in enumerate(pieces):
            if net_u == net_l:
                continue
            if any(down.side in ("above", "pin") and up.side == "below" and abs(up.x - down.x) < M2_PITCH - 1e-9
                   for _, down in ends_u for _, up in ends_l):
                below[upper].add(lower)
    above = defaultdict(set)
    for upper, lowers in below.items():
        for lower in lowers:
            above[lower].add(upper)

    # a cycle in the constraints cannot be routed without more doglegs
    state = {}

    def visit(piece):
        if state.get(piece) == "open":
            raise Unroutable(f"{d.name}: the vertical constraints of {pieces[piece][0]} form a cycle")
        if piece not in state:
            state[piece] = "open"
            for upper in above[piece]:
                visit(upper)
            state[piece] = "done"

    for piece in range(len(pieces)):
        visit(piece)
    order = sorted(range(len(pieces)), key=lambda p: (pieces[p][1], pieces[p][2], pieces[p][0]))
    upper = {p for p in range(len(pieces)) if all(t.side != "below" for _, t in pieces[p][3])}
    placed = {}
    neighbour = 1.5 * TRACK_PITCH

    def fits(piece, index):
        net, left, right, ends = pieces[piece]
        y, x_min, x_max = tracks[index]
        straps = [t for _, t in ends if t.side == "strap"]
        if any(y - TRACK_WIDTH / 2 < t.y - 1e-9 for t in straps):
            return False
        if pin_top is not None and any(t.side == "pin" for _, t in ends) and pin_top - y < pin_length - 1e-9:
            return False
        left_free = any(abs(t.x - left) < 1e-9 for t in straps)
        right_free = any(abs(t.x - right) < 1e-9 for t in straps)
        if (not left_free and left - TRACK_END < x_min - 1e-9) or (not right_free and right + TRACK_END > x_max + 1e-9):
            return False
        for p, other in placed.items():
            other_net, other_left, other_right, _ = pieces[p]
            gap = 0.0 if other_net == net else TRACK_GAP
            if other == index and left - other_right < gap - 1e-9 and other_left - right < gap - 1e-9:
                return False
            if abs(tracks[other][0] - y) < neighbour and not _apart(
                    kinds, net, (left, right), other_net, (other_left, other_right)):
                return False
        for p in below[piece]:
            if p in placed and y - tracks[placed[p]][0] < STACK_GAP - 1e-9:
                return False
            if p not in placed and piece not in upper:
                return False
        for p in above[piece]:
            if p in placed and tracks[placed[p]][0] - y < STACK_GAP - 1e-9:
                return False
        return True

    # pieces above the channel from the top track down, then the rest from the bottom up
    for indices, group in ((reversed(range(len(tracks))), upper),
                           (range(len(tracks)), set(range(len(pieces))) - upper)):
        for index in indices:
            for piece in order:
                if piece not in placed and piece in group and fits(piece, index):
                    placed[piece] = index
    missing = sorted({pieces[p][0] for p in range(len(pieces)) if p not in placed})
    if missing:
        raise Unroutable(f"{d.name}: no track for {', '.join(missing)} among {len(tracks)} tracks")

    # Metal1 pieces, then each terminal's Metal2 escape through all its tracks
    reach = defaultdict(list)
    result = defaultdict(list)
    vias = set()
    for piece, index in placed.items():
        net, left, right, ends = pieces[piece]
        y = tracks[index][0]
        result[net].append(y)
        single = abs(right - left) < 1e-9      # one column: Metal2 alone joins it
        if not single:
            d.rect("Metal1", left - TRACK_END, y - TRACK_WIDTH / 2, right + TRACK_END, y + TRACK_WIDTH / 2)
        for anchor, terminal in ends:
            if terminal.side == "strap" or y in reach[id(terminal)]:
                continue
            reach[id(terminal)].append(y)
            if single:
                d.box("Metal2", anchor, y, tech.Mn_a, VIA_M2_LONG)
            elif (anchor, y) not in vias:
                vias.add((anchor, y))
                via1(d, anchor, y, m1_along="x")
            if abs(terminal.x - anchor) > 1e-9:
                d.rect("Metal2", min(anchor, terminal.x) - tech.Mn_a / 2, y - VIA_M2_LONG / 2,
                       max(anchor, terminal.x) + tech.Mn_a / 2, y + VIA_M2_LONG / 2)
    for members in nets.values():
        for terminal in members:
            if terminal.side == "strap":
                continue
            ys = reach[id(terminal)]
            x0, x1 = terminal.x - tech.Mn_a / 2, terminal.x + tech.Mn_a / 2
            if terminal.side == "pin":
                d.rect("Metal2", x0, min(ys), x1, pin_top)
                d.rect("Metal2.pin", x0, max(ys), x1, pin_top)
                d.label("Metal2.text", terminal.net, terminal.x, (max(ys) + pin_top) / 2)
            else:
                d.rect("Metal2", x0, min(ys + [terminal.y]), x1, max(ys + [terminal.y]))

    # two escapes of one net closer than the Metal2 pitch would leave a notch where
    # they run side by side: fill the gap between them there
    for members in nets.values():
        spans = []
        for terminal in members:
            if terminal.side == "strap":
                continue
            ys = reach[id(terminal)] + ([terminal.y] if terminal.side != "pin" else [pin_top])
            spans.append((terminal.x, min(ys), max(ys)))
        for (xa, bottom_a, top_a), (xb, bottom_b, top_b) in itertools.combinations(sorted(spans), 2):
            bottom, top = max(bottom_a, bottom_b), min(top_a, top_b)
            if tech.Mn_a < xb - xa < M2_PITCH - 1e-9 and top > bottom:
                d.rect("Metal2", xa, bottom, xb, top)
    return dict(result)
