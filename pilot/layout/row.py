"""Row template of pilot-carry, in um, with the origin at the lower left cell corner."""

from . import tech

SITE = "pc_site"
SITE_WIDTH = 0.48      # Metal2 pitch
ROW_HEIGHT = 11.34     # 27 Metal1 tracks of 0.42 um
TRACK_X = 0.48         # Metal2 tracks at (k + 1/2) * 0.48

# rails on Metal1, centred on the cell edges
RAIL_WIDTH = 0.44

# ties under the rails along the whole cell width
TIE_HALF = 0.30                                # tie Activ is +-0.30 about the rail centre
VSS_TIE_PSD_HALF = TIE_HALF + tech.npnG2_c     # it is also the lower side of every npn13G2 ring

# wells
NWELL_EDGE = 7.14
NWELL_TOP = ROW_HEIGHT + TIE_HALF + tech.NW_e
NWELL_SIDE = tech.NW_e                          # NWell reaches past both cell sides

# npn13G2 zone
TRANS_WIDTH = 4.90
TRANS_HEIGHT = 5.31
TRANS_BOTTOM = NWELL_EDGE - tech.npnG2_d - TRANS_HEIGHT   # 0.62
TRANS_TOP = TRANS_BOTTOM + TRANS_HEIGHT

# guard rings
RING_WIDTH = 0.30
NPN_RING_SPACING = TRANS_BOTTOM - TIE_HALF                   # 0.32, set by the rail tie
PWELL_RING_BOTTOM = TRANS_TOP + NPN_RING_SPACING             # upper side of the substrate rings
PWELL_RING_TOP = PWELL_RING_BOTTOM + RING_WIDTH
NWELL_RING_BOTTOM = NWELL_EDGE + tech.NW_e                   # lower side of the well ring
NWELL_RING_TOP = NWELL_RING_BOTTOM + RING_WIDTH
SIDE_RING_LEFT = tech.NW_e                                   # side rings sit this far inside the cell
PWELL_RING_PSD = tech.npnG2_c                                # pSD past every substrate ring Activ
# least distance from a ring's inner Activ edge to the diffusion it guards
NMOS_RING_SPACING = PWELL_RING_PSD + tech.pSD_d                # 0.38: ring pSD, then pSD.d to N+ Activ
WELL_RING_SPACING = tech.pSD_d1 + tech.pSD_i                   # 0.33: pSD.d1 to the ring, pSD.i to the gate

# device zones (Activ of MOS devices)
NMOS_BOTTOM = VSS_TIE_PSD_HALF + tech.pSD_j                  # NFET gates keep pSD.j to the tie's pSD
PMOS_TOP = ROW_HEIGHT - TIE_HALF - WELL_RING_SPACING


def width(sites):
    return round(sites * SITE_WIDTH, 6)


def sites_of(width_um):
    sites = width_um / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        raise ValueError(f"cell width {width_um} um is not a whole number of {SITE_WIDTH} um sites")
    return int(round(sites))


def pin_x(track):
    """x of Metal2 routing track k."""
    return round((track + 0.5) * TRACK_X, 6)
