"""Routing inside a cell: Metal2 escapes, one Metal1 track a net.

Terminals below the channel (nMOS, npn13G2) rise on Metal2 to their net's track,
terminals above it (pMOS) descend to it, and pin stubs rise from the track to
the top of the pin zone. Tracks are handed out by the left-edge rule with
vertical constraints: where a rising and a descending escape of two nets lie
closer than the Metal2 pitch, the rising net takes a track far enough below for
the two Via1 pads to keep their Metal2 space.
"""

from collections import defaultdict

from . import tech
from .strips import M2_PITCH, VIA_M1_LONG, VIA_M1_SHORT, VIA_M2_LONG, Terminal, via1

TRACK_PITCH = 0.42
TRACK_WIDTH = VIA_M1_SHORT
TRACK_END = VIA_M1_LONG / 2
TRACK_GAP = 2 * TRACK_END + tech.M1_b       # between two nets on one track
STACK_GAP = VIA_M2_LONG + tech.Mn_b          # between a rising and a falling escape


class Unroutable(ValueError):
    pass


def route(d, terminals, tracks, pins=(), pin_top=None, keep_out=()):
    """Route every net of terminals.

    tracks is a list of (y, x_min, x_max): the part of the channel that a track at y may use.
    pins is a list of (net, x): a stub from the net's track up to pin_top.
    keep_out is a list of x where a Metal2 wire of another net runs through the channel.
    Returns {net: track y}.
    """
    nets = defaultdict(list)
    for terminal in terminals:
        nets[terminal.net].append(terminal)
    for net, x in pins:
        nets[net].append(Terminal(net, x, None, "pin"))
    for net, members in nets.items():
        if len(members) < 2:
            raise Unroutable(f"{d.name}: net {net} has a single terminal at x = {members[0].x}")
        for terminal in members:
            for x in keep_out:
                if abs(terminal.x - x) < M2_PITCH - 1e-9:
                    raise Unroutable(f"{d.name}: {net} at x = {terminal.x} meets a through wire at x = {x}")

    spans = {net: (min(t.x for t in m), max(t.x for t in m)) for net, m in nets.items()}

    # vertical constraints: below[net] holds the nets that must sit two tracks lower
    below = defaultdict(set)
    rising = [t for t in terminals if t.side == "below"]
    falling = [t for t in terminals if t.side == "above"] + [t for m in nets.values() for t in m if t.side == "pin"]
    for up in rising:
        for down in falling:
            if up.net != down.net and abs(up.x - down.x) < M2_PITCH - 1e-9:
                below[down.net].add(up.net)

    # nets that others must clear go first, then by left edge
    above = defaultdict(set)
    for upper, lowers in below.items():
        for lower in lowers:
            above[lower].add(upper)

    def depth(net, seen=()):
        if net in seen:
            raise Unroutable(f"{d.name}: the vertical constraints of {net} form a cycle")
        return max((1 + depth(upper, seen + (net,)) for upper in above[net]), default=0)

    order = sorted(nets, key=lambda n: (-depth(n), spans[n][0], spans[n][1], n))
    placed = {}
    for index, (y, x_min, x_max) in enumerate(tracks):
        right_end = None
        for net in order:
            if net in placed:
                continue
            left, right = spans[net]
            if left - TRACK_END < x_min - 1e-9 or right + TRACK_END > x_max + 1e-9:
                continue
            if right_end is not None and left - right_end < TRACK_GAP - 1e-9:
                continue
            if any(p not in placed or y - tracks[placed[p]][0] < STACK_GAP - 1e-9 for p in below[net]):
                continue
            placed[net] = index
            right_end = right
    missing = sorted(set(nets) - set(placed))
    if missing:
        raise Unroutable(f"{d.name}: no track for {', '.join(missing)} among {len(tracks)} tracks")

    result = {}
    for net, index in placed.items():
        y = tracks[index][0]
        result[net] = y
        left, right = spans[net]
        d.rect("Metal1", left - TRACK_END, y - TRACK_WIDTH / 2, right + TRACK_END, y + TRACK_WIDTH / 2)
        for terminal in nets[net]:
            via1(d, terminal.x, y, m1_along="x")
            if terminal.side == "pin":
                top = pin_top
                d.rect("Metal2", terminal.x - tech.Mn_a / 2, y, terminal.x + tech.Mn_a / 2, top)
                d.rect("Metal2.pin", terminal.x - tech.Mn_a / 2, y, terminal.x + tech.Mn_a / 2, top)
                d.label("Metal2.text", net, terminal.x, (y + top) / 2)
            else:
                d.rect("Metal2", terminal.x - tech.Mn_a / 2, min(y, terminal.y),
                       terminal.x + tech.Mn_a / 2, max(y, terminal.y))
    return result
