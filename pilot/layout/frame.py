"""What every row cell carries: boundary, rails, ties and wells."""

from . import row, tech
from .draw import Drawing


def row_cell(name, sites):
    """A row cell of the given width with rails, full-width ties and the NWell."""
    if not isinstance(sites, int) or sites < 1:
        raise ValueError(f"{name}: width must be a whole number of sites, not {sites!r}")
    d = Drawing(name)
    width = row.width(sites)
    height = row.ROW_HEIGHT
    d.width = width
    d.rect("prBoundary", 0, 0, width, height)

    # rails
    half = row.RAIL_WIDTH / 2
    d.rect("Metal1", 0, -half, width, half)
    d.rect("Metal1", 0, height - half, width, height + half)
    d.rect("Metal1.pin", 0, -half, width, half)
    d.rect("Metal1.pin", 0, height - half, width, height + half)
    d.label("Metal1.text", "VSS", width / 2, 0)
    d.label("Metal1.text", "VDD", width / 2, height)

    # ties, contacted once a site
    d.rect("Activ", 0, -row.TIE_HALF, width, row.TIE_HALF)
    # the VSS tie is joined to every substrate ring, so its pSD keeps npnG2.c past
    # the cell sides too, where a row ends
    d.rect("pSD", -tech.npnG2_c, -row.VSS_TIE_PSD_HALF, width + tech.npnG2_c, row.VSS_TIE_PSD_HALF)
    d.rect("Activ", 0, height - row.TIE_HALF, width, height + row.TIE_HALF)
    for site in range(sites):
        x = row.pin_x(site)
        d.box("Cont", x, 0, tech.Cnt_a, tech.Cnt_a)
        d.box("Cont", x, height, tech.Cnt_a, tech.Cnt_a)

    # NWell, past both sides so that a lone cell keeps NW.a and NW.e
    d.rect("NWell", -row.NWELL_SIDE, row.NWELL_EDGE, width + row.NWELL_SIDE, row.NWELL_TOP)
    return d
