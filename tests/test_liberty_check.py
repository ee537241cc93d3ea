import dataclasses
import re
from pathlib import Path

import pytest

from pilot.timing import liberty, liberty_check
from pilot.timing.liberty_check import CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty_check"
SMALL = CASES / "small.lib"
CLEAN = CASES / "clean.txt"


def figures():
    return liberty_check.read_figures(SMALL)


def values(**changes):
    found = liberty_check.printed(CLEAN)
    found.update(changes)
    return found


def failures(**changes):
    return liberty_check.judge(figures(), values(**changes))[1]


def edited(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


# the committed inputs

def test_clean_run_passes():
    rows, found = liberty_check.judge(figures(), values())
    assert found == []
    assert [row[-1] for row in rows] == ["ok"] * 6


def test_figures_of_the_small_library():
    found = figures()
    assert (found.a_slew, found.a_load, found.c_slew, found.c_load, found.hold_load) == (0.1, 0.025, 0.15, 0.3, 0.001)
    assert found.delay == pytest.approx(0.562313)
    assert found.energy == pytest.approx(0.0841403)
    assert (found.setup, found.hold, found.ck, found.ckb) == pytest.approx((0.500488, -0.363281, 0.492188, 2.85938))
    assert (found.ck_slew, found.ckb_slew) == (0.15, 0.15)


def test_main_passes_and_fails(tmp_path, capsys):
    assert liberty_check.main(["judge", str(SMALL), str(CLEAN)]) == 0
    assert "CKB pulse width" in capsys.readouterr().out
    garbled = tmp_path / "log"
    garbled.write_text(CLEAN.read_text().replace("a_delay_ps = 562.187", "a_delay_ps = 662.187"))
    with pytest.raises(SystemExit, match="A to Y delay: the deck gives 662.2 ps, the Liberty file 562.3 ps"):
        liberty_check.main(["judge", str(SMALL), str(garbled)])


def test_place_writes_the_include(tmp_path):
    target = tmp_path / "figures.inc"
    assert liberty_check.main(["place", str(SMALL), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* written by pilot.timing.liberty_check")
    assert ".param setup_pass=0.550537 setup_fail=0.450439" in lines
    assert ".param hold_pass=-0.326953 hold_fail=-0.399609" in lines
    assert ".param ck_slew=0.15 ckb_slew=0.15" in lines


def test_deck_reads_every_parameter_and_prints_every_figure():
    deck = (ROOT / "benches" / "liberty_check.sp").read_text()
    text = liberty_check.include(figures(), "small.lib")
    written = set(re.findall(r"(\w+)=", text))
    used = {name for name in re.findall(r"[a-z_]+", deck) if name.endswith(("_pass", "_fail"))
            or name in ("a_slew", "a_load", "c_slew", "c_load", "hold_load", "ck_slew", "ckb_slew")}
    assert used == written
    echoed = re.findall(r'^echo "(\w+) = \$&\1"$', deck, re.M)
    assert sorted(echoed) == sorted(liberty_check.NAMES)


# delay and energy: a Liberty figure just past the tolerance either way fails

@pytest.mark.parametrize("figure, table_value, deck_name", [
    ("delay", "0.562313", "a_delay_ps"),
    ("energy", "0.0841403", "a_energy_fj"),
])
@pytest.mark.parametrize("error, passes", [
    (+0.0501, False), (-0.0501, False), (+0.0499, True), (-0.0499, True),
])
def test_liberty_figure_moved_against_tolerance(tmp_path, figure, table_value, deck_name, error, passes):
    deck_value = values()[deck_name] / 1000
    moved = f"{deck_value / (1 + error):.9g}"
    path = edited(tmp_path, f" {table_value},", f" {moved},")
    found = liberty_check.judge(liberty_check.read_figures(path), values())[1]
    assert (found == []) is passes
    if not passes:
        assert len(found) == 1
        assert f"{error:+.2%}" in found[0] and "tolerance of 5%" in found[0]


@pytest.mark.parametrize("name, factor, passes", [
    ("a_delay_ps", 1.0501, False), ("a_delay_ps", 0.9499, False),
    ("a_delay_ps", 1.0499, True), ("a_delay_ps", 0.9501, True),
    ("a_energy_fj", 1.0501, False), ("a_energy_fj", 0.9499, False),
    ("a_energy_fj", 1.0499, True), ("a_energy_fj", 0.9501, True),
])
def test_deck_figure_against_tolerance(name, factor, passes):
    liberty_value = {"a_delay_ps": 562.313, "a_energy_fj": 84.1403}[name]
    assert (failures(**{name: liberty_value * factor}) == []) is passes


# constraints: the copy on the passing side must work, the one on the failing side must not

@pytest.mark.parametrize("name, value, message", [
    ("setup_pass_due_pct", 10.01, "copy at 550.5 ps, past it by the tolerance .* does not work"),
    ("setup_pass_end_pct", -10.01, "does not work"),
    ("setup_fail_due_pct", 9.99, "copy at 450.4 ps, short of it by the tolerance .* still works"),
    ("hold_pass_low_pct", 89.99, "hold of A .* copy at -327.0 ps.* does not work: Y's lowest is 90.0 %"),
    ("hold_fail_low_pct", 90.01, "hold of A .* copy at -399.6 ps.* still works"),
    ("ck_pass_due_pct", 10.01, "CK pulse width, slew 150 ps: .* does not work"),
    ("ck_fail_due_pct", 10.0, "CK pulse width, slew 150 ps: .* still works"),
    ("ckb_pass_due_pct", 89.99, "CKB pulse width, slew 150 ps: .* does not work"),
    ("ckb_pass_end_pct", 89.99, "CKB pulse width, slew 150 ps: .* does not work"),
    ("ckb_fail_due_pct", 90.01, "CKB pulse width, slew 150 ps: .* still works"),
])
def test_constraint_copy_just_past_its_level_fails(name, value, message):
    found = failures(**{name: value})
    assert len(found) == 1
    assert re.search(message, found[0])


@pytest.mark.parametrize("name, value", [
    ("setup_pass_due_pct", 9.99), ("setup_fail_due_pct", 10.01), ("hold_pass_low_pct", 90.01),
    ("hold_fail_low_pct", 89.99), ("ckb_pass_due_pct", 90.01), ("ckb_fail_end_pct", 89.99),
])
def test_constraint_copy_just_inside_its_level_passes(name, value):
    assert failures(**{name: value}) == []


def test_copies_lie_the_tolerance_either_side():
    placed = liberty_check.copies(figures())
    assert (placed["setup"].passing, placed["setup"].failing) == pytest.approx((0.550537, 0.450439))
    assert (placed["hold"].passing, placed["hold"].failing) == pytest.approx((-0.326953, -0.399609))
    assert placed["ckb"].margin == pytest.approx(0.285938)


def test_small_constraint_gets_the_floor(tmp_path):
    path = edited(tmp_path, '"-0.324219, -0.363281, -0.523438"', '"-0.324219, -0.1, -0.523438"')
    hold = liberty_check.copies(liberty_check.read_figures(path))["hold"]
    assert (hold.margin, hold.passing, hold.failing) == pytest.approx((0.015, -0.085, -0.115))


def test_copy_past_the_reference_fails(tmp_path):
    path = edited(tmp_path, '"0.462891, 0.500488, 0.633789"', '"0.462891, 5.6, 0.633789"')
    with pytest.raises(CheckError, match="setup 5600.0 ps: its copies .* leave -1 to 6 ns"):
        liberty_check.copies(liberty_check.read_figures(path))


# widths: each at the grid slew nearest the constraint slew where its failing copy is a pulse

def test_width_at_its_ramps_is_checked_at_the_other_slew():
    found = liberty_check.read_figures(CASES / "ck_at_ramps.lib")
    assert (found.c_slew, found.ck_slew, found.ckb_slew) == (0.15, 0.02, 0.15)
    assert (found.setup, found.ck) == pytest.approx((0.500488, 0.0585938))
    ck = liberty_check.copies(found)["ck"]
    assert (ck.margin, ck.passing, ck.failing) == pytest.approx((0.015, 0.0735938, 0.0435938))
    assert ".param ck_slew=0.02 ckb_slew=0.15" in liberty_check.include(found, "ck_at_ramps.lib")
    rows = liberty_check.judge(found, values(placed_ck_slew_ps=20.0, placed_ck_pass_ps=73.5938,
                                             placed_ck_fail_ps=43.5938))[0]
    assert rows[4][:2] == ("CK pulse width, slew 20 ps", "58.6 ps")


def test_widths_at_their_ramps_at_every_slew_fail():
    message = (r"pin CK, min_pulse_width: at no slew of the table does the ck width exceed its ramps by more "
               r"than its margin \(251.0 ps at 150 ps, ramps 250.0 ps, margin 25.1 ps; 34.3 ps at 20 ps, "
               r"ramps 33.3 ps, margin 15.0 ps; 1001.0 ps at 600 ps, ramps 1000.0 ps, margin 100.1 ps\), "
               r"so no failing copy can test it")
    with pytest.raises(CheckError, match=message):
        liberty_check.read_figures(CASES / "ck_at_ramps_everywhere.lib")


def test_ckb_width_at_its_ramps_at_every_slew_fails(tmp_path):
    path = edited(tmp_path, '"2.85352, 2.85938, 2.91797"', '"0.0343333, 0.251, 1.001"')
    with pytest.raises(CheckError, match="pin CKB, min_pulse_width: at no slew of the table does the ckb width exceed"):
        liberty_check.read_figures(path)


@pytest.mark.parametrize("width, slew", [(0.2779, 0.15), (0.2777, 0.02)])
def test_width_just_past_its_ramps_by_its_margin(tmp_path, width, slew):
    path = edited(tmp_path, '"0.40625, 0.492188, 1.001"', f'"0.40625, {width}, 1.001"')
    found = liberty_check.read_figures(path)
    assert (found.ck_slew, found.ck) == (slew, 0.40625 if slew == 0.02 else width)


def grid(index, widths):
    return liberty.Table(tuple(index), (None,), tuple((width,) for width in widths))


@pytest.mark.parametrize("index, widths, wanted", [
    ((0.02, 0.15, 0.6), (0.4, 0.251, 1.5), (0.02, 0.4)),
    ((0.6, 0.15, 0.02), (1.5, 0.251, 0.4), (0.02, 0.4)),
    ((0.02, 0.15, 0.6), (0.0343333, 0.251, 1.5), (0.6, 1.5)),
    ((0.6, 0.15, 0.02), (1.5, 0.251, 0.0343333), (0.6, 1.5)),
])
def test_nearest_width_slew_in_either_order(index, widths, wanted):
    assert liberty_check.width_point(grid(index, widths), "ck", "table") == pytest.approx(wanted)


@pytest.mark.parametrize("index, widths", [((0.25, 0.75), (0.6, 1.8)), ((0.75, 0.25), (1.8, 0.6))])
def test_width_slews_equally_near_take_the_shorter(monkeypatch, index, widths):
    monkeypatch.setattr(liberty_check, "CONSTRAINT_SLEW", 0.5)
    assert liberty_check.width_point(grid(index, widths), "ck", "table") == (0.25, 0.6)


def test_width_placed_at_its_ramps_fails():
    placed = dataclasses.replace(figures(), ck=0.251)
    with pytest.raises(CheckError, match=r"ck width 251.0 ps: its failing copy is no longer than its ramps \(250.0 ps\)"):
        liberty_check.copies(placed)


def test_stale_width_slew_fails():
    found = failures(placed_ck_slew_ps=20.0)
    assert found == ["the deck placed ck_slew_ps at 20, the Liberty file gives 150; the include is stale"]
    found = failures(placed_ckb_slew_ps=150.1)
    assert found == ["the deck placed ckb_slew_ps at 150.1, the Liberty file gives 150; the include is stale"]


def test_include_of_the_old_width_slew_is_stale():
    found = liberty_check.judge(liberty_check.read_figures(CASES / "ck_at_ramps.lib"), values())[1]
    assert "the deck placed ck_slew_ps at 150, the Liberty file gives 20; the include is stale" in found


def test_stale_include_fails():
    found = failures(placed_setup_pass_ps=545.0)
    assert found == ["the deck placed setup_pass_ps at 545, the Liberty file gives 550.537; the include is stale"]


@pytest.mark.parametrize("index", [(0.2, 0.05, 0.12), (0.12, 0.05, 0.2)])
def test_nearest_grid_point_in_either_order(index):
    assert liberty_check.nearest(index, 0.1) == 0.12


# a missing or garbled Liberty file

def test_missing_figure_fails():
    with pytest.raises(CheckError, match="pin A holds no timing group with related_pin CK, timing_type hold_falling"):
        liberty_check.read_figures(CASES / "no_hold.lib")


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="there is no Liberty file"):
        liberty_check.read_figures(tmp_path / "none.lib")


@pytest.mark.parametrize("old, new, message", [
    ("cell (pc_ninv_1)", "cell (pc_ninv_2)", r"holds no cell \(pc_ninv_1\)"),
    ("pin (CKB)", "pin (CKC)", r"holds no pin \(CKB\)"),
    ("cell_fall (delay_template)", "cell_rise (delay_template)", "holds no cell_fall table"),
    ("fall_power (energy_template)", "rise_power (energy_template)", "holds no fall_power table"),
    ("rise_constraint (width_template)", "fall_constraint (width_template)", "holds no rise_constraint table"),
    ("timing_type : setup_falling", "timing_type : setup_rising", "timing_type setup_falling"),
    ("timing_sense : negative_unate", "timing_sense : positive_unate", "the arc from A is positive_unate"),
    ('values ("2.85352, 2.85938, 2.91797")', 'values ("2.85352, 2.85938")', "the values do not fill the index"),
    ('values ("2.85352, 2.85938, 2.91797")', 'values ("2.85352, 2.8x938, 2.91797")', "not a list of numbers"),
    ("max_capacitance : 0.3;", "", "pin Y has no max_capacitance"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is '1ps'"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage is not 1.2"),
    ("library (pilot_carry_tt_1p20V_25C) {", "library (pilot_carry_tt_1p20V_25C) {{", "cannot read|expected"),
])
def test_broken_library_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        liberty_check.read_figures(edited(tmp_path, old, new))


def test_grid_point_missing_from_the_energy_table(tmp_path):
    text = SMALL.read_text()
    start = text.index("fall_power (energy_template)")
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + text[start:].replace("0.001, 0.005, 0.012, 0.025,", "0.001, 0.005, 0.012, 0.026,", 1))
    with pytest.raises(CheckError, match=r"fall_power of A: \(0.1, 0.025\) is no grid point"):
        liberty_check.read_figures(path)


# a missing, garbled or failed log

def test_garbled_line_fails():
    with pytest.raises(CheckError, match="garbled.txt line 56: garbled figure: a_energy_fj = 84.16x43"):
        liberty_check.printed(CASES / "garbled.txt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError, match="there is no ngspice log"):
        liberty_check.printed(tmp_path / "liberty_check.log")


@pytest.mark.parametrize("old, new, message", [
    ("hold_fail_low_pct = 54.0731\n", "", "lacks hold_fail_low_pct"),
    ("ck_due_ps = 819.711\n", "ck_due_ps = nan\n", "garbled figure: ck_due_ps = nan"),
    ("ck_due_ps = 819.711\n", "ck_due_ps =\n", "garbled figure: ck_due_ps ="),
    ("ck_due_ps = 819.711\n", "ck_due_ps = 819.711\nck_due_ps = 819.711\n", "ck_due_ps is printed twice"),
    ("a_delay_ps = 562.187\n", "Error: no such vector t_y\na_delay_ps = 562.187\n", "Error: no such vector"),
    ("s0 ", "meas tran s0 when v(y0)=0.12 fall=1 failed!\ns0 ", "failed!"),
    ("No. of Data Rows", "liberty_check failed: the transient stopped early\nNo. of Data Rows", "stopped early"),
    ("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows", "Timestep too small"),
])
def test_broken_log_fails(tmp_path, old, new, message):
    text = CLEAN.read_text()
    assert old in text
    path = tmp_path / "log"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        liberty_check.printed(path)
