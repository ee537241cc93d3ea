import pytest

from pilot.layout import tech
from pilot.layout.cellroute import TRACK_END, Unroutable, route
from pilot.layout.draw import Drawing
from pilot.layout.strips import Terminal, kinds_of

TRACKS = [(2.0, 0.0, 6.0), (2.42, 0.0, 6.0)]


def below(net, x):
    return Terminal(net, x, 1.0, "below")


def above(net, x):
    return Terminal(net, x, 4.0, "above")


def count(d, name):
    return sum(1 for p in d.cell.polygons if (p.layer, p.datatype) == tech.layer(name))


def test_two_nets():
    d = Drawing("two_nets")
    tracks = route(d, [below("a", 1.0), below("a", 3.0), below("b", 2.0), above("b", 4.0)], TRACKS)
    assert tracks == {"a": [2.0], "b": [2.42]}
    assert count(d, "Via1") == 4


def test_single_terminal():
    with pytest.raises(Unroutable, match="net a has a single terminal"):
        route(Drawing("single"), [below("a", 1.0), below("b", 2.0), below("b", 3.0)], TRACKS)


def test_constraint_cycle():
    terminals = [below("a", 1.0), above("a", 3.0), above("b", 1.0), below("b", 3.0)]
    with pytest.raises(Unroutable, match="cycle"):
        route(Drawing("cycle"), terminals, TRACKS)


def test_too_few_tracks():
    terminals = [below("a", 1.0), below("a", 3.0), below("b", 2.0), below("b", 4.0)]
    with pytest.raises(Unroutable, match="no track for b"):
        route(Drawing("crowded"), terminals, TRACKS[:1])


def test_close_terminals_share_via():
    d = Drawing("shared")
    route(d, [below("a", 1.0), below("a", 1.2), below("a", 3.0)], TRACKS)
    vias = sorted(p.bounding_box()[0][0] for p in d.cell.polygons if (p.layer, p.datatype) == tech.layer("Via1"))
    assert vias == pytest.approx([0.905, 2.905])


def test_chained_terminals_share_via():
    d = Drawing("chained")
    route(d, [below("a", 1.0), above("a", 1.3), below("a", 1.6), below("a", 3.0)], TRACKS)
    vias = sorted(p.bounding_box()[0][0] for p in d.cell.polygons if (p.layer, p.datatype) == tech.layer("Via1"))
    assert vias == pytest.approx([0.905, 2.905])


def test_close_escapes_of_one_net_leave_no_notch():
    d = Drawing("notch")
    route(d, [below("a", 1.0), below("a", 1.3), below("a", 3.0)], TRACKS)
    m2 = [p.bounding_box() for p in d.cell.polygons if (p.layer, p.datatype) == tech.layer("Metal2")]
    gap = [box for box in m2 if box[0][0] == pytest.approx(1.0) and box[1][0] == pytest.approx(1.3)]
    assert gap, "no Metal2 between the escapes at x = 1.0 and 1.3"


THREE = [(2.0, 0.0, 8.0), (2.42, 0.0, 8.0), (2.84, 0.0, 8.0)]
OVERLAPPING = [below("ck", 1.0), below("ck", 3.0), below("y", 1.5), below("y", 3.5)]


def test_pieces_above_take_the_top_track():
    tracks = route(Drawing("top"), [above("a", 1.0), above("a", 3.0), below("b", 1.0), below("b", 3.0)], THREE)
    assert tracks == {"a": [2.84], "b": [2.0]}


def test_clock_and_guarded_pieces_skip_a_track():
    tracks = route(Drawing("apart"), OVERLAPPING, THREE, kinds=kinds_of(("ck",), ("y",)))
    assert tracks == {"ck": [2.0], "y": [2.84]}


def test_without_kinds_they_take_neighbouring_tracks():
    assert route(Drawing("near"), OVERLAPPING, THREE) == {"ck": [2.0], "y": [2.42]}


def test_clock_and_guarded_pieces_far_apart_share_a_track():
    terminals = [below("ck", 1.0), below("ck", 2.0), below("y", 3.0), below("y", 4.0)]
    tracks = route(Drawing("far"), terminals, THREE, kinds=kinds_of(("ck",), ("y",)))
    assert tracks == {"ck": [2.0], "y": [2.0]}


def test_clock_and_guarded_pieces_too_close_on_one_track():
    terminals = [below("ck", 1.0), below("ck", 2.0), below("y", 2.8), below("y", 4.0)]
    tracks = route(Drawing("close"), terminals, THREE, kinds=kinds_of(("ck",), ("y",)))
    assert tracks == {"ck": [2.0], "y": [2.84]}


def test_net_both_clock_and_guarded():
    with pytest.raises(ValueError, match="a both clock and guarded"):
        kinds_of(("a", "ck"), ("a", "y"))


# a supply strap at the cell side: Metal1 reaches it with no Via1 and no escape

def strap(net, x, y):
    return Terminal(net, x, y, "strap")


def test_strap_is_reached_on_metal1_alone():
    d = Drawing("strap")
    tracks = route(d, [below("VDD", 3.0), strap("VDD", 0.5, 2.2)], [(2.0, 1.0, 6.0), (2.42, 1.0, 6.0)])
    # the track below the strap's lowest y is not taken, and the side of the piece at
    # the strap may pass the track's x_min
    assert tracks == {"VDD": [2.42]}
    assert count(d, "Via1") == 1
    metal1 = [p.bounding_box() for p in d.cell.polygons if (p.layer, p.datatype) == tech.layer("Metal1")]
    assert min(box[0][0] for box in metal1) == pytest.approx(0.5 - TRACK_END)


def test_strap_above_every_track_is_unroutable():
    with pytest.raises(Unroutable, match="no track for VDD"):
        route(Drawing("strap_high"), [below("VDD", 3.0), strap("VDD", 0.5, 2.5)], [(2.0, 1.0, 6.0), (2.42, 1.0, 6.0)])


def test_strap_makes_no_vertical_constraint():
    # a rising escape of another net beside the strap's x leaves the strap's piece free
    d = Drawing("strap_beside")
    tracks = route(d, [below("VDD", 3.0), strap("VDD", 0.5, 1.9), below("a", 0.6), below("a", 5.0)],
                   [(2.0, 0.0, 6.0), (2.42, 0.0, 6.0)])
    assert set(tracks) == {"VDD", "a"}


def test_split_track_keeps_pieces_in_their_part():
    # one track cut in two around a pad: a piece that spans the cut takes the other track
    tracks = [(2.0, 0.0, 2.5), (2.0, 3.5, 6.0), (2.42, 0.0, 6.0)]
    found = route(Drawing("split"), [below("a", 1.0), below("a", 5.0), below("b", 0.5), below("b", 2.0)], tracks)
    assert found == {"a": [2.42], "b": [2.0]}
