from pathlib import Path

import pytest

from pilot import cells, characterise, sweep

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweep"
CORNER = characterise.Corner("tt", "tt", 1.2, 25)


def schematic_of(cell):
    return (ROOT / "cells" / f"{cell}.spice").read_text()


# schematics

@pytest.mark.parametrize("cell", ["pc_ninv_1", "pc_pinv_1"])
def test_present_sizes_give_the_schematic_back(cell):
    text = schematic_of(cell)
    assert sweep.schematic(text, sweep.PRESENT[cell]) == text


def test_changed_size_changes_its_line_alone():
    text = schematic_of("pc_pinv_1")
    changed = sweep.schematic(text, {**cells.PINV_SIZES, "MNC": (0.9, 0.13)})
    before, after = text.splitlines(), changed.splitlines()
    differing = [(old, new) for old, new in zip(before, after) if old != new]
    assert differing == [("XMNC Y CKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1",
                          "XMNC Y CKB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1")]


def test_device_without_size_fails():
    sizes = dict(cells.NINV_SIZES)
    del sizes["MNG"]
    with pytest.raises(sweep.SweepError, match="no size for MNG"):
        sweep.schematic(schematic_of("pc_ninv_1"), sizes)


def test_size_of_a_device_the_schematic_lacks_fails():
    with pytest.raises(sweep.SweepError, match="has no MPZ"):
        sweep.schematic(schematic_of("pc_ninv_1"), {**cells.NINV_SIZES, "MPZ": (0.3, 0.13)})


def test_garbled_device_line_fails():
    text = schematic_of("pc_ninv_1").replace("XMNG B2 F VSS VSS sg13_lv_nmos w=0.3u", "XMNG B2 F VSS VSS sg13_lv_nmos w=0.3")
    with pytest.raises(sweep.SweepError, match="cannot read the schematic line 'XMNG"):
        sweep.schematic(text, cells.NINV_SIZES)


def test_split_stacks_share_the_width_on_nodes_of_their_own():
    sizes = {**cells.NINV_SIZES, "MPB": (2.4, 0.13), "MPG": (2.4, 0.13)}
    lines = sweep.schematic(schematic_of("pc_ninv_1"), sizes, {"n2": 4}).splitlines()
    assert "XMPG_3 n2_3 F VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1" in lines
    assert "XMPB_4 B2 X n2_4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1" in lines
    assert not any(line.startswith(("XMPB ", "XMPG ")) for line in lines)


def test_split_off_the_grid_fails():
    sizes = {**cells.NINV_SIZES, "MPB": (1.0, 0.13), "MPG": (1.0, 0.13)}
    with pytest.raises(sweep.SweepError, match="does not split into 3 stacks"):
        sweep.schematic(schematic_of("pc_ninv_1"), sizes, {"n2": 3})


# strips

def test_present_strips():
    nmos, pmos = sweep.ninv_strips({})
    assert nmos[1] == ["X", ("A", "MNA"), "~n1", ("CK", "MNK"), "VSS", ("CKB", "MNI"), "CKBn"]
    assert pmos[0] == ["VDD", ("F", "MPK"), "X", ("CKBn", "MPX"), "VDD", ("F", "MPG"), "~n2", ("X", "MPB"), "B2"]
    assert pmos[3] == ["Y", ("F", "MPE"), "VDD", ("CKBn", "MPU"), "Y"]
    assert sweep.pinv_block(4, 3) == [
        "Y", ("A", "MPY"), "n1", ("CKn", "MPK"), "VDD", ("CKn", "MPK"), "n1", ("A", "MPY"), "Y",
        ("A", "MPY"), "n1", ("CKn", "MPK"), "VDD", ("CKn", "MPK"), "n1", ("A", "MPA"), "B1"]


@pytest.mark.parametrize("clocked, pulls", [(6, 4), (8, 6), (6, 3), (4, 6)])
def test_block_finger_counts(clocked, pulls):
    gates = [item[1] for item in sweep.pinv_block(clocked, pulls)[1::2]]
    assert (gates.count("MPK"), gates.count("MPY"), gates.count("MPA")) == (clocked, pulls, 1)
    assert gates[-1] == "MPA"


def test_odd_clocked_fingers_fail():
    with pytest.raises(sweep.SweepError, match="pairs of fingers"):
        sweep.pinv_block(5, 3)


def test_unequal_stack_counts_fail():
    with pytest.raises(sweep.SweepError, match="must agree"):
        sweep.ninv_strips({"MPB": 4, "MPG": 2})


def test_four_stacks_drawn():
    _, pmos = sweep.ninv_strips({"MPB": 4, "MPG": 4})
    gates = [item[1] for item in pmos[0][1::2]]
    assert (gates.count("MPB"), gates.count("MPG")) == (4, 4)
    assert pmos[0][-1] == "VDD"


def test_candidates():
    names = [candidate.name for candidate in sweep.CANDIDATES]
    assert len(names) == len(set(names))
    for candidate in sweep.CANDIDATES:
        candidate.sizes
    assert all(name in names for name in sweep.CHOSEN.values())
    with pytest.raises(sweep.SweepError, match="has no device MPZ"):
        sweep.n("x", "unknown device", MPZ=(0.3, 0.13)).sizes


# edges and energy

LOADS = {"small": 25.0, "large": 300.0}


def values(**changed):
    found = {}
    for key in LOADS:
        found |= {f"eval_{key}": 200e-12, f"restore_{key}": 300e-12, f"evaluated1_{key}": 0.0,
                  f"evaluated2_{key}": 0.0, f"restored1_{key}": 1.2, f"restored2_{key}": 1.2}
    found |= {"q_vdd": -150e-15, "q_ck": -10e-15, "q_ckb": -20e-15, "q1_reverse": 0.1, "q1_reverse_at": 16.164e-9,
              "q2_reverse": 0.05, "q2_reverse_at": 0.3e-9}
    return found | changed


def test_edges_and_energy():
    figures = sweep.edge_figures("pc_ninv_1", values(), LOADS, CORNER)
    assert figures["eval_small"] == pytest.approx(200)
    assert figures["restore_large"] == pytest.approx(300)
    assert figures["energy"] == pytest.approx(1.2 * 180)
    assert figures["clock_energy"] == pytest.approx(1.2 * 30)
    assert figures["q1_reverse_at"] == "CK rise + 64 ps"
    assert figures["q2_reverse_at"] == "300 ps"


def test_clock_offset_takes_the_latest_edge_before():
    assert sweep.clock_offset(0.5 + 10.4 + 0.25) == "CKB rise + 250 ps"
    assert sweep.clock_offset(5.7 + 0.01) == "CK rise + 10 ps"
    assert sweep.clock_offset(0.5 + 10.4 + 5.138) == "CKB fall + 138 ps"
    assert sweep.clock_offset(5.7 + 5.0) == "CK fall + 0 ps"


def test_level_just_inside_its_rail_passes():
    sweep.edge_figures("pc_ninv_1", values(restored2_large=0.95 * 1.2 + 1e-4), LOADS, CORNER)


def test_level_just_short_of_its_rail_fails():
    with pytest.raises(sweep.SweepError, match="300 fF: Y is 1.140 V at the end of restore 2"):
        sweep.edge_figures("pc_ninv_1", values(restored2_large=0.95 * 1.2 - 1e-4), LOADS, CORNER)


def test_p_cell_levels_are_the_other_way_round():
    flipped = {key: 1.2 - value for key, value in values().items() if key.startswith(("evaluated", "restored"))}
    sweep.edge_figures("pc_pinv_1", values(**flipped), LOADS, CORNER)
    with pytest.raises(sweep.SweepError, match="end of evaluation 1, short of 1.2 V"):
        sweep.edge_figures("pc_pinv_1", values(), LOADS, CORNER)


def test_edge_after_its_phase_fails():
    with pytest.raises(sweep.SweepError, match="eval edge of 5001 ps"):
        sweep.edge_figures("pc_ninv_1", values(eval_small=5.001e-9), LOADS, CORNER)


def test_edge_before_the_clock_fails():
    with pytest.raises(sweep.SweepError, match="restore edge of -1 ps"):
        sweep.edge_figures("pc_ninv_1", values(restore_small=-1e-12), LOADS, CORNER)


def test_deck_measures_energy_on_the_25_ff_copy():
    netlist = ROOT / "tests" / "cases" / "sweep" / "cell.spice"
    text, names = sweep.edges_deck("pc_ninv_1", netlist, LOADS, CORNER, "/nokit")
    assert "q_vdd" in names and "eval_large" in names
    assert ".meas tran q_vdd integ i(vvdd_small)" in text
    assert "c_large y_large 0 300f" in text
    _, names = sweep.edges_deck("pc_ninv_1", netlist, {"sizing": 45.0}, CORNER, "/nokit")
    assert "q_vdd" not in names


def test_deck_of_a_missing_netlist_fails():
    with pytest.raises(characterise.CharacteriseError, match="no extracted netlist"):
        sweep.edges_deck("pc_ninv_1", CASES / "absent.spice", LOADS, CORNER, "/nokit")


# loads

def test_sizing_load_from_the_committed_liberty_file():
    capacitance = sweep.committed_capacitance("pc_pinv_1")
    assert 1 < capacitance < 20
    assert sweep.sizing_load("pc_ninv_1", capacitance) == pytest.approx(4 * capacitance + 20)


def test_missing_liberty_file_fails():
    with pytest.raises(sweep.SweepError, match="no input capacitance of pc_pinv_1 A"):
        sweep.committed_capacitance("pc_pinv_1", CASES / "absent.lib")


# swing

def test_swing_figures_take_the_worst_of_each_cell():
    figures = sweep.swing_figures(CASES / "swing.log")
    assert figures["swing_high"]["pc_ninv_1"] == pytest.approx(99.998888889)
    assert figures["swing_high"]["pc_pinv_1"] == pytest.approx(99.99)
    assert figures["swing_low"]["pc_ninv_1"] == pytest.approx(-0.003664597222)
    assert figures["swing_low"]["pc_pinv_1"] == pytest.approx(0.017231592593)
    assert figures["static_current"]["pc_pinv_1"] == pytest.approx(0.06818947)


def test_swing_worst_in_the_other_order(tmp_path):
    text = (CASES / "swing.log").read_text()
    text = text.replace("p_high_pct = 1.0000000000e+02", "p_high_pct = 9.9980000000e+01")
    text = text.replace("p_low_pct2 = 1.6869138889e-02", "p_low_pct2 = 2.0000000000e-02")
    (tmp_path / "run.log").write_text(text)
    figures = sweep.swing_figures(tmp_path / "run.log")
    assert figures["swing_high"]["pc_pinv_1"] == pytest.approx(99.98)
    assert figures["swing_low"]["pc_pinv_1"] == pytest.approx(0.02)


@pytest.mark.parametrize("old, new, message", [
    ("p_static = 6.8189470000e-02\n", "", "prints no p_static"),
    ("n_rev = 7.0029558128e-02", "n_rev = 7.00295x-02", "n_rev reads"),
    ("n_rev = 7.0029558128e-02", "n_rev = nan", "n_rev reads 'nan'"),
    ("p_vce = 1.2111218481e+00", "p_vce = 1.2111218481e+00\nn_static = 1.0", "n_static is printed twice"),
])
def test_swing_log_faults_fail(tmp_path, old, new, message):
    text = (CASES / "swing.log").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    with pytest.raises(sweep.SweepError, match=message):
        sweep.swing_figures(tmp_path / "run.log")


def test_missing_swing_log_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="there is no"):
        sweep.swing_figures(tmp_path / "run.log")


def test_swing_pair_of_one_cell_fails(tmp_path, capsys):
    assert sweep.main(["--swing", "n0", "n1", "--out", str(tmp_path)]) == 1
    assert "one candidate of each cell" in capsys.readouterr().err


def test_more_jobs_than_allowed_fail():
    with pytest.raises(SystemExit):
        sweep.main(["--jobs", "4"])


def test_unknown_candidate_fails():
    with pytest.raises(SystemExit):
        sweep.main(["--only", "n99"])


# drawing and the table

def test_drawn_candidate_and_its_schematic(tmp_path):
    candidate = next(c for c in sweep.CANDIDATES if c.name == "p14")
    assert sweep.draw(candidate, tmp_path) == 46
    assert (tmp_path / "build" / "gds" / "pc_pinv_1.gds").stat().st_size > 0
    text = (tmp_path / "cells" / "pc_pinv_1.spice").read_text()
    assert "XMPK n1 CKn VDD VDD sg13_lv_pmos w=3.6u l=0.13u" in text
    assert (tmp_path / "cells" / "pc_ninv_1.spice").read_text() == schematic_of("pc_ninv_1")


def test_table_marks_the_chosen_points():
    figures = {key: 100.0 for key in ("eval_small", "eval_sizing", "eval_large", "restore_small", "restore_sizing",
                                      "restore_large", "energy", "a_ff", "q1_reverse", "q2_reverse")}
    results = {c.name: {**figures, "cell": c.cell, "sites": 46, "sizing_ff": 45.0, "q1_reverse_at": "CK rise + 1 ps",
                        "q2_reverse_at": "CK rise + 2 ps"} for c in sweep.CANDIDATES}
    paired = {cell: {"load_ff": 40.0, "eval_sizing": 1.0, "restore_sizing": 2.0} for cell in sweep.GENERATORS}
    point = {row: {cell: 1.0 for cell in sweep.GENERATORS} for row in sweep.SWING_ROWS}
    swing = {where: point for where in sweep.SWING_POINTS}
    info = {"commit": "abc1234", "dirty": [], "seconds": 61, "runs": 4, "jobs": 3}
    text = sweep.table(results, paired, swing, swing, info, "make sweep")
    assert text.startswith(".. generated by ``make sweep`` at commit abc1234; do not edit")
    assert "in 1 min 1 s" in text
    assert f"   * - **{sweep.CHOSEN['pc_ninv_1']}**" in text
    assert "MPB, MPG 2.4 (4 stacks)" in text
    assert not any(line != line.rstrip() for line in text.splitlines())


def test_size_text_of_stacks_and_fingers():
    found = {c.name: c for c in sweep.CANDIDATES}
    assert sweep.size_text(found["n0"]) == "present sizes"
    assert sweep.size_text(found["n15"]) == ("MNA, MNK 2.4 (2 stacks); MPB, MPG 2.4 (4 stacks); MPU 1.2 (2 fingers); "
                                             "MNI, MN1 0.6")
    assert sweep.size_text(found["p9"]) == "MNC 1.2 (2 fingers)"
    assert sweep.size_text(sweep.p("x", "long MNH", MNH=(0.3, 4.0))) == "MNH 0.3 / 4"
