import math
import os
import shutil
from concurrent.futures import Future
from types import SimpleNamespace

import pytest

from pilot.timing import characterise as ch
from pilot.timing import liberty
from pilot.timing.liberty import LibertyError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "characterise"
N, P, NCARRY = ch.CELLS[:3]
PCARRY = ch.carry("pc_pcarry_1", "P", "GB", "PB", "CB", "C")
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
    state = ch.State((('A', 1),), 0, 0, 0)
    run = ch.leakage_run(N, TT, state)
    values = {"i_vvdd": -1e-9, "i_va": 0.0, "i_vck": 0.0, "i_vckb": 0.0}
    assert ch.leakage_figure(run, dict(values, y_end=0.12 - 1e-6)) == pytest.approx(1200.0)
    with pytest.raises(ch.CharacteriseError, match="not in the state A & !CK & !CKB & !Y"):
        ch.leakage_figure(run, dict(values, y_end=0.12 + 1e-3))


def test_leakage_states_name_y():
    whens = [state.when(N) for state in ch.leakage_states(N)]
    assert "A & CK & !CKB & !Y" in whens
    assert len(set(whens)) == len(whens)


def test_carry_leakage_states_are_those_that_legal_sequences_reach():
    whens = [state.when(NCARRY) for state in ch.leakage_states(NCARRY)]
    assert len(whens) == len(set(whens)) == 8 + 8 + 8 + 5
    assert "G & !P & !C & CK & !CKB & !CB" in whens
    assert "!G & P & !C & CK & !CKB & CB" in whens
    assert "!G & P & !C & !CK & !CKB & !CB" not in whens


@pytest.mark.parametrize("levels, evaluates", [
    ({"G": 1, "P": 0, "C": 0}, True), ({"G": 0, "P": 1, "C": 1}, True),
    ({"G": 0, "P": 1, "C": 0}, False), ({"G": 0, "P": 0, "C": 1}, False)])
def test_carry_function(levels, evaluates):
    assert NCARRY.evaluating(levels) is evaluates


def test_carry_arcs_name_their_states():
    arcs = ch.output_arcs(NCARRY)
    assert [(related, when) for _, related, when in arcs] == [
        ("G", "!P & !C"), ("P", "!G & C"), ("C", "!G & P"), ("CK", "G & !P & !C"), ("CK", "!G & P & C"),
        ("CKB", "!G & P & C"), ("CKB", "!G & !P & !C")]


def test_carry_data_arc_moves_its_pin_with_the_others_held():
    run = ch.arc_run(NCARRY, TT, "C", 0.1, 0.025)
    assert run.waves["P"].points == [(0.0, 1)]
    assert run.waves["G"].points == [(0.0, 0)]
    assert run.waves["C"].level == 1 and len(run.waves["C"].points) == 3


def test_carry_restore_that_leaves_the_evaluating_state_moves_g():
    run = ch.arc_run(NCARRY, TT, "CKB", 0.1, 0.025, side=1)
    assert run.waves["G"].points[0] == (0.0, 1) and run.waves["G"].level == 0


def test_latch_of_the_carry_cell():
    assert ch.latch_terms(NCARRY) == ("CK & (G | P & C)", "!(G | P & C)")
    assert ch.latch_terms(N) == ("CK & A", "!A")
    assert ch.latch_terms(P) == ("CK & !A", "!A")


def test_sdf_condition_compares_each_pin():
    assert ch.sdf_condition("!G & P & C") == "G == 1'b0 && P == 1'b1 && C == 1'b1"
    assert ch.sdf_condition("A") == "A == 1'b1"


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

def bisection(passes, failing, passing, resolution=ch.RESOLUTION):
    """The search that the characteriser made before its steps took margins."""
    count = math.ceil(math.log2(abs(passing - failing) / resolution))
    for _ in range(count):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def counted(margin):
    calls = []

    def counting(value):
        calls.append(value)
        return margin(value)
    return counting, calls


@pytest.mark.parametrize("threshold", [0.1234, -0.4321, 2.9991, -0.9992])
@pytest.mark.parametrize("shape", ["linear", "step", "cubic"])
@pytest.mark.parametrize("guess", [None, 0.3, 2.5, -0.99])
def test_search_lands_where_a_bisection_does(threshold, shape, guess):
    margins = {"linear": lambda value: value - threshold,
               "step": lambda value: 1.0 if value >= threshold else -1.0,
               "cubic": lambda value: (value - threshold) ** 3}
    found = ch.search(margins[shape], -1.0, 3.0, guess=guess).result
    assert found == pytest.approx(bisection(lambda value: value >= threshold, -1.0, 3.0), abs=1e-12)
    assert threshold <= found < threshold + ch.RESOLUTION


@pytest.mark.parametrize("shape", ["linear", "step", "cubic"])
def test_search_takes_at_most_one_step_past_a_bisection(shape):
    margins = {"linear": lambda value: value - 0.1234,
               "step": lambda value: 1.0 if value >= 0.1234 else -1.0,
               "cubic": lambda value: (value - 0.1234) ** 3}
    margin, calls = counted(margins[shape])
    ch.search(margin, -1.0, 3.0)
    assert len(calls) <= 2 + 10 + 1


def test_search_on_a_straight_margin_ends_in_few_trials():
    margin, calls = counted(lambda value: value - 0.1234)
    ch.search(margin, -1.0, 3.0)
    assert len(calls) <= 2 + 5


def test_search_from_a_close_guess_takes_fewer_trials():
    margin, calls = counted(lambda value: 1.0 if value >= 0.1234 else -1.0)
    ch.search(margin, -1.0, 3.0, guess=0.13)
    assert len(calls) == 2 + 7


def test_search_with_a_passing_failing_bound_fails():
    with pytest.raises(ch.CharacteriseError, match="already holds at -1 ns"):
        ch.search(lambda value: 1.0, -1.0, 3.0)


def test_search_with_a_failing_passing_bound_fails():
    with pytest.raises(ch.CharacteriseError, match="does not hold at 3 ns"):
        ch.search(lambda value: -1.0, -1.0, 3.0)


def test_search_tries_both_bounds_first():
    search = ch.Search(0.0, 8.0, resolution=1.0)
    assert search.trials() == [0.0, 8.0]
    search.update([-4.0, 4.0])
    assert search.trials() == [4.0]


def test_search_from_a_guess_tries_the_ends_of_its_block():
    search = ch.Search(0.0, 1024.0, resolution=1.0, guess=300.0)
    assert search.trials() == [256.0, 384.0]


def test_block_whose_ends_both_pass_widens_toward_the_failing_bound():
    search = ch.Search(0.0, 1024.0, resolution=1.0, guess=300.0)
    search.update([0.5, 1.0])
    assert (search.low, search.high) == (128, 256)
    assert search.trials() == [128.0]
    search.update([0.2])
    assert (search.low, search.high) == (0, 128)
    assert search.trials() == [0.0]


def test_block_whose_ends_both_fail_widens_toward_the_passing_bound():
    search = ch.Search(0.0, 1024.0, resolution=1.0, guess=300.0)
    search.update([-1.0, -0.5])
    assert (search.low, search.high) == (384, 512)
    assert search.trials() == [512.0]


def test_block_grown_to_a_passing_failing_bound_ends_the_search():
    search = ch.Search(0.0, 1024.0, resolution=1.0, guess=200.0)
    search.update([0.5, 1.0])
    assert search.trials() == [0.0]
    with pytest.raises(ch.CharacteriseError, match="already holds at 0 ns"):
        search.update([0.1])


def test_block_grown_to_a_failing_passing_bound_ends_the_search():
    search = ch.Search(0.0, 1024.0, resolution=1.0, guess=1000.0)
    assert search.trials() == [896.0, 1024.0]
    with pytest.raises(ch.CharacteriseError, match="does not hold at 1024 ns"):
        search.update([-1.0, -0.5])


def test_block_that_passes_low_and_fails_high_is_not_monotonic():
    search = ch.Search(0.0, 1024.0, resolution=1.0, guess=300.0)
    with pytest.raises(ch.CharacteriseError, match="holds at 256 ns and not at 384 ns"):
        search.update([0.5, -0.5])


def test_width_that_works_at_its_failing_bound_ends_the_search():
    search = ch.Search(0.0, 8.0, failing_may_pass=True)
    search.update([0.1, 0.2])
    assert search.done and search.shortest
    assert search.trials() == []


def test_search_given_too_few_results_fails():
    search = ch.Search(0.0, 8.0)
    with pytest.raises(ch.CharacteriseError, match="1 results for 2 trials"):
        search.update([-1.0])


@pytest.mark.parametrize("kind, good, bad", [
    ("setup", 0.1199, 0.1201),      # N-cell: Y ends low
    ("ckb", 1.0801, 1.0799),        # N-cell: Y ends high
])
def test_constraint_level_at_and_past_ten_percent(kind, good, bad):
    run, margin = ch.constraint_run(N, TT, kind, 0.3, 0.1, 0.1)
    phase = 0.0 if kind == "setup" else 1.2
    assert margin({"y_end": good, "y_phase": phase}) >= 0
    assert margin({"y_end": bad, "y_phase": phase}) < 0


# the swing rows where the next phase starts: 5 % of VDD, 0.06 V at tt
@pytest.mark.parametrize("cell, kind, good, bad", [
    (N, "setup", 0.0599, 0.0601),
    (N, "ck", 0.0599, 0.0601),
    (N, "ckb", 1.1401, 1.1399),
    (P, "setup", 1.1401, 1.1399),
    (P, "ck", 1.1401, 1.1399),
    (P, "ckb", 0.0599, 0.0601),
])
def test_constraint_level_where_the_next_phase_starts(cell, kind, good, bad):
    run, margin = ch.constraint_run(cell, TT, kind, 0.3, 0.1, 0.1)
    end = 0.0 if (cell.kind == "N") == (kind != "ckb") else 1.2
    assert margin({"y_end": end, "y_phase": good}) >= 0
    assert margin({"y_end": end, "y_phase": bad}) < 0


@pytest.mark.parametrize("kind, clock", [("setup", "CK"), ("ck", "CK"), ("ckb", "CKB")])
def test_next_phase_starts_after_the_gap_from_the_ending_edge(kind, clock):
    run, margin = ch.constraint_run(P, TT, kind, 1.5, 0.1, 0.6)
    start, end = run.waves[clock].points[-2][0], run.waves[clock].points[-1][0]
    phase = [line for line in run.measures if line.split()[2] == "y_phase"]
    assert phase == [ch.meas_at("y_phase", "y", (start + end) / 2 + 0.2)]


def test_late_arrival_fails_a_setup():
    run, margin = ch.constraint_run(N, TT, "setup", 0.3, 0.1, 0.1, due=0.5)
    assert [line.split()[2] for line in run.measures] == ["y_end", "y_due", "y_phase"]
    assert margin({"y_end": 0.0, "y_due": 0.1199, "y_phase": 0.0}) >= 0
    assert margin({"y_end": 0.0, "y_due": 0.1201, "y_phase": 0.0}) < 0


@pytest.mark.parametrize("levels", [(0.02, 0.05, 0.01), (0.05, 0.02, 0.01), (0.01, 0.02, 0.05),
                                    (0.01, 0.05, 0.02)])
def test_setup_margin_is_the_smallest_of_its_three_levels(levels):
    run, margin = ch.constraint_run(N, TT, "setup", 0.3, 0.1, 0.1, due=0.5)
    end, due, phase = levels
    wanted = min(0.12 - end, 0.12 - due, 0.06 - phase)
    assert margin({"y_end": end, "y_due": due, "y_phase": phase}) == pytest.approx(wanted)


def test_reference_run_is_judged_where_the_next_phase_starts():
    run, margin = ch.constraint_run(P, TT, "setup", 6.0, 0.15, 0.15)
    assert [line.split()[2] for line in run.measures] == ["y_end", "t_cross", "y_phase"]
    assert margin({"y_end": 1.2, "t_cross": 1e-9, "y_phase": 1.1401}) >= 0
    assert margin({"y_end": 1.2, "t_cross": 1e-9, "y_phase": 1.1399}) < 0


@pytest.mark.parametrize("arc, side", [("A", None), ("CK", None), ("CKB", 0)])
def test_arc_runs_take_the_fine_step(arc, side):
    run = ch.arc_run(N, TT, arc, 0.02, 0.001, side)
    assert run.extra["step"] == ch.ARC_STEP == "5p"


@pytest.mark.parametrize("kind", ["setup", "hold", "ck", "ckb"])
def test_constraint_runs_keep_the_coarse_step(tmp_path, kind):
    run, margin = ch.constraint_run(N, TT, kind, 0.3, 0.1, 0.1)
    netlist = tmp_path / "pc_ninv_1.spice"
    netlist.write_text(".subckt pc_ninv_1 A CK CKB Y VDD VSS\n.ends\n")
    assert "step" not in run.extra
    assert f" 0 {ch.MAX_STEP}" in ch.deck([run], netlist, "/kit") and ch.MAX_STEP == "20p"


def test_setup_edge_follows_the_clock_by_the_settling_wait():
    run, margin = ch.constraint_run(N, TT, "setup", 0.3, 0.1, 0.1)
    clock, data = run.waves["CK"].points, run.waves["A"].points
    assert data[1][0] == pytest.approx(clock[2][0] + ch.WAIT)
    assert clock[3][0] + ch.ramp(0.1) / 2 == pytest.approx(run.extra["start"] + 0.3)


def test_reference_run_measures_the_arrival():
    run, margin = ch.constraint_run(P, TT, "ck", 8.0, 0.0, 0.1)
    assert run.measures[1].startswith(".meas tran t_cross when v(y)=1.08 rise=1 td=")


def test_hold_fails_on_a_dip_past_ten_percent():
    run, margin = ch.constraint_run(N, TT, "hold", 0.0, 0.1, 0.1)
    assert margin({"y_low": 1.0801}) >= 0
    assert margin({"y_low": 1.0799}) < 0


def test_hold_of_a_p_cell_judges_the_rise_only():
    run, margin = ch.constraint_run(P, TT, "hold", 0.0, 0.1, 0.1)
    assert [line.split()[2] for line in run.measures] == ["y_high"]
    assert margin({"y_high": 0.1199}) >= 0
    assert margin({"y_high": 0.1201}) < 0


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


# copies in one deck: each read back under its own names

def divider_run(name, a_level, load):
    waves = {"A": ch.Wave(a_level), "CK": ch.Wave(0), "CKB": ch.Wave(1)}
    measures = [ch.meas_at("y_stop", "y", 1.0), ch.meas_average("i_tail", "vvdd", 0.5, 1.0)]
    return ch.Run(name, N, TT, waves, load, 1.0, measures)


def test_copy_measures_are_renamed():
    line = ch.meas_integral("q_pin", "vck", 1.0, 2.0)
    assert ch.copy_measure(line, 3) == "meas tran q_pin_3 integ i(vck) from=1e-09 to=2e-09"


def test_line_that_is_no_measure_is_not_renamed():
    with pytest.raises(ch.CharacteriseError, match="not a measure line"):
        ch.copy_measure(".tran 1p 1n", 0)


def test_deck_gives_each_copy_its_waves_load_and_transient():
    low = divider_run("low", 0, 0.002)
    low.stop = 2.0
    low.extra["step"] = ch.LEAK_STEP
    text = ch.deck([divider_run("high", 1, 0.001), low], CASES / "pc_ninv_1.spice", "/kit")
    control = text[text.index(".control"):]
    assert "va a 0 pwl(0 1.2)" in text and "cload y 0 0.001p" in text
    assert "alter @va[pwl] = [ 0 0 ]" in control and "alter cload 0.002p" in control
    assert control.index("tran 1p 1.0501e-09 0 20p") < control.index("meas tran y_stop_0 find v(y)")
    assert control.index("meas tran y_stop_0") < control.index("alter @va[pwl]")
    assert control.index("alter cload 0.002p") < control.index("tran 1p 2.0502e-09 0 1m")
    assert control.index("tran 1p 2.0502e-09 0 1m") < control.index("meas tran y_stop_1 find v(y)")


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_copies_are_read_back_in_both_orders(tmp_path, init, order):
    runs = {"high": divider_run("high", 1, 0.001), "low": divider_run("low", 0, 0.002)}
    context = ch.Context(CASES, tmp_path, os.environ["PDK_ROOT"])
    values = context.run_copies([runs[name] for name in order], "divider")
    found = dict(zip(order, values))
    assert found["high"]["y_stop"] == pytest.approx(0.6, abs=1e-6)
    assert found["low"]["y_stop"] == pytest.approx(0.0, abs=1e-6)
    assert found["high"]["i_tail"] == pytest.approx(0.0, abs=1e-12)
    assert context.profile.kinds["divider"]["copies"] == 2


def test_copy_without_its_measure_fails_the_deck():
    runs = [divider_run("high", 1, 0.001), divider_run("low", 0, 0.002)]
    values = {"y_stop_0": 0.6, "i_tail_0": 0.0, "y_stop_1": 0.0}
    with pytest.raises(ch.CharacteriseError, match=r"copy 1 \(low\) has no value for measure i_tail"):
        ch.by_copy(values, runs)


def test_copies_of_two_cells_fail():
    with pytest.raises(ch.CharacteriseError, match="one cell at one corner"):
        ch.deck([divider_run("high", 1, 0.001), ch.Run("p", P, TT, {}, 0.001, 1.0, [])],
                CASES / "pc_ninv_1.spice", "/kit")


def test_copy_whose_measure_fails_fails_the_deck(tmp_path, init):
    late = divider_run("late", 0, 0.002)
    late.measures = [ch.meas_at("y_stop", "y", 5.0)]
    context = ch.Context(CASES, tmp_path, os.environ["PDK_ROOT"])
    with pytest.raises(ch.CharacteriseError, match="divider/log: .*y_stop_1"):
        context.run_copies([divider_run("high", 1, 0.001), late], "divider")


@pytest.mark.parametrize("levels, evaluates", [
    ({"GB": 0, "PB": 1, "CB": 1}, True), ({"GB": 1, "PB": 0, "CB": 0}, True),
    ({"GB": 1, "PB": 0, "CB": 1}, False), ({"GB": 1, "PB": 1, "CB": 0}, False)])
def test_p_carry_function(levels, evaluates):
    assert PCARRY.evaluating(levels) is evaluates


def test_p_carry_arcs_and_latch():
    arcs = ch.output_arcs(PCARRY)
    assert [(related, when) for _, related, when in arcs] == [
        ("GB", "PB & CB"), ("PB", "GB & !CB"), ("CB", "GB & !PB"), ("CK", "!GB & PB & CB"), ("CK", "GB & !PB & !CB"),
        ("CKB", "GB & !PB & !CB"), ("CKB", "GB & PB & CB")]
    assert ch.latch_terms(PCARRY) == ("CK & (!GB | !PB & !CB)", "!GB | !PB & !CB")
    run = ch.arc_run(PCARRY, TT, "CB", 0.1, 0.025)
    assert run.waves["CB"].points[0] == (0.0, 1) and run.waves["CB"].level == 0
    assert run.waves["GB"].points == [(0.0, 1)] and run.waves["PB"].points == [(0.0, 0)]


# static cells: an arc for each input in each state of the others that it is followed in

INV, AOI, OAI = ch.STATIC


def whens(cell, pin):
    return [ch.condition(sides) for sides in cell.states(pin)]


def test_static_arcs_and_their_states():
    assert whens(INV, "A") == [""]
    assert whens(AOI, "A1") == ["A2 & !B1"]
    assert whens(AOI, "A2") == ["A1 & !B1"]
    assert whens(AOI, "B1") == ["!A1 & !A2", "!A1 & A2", "A1 & !A2"]
    assert whens(OAI, "A1") == ["!A2 & B1"]
    assert whens(OAI, "B1") == ["!A1 & A2", "A1 & !A2", "A1 & A2"]
    assert len(AOI.arcs()) == len(OAI.arcs()) == 5


@pytest.mark.parametrize("levels, value", [
    ({"A1": 1, "A2": 1, "B1": 0}, 0), ({"A1": 1, "A2": 0, "B1": 0}, 1), ({"A1": 0, "A2": 0, "B1": 1}, 0)])
def test_static_function(levels, value):
    assert AOI.value(levels) == value


def test_static_cell_that_does_not_invert_fails():
    with pytest.raises(ch.CharacteriseError, match="buf: Y rises with A, and only inverting"):
        ch.Static("buf", ("A",), "Y", "A").states("A")
    with pytest.raises(ch.CharacteriseError, match="ao: Y rises with B at A, and only inverting"):
        ch.Static("ao", ("A", "B"), "Y", "A & B").states("B")


def test_static_input_that_the_output_never_follows_fails():
    with pytest.raises(ch.CharacteriseError, match="Y does not follow B in any state"):
        ch.Static("odd", ("A", "B"), "Y", "!A").states("B")


def test_static_run_moves_its_pin_with_the_others_held():
    fall = ch.static_run(AOI, TT, "B1", (("A1", 1), ("A2", 0)), "fall", 0.1, 0.025)
    assert fall.waves["A1"].points == [(0.0, 1)] and fall.waves["A2"].points == [(0.0, 0)]
    times, levels = zip(*fall.waves["B1"].points)
    assert times == pytest.approx((0.0, 1.0, 1.0 + ch.ramp(0.1))) and levels == (0, 0, 1)
    assert fall.measures[0].startswith(".meas tran delay trig v(b1) val=0.6 rise=1 td=1e-09 targ v(y) val=0.6 fall=1")
    rise = ch.static_run(AOI, TT, "B1", (("A1", 1), ("A2", 0)), "rise", 0.1, 0.025)
    assert rise.waves["B1"].points[0] == (0.0, 1) and rise.waves["B1"].level == 0
    assert rise.stop == pytest.approx(1.0 + ch.ramp(0.1) + ch.settle(0.025))
    assert (rise.name, rise.extra["step"]) == ("b1_10_0.1_rise_0.025", ch.ARC_STEP)


def test_static_deck_drives_the_inputs_alone(tmp_path):
    netlist = tmp_path / "pc_a21oi_1.spice"
    netlist.write_text(".subckt pc_a21oi_1 A1 A2 B1 Y VDD VSS\n.ends\n")
    runs = [ch.static_run(AOI, TT, "A1", (("A2", 1), ("B1", 0)), edge, 0.1, 0.001) for edge in ch.EDGES]
    text = ch.deck(runs, netlist, "/kit")
    assert "xdut a1 a2 b1 y vdd 0 pc_a21oi_1" in text
    assert "vck " not in text and "vckb " not in text
    assert "alter @va1[pwl] = [ 0 1.2 1e-09 1.2 1.16666666667e-09 0 ]" in text
    assert text.count("tran 1p 4.25708733333e-09 0 5p") == 2


def static_values(y_start, y_stop, delay=1e-10):
    return {"delay": delay, "slew": 1e-10, "y_start": y_start, "y_stop": y_stop,
            "q_vdd": -2e-14, "i_tail": 0.0, "q_pin": 3e-15}


@pytest.mark.parametrize("edge, y_start, y_stop", [
    ("fall", 1.2 - 0.06 + 1e-9, 0.06 - 1e-9), ("rise", 0.06 - 1e-9, 1.2 - 0.06 + 1e-9)])
def test_static_output_at_the_settling_limit_passes(edge, y_start, y_stop):
    run = ch.static_run(AOI, TT, "A1", (("A2", 1), ("B1", 0)), edge, 0.1, 0.025)
    assert ch.arc_figures(run, static_values(y_start, y_stop))["delay"] == pytest.approx(0.1)


@pytest.mark.parametrize("edge, y_start, y_stop", [
    ("fall", 1.2 - 0.0601, 0.0), ("fall", 1.2, 0.0601), ("rise", 0.0601, 1.2), ("rise", 0.0, 1.2 - 0.0601)])
def test_static_output_just_past_the_settling_limit_fails(edge, y_start, y_stop):
    run = ch.static_run(AOI, TT, "A1", (("A2", 1), ("B1", 0)), edge, 0.1, 0.025)
    with pytest.raises(ch.CharacteriseError, match=r"a1_10_0.1_(fall|rise)_0.025 at tt: y_st.* more than 5% of VDD"):
        ch.arc_figures(run, static_values(y_start, y_stop))


def test_static_rising_output_leaves_out_the_load():
    rise = ch.static_run(INV, TT, "A", (), "rise", 0.1, 0.025)
    fall = ch.static_run(INV, TT, "A", (), "fall", 0.1, 0.025)
    values = static_values(0.0, 1.2)
    assert ch.arc_figures(rise, values)["energy"] == pytest.approx(2e-14 * 1.2 * 1e12 - 0.025 * 1.44)
    assert ch.arc_figures(fall, static_values(1.2, 0.0))["energy"] == pytest.approx(2e-14 * 1.2 * 1e12)


# the arc of a pin without a state: the slowest state at each point, its transition with it

def figures(fall, rise, slew=0.05):
    return {"fall": {"delay": fall, "slew": slew}, "rise": {"delay": rise, "slew": slew}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_in_both_orders(order):
    tables = [{(0.1, 0.001): figures(0.12, 0.30, slew=0.07)}, {(0.1, 0.001): figures(0.13, 0.25, slew=0.09)}]
    found = ch.slowest({f"state{index}": tables[index] for index in order})[(0.1, 0.001)]
    assert found["fall"] == {"delay": 0.13, "slew": 0.09}
    assert found["rise"] == {"delay": 0.30, "slew": 0.07}


def test_slowest_state_at_each_point_on_its_own():
    first = {(0.1, 0.001): figures(0.1, 0.1), (0.1, 0.3): figures(0.5, 0.5)}
    second = {(0.1, 0.001): figures(0.2, 0.2), (0.1, 0.3): figures(0.4, 0.4)}
    found = ch.slowest({"first": first, "second": second})
    assert found[(0.1, 0.001)]["fall"]["delay"] == 0.2 and found[(0.1, 0.3)]["fall"]["delay"] == 0.5


# leakage of every input vector

def test_static_leakage_states_and_the_output_level():
    runs = [ch.static_leakage_run(AOI, TT, levels) for levels in ch.vectors(AOI)]
    assert [run.name for run in runs] == [f"leak_{bits:03b}" for bits in range(8)]
    run = runs[6]                           # A1 & A2 & !B1: Y low
    values = {"i_vvdd": -1e-10, "i_va1": -1e-11, "i_va2": 0.0, "i_vb1": 0.0}
    assert ch.static_leakage_figure(run, dict(values, y_end=0.12 - 1e-6)) == pytest.approx(132.0)
    with pytest.raises(ch.CharacteriseError, match="leak_110 at tt: Y ends at 0.120 V, where A1 & A2 & !B1 gives 0 V"):
        ch.static_leakage_figure(run, dict(values, y_end=0.12 + 1e-4))


# a whole static cell on made-up measures, through the Liberty writer and the Verilog generator

NO_CONTEXT = SimpleNamespace(run_copies=None)


class Done:
    """A pool that runs nothing: each deck's future holds made-up measures."""

    def __init__(self, measures):
        self.measures = measures

    def submit(self, function, runs, name, kind):
        future = Future()
        try:
            future.set_result([self.measures(run) for run in runs])
        except ch.CharacteriseError as error:
            future.set_exception(error)
        return future


def made_up(run):
    """Measures of a settled run: the delay grows with the load and, for B1 of pc_a21oi_1,
    with the state of A1 and A2 (00 fastest on a rising output, 10 slowest)."""
    vdd = run.corner.vdd
    if run.name.startswith("leak"):
        level = run.cell.value(dict(run.extra["levels"])) * vdd
        return {"i_vvdd": -1e-10, "y_end": level, **{f"i_v{pin.lower()}": 0.0 for pin in run.cell.inputs}}
    edge = run.extra["out_edge"]
    bits = run.name.split("_")[1]
    extra = {"00": 0.0, "01": 20e-12, "10": 30e-12}.get(bits, 0.0) if edge == "rise" else 0.0
    return {"delay": 50e-12 + run.load * 1e-9 + extra, "slew": 40e-12 + extra, "y_start": vdd if edge == "fall" else 0.0,
            "y_stop": 0.0 if edge == "fall" else vdd, "q_vdd": -1e-14, "i_tail": -1e-9,
            "q_pin": -6e-15 if edge == "fall" else 6.6e-15}


def static_library(tmp_path, measures=made_up):
    submitted = ch.submit_static(NO_CONTEXT, AOI, TT, Done(measures))
    result = ch.collect_static(AOI, TT, submitted)
    w = liberty.Writer()
    w.open("library", "small_tt")
    ch.write_static(w, AOI, result, 12.5)
    w.close()
    path = tmp_path / "static.lib"
    path.write_text(w.text())
    return result, liberty.read(path).one("cell", "pc_a21oi_1")


def test_static_cell_in_liberty(tmp_path):
    result, cell = static_library(tmp_path)
    assert set(result["leakage"]) == {ch.condition(levels) for levels in ch.vectors(AOI)}
    assert cell.attributes["cell_leakage_power"] == "120"
    y = cell.one("pin", "Y")
    assert y.attributes["function"] == "!(A1 & A2 | B1)"
    timings = y.all("timing")
    assert [(timing.attributes["related_pin"], timing.attributes.get("when")) for timing in timings] == [
        ("A1", "A2 & !B1"), ("A2", "A1 & !B1"), ("B1", "!A1 & !A2"), ("B1", "!A1 & A2"), ("B1", "A1 & !A2"), ("B1", None)]
    assert {timing.attributes["timing_sense"] for timing in timings} == {"negative_unate"}
    assert timings[4].attributes["sdf_cond"] == "A1 == 1'b1 && A2 == 1'b0"
    assert "sdf_cond" not in timings[5].attributes
    # the arc without a state is the slowest, 10
    slowest = liberty.Table.of(timings[5].one("cell_rise"))
    assert slowest.at(0.1, 0.025) == pytest.approx(0.05 + 0.025 + 0.03)
    assert liberty.Table.of(timings[5].one("rise_transition")).at(0.1, 0.025) == pytest.approx(0.07)
    assert len(y.all("internal_power")) == 5
    a1 = cell.one("pin", "A1")
    assert a1.attributes["rise_capacitance"] == "0.005" and a1.attributes["fall_capacitance"] == "0.0055"


def test_static_energy_of_both_edges(tmp_path):
    _, cell = static_library(tmp_path)
    power = cell.one("pin", "Y").all("internal_power")[0]
    window = ch.ramp(0.1) + ch.settle(0.025)
    internal = 1.2 * 1e-14 * 1e12 - 1.2 * 1e-9 * window * 1e-9 * 1e12
    assert liberty.Table.of(power.one("fall_power")).at(0.1, 0.025) == pytest.approx(internal)
    assert liberty.Table.of(power.one("rise_power")).at(0.1, 0.025) == pytest.approx(internal - 0.025 * 1.44)


def test_static_cell_with_a_deck_that_failed_fails():
    def failing(run):
        if run.name == "b1_01_0.4_fall_0.05":
            raise ch.CharacteriseError("b1_01_0.4/log: no value for measure slew_13")
        return made_up(run)
    submitted = ch.submit_static(NO_CONTEXT, AOI, TT, Done(failing))
    with pytest.raises(ch.CharacteriseError, match="b1_01_0.4/log: no value for measure slew_13"):
        ch.collect_static(AOI, TT, submitted)


def test_static_output_that_did_not_switch_fails():
    def stuck(run):
        values = made_up(run)
        if run.name == "a2_10_1.6_rise_0.3":
            values["y_stop"] = 0.3
        return values
    submitted = ch.submit_static(NO_CONTEXT, AOI, TT, Done(stuck))
    with pytest.raises(ch.CharacteriseError, match="a2_10_1.6_rise_0.3 at tt: y_stop is 0.300 V"):
        ch.collect_static(AOI, TT, submitted)


def test_static_run_on_the_schematic(tmp_path, init):
    runs = [ch.static_run(INV, TT, "A", (), edge, 0.1, 0.025) for edge in ch.EDGES]
    context = ch.Context(ROOT / "cells", tmp_path, os.environ["PDK_ROOT"])
    found = [ch.arc_figures(run, values) for run, values in zip(runs, context.run_copies(runs, "a_0.1"))]
    for figures in found:
        assert 0.02 < figures["delay"] < 0.5 and 0.02 < figures["slew"] < 0.5
        assert 1e-15 < figures["charge"] * (1 if figures is found[0] else -1) < 2e-14
