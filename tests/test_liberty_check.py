import dataclasses
import re
from pathlib import Path

import pytest

from pilot.timing import characterise, liberty, liberty_check
from pilot.timing.liberty_check import AOI, NCARRY, NINV, PCARRY, CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty_check"
SMALL = CASES / "small.lib"
CLEAN = CASES / "clean.txt"
CARRY = CASES / "ncarry.lib"
CARRY_CLEAN = CASES / "clean_ncarry.txt"
# pc_ninv_1 and pc_ncarry_1 as in ncarry.lib, with pc_pcarry_1 and pc_a21oi_1: every checked cell
EVERY = CASES / "static.lib"
PCARRY_CLEAN = CASES / "clean_pcarry.txt"
STATIC_CLEAN = CASES / "clean_static.txt"


def figures():
    return liberty_check.read_figures(SMALL, NINV)


def values(**changes):
    found = liberty_check.printed(CLEAN, NINV)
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
    assert (found.arc_slew, found.arc_load, found.c_slew, found.c_load, found.hold_load) == (0.1, 0.025, 0.15, 0.3, 0.001)
    assert found.delay == pytest.approx(0.562313)
    assert found.energy == pytest.approx(0.0841403)
    assert (found.setup, found.hold, found.ck, found.ckb) == pytest.approx((0.500488, -0.363281, 0.492188, 2.85938))
    assert (found.ck_slew, found.ckb_slew) == (0.15, 0.15)


def logs(folder, ninv=None, ncarry=None, pcarry=None, static=None):
    (folder / NINV.log).write_text(ninv or CLEAN.read_text())
    (folder / NCARRY.log).write_text(ncarry or CARRY_CLEAN.read_text())
    (folder / PCARRY.log).write_text(pcarry or PCARRY_CLEAN.read_text())
    (folder / AOI.log).write_text(static or STATIC_CLEAN.read_text())
    (folder / liberty_check.EDGE.log).write_text((CASES / "clean_edge.txt").read_text())
    return folder


def test_main_passes_and_fails(tmp_path, capsys):
    assert liberty_check.main(["judge", str(EVERY), str(logs(tmp_path))]) == 0
    assert "CKB pulse width" in capsys.readouterr().out
    logs(tmp_path, ninv=CLEAN.read_text().replace("a_delay_ps = 562.187", "a_delay_ps = 662.187"))
    with pytest.raises(SystemExit, match="A to Y delay: the deck gives 662.2 ps, the Liberty file 562.3 ps"):
        liberty_check.main(["judge", str(EVERY), str(tmp_path)])


def test_place_writes_the_include(tmp_path):
    assert liberty_check.main(["place", str(EVERY), str(tmp_path)]) == 0
    lines = (tmp_path / "figures.inc").read_text().splitlines()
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
    assert sorted(echoed) == sorted(liberty_check.names(NINV))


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
    found = liberty_check.judge(liberty_check.read_figures(path, NINV), values())[1]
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
    hold = liberty_check.copies(liberty_check.read_figures(path, NINV))["hold"]
    assert (hold.margin, hold.passing, hold.failing) == pytest.approx((0.015, -0.085, -0.115))


def test_copy_past_the_reference_fails(tmp_path):
    path = edited(tmp_path, '"0.462891, 0.500488, 0.633789"', '"0.462891, 5.6, 0.633789"')
    with pytest.raises(CheckError, match="setup 5600.0 ps: its copies .* leave -1 to 6 ns"):
        liberty_check.copies(liberty_check.read_figures(path, NINV))


# widths: each at the grid slew nearest the constraint slew where its failing copy is a pulse

def test_width_at_its_ramps_is_checked_at_the_other_slew():
    found = liberty_check.read_figures(CASES / "ck_at_ramps.lib", NINV)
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
        liberty_check.read_figures(CASES / "ck_at_ramps_everywhere.lib", NINV)


def test_ckb_width_at_its_ramps_at_every_slew_fails(tmp_path):
    path = edited(tmp_path, '"2.85352, 2.85938, 2.91797"', '"0.0343333, 0.251, 1.001"')
    with pytest.raises(CheckError, match="pin CKB, min_pulse_width: at no slew of the table does the ckb width exceed"):
        liberty_check.read_figures(path, NINV)


@pytest.mark.parametrize("width, slew", [(0.2779, 0.15), (0.2777, 0.02)])
def test_width_just_past_its_ramps_by_its_margin(tmp_path, width, slew):
    path = edited(tmp_path, '"0.40625, 0.492188, 1.001"', f'"0.40625, {width}, 1.001"')
    found = liberty_check.read_figures(path, NINV)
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
    found = liberty_check.judge(liberty_check.read_figures(CASES / "ck_at_ramps.lib", NINV), values())[1]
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
        liberty_check.read_figures(CASES / "no_hold.lib", NINV)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="there is no Liberty file"):
        liberty_check.read_figures(tmp_path / "none.lib", NINV)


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
        liberty_check.read_figures(edited(tmp_path, old, new), NINV)


def test_grid_point_missing_from_the_energy_table(tmp_path):
    text = SMALL.read_text()
    start = text.index("fall_power (energy_template)")
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + text[start:].replace("0.001, 0.005, 0.012, 0.025,", "0.001, 0.005, 0.012, 0.026,", 1))
    with pytest.raises(CheckError, match=r"fall_power of A: \(0.1, 0.025\) is no grid point"):
        liberty_check.read_figures(path, NINV)


# a missing, garbled or failed log

def test_garbled_line_fails():
    with pytest.raises(CheckError, match="garbled.txt line 56: garbled figure: a_energy_fj = 84.16x43"):
        liberty_check.printed(CASES / "garbled.txt", NINV)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError, match="there is no ngspice log"):
        liberty_check.printed(tmp_path / "liberty_check.log", NINV)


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
        liberty_check.printed(path, NINV)


# pc_ncarry_1: the C to CB arc under when "!G & P", the setup and hold of C and the widths

def carry_figures(path=CARRY):
    return liberty_check.read_figures(path, NCARRY)


def carry_values(**changes):
    found = liberty_check.printed(CARRY_CLEAN, NCARRY)
    found.update(changes)
    return found


def carry_failures(**changes):
    return liberty_check.judge(carry_figures(), carry_values(**changes))[1]


def carry_edited(tmp_path, old, new):
    text = CARRY.read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def without_group(tmp_path, kind, anchor, source=CARRY):
    """The library less the group of kind that holds anchor."""
    text = source.read_text()
    assert text.count(anchor) == 1
    start = text.rindex(f"{kind} () {{", 0, text.index(anchor))
    start = text.rindex("\n", 0, start) + 1
    depth, end = 0, start
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0 and text[end] == "}":
            break
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + text[end + 2:])
    return path


C_ARC = 'related_pin : "C";\n        when : "!G & P";\n        sdf_cond'
C_POWER = 'related_pin : "C";\n        when : "!G & P";\n        fall_power'
C_SETUP = '"0.0732422, 0.100586, 0.151855"'
C_HOLD = '"-0.0351562, -0.0429688, -0.0273438"'
CK_WIDTH = '"0.05, 0.251, 1.001"'
CKB_WIDTH = '"1.3418, 1.33887, 1.30078"'


def test_carry_clean_run_passes():
    rows, found = liberty_check.judge(carry_figures(), carry_values())
    assert found == []
    assert [row[0] for row in rows] == [
        "pc_ncarry_1 C to CB delay, when !G & P", "pc_ncarry_1 C to CB internal energy, when !G & P",
        "pc_ncarry_1 setup of C to the falling CK, slew 150 ps", "pc_ncarry_1 hold of C to the falling CK, slew 150 ps",
        "pc_ncarry_1 CK pulse width, slew 20 ps", "pc_ncarry_1 CKB pulse width, slew 150 ps"]
    assert [row[-1] for row in rows] == ["ok"] * 6


def test_figures_of_the_carry_library():
    found = carry_figures()
    assert found.output == "CB"
    assert (found.arc_slew, found.arc_load, found.c_slew, found.c_load, found.hold_load) == (0.1, 0.025, 0.15, 0.3, 0.001)
    assert (found.delay, found.energy) == pytest.approx((0.131116, 0.0498534))
    assert (found.setup, found.hold, found.ck, found.ckb) == pytest.approx((0.100586, -0.0429688, 0.05, 1.33887))
    assert (found.ck_slew, found.ckb_slew) == (0.02, 0.15)
    placed = liberty_check.copies(found)
    assert (placed["setup"].passing, placed["setup"].failing) == pytest.approx((0.115586, 0.085586))
    assert (placed["hold"].passing, placed["hold"].failing) == pytest.approx((-0.0279688, -0.0579688))
    assert (placed["ck"].passing, placed["ck"].failing) == pytest.approx((0.065, 0.035))
    assert placed["ckb"].margin == pytest.approx(0.133887)


def test_pc_ninv_1_reads_the_same_from_either_library():
    assert liberty_check.read_figures(CARRY, NINV) == figures()
    assert liberty_check.read_figures(EVERY, NINV) == figures()
    assert carry_figures(EVERY) == carry_figures()


def test_place_writes_every_include(tmp_path):
    assert liberty_check.main(["place", str(EVERY), str(tmp_path)]) == 0
    lines = (tmp_path / "ncarry_figures.inc").read_text().splitlines()
    assert lines[0].startswith("* written by pilot.timing.liberty_check") and "cell pc_ncarry_1" in lines[0]
    assert ".param cin_slew=0.1 cin_load=0.025" in lines
    assert ".param ck_slew=0.02 ckb_slew=0.15" in lines
    assert ".param ck_pass=0.065 ck_fail=0.035" in lines
    lines = (tmp_path / "pcarry_figures.inc").read_text().splitlines()
    assert "cell pc_pcarry_1" in lines[0]
    assert ".param cin_slew=0.1 cin_load=0.025" in lines
    assert ".param hold_pass=0.446875 hold_fail=0.365625" in lines


def test_main_prints_a_table_for_each_cell(tmp_path, capsys):
    assert liberty_check.main(["judge", str(EVERY), str(logs(tmp_path))]) == 0
    tables = capsys.readouterr().out.rstrip("\n").split("\n\n")
    assert len(tables) == 5
    ninv = liberty_check.report(liberty_check.judge(figures(), values())[0])
    assert tables[0] == ninv
    assert tables[1].splitlines()[1].startswith("pc_ncarry_1 C to CB delay, when !G & P")
    assert tables[2].splitlines()[1].startswith("pc_pcarry_1 CB to C delay, when GB & !PB")
    assert tables[3].splitlines()[1].startswith("pc_a21oi_1 A1 to Y internal energy, Y rising, when A2 & !B1")
    assert tables[4].splitlines()[1].startswith("pc_ninv_1 A to Y delay, 20 ps, 1 fF")


def test_main_fails_on_the_carry_alone(tmp_path):
    logs(tmp_path, ncarry=CARRY_CLEAN.read_text().replace("cin_delay_ps = 132.048", "cin_delay_ps = 152.048"))
    with pytest.raises(SystemExit, match=r"pc_ncarry_1 C to CB delay, when !G & P: the deck gives 152.0 ps, "
                                         r"the Liberty file 131.1 ps, \+15.96% against a tolerance of 5%"):
        liberty_check.main(["judge", str(EVERY), str(tmp_path)])


def test_committed_library_without_the_carry_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"holds no cell \(pc_ncarry_1\)"):
        liberty_check.main(["place", str(SMALL), str(tmp_path)])
    assert not (tmp_path / "figures.inc").exists()


def test_carry_deck_reads_every_parameter_and_prints_every_figure():
    deck = (ROOT / "benches" / "liberty_check_ncarry.sp").read_text()
    assert deck.startswith("liberty_check_ncarry: ")
    text = liberty_check.include(carry_figures(), "ncarry.lib")
    written = set(re.findall(r"(\w+)=", text))
    used = {name for name in re.findall(r"[a-z_]+", deck) if name.endswith(("_pass", "_fail"))
            or name in ("cin_slew", "cin_load", "c_slew", "c_load", "hold_load", "ck_slew", "ckb_slew")}
    assert used == written
    echoed = re.findall(r'^echo "(\w+) = \$&\1"$', deck, re.M)
    assert sorted(echoed) == sorted(liberty_check.names(NCARRY))


def test_carry_deck_holds_the_state_of_the_arc():
    ports = re.search(r"^\.subckt pc_ncarry_1 (.*)$", (ROOT / "cells" / "pc_ncarry_1.spice").read_text(), re.M)
    ports = ports.group(1).split()
    deck = (ROOT / "benches" / "liberty_check_ncarry.sp").read_text()
    instances = re.findall(r"^X\w+ (.*) pc_ncarry_1$", deck, re.M)
    assert len(instances) == 12
    high = set(re.findall(r"^V\w+ (\w+) 0 \{vdd\}$", deck, re.M))
    levels = {pin: level for pin, level in liberty_check.state(NCARRY.when)}
    for nodes in instances:
        connected = dict(zip(ports, nodes.split()))
        assert len(connected) == len(ports)
        for pin, level in levels.items():
            assert (connected[pin] in high) if level else connected[pin] == "0"


@pytest.mark.parametrize("figure, table_value, deck_name", [
    ("delay", "0.131116", "cin_delay_ps"),
    ("energy", "0.0498534", "cin_energy_fj"),
])
@pytest.mark.parametrize("error, passes", [
    (+0.0501, False), (-0.0501, False), (+0.0499, True), (-0.0499, True),
])
def test_carry_liberty_figure_moved_against_tolerance(tmp_path, figure, table_value, deck_name, error, passes):
    deck_value = carry_values()[deck_name] / 1000
    moved = f"{deck_value / (1 + error):.9g}"
    path = carry_edited(tmp_path, f" {table_value},", f" {moved},")
    found = liberty_check.judge(carry_figures(path), carry_values())[1]
    assert (found == []) is passes
    if not passes:
        assert len(found) == 1
        assert found[0].startswith("pc_ncarry_1 C to CB")
        assert f"{error:+.2%}" in found[0] and "tolerance of 5%" in found[0]


@pytest.mark.parametrize("name, factor, passes", [
    ("cin_delay_ps", 1.0501, False), ("cin_delay_ps", 0.9499, False),
    ("cin_delay_ps", 1.0499, True), ("cin_delay_ps", 0.9501, True),
    ("cin_energy_fj", 1.0501, False), ("cin_energy_fj", 0.9499, False),
    ("cin_energy_fj", 1.0499, True), ("cin_energy_fj", 0.9501, True),
])
def test_carry_deck_figure_against_tolerance(name, factor, passes):
    liberty_value = {"cin_delay_ps": 131.116, "cin_energy_fj": 49.8534}[name]
    assert (carry_failures(**{name: liberty_value * factor}) == []) is passes


@pytest.mark.parametrize("name, value, message", [
    ("setup_pass_due_pct", 10.01, r"pc_ncarry_1 setup of C .* copy at 115.6 ps, past it by the tolerance .* "
                                  r"does not work: CB is at 10.0 %"),
    ("setup_pass_end_pct", -10.01, "pc_ncarry_1 setup of C .* does not work"),
    ("setup_fail_due_pct", 9.99, "pc_ncarry_1 setup of C .* copy at 85.6 ps, short of it by the tolerance .* "
                                 "still works"),
    ("hold_pass_low_pct", 89.99, "pc_ncarry_1 hold of C .* copy at -28.0 ps.* does not work: CB's lowest is 90.0 %"),
    ("hold_fail_low_pct", 90.01, "pc_ncarry_1 hold of C .* copy at -58.0 ps.* still works"),
    ("ck_pass_due_pct", 10.01, "pc_ncarry_1 CK pulse width, slew 20 ps: .* copy at 65.0 ps.* does not work"),
    ("ck_fail_due_pct", 10.0, "pc_ncarry_1 CK pulse width, slew 20 ps: .* copy at 35.0 ps.* still works"),
    ("ckb_pass_due_pct", 89.99, "pc_ncarry_1 CKB pulse width, slew 150 ps: .* does not work"),
    ("ckb_pass_end_pct", 89.99, "pc_ncarry_1 CKB pulse width, slew 150 ps: .* does not work"),
    ("ckb_fail_due_pct", 90.01, "pc_ncarry_1 CKB pulse width, slew 150 ps: .* still works"),
])
def test_carry_copy_just_past_its_level_fails(name, value, message):
    found = carry_failures(**{name: value})
    assert len(found) == 1
    assert re.search(message, found[0])


@pytest.mark.parametrize("name, value", [
    ("setup_pass_due_pct", 9.99), ("setup_fail_due_pct", 10.01), ("hold_pass_low_pct", 90.01),
    ("hold_fail_low_pct", 89.99), ("ck_pass_due_pct", 9.99), ("ck_fail_due_pct", 10.01),
    ("ckb_pass_due_pct", 90.01), ("ckb_fail_end_pct", 89.99),
])
def test_carry_copy_just_inside_its_level_passes(name, value):
    assert carry_failures(**{name: value}) == []


@pytest.mark.parametrize("name, value, message", [
    ("placed_cin_slew_ps", 50.0, "the pc_ncarry_1 deck placed cin_slew_ps at 50, the Liberty file gives 100; "
                                 "the include is stale"),
    ("placed_ck_fail_ps", 34.3333, "the pc_ncarry_1 deck placed ck_fail_ps at 34.3333, the Liberty file gives 35; "
                                   "the include is stale"),
])
def test_stale_carry_include_fails(name, value, message):
    assert carry_failures(**{name: value}) == [message]


# a carry cell without its figures, or with its arc under another when

@pytest.mark.parametrize("kind, anchor, message", [
    ("timing", C_ARC, r"pin CB holds no timing group with related_pin C, timing_type combinational, when !G & P$"),
    ("internal_power", C_POWER, r"pin CB holds no internal_power group with related_pin C, when !G & P$"),
    ("timing", C_SETUP, r"pin C holds no timing group with related_pin CK, timing_type setup_falling$"),
    ("timing", C_HOLD, r"pin C holds no timing group with related_pin CK, timing_type hold_falling$"),
    ("timing", CK_WIDTH, r"pin CK holds no timing group with related_pin CK, timing_type min_pulse_width$"),
    ("timing", CKB_WIDTH, r"pin CKB holds no timing group with related_pin CKB, timing_type min_pulse_width$"),
])
def test_carry_without_a_figure_fails(tmp_path, kind, anchor, message):
    path = without_group(tmp_path, kind, anchor)
    with pytest.raises(CheckError, match=r"cell pc_ncarry_1, " + message):
        carry_figures(path)


@pytest.mark.parametrize("anchor, when, message", [
    (C_ARC, "G & P", r'pin CB holds no timing group with related_pin C, timing_type combinational, when !G & P; '
                     r'those with related_pin C, timing_type combinational have when "G & P"'),
    (C_ARC, "!G & P & !C", r'timing_type combinational, when !G & P; those with related_pin C, '
                           r'timing_type combinational have when "!G & P & !C"'),
    (C_ARC, "!G | P", r'timing_type combinational, when !G & P; those with related_pin C, '
                      r'timing_type combinational have when "!G \| P"'),
    (C_POWER, "!G & !P", r'pin CB holds no internal_power group with related_pin C, when !G & P; '
                         r'those with related_pin C have when "!G & !P"'),
])
def test_carry_arc_under_another_when_fails(tmp_path, anchor, when, message):
    path = carry_edited(tmp_path, anchor, anchor.replace('"!G & P"', f'"{when}"'))
    with pytest.raises(CheckError, match=message):
        carry_figures(path)


def test_carry_arc_without_a_when_fails(tmp_path):
    path = carry_edited(tmp_path, C_ARC, C_ARC.replace('when : "!G & P";\n        ', ""))
    message = "when !G & P; those with related_pin C, timing_type combinational have no when"
    with pytest.raises(CheckError, match=message):
        carry_figures(path)


def test_carry_when_in_another_order_is_the_same_arc(tmp_path):
    path = carry_edited(tmp_path, C_ARC, C_ARC.replace('"!G & P"', '"P & !G"'))
    assert carry_figures(path) == carry_figures()


@pytest.mark.parametrize("old, new, message", [
    ("cell (pc_ncarry_1)", "cell (pc_ncarry_2)", r"holds no cell \(pc_ncarry_1\)"),
    ("pin (C) {", "pin (D) {", r"cell pc_ncarry_1 holds no pin \(C\)"),
    ("pin (CB) {\n      direction : output;", "pin (CB) {\n      direction : input;", "has no output pins"),
    (C_ARC + ' : "G == 1\'b0 && P == 1\'b1";\n        timing_sense : negative_unate;',
     C_ARC + ' : "G == 1\'b0 && P == 1\'b1";\n        timing_sense : positive_unate;',
     "pin CB: the arc from C is positive_unate, where the deck's rising C makes CB fall"),
])
def test_broken_carry_library_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        carry_figures(carry_edited(tmp_path, old, new))


# a garbled or missing figure of the carry's deck

@pytest.mark.parametrize("old, new, message", [
    ("cin_delay_ps = 132.048\n", "cin_delay_ps = 132.04x8\n", "garbled figure: cin_delay_ps = 132.04x8"),
    ("cin_delay_ps = 132.048\n", "a_delay_ps = 132.048\n", "lacks cin_delay_ps$"),
    ("cin_energy_fj = 50.1103\n", "", "lacks cin_energy_fj$"),
    ("cin_energy_fj = 50.1103\n", "cin_energy_fj = inf\n", "garbled figure: cin_energy_fj = inf"),
    ("setup_due_ps = 273.207\n", "setup_due_ps = nan\n", "garbled figure: setup_due_ps = nan"),
    ("hold_fail_low_pct = 0.000524847\n", "", "lacks hold_fail_low_pct$"),
    ("ck_due_ps = 240.938\n", "ck_due_ps =\n", "garbled figure: ck_due_ps ="),
    ("ck_due_ps = 240.938\n", "ck_due_ps = 240.938\nck_due_ps = 240.938\n", "ck_due_ps is printed twice"),
    ("placed_cin_load_ff = 25\n", "", "lacks placed_cin_load_ff$"),
    ("No. of Data Rows", "Error: no such vector t_cb\nNo. of Data Rows", "Error: no such vector"),
])
def test_broken_carry_log_fails(tmp_path, old, new, message):
    text = CARRY_CLEAN.read_text()
    assert text.count(old) == 1
    path = tmp_path / "liberty_check_ncarry.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(CheckError, match=message):
        liberty_check.printed(path, NCARRY)


# ngspice's progress lines in a log that make writes end in carriage returns, which
# printed() counts as line ends
@pytest.mark.xfail(strict=True, reason="known miss: the line of a garbled figure is counted with the carriage "
                                       "returns of ngspice's progress lines, not as the file's line")
def test_known_miss_garbled_figure_names_the_line_of_the_file(tmp_path):
    text = CARRY_CLEAN.read_text()
    assert text.split("\n").index("cin_delay_ps = 132.048") == 239
    path = tmp_path / "liberty_check_ncarry.log"
    path.write_text(text.replace("cin_delay_ps = 132.048\n", "cin_delay_ps = 132.04x8\n"))
    with pytest.raises(CheckError, match="line 240: garbled figure"):
        liberty_check.printed(path, NCARRY)


def test_missing_carry_log_fails(tmp_path):
    (tmp_path / NINV.log).write_text(CLEAN.read_text())
    with pytest.raises(SystemExit, match="there is no ngspice log .*liberty_check_ncarry.log"):
        liberty_check.main(["judge", str(EVERY), str(tmp_path)])


# the CK width of the trial file, 46.9 ps at 20 ps, lies 13.5 ps above its ramps and within
# its margin of 15 ps at every slew of its table

def trial_ck_width(tmp_path):
    return carry_edited(tmp_path, CK_WIDTH, '"0.046875, 0.251, 1.001"')


def test_carry_ck_width_within_its_margin_of_its_ramps_fails(tmp_path):
    message = (r"cell pc_ncarry_1, pin CK, min_pulse_width: at no slew of the table does the ck width exceed its "
               r"ramps by more than its margin \(251.0 ps at 150 ps, ramps 250.0 ps, margin 25.1 ps; 46.9 ps at "
               r"20 ps, ramps 33.3 ps, margin 15.0 ps; 1001.0 ps at 600 ps, ramps 1000.0 ps, margin 100.1 ps\)")
    with pytest.raises(CheckError, match=message):
        carry_figures(trial_ck_width(tmp_path))


@pytest.mark.xfail(strict=True, raises=CheckError,
                   reason="known miss: a width within its margin of its ramps at every slew has no failing copy, "
                          "so the check cannot cover it and fails as a whole")
def test_known_miss_carry_ck_width_of_the_trial_file_is_covered(tmp_path):
    found = carry_figures(trial_ck_width(tmp_path))
    assert (found.ck_slew, found.ck) == (0.02, 0.046875)


# pc_pcarry_1: the CB to C arc under when "GB & !PB", the setup and hold of CB and the
# widths, with a falling input, a rising output and C low while CKB is high

def pcarry_figures(path=EVERY):
    return liberty_check.read_figures(path, PCARRY)


def pcarry_values(**changes):
    found = liberty_check.printed(PCARRY_CLEAN, PCARRY)
    found.update(changes)
    return found


def pcarry_failures(**changes):
    return liberty_check.judge(pcarry_figures(), pcarry_values(**changes))[1]


def pcarry_edited(tmp_path, old, new):
    text = EVERY.read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


CB_ARC = 'related_pin : "CB";\n        when : "GB & !PB";\n        sdf_cond'
CB_POWER = 'related_pin : "CB";\n        when : "GB & !PB";\n        rise_power'
CB_SETUP = '"1.68652, 1.64893, 1.46094"'
CB_HOLD = '"0.367188, 0.40625, 0.609375"'
P_CK_WIDTH = '"1.75, 1.76562, 1.69922"'
P_CKB_WIDTH = '"1.35059, 1.45898, 1.86621"'


def test_pcarry_clean_run_passes():
    rows, found = liberty_check.judge(pcarry_figures(), pcarry_values())
    assert found == []
    assert [row[0] for row in rows] == [
        "pc_pcarry_1 CB to C delay, when GB & !PB", "pc_pcarry_1 CB to C internal energy, when GB & !PB",
        "pc_pcarry_1 setup of CB to the falling CK, slew 150 ps",
        "pc_pcarry_1 hold of CB to the falling CK, slew 150 ps",
        "pc_pcarry_1 CK pulse width, slew 150 ps", "pc_pcarry_1 CKB pulse width, slew 150 ps"]
    assert [row[-1] for row in rows] == ["ok"] * 6


def test_figures_of_the_pcarry_library():
    found = pcarry_figures()
    assert found.output == "C"
    assert (found.arc_slew, found.arc_load, found.c_slew, found.c_load, found.hold_load) == (0.1, 0.025, 0.15, 0.3, 0.001)
    assert (found.delay, found.energy) == pytest.approx((0.193924, 0.0638078))
    assert (found.setup, found.hold, found.ck, found.ckb) == pytest.approx((1.64893, 0.40625, 1.76562, 1.45898))
    assert (found.ck_slew, found.ckb_slew) == (0.15, 0.15)
    placed = liberty_check.copies(found)
    assert (placed["setup"].passing, placed["setup"].failing) == pytest.approx((1.813823, 1.484037))
    assert (placed["hold"].passing, placed["hold"].failing) == pytest.approx((0.446875, 0.365625))
    assert placed["ckb"].margin == pytest.approx(0.145898)


def test_pcarry_deck_reads_every_parameter_and_prints_every_figure():
    deck = (ROOT / "benches" / "liberty_check_pcarry.sp").read_text()
    assert deck.startswith("liberty_check_pcarry: ")
    text = liberty_check.include(pcarry_figures(), "pcarry.lib")
    written = set(re.findall(r"(\w+)=", text))
    used = {name for name in re.findall(r"[a-z_]+", deck) if name.endswith(("_pass", "_fail"))
            or name in ("cin_slew", "cin_load", "c_slew", "c_load", "hold_load", "ck_slew", "ckb_slew")}
    assert used == written
    echoed = re.findall(r'^echo "(\w+) = \$&\1"$', deck, re.M)
    assert sorted(echoed) == sorted(liberty_check.names(PCARRY))
    assert "hold_pass_high_pct" in echoed and "hold_pass_low_pct" not in echoed


def test_pcarry_deck_holds_the_state_of_the_arc():
    ports = re.search(r"^\.subckt pc_pcarry_1 (.*)$", (ROOT / "cells" / "pc_pcarry_1.spice").read_text(), re.M)
    ports = ports.group(1).split()
    deck = (ROOT / "benches" / "liberty_check_pcarry.sp").read_text()
    instances = re.findall(r"^X\w+ (.*) pc_pcarry_1$", deck, re.M)
    assert len(instances) == 12
    high = set(re.findall(r"^V\w+ (\w+) 0 \{vdd\}$", deck, re.M))
    levels = {pin: level for pin, level in liberty_check.state(PCARRY.when)}
    assert levels == {"GB": True, "PB": False}
    for nodes in instances:
        connected = dict(zip(ports, nodes.split()))
        assert len(connected) == len(ports)
        for pin, level in levels.items():
            assert (connected[pin] in high) if level else connected[pin] == "0"


# the Liberty energy of a rising output leaves out the load's C VDD^2, and so must the deck
def test_only_the_pcarry_deck_takes_off_the_load_energy():
    term = re.compile(r"^let cin_energy_fj = .*- cin_load \* 1p \* supply \* supply\)", re.M)
    assert term.search((ROOT / "benches" / "liberty_check_pcarry.sp").read_text())
    assert not term.search((ROOT / "benches" / "liberty_check_ncarry.sp").read_text())


@pytest.mark.parametrize("figure, table_value, deck_name", [
    ("delay", "0.193924", "cin_delay_ps"),
    ("energy", "0.0638078", "cin_energy_fj"),
])
@pytest.mark.parametrize("error, passes", [
    (+0.0501, False), (-0.0501, False), (+0.0499, True), (-0.0499, True),
])
def test_pcarry_liberty_figure_moved_against_tolerance(tmp_path, figure, table_value, deck_name, error, passes):
    deck_value = pcarry_values()[deck_name] / 1000
    moved = f"{deck_value / (1 + error):.9g}"
    path = pcarry_edited(tmp_path, f" {table_value},", f" {moved},")
    found = liberty_check.judge(pcarry_figures(path), pcarry_values())[1]
    assert (found == []) is passes
    if not passes:
        assert len(found) == 1
        assert found[0].startswith("pc_pcarry_1 CB to C")
        assert f"{error:+.2%}" in found[0] and "tolerance of 5%" in found[0]


@pytest.mark.parametrize("name, factor, passes", [
    ("cin_delay_ps", 1.0501, False), ("cin_delay_ps", 0.9499, False),
    ("cin_delay_ps", 1.0499, True), ("cin_delay_ps", 0.9501, True),
    ("cin_energy_fj", 1.0501, False), ("cin_energy_fj", 0.9499, False),
    ("cin_energy_fj", 1.0499, True), ("cin_energy_fj", 0.9501, True),
])
def test_pcarry_deck_figure_against_tolerance(name, factor, passes):
    liberty_value = {"cin_delay_ps": 193.924, "cin_energy_fj": 63.8078}[name]
    assert (pcarry_failures(**{name: liberty_value * factor}) == []) is passes


# a setup or CK width works with C high, a CKB width with C low, a hold while C stays low

@pytest.mark.parametrize("name, value, message", [
    ("setup_pass_due_pct", 89.99, r"pc_pcarry_1 setup of CB .* copy at 1813.8 ps, past it by the tolerance .* "
                                  r"does not work: C is at 90.0 % at its due time"),
    ("setup_pass_end_pct", 89.99, "pc_pcarry_1 setup of CB .* does not work"),
    ("setup_fail_due_pct", 90.01, "pc_pcarry_1 setup of CB .* copy at 1484.0 ps, short of it by the tolerance .* "
                                  "still works"),
    ("hold_pass_high_pct", 10.01, "pc_pcarry_1 hold of CB .* copy at 446.9 ps.* does not work: C's highest is 10.0 %"),
    ("hold_fail_high_pct", 9.99, "pc_pcarry_1 hold of CB .* copy at 365.6 ps.* still works"),
    ("ck_pass_due_pct", 89.99, "pc_pcarry_1 CK pulse width, slew 150 ps: .* copy at 1942.2 ps.* does not work"),
    ("ck_fail_due_pct", 90.0, "pc_pcarry_1 CK pulse width, slew 150 ps: .* copy at 1589.1 ps.* still works"),
    ("ckb_pass_due_pct", 10.01, "pc_pcarry_1 CKB pulse width, slew 150 ps: .* does not work"),
    ("ckb_pass_end_pct", 10.01, "pc_pcarry_1 CKB pulse width, slew 150 ps: .* does not work"),
    ("ckb_fail_due_pct", 9.99, "pc_pcarry_1 CKB pulse width, slew 150 ps: .* still works"),
])
def test_pcarry_copy_just_past_its_level_fails(name, value, message):
    found = pcarry_failures(**{name: value})
    assert len(found) == 1
    assert re.search(message, found[0])


@pytest.mark.parametrize("name, value", [
    ("setup_pass_due_pct", 90.01), ("setup_fail_due_pct", 89.99), ("hold_pass_high_pct", 9.99),
    ("hold_fail_high_pct", 10.01), ("ck_pass_due_pct", 90.01), ("ck_fail_due_pct", 89.99),
    ("ckb_pass_due_pct", 9.99), ("ckb_fail_due_pct", 10.01),
])
def test_pcarry_copy_just_inside_its_level_passes(name, value):
    assert pcarry_failures(**{name: value}) == []


@pytest.mark.parametrize("changes", [
    {"setup_pass_due_pct": 0.0, "setup_pass_end_pct": 0.0},
    {"ck_pass_due_pct": 0.0, "ck_pass_end_pct": 0.0},
    {"ckb_pass_due_pct": 100.0, "ckb_pass_end_pct": 100.0},
    {"hold_pass_high_pct": 100.0},
])
def test_pcarry_copy_at_the_level_of_an_n_cell_fails(changes):
    assert len(pcarry_failures(**changes)) == 1


def test_stale_pcarry_include_fails():
    assert pcarry_failures(placed_hold_fail_ps=-365.625) == [
        "the pc_pcarry_1 deck placed hold_fail_ps at -365.625, the Liberty file gives 365.625; the include is stale"]


# the P cell's figures are read only from the tables of a falling CB and a rising C

@pytest.mark.parametrize("anchor, old, new, message", [
    (CB_ARC, "cell_rise (delay_template)", "cell_fall (delay_template)", r"pin C, arc from CB holds no cell_rise table"),
    (CB_POWER, "rise_power (energy_template)", "fall_power (energy_template)",
     r"pin C, internal_power of CB holds no rise_power table"),
    (CB_SETUP, "fall_constraint (constraint_template)", "rise_constraint (constraint_template)",
     r"pin CB, setup_falling holds no fall_constraint table"),
    (CB_HOLD, "fall_constraint (constraint_template)", "rise_constraint (constraint_template)",
     r"pin CB, hold_falling holds no fall_constraint table"),
    (P_CK_WIDTH, "rise_constraint (width_template)", "fall_constraint (width_template)",
     r"pin CK, min_pulse_width holds no rise_constraint table"),
])
def test_pcarry_table_of_the_other_edge_fails(tmp_path, anchor, old, new, message):
    text = EVERY.read_text()
    assert text.count(anchor) == 1
    at = text.index(anchor)
    start = text.index(old, at) if anchor in (CB_ARC, CB_POWER) else text.rindex(old, 0, at)
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + new + text[start + len(old):])
    with pytest.raises(CheckError, match=r"cell pc_pcarry_1, " + message):
        pcarry_figures(path)


@pytest.mark.parametrize("kind, anchor, message", [
    ("timing", CB_ARC, r"pin C holds no timing group with related_pin CB, timing_type combinational, when GB & !PB$"),
    ("internal_power", CB_POWER, r"pin C holds no internal_power group with related_pin CB, when GB & !PB$"),
    ("timing", CB_SETUP, r"pin CB holds no timing group with related_pin CK, timing_type setup_falling$"),
    ("timing", CB_HOLD, r"pin CB holds no timing group with related_pin CK, timing_type hold_falling$"),
    ("timing", P_CK_WIDTH, r"pin CK holds no timing group with related_pin CK, timing_type min_pulse_width$"),
    ("timing", P_CKB_WIDTH, r"pin CKB holds no timing group with related_pin CKB, timing_type min_pulse_width$"),
])
def test_pcarry_without_a_figure_fails(tmp_path, kind, anchor, message):
    path = without_group(tmp_path, kind, anchor, EVERY)
    with pytest.raises(CheckError, match=r"cell pc_pcarry_1, " + message):
        pcarry_figures(path)


@pytest.mark.parametrize("anchor, when, message", [
    (CB_ARC, "!GB & !PB", r'pin C holds no timing group with related_pin CB, timing_type combinational, '
                          r'when GB & !PB; those with related_pin CB, timing_type combinational have when "!GB & !PB"'),
    (CB_ARC, "GB & PB", r'when GB & !PB; those with related_pin CB, timing_type combinational have when "GB & PB"'),
    (CB_POWER, "!GB & PB", r'pin C holds no internal_power group with related_pin CB, when GB & !PB; '
                           r'those with related_pin CB have when "!GB & PB"'),
])
def test_pcarry_arc_under_another_when_fails(tmp_path, anchor, when, message):
    path = pcarry_edited(tmp_path, anchor, anchor.replace('"GB & !PB"', f'"{when}"'))
    with pytest.raises(CheckError, match=message):
        pcarry_figures(path)


def test_pcarry_when_in_another_order_is_the_same_arc(tmp_path):
    path = pcarry_edited(tmp_path, CB_ARC, CB_ARC.replace('"GB & !PB"', '"!PB & GB"'))
    assert pcarry_figures(path) == pcarry_figures()


@pytest.mark.parametrize("old, new, message", [
    ("cell (pc_pcarry_1)", "cell (pc_pcarry_2)", r"holds no cell \(pc_pcarry_1\)"),
    ("pin (CB) {\n      direction : input;", "pin (CI) {\n      direction : input;",
     r"cell pc_pcarry_1 holds no pin \(CB\)"),
    ("pin (C) {\n      direction : output;", "pin (C) {\n      direction : input;", "has no output pins"),
    (CB_ARC + ' : "GB == 1\'b1 && PB == 1\'b0";\n        timing_sense : negative_unate;',
     CB_ARC + ' : "GB == 1\'b1 && PB == 1\'b0";\n        timing_sense : positive_unate;',
     "pin C: the arc from CB is positive_unate, where the deck's falling CB makes C rise"),
])
def test_broken_pcarry_library_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        pcarry_figures(pcarry_edited(tmp_path, old, new))


def test_library_without_the_static_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"holds no cell \(pc_a21oi_1\)"):
        liberty_check.main(["place", str(CASES / "pcarry.lib"), str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


def test_library_without_the_pcarry_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"holds no cell \(pc_pcarry_1\)"):
        liberty_check.main(["place", str(CARRY), str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("old, new, message", [
    ("cin_delay_ps = 194.277\n", "cin_delay_ps = 194.2x77\n", "garbled figure: cin_delay_ps = 194.2x77"),
    ("cin_energy_fj = 63.8283\n", "", "lacks cin_energy_fj$"),
    ("cin_energy_fj = 63.8283\n", "cin_energy_fj = nan\n", "garbled figure: cin_energy_fj = nan"),
    ("hold_pass_high_pct = 6.24093\n", "hold_pass_low_pct = 6.24093\n", "lacks hold_pass_high_pct$"),
    ("ck_due_ps = 2335.07\n", "ck_due_ps = 2335.07\nck_due_ps = 2335.07\n", "ck_due_ps is printed twice"),
    ("No. of Data Rows", "Error: no such vector t_c\nNo. of Data Rows", "Error: no such vector"),
])
def test_broken_pcarry_log_fails(tmp_path, old, new, message):
    text = PCARRY_CLEAN.read_text()
    assert text.count(old) == 1
    path = tmp_path / "liberty_check_pcarry.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(CheckError, match=message):
        liberty_check.printed(path, PCARRY)


def test_missing_pcarry_log_fails(tmp_path):
    logs(tmp_path)
    (tmp_path / PCARRY.log).unlink()
    with pytest.raises(SystemExit, match="there is no ngspice log .*liberty_check_pcarry.log"):
        liberty_check.main(["judge", str(EVERY), str(tmp_path)])


# the carry decks simulate the netlists in build/extracted, which make extract writes

def test_extract_writes_the_carry_netlists():
    dynamic = re.search(r"^DYNAMIC := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    assert {"pc_ncarry_1", "pc_pcarry_1"} <= set(dynamic)


# pc_a21oi_1: the internal energy of the arc from A1 under when "A2 & !B1", both output edges

def energies(path=EVERY):
    return liberty_check.read_energies(path, AOI)


def static_values(**changes):
    found = liberty_check.printed(STATIC_CLEAN, AOI)
    found.update(changes)
    return found


def static_failures(**changes):
    return liberty_check.judge_energies(energies(), static_values(**changes))[1]


def static_edited(tmp_path, old, new):
    text = EVERY.read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


A1_ARC = 'related_pin : "A1";\n        when : "A2 & !B1";\n        sdf_cond'
A1_POWER = 'related_pin : "A1";\n        when : "A2 & !B1";\n        rise_power'
RISE_ENERGY = " 0.0150722,"
FALL_ENERGY = " 0.000970059,"


def test_static_clean_run_passes():
    rows, found = liberty_check.judge_energies(energies(), static_values())
    assert found == []
    assert [row[0] for row in rows] == [
        "pc_a21oi_1 A1 to Y internal energy, Y rising, when A2 & !B1, 100 ps, 25 fF",
        "pc_a21oi_1 A1 to Y internal energy, Y falling, when A2 & !B1, 100 ps, 25 fF"]
    assert [row[-1] for row in rows] == ["ok", "ok"]


def test_energies_of_the_static_library():
    found = energies()
    assert (found.output, found.slew, found.load) == ("Y", 0.1, 0.025)
    assert (found.rise, found.fall) == pytest.approx((0.0150722, 0.000970059))


def test_place_writes_the_static_include(tmp_path):
    assert liberty_check.main(["place", str(EVERY), str(tmp_path)]) == 0
    lines = (tmp_path / "static_figures.inc").read_text().splitlines()
    assert lines[0].startswith("* written by pilot.timing.liberty_check") and "cell pc_a21oi_1" in lines[0]
    assert lines[1:] == [".param a1_slew=0.1 a1_load=0.025"]


@pytest.mark.parametrize("anchor, deck_name", [(RISE_ENERGY, "a1_rise_energy_fj"), (FALL_ENERGY, "a1_fall_energy_fj")])
@pytest.mark.parametrize("error, passes", [
    (+0.0501, False), (-0.0501, False), (+0.0499, True), (-0.0499, True),
])
def test_static_liberty_energy_moved_against_tolerance(tmp_path, anchor, deck_name, error, passes):
    deck_value = static_values()[deck_name] / 1000
    path = static_edited(tmp_path, anchor, f" {deck_value / (1 + error):.9g},")
    found = liberty_check.judge_energies(energies(path), static_values())[1]
    assert (found == []) is passes
    if not passes:
        assert len(found) == 1
        assert found[0].startswith("pc_a21oi_1 A1 to Y internal energy")
        assert f"{error:+.2%}" in found[0] and "tolerance of 5%" in found[0]


@pytest.mark.parametrize("name", ["a1_rise_energy_fj", "a1_fall_energy_fj"])
@pytest.mark.parametrize("factor, passes", [(1.0501, False), (0.9499, False), (1.0499, True), (0.9501, True),
                                            (2.0, False), (0.5, False)])
def test_static_deck_energy_against_tolerance(name, factor, passes):
    liberty_value = {"a1_rise_energy_fj": 15.0722, "a1_fall_energy_fj": 0.970059}[name]
    assert (static_failures(**{name: liberty_value * factor}) == []) is passes


@pytest.mark.parametrize("rise, fall", [(15.0722, 0.970059 * 2), (15.0722 * 2, 0.970059)])
def test_static_energies_are_judged_each_on_its_own(rise, fall):
    found = static_failures(a1_rise_energy_fj=rise, a1_fall_energy_fj=fall)
    assert len(found) == 1 and "+100.00%" in found[0]


def test_stale_static_include_fails():
    assert static_failures(placed_a1_load_ff=12.0) == [
        "the pc_a21oi_1 deck placed a1_load_ff at 12, the Liberty file gives 25; the include is stale"]
    assert static_failures(placed_a1_slew_ps=200.0) == [
        "the pc_a21oi_1 deck placed a1_slew_ps at 200, the Liberty file gives 100; the include is stale"]


@pytest.mark.parametrize("kind, anchor, message", [
    ("timing", A1_ARC, r"pin Y holds no timing group with related_pin A1, timing_type combinational, when A2 & !B1$"),
    ("internal_power", A1_POWER, r"pin Y holds no internal_power group with related_pin A1, when A2 & !B1$"),
])
def test_static_without_the_arc_fails(tmp_path, kind, anchor, message):
    path = without_group(tmp_path, kind, anchor, EVERY)
    with pytest.raises(CheckError, match=r"cell pc_a21oi_1, " + message):
        energies(path)


@pytest.mark.parametrize("anchor, when, message", [
    (A1_POWER, "A2 & B1", r'holds no internal_power group with related_pin A1, when A2 & !B1; '
                          r'those with related_pin A1 have when "A2 & B1"'),
    (A1_ARC, "!A2 & !B1", r'holds no timing group .* those with related_pin A1, timing_type combinational have '
                          r'when "!A2 & !B1"'),
])
def test_static_arc_under_another_when_fails(tmp_path, anchor, when, message):
    path = static_edited(tmp_path, anchor, anchor.replace('"A2 & !B1"', f'"{when}"'))
    with pytest.raises(CheckError, match=message):
        energies(path)


@pytest.mark.parametrize("old, new, message", [
    ("cell (pc_a21oi_1)", "cell (pc_a21oi_2)", r"holds no cell \(pc_a21oi_1\)"),
    ("pin (A1) {", "pin (A3) {", r"cell pc_a21oi_1 holds no pin \(A1\)"),
    ('direction : output;\n      function : "!(A1', 'direction : input;\n      function : "!(A1', "has no output pins"),
    (A1_ARC + ' : "A2 == 1\'b1 && B1 == 1\'b0";\n        timing_sense : negative_unate;',
     A1_ARC + ' : "A2 == 1\'b1 && B1 == 1\'b0";\n        timing_sense : positive_unate;',
     "pin Y: the arc from A1 is positive_unate"),
    (A1_POWER, A1_POWER.replace("rise_power", "rise_powr"), "internal_power of A1 holds no rise_power table"),
    (RISE_ENERGY, " 0.01507x22,", "not a list of numbers"),
])
def test_broken_static_library_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        energies(static_edited(tmp_path, old, new))


# the grid point is taken from the rise_power table and must be one of both
@pytest.mark.parametrize("table, message", [
    ("rise_power", r"fall_power of A1: \(0.1, 0.026\) is no grid point"),
    ("fall_power", r"fall_power of A1: \(0.1, 0.025\) is no grid point"),
])
def test_static_energy_table_without_the_grid_point_fails(tmp_path, table, message):
    text = EVERY.read_text()
    at = text.index(f"{table} (energy_template)", text.index(A1_POWER))
    old = '"0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3"'
    start = text.index(old, at)
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + old.replace("0.025", "0.026") + text[start + len(old):])
    with pytest.raises(CheckError, match=message):
        energies(path)


@pytest.mark.parametrize("old, new, message", [
    ("a1_rise_energy_fj = 15.0685\n", "", "lacks a1_rise_energy_fj$"),
    ("a1_fall_energy_fj = 0.974659\n", "a1_fall_energy_fj = 0.97x4659\n", "garbled figure: a1_fall_energy_fj"),
    ("a1_fall_energy_fj = 0.974659\n", "a1_fall_energy_fj = nan\n", "garbled figure: a1_fall_energy_fj = nan"),
    ("a1_fall_energy_fj = 0.974659\n", "a1_fall_energy_fj = 0.974659\na1_fall_energy_fj = 0.974659\n",
     "a1_fall_energy_fj is printed twice"),
    ("placed_a1_load_ff = 25\n", "", "lacks placed_a1_load_ff$"),
    ("t_y2 ", "meas tran t_y2 when v(y2)=0.6 rise=1 failed!\nt_y2 ", "failed!"),
    ("No. of Data Rows", "liberty_check failed: the transient stopped early\nNo. of Data Rows", "stopped early"),
    ("No. of Data Rows", "Error: no such vector q_2\nNo. of Data Rows", "Error: no such vector"),
])
def test_broken_static_log_fails(tmp_path, old, new, message):
    text = STATIC_CLEAN.read_text()
    assert text.count(old) == 1
    path = tmp_path / AOI.log
    path.write_text(text.replace(old, new))
    with pytest.raises(CheckError, match=message):
        liberty_check.printed(path, AOI)


def test_missing_static_log_fails(tmp_path):
    logs(tmp_path)
    (tmp_path / AOI.log).unlink()
    with pytest.raises(SystemExit, match="there is no ngspice log .*liberty_check_static.log"):
        liberty_check.main(["judge", str(EVERY), str(tmp_path)])


def test_main_fails_on_the_static_energy_alone(tmp_path):
    logs(tmp_path, static=STATIC_CLEAN.read_text().replace("a1_rise_energy_fj = 15.0685", "a1_rise_energy_fj = 30.137"))
    with pytest.raises(SystemExit, match=r"pc_a21oi_1 A1 to Y internal energy, Y rising, when A2 & !B1, 100 ps, "
                                         r"25 fF: the deck gives 30.14 fJ, the Liberty file 15.07 fJ, \+99.95%"):
        liberty_check.main(["judge", str(EVERY), str(tmp_path)])


def test_static_deck_reads_every_parameter_and_prints_every_figure():
    deck = (ROOT / "benches" / "liberty_check_static.sp").read_text()
    assert deck.startswith("liberty_check_static: ")
    written = set(re.findall(r"(\w+)=", liberty_check.static_include(energies(), "static.lib")))
    assert written == {"a1_slew", "a1_load"}
    assert written <= set(re.findall(r"[a-z_0-9]+", deck.split(".control")[0]))
    echoed = re.findall(r'^echo "(\w+) = \$&\1"$', deck, re.M)
    assert sorted(echoed) == sorted(liberty_check.names(AOI))


def test_static_deck_holds_the_state_of_the_arc():
    ports = re.search(r"^\.subckt pc_a21oi_1 (.*)$", (ROOT / "cells" / "pc_a21oi_1.spice").read_text(), re.M)
    ports = ports.group(1).split()
    deck = (ROOT / "benches" / "liberty_check_static.sp").read_text()
    instances = re.findall(r"^X\w+ (.*) pc_a21oi_1$", deck, re.M)
    assert len(instances) == 2
    high = set(re.findall(r"^V\w+ (\w+) 0 \{vdd\}$", deck, re.M))
    for nodes in instances:
        connected = dict(zip(ports, nodes.split()))
        assert len(connected) == len(ports)
        assert connected["A2"] in high and connected["B1"] == "0"
        assert connected["VDD"] in high and connected["VDD"] != "h"


# the Liberty energy of a rising output leaves out the load's C VDD^2, and so must the deck
def test_static_deck_takes_off_the_load_energy_of_the_rise_alone():
    deck = (ROOT / "benches" / "liberty_check_static.sp").read_text()
    assert re.search(r"^let a1_rise_energy_fj = .*- a1_load \* 1p \* supply \* supply\)", deck, re.M)
    assert "supply * supply" not in re.search(r"^let a1_fall_energy_fj = .*$", deck, re.M).group(0)


def test_extract_writes_the_static_netlist():
    makefile = (ROOT / "Makefile").read_text()
    static = re.search(r"^STATIC := (.*)$", makefile, re.M).group(1).split()
    assert "pc_a21oi_1" in static
    assert re.search(r"^\tsignoff extract signoff/pilot.toml \$\(DYNAMIC\) \$\(STATIC\) --out build/extract$", makefile, re.M)


# where the next phase starts, a setup or width copy must be within 5 % of VDD of its level

def cell_failures(cell, **changes):
    return {"ninv": failures, "ncarry": carry_failures, "pcarry": pcarry_failures}[cell](**changes)


def phase_limits(cell, kind):
    """(just inside, just past) the swing level of the cell's setup or width copy, % of VDD."""
    high = (cell == "pcarry") != (kind == "ckb")
    return (95.01, 94.99) if high else (4.99, 5.01)


def logic_inside(cell, kind):
    """Just inside the 10 % level of the cell's setup or width copy, % of VDD."""
    high = (cell == "pcarry") != (kind == "ckb")
    return 90.01 if high else 9.99


PHASE_CASES = [(cell, kind) for cell in ("ninv", "ncarry", "pcarry") for kind in ("setup", "ck", "ckb")]


@pytest.mark.parametrize("cell, kind", PHASE_CASES)
def test_passing_copy_just_past_the_phase_level_fails(cell, kind):
    inside, past = phase_limits(cell, kind)
    assert cell_failures(cell, **{f"{kind}_pass_phase_pct": inside}) == []
    found = cell_failures(cell, **{f"{kind}_pass_phase_pct": past})
    assert len(found) == 1
    assert re.search(rf"past it by the tolerance .* does not work: .* {past:.1f} % where the next phase starts",
                     found[0])


@pytest.mark.parametrize("cell, kind", PHASE_CASES)
def test_failing_copy_within_both_logic_levels_but_off_the_phase_level_does_not_work(cell, kind):
    inside, past = phase_limits(cell, kind)
    logic = {f"{kind}_fail_end_pct": logic_inside(cell, kind), f"{kind}_fail_due_pct": logic_inside(cell, kind)}
    assert cell_failures(cell, **logic, **{f"{kind}_fail_phase_pct": past}) == []
    found = cell_failures(cell, **logic, **{f"{kind}_fail_phase_pct": inside})
    assert len(found) == 1
    assert re.search(rf"short of it by the tolerance .* still works: .* {inside:.1f} % where the next phase starts",
                     found[0])


@pytest.mark.parametrize("cell", [NINV, PCARRY])
@pytest.mark.parametrize("kind", ["setup", "ck", "ckb"])
@pytest.mark.parametrize("missed", ["end", "due", "phase"])
def test_copy_works_only_with_every_level(cell, kind, missed):
    level = cell.restored if kind == "ckb" else cell.evaluated
    toward = 1 if level == 0.0 else -1
    limits = {"end": liberty_check.LOGIC_PCT, "due": liberty_check.LOGIC_PCT, "phase": liberty_check.SWING_PCT}
    inside = {f"{kind}_pass_{point}_pct": level + toward * (limit - 0.01) for point, limit in limits.items()}
    assert liberty_check.works(kind, "pass", inside, cell, "Y")[0]
    past = dict(inside, **{f"{kind}_pass_{missed}_pct": level + toward * (limits[missed] + 0.01)})
    assert not liberty_check.works(kind, "pass", past, cell, "Y")[0]


def test_phase_level_is_the_characteriser_swing():
    assert liberty_check.SWING_PCT == pytest.approx(characterise.SWING * 100)


@pytest.mark.parametrize("log, cell", [(CLEAN, NINV), (CARRY_CLEAN, NCARRY), (PCARRY_CLEAN, PCARRY)])
@pytest.mark.parametrize("name", ["setup_pass_phase_pct", "setup_fail_phase_pct", "ck_pass_phase_pct",
                                  "ck_fail_phase_pct", "ckb_pass_phase_pct", "ckb_fail_phase_pct"])
@pytest.mark.parametrize("new, message", [
    ("", "lacks {name}$"),
    ("{name} = 4.2x1\n", "garbled figure: {name} = 4.2x1"),
    ("{name} = nan\n", "garbled figure: {name} = nan"),
    ("{name} =\n", "garbled figure: {name} =$"),
])
def test_log_with_a_missing_or_garbled_phase_figure_fails(tmp_path, log, cell, name, new, message):
    text = log.read_bytes().decode()
    line = re.search(rf"^{name} = .*\n", text, re.M).group(0)
    assert text.count(line) == 1
    path = tmp_path / cell.log
    path.write_bytes(text.replace(line, new.format(name=name)).encode())
    with pytest.raises(CheckError, match=message.format(name=name)):
        liberty_check.printed(path, cell)


# each copy's phase is measured 0.2 ns after the 50 % point of the clock's fall that ends it
PHASES = {2: ("setup_pass", "CK", "tf"), 3: ("setup_fail", "CK", "tf"), 6: ("ck_pass", "CK", "tk + ck_pass"),
          7: ("ck_fail", "CK", "tk + ck_fail"), 8: ("ckb_pass", "CKB", "tb + ckb_pass"),
          9: ("ckb_fail", "CKB", "tb + ckb_fail")}


@pytest.mark.parametrize("deck, cell, node", [("liberty_check", "pc_ninv_1", "y"),
                                              ("liberty_check_ncarry", "pc_ncarry_1", "cb"),
                                              ("liberty_check_pcarry", "pc_pcarry_1", "c")])
def test_deck_measures_the_phase_where_the_next_phase_starts(deck, cell, node):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    ports = re.search(rf"^\.subckt {cell} (.*)$", (ROOT / "cells" / f"{cell}.spice").read_text(), re.M)
    ports = ports.group(1).split()
    assert float(re.search(r"^\.param gap=(\S+)$", text, re.M).group(1)) == characterise.NEXT_PHASE
    times = dict(re.findall(r"^let (t_phase\d*) = \((.*)\) \* 1n$", text, re.M))
    for number, (copy, clock, fall) in PHASES.items():
        connected = dict(zip(ports, re.search(rf"^XD{number} (.*) {cell}$", text, re.M).group(1).split()))
        source = re.search(rf"^V\w+ {connected[clock]} 0 pwl\((.*)\)$", text, re.M).group(1)
        ramp = re.search(r"\{\(([^{}]*) \+ (\w+)/2\)\*1n\} 0$", source)
        assert ramp and ramp.group(1) == fall and source.endswith(
            f"{{({fall} - {ramp.group(2)}/2)*1n}} {{vdd}} {{({fall} + {ramp.group(2)}/2)*1n}} 0")
        at = re.findall(rf"^meas tran {node}{number}_phase find v\({connected[ports[-3]]}\) at=\$&(\w+)$", text, re.M)
        assert len(at) == 1 and times[at[0]] == f"{fall} + gap"
        assert re.search(rf"^let {copy}_phase_pct = {node}{number}_phase / supply \* 100$", text, re.M)


# the fastest falling edge of pc_ninv_1, at the first grid point of its A arc

EDGE_CLEAN = CASES / "clean_edge.txt"


def edge_values(**changes):
    found = liberty_check.printed(EDGE_CLEAN, liberty_check.EDGE)
    found.update(changes)
    return found


def test_edge_of_the_small_library_is_its_first_grid_point():
    found = liberty_check.read_transition(SMALL, liberty_check.EDGE)
    assert (found.output, found.slew, found.load) == ("Y", 0.02, 0.001)
    assert (found.delay, found.transition) == pytest.approx((0.519517, 0.0874036))
    assert liberty_check.read_transition(EVERY, liberty_check.EDGE) == found


def test_clean_edge_passes():
    rows, found = liberty_check.judge_edge(liberty_check.read_transition(SMALL, liberty_check.EDGE), edge_values())
    assert found == [] and [row[-1] for row in rows] == ["ok", "ok"]
    assert [row[3] for row in rows] == ["5% or 2 ps"] * 2


# a fall transition of 23.45 ps, where 2 ps is more than 5 %, and a delay of 160 ps, where it is less
FAST = liberty_check.Transition(liberty_check.EDGE, "Y", 0.02, 0.001, delay=0.160, transition=0.02345)


@pytest.mark.parametrize("name, deck_value, passes", [
    ("edge_fall_ps", 23.45 - 2.01, False), ("edge_fall_ps", 23.45 + 2.01, False),
    ("edge_fall_ps", 23.45 - 1.99, True), ("edge_fall_ps", 23.45 + 1.99, True),
    ("edge_delay_ps", 160 * 0.9499, False), ("edge_delay_ps", 160 * 1.0501, False),
    ("edge_delay_ps", 160 * 0.9501, True), ("edge_delay_ps", 160 * 1.0499, True),
])
def test_edge_just_past_and_inside_its_tolerance(name, deck_value, passes):
    values = edge_values(placed_edge_slew_ps=20.0, placed_edge_load_ff=1.0, edge_delay_ps=160.0, edge_fall_ps=23.45)
    values[name] = deck_value
    found = liberty_check.judge_edge(FAST, values)[1]
    assert (found == []) is passes
    if not passes:
        assert len(found) == 1 and "tolerance of 5% or 2 ps" in found[0]


def test_edge_transition_of_the_characteriser_at_20_ps_fails():
    values = edge_values(placed_edge_slew_ps=20.0, placed_edge_load_ff=1.0, edge_delay_ps=160.45, edge_fall_ps=21.32)
    assert liberty_check.judge_edge(FAST, values)[1] == [
        "pc_ninv_1 A to Y fall transition, 20 ps, 1 fF: the deck gives 21.32 ps, the Liberty file 23.45 ps, "
        "-9.08% against a tolerance of 5% or 2 ps"]


@pytest.mark.parametrize("liberty_value, deck_value", [(100.0, 102.01), (102.01, 100.0)])
def test_compare_floor_in_both_orders(liberty_value, deck_value):
    rows, failures = [], []
    liberty_check.compare(rows, failures, "figure", "ps", liberty_value, deck_value, 0.01, 2, floor=2.0)
    assert len(failures) == 1
    rows, failures = [], []
    liberty_check.compare(rows, failures, "figure", "ps", liberty_value, deck_value, 0.01, 2, floor=2.02)
    assert failures == []


@pytest.mark.parametrize("name, value", [("placed_edge_slew_ps", 50.0), ("placed_edge_load_ff", 5.0)])
def test_stale_edge_include_fails(name, value):
    found = liberty_check.judge_edge(liberty_check.read_transition(SMALL, liberty_check.EDGE),
                                     edge_values(**{name: value}))[1]
    assert len(found) == 1 and "the include is stale" in found[0]


@pytest.mark.parametrize("old, new, message", [
    ("edge_fall_ps = 88.1\n", "", "lacks edge_fall_ps$"),
    ("edge_fall_ps = 88.1\n", "edge_fall_ps = 8x8.1\n", "garbled figure: edge_fall_ps = 8x8.1"),
    ("edge_delay_ps = 519.8\n", "edge_delay_ps = 519.8\nedge_delay_ps = 519.8\n", "edge_delay_ps is printed twice"),
    ("No. of Data Rows", "liberty_check failed: the transient stopped early\nNo. of Data Rows", "stopped early"),
    ("No. of Data Rows", "Error: no such vector t_lower\nNo. of Data Rows", "Error: no such vector"),
])
def test_broken_edge_log_fails(tmp_path, old, new, message):
    text = EDGE_CLEAN.read_text()
    assert text.count(old) == 1
    path = tmp_path / liberty_check.EDGE.log
    path.write_text(text.replace(old, new))
    with pytest.raises(CheckError, match=message):
        liberty_check.printed(path, liberty_check.EDGE)


def test_missing_edge_log_fails(tmp_path):
    logs(tmp_path)
    (tmp_path / liberty_check.EDGE.log).unlink()
    with pytest.raises(SystemExit, match="there is no ngspice log .*liberty_check_edge.log"):
        liberty_check.main(["judge", str(EVERY), str(tmp_path)])


@pytest.mark.parametrize("old, new, message", [
    ("fall_transition (delay_template)", "fall_transitions (delay_template)", "no fall_transition table"),
    ("timing_sense : negative_unate;", "timing_sense : positive_unate;", "is positive_unate"),
])
def test_edge_library_without_its_table_or_sense_fails(tmp_path, old, new, message):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        liberty_check.read_transition(path, liberty_check.EDGE)


def test_place_writes_the_edge_include(tmp_path):
    assert liberty_check.main(["place", str(EVERY), str(tmp_path)]) == 0
    lines = (tmp_path / "edge_figures.inc").read_text().splitlines()
    assert lines[0].startswith("* written by pilot.timing.liberty_check") and "cell pc_ninv_1" in lines[0]
    assert lines[1:] == [".param edge_slew=0.02 edge_load=0.001"]


def test_edge_deck_reads_every_parameter_and_prints_every_figure():
    deck = (ROOT / "benches" / "liberty_check_edge.sp").read_text()
    assert deck.startswith("liberty_check_edge: ")
    written = set(re.findall(r"(\w+)=", liberty_check.edge_include(FAST, "small.lib")))
    assert written == {"edge_slew", "edge_load"}
    assert written <= set(re.findall(r"[a-z_0-9]+", deck.split(".control")[0]))
    echoed = re.findall(r'^echo "(\w+) = \$&\1"$', deck, re.M)
    assert sorted(echoed) == sorted(liberty_check.names(liberty_check.EDGE))
    assert re.search(r"^\.tran 1p \{t_stop\*1n\} 0 1p$", deck, re.M)


def test_make_runs_the_edge_deck():
    makefile = (ROOT / "Makefile").read_text()
    assert "\t$(call check_deck,liberty_check_edge)\n" in makefile
