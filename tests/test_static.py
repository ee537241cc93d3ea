import klayout.db as db
import pytest

from pilot.layout import cellroute, cells, row, static, tech
from pilot.layout.cellroute import Unroutable, route
from pilot.layout.draw import Drawing
from pilot.layout.strips import Terminal

STATIC = ("pc_inv_1", "pc_a21oi_1", "pc_o21ai_1")


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer(layer))))


@pytest.fixture(scope="module")
def drawn(built):
    found = {}
    for name in STATIC:
        layout = db.Layout()
        layout.read(str(built / f"{name}.gds"))
        found[name] = layout
    return found


@pytest.mark.parametrize("name", STATIC)
def test_n_activ_keeps_its_distance_from_the_sides(drawn, name):
    layout = drawn[name]
    cell = layout.top_cell()
    width = region(layout, cell, "prBoundary").bbox().to_dtype(layout.dbu).width()
    ties = db.Region(db.DBox(-1, -row.TIE_HALF, width + 1, row.TIE_HALF).to_itype(layout.dbu))
    n_activ = region(layout, cell, "Activ") - region(layout, cell, "NWell") - ties
    box = n_activ.bbox().to_dtype(layout.dbu)
    assert box.left >= static.N_SIDE - 1e-6
    assert width - box.right >= static.N_SIDE - 1e-6
    assert static.N_SIDE == pytest.approx(tech.npnG2_d - 0.86)


@pytest.mark.parametrize("name", STATIC)
def test_pins_on_the_grid_with_their_metal2_area(drawn, name):
    layout = drawn[name]
    pins = list(region(layout, layout.top_cell(), "Metal2.pin").each())
    assert len(pins) == (2 if name == "pc_inv_1" else 4)
    for pin in pins:
        box = pin.bbox().to_dtype(layout.dbu)
        track = (box.center().x / row.TRACK_X) - 0.5
        assert track == pytest.approx(round(track), abs=1e-6)
        assert box.width() * box.height() >= tech.Mn_d - 1e-9


def test_strips_wider_than_the_cell():
    nmos = ["Y", ("A1", "MN1"), "~net1", ("A2", "MN2"), "VSS", ("B1", "MN0"), "Y"]
    pmos = ["Y", ("B1", "MP2"), "net2", ("A2", "MP1"), "VDD", ("A1", "MP0"), "net2"]
    sizes = {name: (0.74, 0.13) for name in ("MN0", "MN1", "MN2")} | {name: (1.12, 0.13) for name in ("MP0", "MP1", "MP2")}
    with pytest.raises(Unroutable, match="do not fit in 5 sites"):
        static.static_cell("pc_narrow", nmos, pmos, sizes, ["A1", "A2", "B1", "Y"], sites=5)


def test_device_without_a_size():
    with pytest.raises(ValueError, match="no size for MP0"):
        static.static_cell("pc_nosize", ["VSS", ("A", "MN0"), "Y"], ["VDD", ("A", "MP0"), "Y"],
                           {"MN0": (0.74, 0.13)}, ["A", "Y"], sites=4)


@pytest.mark.parametrize("below_top, fits", [(0.725, True), (0.72, False)])
def test_pin_track_keeps_pin_length_below_pin_top(below_top, fits):
    # one track at y = 2.0; the pin's stub from it to pin_top must be at least 0.725 um
    terminals = [Terminal("a", 1.0, 1.0, "below")]
    tracks = [(2.0, 0.0, 4.0)]
    call = lambda: route(Drawing("pin_length"), terminals, tracks, pins=[("a", 2.4)], pin_top=2.0 + below_top,
                         pin_length=0.725)
    if fits:
        assert call() == {"a": [2.0]}
    else:
        with pytest.raises(Unroutable, match="no track for a"):
            call()
