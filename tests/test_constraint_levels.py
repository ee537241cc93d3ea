import re
import shutil
from pathlib import Path

import pytest

from pilot.timing import constraint_levels as levels
from pilot.timing.liberty_check import CheckError, read_printed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "constraint_levels"
LIBRARY = CASES / "levels.lib"
CLEAN = CASES / "clean.txt"
DECK = ROOT / "benches" / "constraint_levels.sp"

COPIES = {copy.name: copy for copy in levels.COPIES}


def values(**changes):
    found = read_printed(CLEAN, levels.wanted())
    found.update(changes)
    return found


def failures(**changes):
    return levels.judge(levels.read_figures(LIBRARY), values(**changes))[1]


def edited(tmp_path, old, new, count=1):
    text = LIBRARY.read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


def log_with(tmp_path, old, new):
    text = CLEAN.read_text()
    assert old in text
    path = tmp_path / levels.LOG
    path.write_text(text.replace(old, new))
    return path


# the committed inputs

def test_clean_run_passes():
    rows, found = levels.judge(levels.read_figures(LIBRARY), values())
    assert found == []
    assert [row[-1] for row in rows] == ["ok"] * 16


def test_figures_are_read_at_the_table_point():
    figures = levels.read_figures(LIBRARY)
    assert figures.corner.name == "tt"
    assert figures.loads == {"pc_ninv_1": 0.3, "pc_pinv_1": 0.25, "pc_ncarry_1": 0.3, "pc_pcarry_1": 0.3}
    assert figures.times == pytest.approx({
        "ninv_setup_a": 0.16, "ninv_ck": 0.26, "ninv_ckb": 1.44,
        "pinv_setup_a": 1.65, "pinv_ck": 1.70, "pinv_ckb": 1.39,
        "ncarry_setup_g": 0.162, "ncarry_setup_p": 0.148, "ncarry_setup_c": 0.145, "ncarry_ck": 0.27,
        "ncarry_ckb": 1.45,
        "pcarry_setup_gb": 1.66, "pcarry_setup_pb": 1.655, "pcarry_setup_cb": 1.649, "pcarry_ck": 1.77,
        "pcarry_ckb": 1.46})


def test_every_pin_of_every_dynamic_cell_has_a_copy():
    assert sorted(COPIES) == sorted([
        "ninv_setup_a", "ninv_ck", "ninv_ckb", "pinv_setup_a", "pinv_ck", "pinv_ckb",
        "ncarry_setup_g", "ncarry_setup_p", "ncarry_setup_c", "ncarry_ck", "ncarry_ckb",
        "pcarry_setup_gb", "pcarry_setup_pb", "pcarry_setup_cb", "pcarry_ck", "pcarry_ckb"])


# the swing rows

@pytest.mark.parametrize("name, high", [
    ("ninv_setup_a", False), ("ninv_ck", False), ("ninv_ckb", True),
    ("pinv_setup_a", True), ("pinv_ck", True), ("pinv_ckb", False),
    ("ncarry_setup_c", False), ("ncarry_ckb", True), ("pcarry_setup_cb", True), ("pcarry_ckb", False),
])
def test_each_copy_ends_at_its_level(name, high):
    assert COPIES[name].high is high


@pytest.mark.parametrize("name", sorted(COPIES))
def test_level_at_and_just_past_its_swing_row(name):
    limit = levels.HIGH_PCT if COPIES[name].high else levels.LOW_PCT
    past = limit - 0.01 if COPIES[name].high else limit + 0.01
    assert failures(**{f"{name}_pct": limit}) == []
    found = failures(**{f"{name}_pct": past})
    assert len(found) == 1
    assert "swing_high" in found[0] if COPIES[name].high else "swing_low" in found[0]


def test_a_low_level_fails_a_high_copy_and_a_high_level_a_low_one():
    assert len(failures(pinv_setup_a_pct=1.0, ninv_setup_a_pct=99.0)) == 2


# a stale include

@pytest.mark.parametrize("name, value", [
    ("placed_vdd_mv", 1080), ("placed_slew_ps", 20), ("placed_pinv_load_ff", 300),
    ("placed_ncarry_setup_p_ps", 149), ("placed_pcarry_ckb_ps", 1459),
])
def test_stale_placed_figure_fails(name, value):
    found = failures(**{name: value})
    assert len(found) == 1 and "stale" in found[0]


# the log

def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError, match="no ngspice log"):
        read_printed(tmp_path / levels.LOG, levels.wanted())


@pytest.mark.parametrize("old, new, message", [
    ("pcarry_ck_pct = 98.7\n", "", "lacks pcarry_ck_pct"),
    ("ninv_ckb_pct = 99", "ninv_ckb_pct = 9x9", "garbled"),
    ("pinv_ckb_pct = 1.1\n", "pinv_ckb_pct = 1.1\npinv_ckb_pct = 1.1\n", "printed twice"),
    ("placed_slew_ps = 150\n", "placed_slew_ps = 150\nError: no such vector t_setup\n", "no such vector"),
    ("placed_vdd_mv = 1200\n", "constraint_levels failed: the transient stopped early\nplaced_vdd_mv = 1200\n",
     "stopped early"),
])
def test_broken_log_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        read_printed(log_with(tmp_path, old, new), levels.wanted())


# the Liberty file

def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError):
        levels.read_figures(tmp_path / "none.lib")


def test_garbled_library_fails(tmp_path):
    path = edited(tmp_path, "values (\"1.41, 1.44, 1.51\");", "values (\"1.41, 1.44, 1.51\"")
    with pytest.raises(CheckError):
        levels.read_figures(path)


def test_library_at_no_corner_of_the_limits_fails(tmp_path):
    path = edited(tmp_path, "library (pilot_carry_tt_1p20V_25C)", "library (pilot_carry_tt_1p20V_85C)")
    with pytest.raises(CheckError, match="at no corner"):
        levels.read_figures(path)


def test_library_off_its_corner_voltage_fails(tmp_path):
    path = edited(tmp_path, "nom_voltage : 1.2;", "nom_voltage : 1.08;")
    with pytest.raises(CheckError, match="nom_voltage is not 1.2"):
        levels.read_figures(path)


def test_library_at_the_slow_corner_places_its_models(tmp_path):
    text = LIBRARY.read_text().replace("pilot_carry_tt_1p20V_25C", "pilot_carry_ss_1p08V_125C")
    text = text.replace("nom_voltage : 1.2;", "nom_voltage : 1.08;").replace("nom_temperature : 25;",
                                                                          "nom_temperature : 125;")
    path = tmp_path / "ss.lib"
    path.write_text(text)
    figures = levels.read_figures(path)
    placed = levels.include(figures, path, "/kit")
    assert "/kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in placed
    assert "cornerHBT.lib hbt_wcs" in placed
    assert ".temp 125" in placed
    assert ".param vdd=1.08 slew=0.15" in placed


@pytest.mark.parametrize("old, new, message", [
    ("cell (pc_pinv_1)", "cell (pc_pinv_2)", "cell"),
    ("pin (PB)", "pin (PX)", "pin"),
    ("timing_type : setup_falling;\n        fall_constraint", "timing_type : setup_falling;\n        rise_constraint",
     "fall_constraint"),
    ("timing_type : setup_falling;", "timing_type : hold_falling;", "setup_falling"),
    ("max_capacitance : 0.25;", "", "max_capacitance"),
    ("index_2 (\"0.02, 0.15, 0.6\");", "index_2 (\"0.02, 0.1, 0.6\");", "grid point"),
])
def test_library_without_a_figure_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        levels.read_figures(edited(tmp_path, old, new))


def test_width_at_its_ramps_fails_and_just_past_them_is_placed(tmp_path):
    # the ramps at 150 ps are 250 ps
    with pytest.raises(CheckError, match="no longer than its two ramps"):
        levels.read_figures(edited(tmp_path, "\"0.21, 0.26, 1.01\"", "\"0.21, 0.25, 1.01\""))
    figures = levels.read_figures(edited(tmp_path, "\"0.21, 0.26, 1.01\"", "\"0.21, 0.2501, 1.01\""))
    assert figures.times["ninv_ck"] == pytest.approx(0.2501)


@pytest.mark.parametrize("setup, good", [(0.0, False), (0.001, True), (5.999, True), (6.0, False)])
def test_setup_outside_the_characteriser_bounds_fails(tmp_path, setup, good):
    path = edited(tmp_path, "\"0.14, 0.16, 0.17\"", f"\"0.14, {setup:g}, 0.17\"")
    if good:
        assert levels.read_figures(path).times["ninv_setup_a"] == pytest.approx(setup)
    else:
        with pytest.raises(CheckError, match="outside 0 to 6 ns"):
            levels.read_figures(path)


# the include and the deck

def test_include_places_every_figure():
    placed = levels.include(levels.read_figures(LIBRARY), LIBRARY, "/kit")
    assert "cornerMOSlv.lib mos_tt" in placed and ".temp 25" in placed
    params = dict(re.findall(r"(\w+)=([0-9.e+-]+)", placed))
    assert float(params["vdd"]) == 1.2 and float(params["pinv_load"]) == 0.25
    assert float(params["pcarry_setup_pb"]) == pytest.approx(1.655)
    assert {name for name in params if name.endswith(("_ck", "_ckb")) or "_setup_" in name} == set(COPIES)


def test_deck_reads_every_parameter_and_prints_every_figure():
    deck = DECK.read_text()
    placed = levels.include(levels.read_figures(LIBRARY), LIBRARY, "/kit")
    for name in re.findall(r"(\w+)=", placed):
        assert re.search(rf"\b{name}\b", deck.split(".control")[0]), name
    loops = [line.split()[2:] for line in deck.splitlines() if line.startswith("foreach name")]
    assert sorted(loops[0]) == ["ncarry_load", "ninv_load", "pcarry_load", "pinv_load"]
    assert loops[1] == loops[2] and sorted(loops[1]) == sorted(COPIES)
    for copy in COPIES:
        assert f"meas tran {copy}_v find" in deck


def test_judge_from_the_command_line(tmp_path, capsys):
    shutil.copy(CLEAN, tmp_path / levels.LOG)
    assert levels.main(["judge", str(LIBRARY), str(tmp_path)]) == 0
    assert "pc_pcarry_1 CKB pulse width" in capsys.readouterr().out
    log_with(tmp_path, "pcarry_setup_gb_pct = 98.5", "pcarry_setup_gb_pct = 88.8")
    with pytest.raises(SystemExit, match="pc_pcarry_1 setup of GB of 1660.0 ps at tt: the output is at 88.80 %"):
        levels.main(["judge", str(LIBRARY), str(tmp_path)])


def test_place_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        levels.main(["place", str(LIBRARY), str(tmp_path)])
