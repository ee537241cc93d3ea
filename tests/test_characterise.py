import os
import shutil

import pytest

from pilot.timing import characterise as ch
from pilot.timing import liberty
from pilot.timing.liberty import LibertyError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "characterise"
N, P = ch.CELLS
TT = ch.Corner("tt", "tt", 1.2, 25)


# the grid: a point just past it fails, one on its edge passes

def delay_table():
    values = [[slew + 10 * load for load in ch.LOADS] for slew in ch.SLEWS]
    return liberty.Table(tuple(ch.SLEWS), tuple(ch.LOADS), tuple(tuple(row) for row in values))


def test_point_on_the_grid_edge_is_read():
    table = delay_table()
    assert table.at(ch.SLEWS[-1], ch.LOADS[-1]) == pytest.approx(ch.SLEWS[-1] + 10 * ch.LOADS[-1])
    assert table.at(ch.SLEWS[0], ch.LOADS[0]) == pytest.approx(ch.SLEWS[0] + 10 * ch.LOADS[0])


@pytest.mark.parametrize("slew, load", [
    (ch.SLEWS[-1] * 1.001, ch.LOADS[0]),
    (ch.SLEWS[0] * 0.999, ch.LOADS[0]),
    (ch.SLEWS[0], ch.LOADS[-1] * 1.001),
    (ch.SLEWS[0], ch.LOADS[0] * 0.999),
])
def test_point_just_past_the_grid_fails(slew, load):
    with pytest.raises(LibertyError, match="outside index_"):
        delay_table().at(slew, load)


def test_interpolation_between_points():
    table = delay_table()
    middle_slew = (ch.SLEWS[2] + ch.SLEWS[3]) / 2
    middle_load = (ch.LOADS[4] + ch.LOADS[5]) / 2
    assert table.at(middle_slew, middle_load) == pytest.approx(middle_slew + 10 * middle_load)


# measures: a failed or garbled line fails with its name

def test_measures_are_read():
    log = "delay               =  5.516110e-10 targ=  2.9e-09 trig=  2.35e-09\nslew = 1e-10\n"
    assert ch.measured(log, ["delay", "slew"]) == {"delay": 5.51611e-10, "slew": 1e-10}


def test_garbled_measure_line_fails():
    with pytest.raises(ch.CharacteriseError, match="delay reads 'x5.5e-10', not a number"):
        ch.measured("delay = x5.5e-10\n", ["delay"])


def test_missing_measure_fails():
    with pytest.raises(ch.CharacteriseError, match="no value for measure slew"):
        ch.measured("delay = 5e-10\n", ["delay", "slew"])


def test_missing_netlist_fails(tmp_path):
    context = ch.Context.__new__(ch.Context)
    context.netlists = tmp_path
    with pytest.raises(ch.CharacteriseError, match="there is no extracted netlist .*pc_ninv_1.spice"):
        context.netlist(N)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "pc_ninv_1.spice"
    path.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(ch.CharacteriseError, match="defines no subcircuit pc_ninv_1"):
        ch.subckt_ports(path, "pc_ninv_1")


@pytest.fixture
def init():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return ch.spiceinit(os.environ["PDK_ROOT"])


def test_failed_ngspice_run_fails(tmp_path, init):
    deck = (CASES / "failing.sp").read_text()
    with pytest.raises(ch.CharacteriseError, match="failing/log: ngspice exited with 1: .*nosuch"):
        ch.simulate(deck, ["v_end"], tmp_path / "failing", init)


def test_measure_out_of_its_run_fails(tmp_path, init):
    deck = (CASES / "late_measure.sp").read_text()
    with pytest.raises(ch.CharacteriseError, match="late/log: .*out of interval"):
        ch.simulate(deck, ["v_end"], tmp_path / "late", init)


def test_a_run_that_works_gives_its_measure(tmp_path, init):
    deck = (CASES / "divider.sp").read_text()
    assert ch.simulate(deck, ["v_mid"], tmp_path / "divider", init)["v_mid"] == pytest.approx(0.6)


# levels: a measured output settles within 5 % of VDD, a held one within 10 %

def arc_values(y_start, y_stop):
    return {"delay": 5e-10, "slew": 1e-10, "y_start": y_start, "y_stop": y_stop,
            "q_vdd": -1e-13, "i_tail": 0.0, "q_pin": -3e-15}


def test_arc_output_at_the_settling_limit_passes():
    run = ch.arc_run(N, TT, "CK", 0.1, 0.025)
    figures = ch.arc_figures(run, arc_values(1.2 - 0.05 * 1.2 + 1e-9, 0.05 * 1.2 - 1e-9))
    assert figures["delay"] == pytest.approx(0.5)
    assert figures["charge"] == pytest.approx(3e-15)


@pytest.mark.parametrize("y_start, y_stop", [(1.2 - 0.0601, 0.0), (1.2, 0.0601)])
def test_arc_output_just_past_the_settling_limit_fails(y_start, y_stop):
    run = ch.arc_run(N, TT, "CK", 0.1, 0.025)
    with pytest.raises(ch.CharacteriseError, match="more than 5% of VDD"):
        ch.arc_figures(run, arc_values(y_start, y_stop))


def test_rising_output_energy_leaves_out_the_load():
    run = ch.arc_run(P, TT, "CK", 0.1, 0.025)
    values = dict(arc_values(0.0, 1.2), q_vdd=-0.025e-12 * 1.2 - 10e-15 / 1.2)
    assert ch.arc_figures(run, values)["energy"] == pytest.approx(0.010)


def passive_values(run, level):
    values = {}
    for edge in run.extra["starts"]:
        values.update({f"q_vdd_{edge}": 0.0, f"i_base_{edge}": 0.0, f"q_pin_{edge}": 0.0,
                       f"y_min_{edge}": level, f"y_max_{edge}": level})
    return values


def test_passive_edge_short_of_half_vdd_passes():
    run = ch.passive_run(N, TT, "CKB", "inactive", 0.1)
    values = passive_values(run, 1.2)
    values["y_min_fall"] = 0.6 + 1e-6
    assert set(ch.passive_figures(run, values)) == {"rise", "fall"}


def test_passive_edge_that_reaches_half_vdd_fails():
    run = ch.passive_run(N, TT, "CKB", "inactive", 0.1)
    values = passive_values(run, 1.2)
    values["y_min_rise"] = 0.6
    with pytest.raises(ch.CharacteriseError, match="Y moved to 0.600 V on a rise"):
        ch.passive_figures(run, values)


def test_passive_conditions():
    assert ch.passive_when(N, "CK", "inactive") == "!A & !CKB"
    assert ch.passive_when(P, "CKB", "inactive") == "A & !CK"
    assert ch.passive_when(P, "A", "hold") == "!CK & !CKB"


def test_leakage_in_the_wrong_state_fails():
    state = ch.State(1, 0, 0, 0)
    run = ch.leakage_run(N, TT, state)
    values = {"i_vvdd": -1e-9, "i_va": 0.0, "i_vck": 0.0, "i_vckb": 0.0}
    assert ch.leakage_figure(run, dict(values, y_end=0.12 - 1e-6)) == pytest.approx(1200.0)
    with pytest.raises(ch.CharacteriseError, match="not in the state A & !CK & !CKB & !Y"):
        ch.leakage_figure(run, dict(values, y_end=0.12 + 1e-3))


def test_leakage_states_name_y():
    whens = [state.when() for state in ch.leakage_states(N)]
    assert "A & CK & !CKB & !Y" in whens
    assert len(set(whens)) == len(whens)


# capacitance: charge over swing, with the least and greatest of unequal edges

@pytest.mark.parametrize("charges", [[2.4e-15, 3.6e-15], [3.6e-15, 2.4e-15]])
def test_capacitance_range_in_both_orders(charges):
    caps = ch.capacitance({"rise": charges, "fall": [1.2e-15]}, 1.2)
    assert caps["rise"] == pytest.approx((0.0025, 0.002, 0.003))
    assert caps["all"] == pytest.approx((0.0025 + 0.001) / 2)


def test_capacitance_without_an_edge_fails():
    with pytest.raises(ch.CharacteriseError, match="no fall edge"):
        ch.capacitance({"rise": [1e-15]}, 1.2)


# constraints: the search between a failing and a passing bound

@pytest.mark.parametrize("threshold", [0.1234, -0.4321])
def test_search_finds_the_least_passing_value(threshold):
    found = ch.search(lambda value: value >= threshold, -1.0, 3.0)
    assert threshold <= found < threshold + ch.RESOLUTION


def test_search_with_a_passing_failing_bound_fails():
    with pytest.raises(ch.CharacteriseError, match="already holds at -1 ns"):
        ch.search(lambda value: True, -1.0, 3.0)


def test_search_with_a_failing_passing_bound_fails():
    with pytest.raises(ch.CharacteriseError, match="does not hold at 3 ns"):
        ch.search(lambda value: False, -1.0, 3.0)


@pytest.mark.parametrize("kind, good, bad", [
    ("setup", 0.1199, 0.1201),      # N-cell: Y ends low
    ("ckb", 1.0801, 1.0799),        # N-cell: Y ends high
])
def test_constraint_level_at_and_past_ten_percent(kind, good, bad):
    run, test = ch.constraint_run(N, TT, kind, 0.3, 0.1, 0.1)
    assert test({"y_end": good})
    assert not test({"y_end": bad})


def test_late_arrival_fails_a_setup():
    run, test = ch.constraint_run(N, TT, "setup", 0.3, 0.1, 0.1, due=0.5)
    assert [line.split()[2] for line in run.measures] == ["y_end", "y_due"]
    assert test({"y_end": 0.0, "y_due": 0.1199})
    assert not test({"y_end": 0.0, "y_due": 0.1201})


def test_reference_run_measures_the_arrival():
    run, test = ch.constraint_run(P, TT, "ck", 8.0, 0.0, 0.1)
    assert run.measures[1].startswith(".meas tran t_cross when v(y)=1.08 rise=1 td=")


def test_hold_fails_on_a_dip_past_ten_percent():
    run, test = ch.constraint_run(N, TT, "hold", 0.0, 0.1, 0.1)
    assert test({"y_low": 1.0801})
    assert not test({"y_low": 1.0799})


def test_hold_of_a_p_cell_judges_the_rise_only():
    run, test = ch.constraint_run(P, TT, "hold", 0.0, 0.1, 0.1)
    assert [line.split()[2] for line in run.measures] == ["y_high"]
    assert test({"y_high": 0.1199})
    assert not test({"y_high": 0.1201})


# corners come from the locked limits

def test_corners_of_the_limits():
    names = [corner.library for corner in ch.corners()]
    assert names == ["pilot_carry_tt_1p20V_25C", "pilot_carry_ss_1p08V_125C"]


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="there is no limits file"):
        ch.corners(tmp_path / "none.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nvdd = \n")
    with pytest.raises(ch.CharacteriseError, match="limits.toml"):
        ch.corners(path)


def test_corner_without_a_process_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nvdd = 1.2\ntemp = 25\n")
    with pytest.raises(ch.CharacteriseError, match="a corner has no 'process'"):
        ch.corners(path)


def test_ramps_keep_their_order():
    wave = ch.Wave(0)
    wave.edge(1.0, 1, 0.2)
    with pytest.raises(ch.CharacteriseError, match="starts before"):
        wave.edge(1.1, 0, 0.2)


# a stalled run is tried again at the next tolerances, and fails at the last

def stalling(stalls, other=None):
    tried = []

    def attempt(options):
        tried.append(options)
        if len(tried) <= stalls:
            raise ch.CharacteriseError("run/log: ngspice exited with 1: doAnalyses: TRAN:  Timestep too small")
        if other:
            raise ch.CharacteriseError(other)
        return {"v": len(tried)}
    return attempt, tried


def test_stalled_run_goes_on_at_the_next_tolerances():
    attempt, tried = stalling(1)
    assert ch.stalls_retried(attempt, ("a", "b", "c")) == {"v": 2}
    assert tried == ["a", "b"]


def test_run_stalled_at_every_tolerance_fails():
    attempt, tried = stalling(3)
    with pytest.raises(ch.CharacteriseError, match="Timestep too small"):
        ch.stalls_retried(attempt, ("a", "b", "c"))
    assert tried == ["a", "b", "c"]


def test_other_failure_is_not_tried_again():
    attempt, tried = stalling(0, other="run/log: no value for measure delay")
    with pytest.raises(ch.CharacteriseError, match="no value for measure delay"):
        ch.stalls_retried(attempt, ("a", "b", "c"))
    assert tried == ["a"]


def test_first_tolerances_are_those_of_the_swing_bench():
    assert ch.OPTIONS[0] == ".options method=gear reltol=1e-4 trtol=7 abstol=1e-10"
