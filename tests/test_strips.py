import pytest

from pilot.strips import M2_PITCH, plan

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
