import pytest

from pilot.layout import tech
from pilot.layout.draw import Drawing
from pilot.layout.dynamic import strip_gaps
from pilot.layout.strips import ACTIV_PAST_COLUMN, M2_PITCH, PAD_TO_PAD, STRIP_GAP, draw, plan

SIZES = {"M1": (0.30, 0.13)}
KINDS = {"CK": "clock", "Y": "guarded", "B": "guarded"}


def test_clock_gate_keeps_a_free_track_from_a_guarded_column():
    xs = plan(["VSS", ("CK", "M1"), "Y"], SIZES, ("VSS",), KINDS)
    assert xs[2] - xs[1] == pytest.approx(2 * M2_PITCH)


def test_without_kinds_one_pitch():
    xs = plan(["VSS", ("CK", "M1"), "Y"], SIZES, ("VSS",))
    assert xs[2] - xs[1] == pytest.approx(M2_PITCH)


def test_guarded_column_on_the_left():
    xs = plan(["B", ("CK", "M1"), "VSS"], SIZES, ("VSS",), KINDS)
    assert xs[1] - xs[0] == pytest.approx(2 * M2_PITCH)


def test_data_gate_beside_a_guarded_column_one_pitch():
    xs = plan(["VSS", ("A", "M1"), "Y"], SIZES, ("VSS",), KINDS)
    assert xs[2] - xs[1] == pytest.approx(M2_PITCH)


@pytest.mark.parametrize("first, second", [((0.6, 0.13), (2.4, 0.13)), ((2.4, 0.13), (0.6, 0.13))])
def test_series_pair_of_unequal_widths_keeps_gat_d(first, second):
    xs = plan(["X", ("A", "MA"), "~n", ("CK", "MK"), "VSS"], {"MA": first, "MK": second}, ("VSS",))
    assert xs[3] - xs[1] >= 2 * (ACTIV_PAST_COLUMN + tech.Gat_d) + 0.13 - 1e-9


def test_series_pair_of_equal_widths_at_the_pad_pitch():
    xs = plan(["X", ("A", "M1"), "~n", ("CK", "M1"), "VSS"], SIZES, ("VSS",))
    assert xs[3] - xs[1] == pytest.approx(PAD_TO_PAD)


@pytest.mark.parametrize("first, second", [(["VDD", ("A", "M1"), "Y"], ["CK", ("B", "M1"), "VDD"]),
                                           (["VDD", ("A", "M1"), "CK"], ["Y", ("B", "M1"), "VDD"])])
def test_clock_and_guarded_strip_ends_keep_a_free_track(first, second):
    gap = strip_gaps([first, second], KINDS)[0]
    assert 2 * ACTIV_PAST_COLUMN + gap >= 2 * M2_PITCH - 1e-9
    assert strip_gaps([first, ["VDD", ("B", "M1"), "X"]], KINDS) == [STRIP_GAP]


@pytest.mark.parametrize("labels, expected", [(("n3",), ["n3"]), ((), [])])
def test_series_node_labelled_on_its_activ_only_when_asked(labels, expected):
    items = ["X", ("C", "M1"), "~n3", ("P", "M1"), "n1"]
    d = Drawing("strip")
    draw(d, "nmos", 1.0, 3.0, items, SIZES, ("VSS",), labels=labels)
    found = [label for label in d.cell.labels if (label.layer, label.texttype) == tech.layer("Activ")]
    assert [label.text for label in found] == expected
    for label in found:
        assert label.origin[0] == pytest.approx(1.0 + ACTIV_PAST_COLUMN + plan(items, SIZES, ("VSS",))[2])
        assert label.origin[1] == pytest.approx(3.0 - SIZES["M1"][0] / 2)
