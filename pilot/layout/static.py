"""Static CMOS cells: nMOS in the substrate zone, pMOS in the NWell, a channel between.

The strips (strips.py) face each other across the NWell edge, gate contacts toward it:
the pMOS strip as low in the NWell as NW.c allows, the nMOS strip as high below it as
the channel's tracks allow, so that the escapes that join the two strips stay short.
The in-cell router (cellroute.py) joins the escapes on Metal1 tracks. A pin is a
Metal2 stub on the routing grid that rises from its net's track to the top of the
channel, below the pMOS gate pads, where a router reaches it from Metal3. Supply
columns run on Metal1 to their rails. The cells carry no guard ring.
"""

import math

from . import cellroute, row, strips, tech
from .frame import row_cell
from .primitives import GATE_CONTACT_OFFSET, VIA_M1_SHORT, VIA_M2_LONG

SUPPLIES = {"nmos": ("VSS",), "pmos": ("VDD",)}

# every N+ Activ keeps npnG2.d from the TRANS of a dynamic cell abutted on either side,
# whose TRANS lies this far inside that cell
TRANS_INSIDE = row.SIDE_RING_LEFT + row.RING_WIDTH + row.NPN_RING_SPACING
N_SIDE = tech.snap(tech.npnG2_d - TRANS_INSIDE)
# P+ Activ keeps its pSD, and pSD.d1 beyond it, inside the cell, clear of an abutted
# cell's N+ ties and rings
P_SIDE = tech.snap(tech.pSD_c + tech.pSD_d1)
TRACK_SIDE = tech.M1_b / 2                      # a track's Metal1 keeps half of M1.b from a side
Y_CLEAR = tech.M1_b + cellroute.TRACK_WIDTH / 2  # track centre to other Metal1
# the Metal2 pad of a pMOS gate's Via1 reaches this far below the gate contact
P_PAD_M2 = VIA_M2_LONG / 2
SHIFT_STEP = 0.01
PIN_LENGTH = tech.snap(tech.Mn_d / tech.Mn_a + 0.005)   # a stub that alone has Mn.d
MAX_TRACKS = 8
# the nMOS gate pad and its Metal1, above the Activ, and the pMOS one below it
N_PAD = GATE_CONTACT_OFFSET - VIA_M1_SHORT / 2 + strips.GATE_M1_LENGTH


def static_cell(name, nmos, pmos, sizes, pins, sites, first=None):
    """A static cell of the given width in sites.

    nmos and pmos are single strips (see strips.py), sizes maps a device to (w, l) in
    um, and pins lists the signal pins. Each strip is tried at every offset from its
    side in steps of SHIFT_STEP that keeps it inside, the nMOS strip first, with as few
    channel tracks as the cell has nets and then one more at a time, until the pins
    find room and the channel routes. first, a (tracks, nMOS offset, pMOS offset)
    that routed before, is tried ahead of the search.
    """
    missing = {g[1] for g in nmos[1::2] + pmos[1::2]} - set(sizes)
    if missing:
        raise ValueError(f"{name}: no size for {', '.join(sorted(missing))}")
    width = row.width(sites)
    n_width = strips.width_of(nmos, sizes, SUPPLIES["nmos"])
    p_width = strips.width_of(pmos, sizes, SUPPLIES["pmos"])
    n_room = tech.snap(width - 2 * N_SIDE - n_width)
    p_room = tech.snap(width - 2 * P_SIDE - p_width)
    if n_room < -1e-9 or p_room < -1e-9:
        raise cellroute.Unroutable(f"{name}: the strips ({n_width:.3f} and {p_width:.3f} um) do not fit "
                                   f"in {sites} sites")
    nets = {net for net in nmos[0::2] + pmos[0::2] + [g[0] for g in nmos[1::2] + pmos[1::2]]
            if not net.startswith("~") and net not in ("VDD", "VSS")}
    failures = []
    if first is not None:
        count, n_shift, p_shift = first
        if 0 <= n_shift <= n_room + 1e-9 and 0 <= p_shift <= p_room + 1e-9:
            try:
                return _draw(name, nmos, pmos, sizes, pins, sites, N_SIDE + n_shift, P_SIDE + p_shift, count)
            except cellroute.Unroutable as error:
                failures.append(str(error))
    for count in range(len(nets), MAX_TRACKS + 1):
        for n_shift in _steps(n_room):
            for p_shift in _steps(p_room):
                try:
                    return _draw(name, nmos, pmos, sizes, pins, sites, N_SIDE + n_shift, P_SIDE + p_shift, count)
                except cellroute.Unroutable as error:
                    failures.append(str(error))
    raise cellroute.Unroutable(f"{name}: no offset of the strips routes in {sites} sites; first: {failures[0]}")


def _steps(room):
    return [tech.snap(k * SHIFT_STEP) for k in range(int(math.floor(room / SHIFT_STEP + 1e-9)) + 1)]


def _draw(name, nmos, pmos, sizes, pins, sites, n_left, p_left, count):
    """The cell with its strips at n_left and p_left and count channel tracks."""
    d = row_cell(name, sites)
    width = d.width
    p_bottom = tech.snap(row.NWELL_EDGE + tech.NW_c)
    if p_bottom + max(sizes[g[1]][0] for g in pmos[1::2]) > row.PMOS_TOP + 1e-9:
        raise ValueError(f"{name}: the pMOS strip does not fit in the NWell zone")
    p_pad_bottom = p_bottom - GATE_CONTACT_OFFSET + VIA_M1_SHORT / 2 - strips.GATE_M1_LENGTH
    lowest = tech.snap(min(p_pad_bottom, p_bottom - GATE_CONTACT_OFFSET - P_PAD_M2 - tech.Mn_b) - Y_CLEAR
                       - (count - 1) * cellroute.TRACK_PITCH)
    n_top = tech.snap(min(lowest - Y_CLEAR - N_PAD, row.NWELL_EDGE - tech.NW_d))
    if n_top - max(sizes[g[1]][0] for g in nmos[1::2]) < row.NMOS_BOTTOM - 1e-9:
        raise cellroute.Unroutable(f"{name}: {count} channel tracks leave no room for the nMOS strip")
    terminals, _ = strips.draw(d, "nmos", n_left, n_top, nmos, sizes, SUPPLIES["nmos"])
    found, p_right = strips.draw(d, "pmos", p_left, p_bottom, pmos, sizes, SUPPLIES["pmos"])
    terminals += found
    # pSD that ends closer to a side than pSD.b would leave a gap to the pSD of an
    # abutted cell that runs to its side: it runs on to the side instead
    for activ, end, side in ((p_left, pmos[1][1], 0.0), (p_right, pmos[-2][1], width)):
        edge = activ - tech.pSD_c if side == 0.0 else activ + tech.pSD_c
        if abs(edge - side) < tech.pSD_b - 1e-9:
            top = tech.snap(p_bottom + sizes[end][0] + tech.pSD_i)
            d.rect("pSD", min(edge, side), p_bottom - tech.pSD_i, max(edge, side), top)

    n_pad_top = n_top + N_PAD
    pin_top = tech.snap(p_bottom - GATE_CONTACT_OFFSET - P_PAD_M2 - tech.Mn_b)

    # pins on the Metal2 grid, on an escape of their own net or a Metal2 pitch from
    # every escape that comes down from the pMOS strip
    above = [t for t in terminals if t.side == "above"]
    pin_places = []
    for net in pins:
        own = [t.x for t in terminals if t.net == net]
        centre = sum(own) / len(own)
        free = [row.pin_x(k) for k in range(sites)
                if row.pin_x(k) - tech.Mn_a / 2 >= tech.Mn_b / 2 - 1e-9
                and row.pin_x(k) + tech.Mn_a / 2 <= width - tech.Mn_b / 2 + 1e-9]
        free = [x for x in free
                if all(abs(x - other_x) >= strips.M2_PITCH - 1e-9 for _, other_x in pin_places)
                and all(abs(x - t) < 1e-9 or abs(x - t) >= strips.M2_PITCH - 1e-9 for t in own)
                and all(t.net == net or abs(x - t.x) >= strips.M2_PITCH - 1e-9 for t in above)]
        if not free:
            raise cellroute.Unroutable(f"{name}: no room for pin {net}")
        pin_places.append((net, min(free, key=lambda x: abs(x - centre))))

    tracks = []
    y = tech.snap(n_pad_top + Y_CLEAR)
    while y <= min(p_pad_bottom, pin_top) - Y_CLEAR + 1e-9:
        tracks.append((y, TRACK_SIDE, width - TRACK_SIDE))
        y = tech.snap(y + cellroute.TRACK_PITCH)
    cellroute.route(d, terminals, tracks, pins=pin_places, pin_top=pin_top, pin_length=PIN_LENGTH)
    return d
