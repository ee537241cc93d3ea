import re
from concurrent.futures import Future
from pathlib import Path

import gdstk
import pytest

from pilot.layout import cellroute, cells, row, tech
from pilot.study import sweep
from pilot.timing import characterise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweep"
CORNER = characterise.Corner("tt", "tt", 1.2, 25)


def schematic_of(cell):
    return (ROOT / "cells" / f"{cell}.spice").read_text()


# schematics

@pytest.mark.parametrize("cell", ["pc_ninv_1", "pc_pinv_1"])
def test_chosen_sizes_give_the_schematic_back(cell):
    text = schematic_of(cell)
    assert sweep.schematic(text, sweep.CHOSEN_SIZES[cell]) == text


def test_changed_size_changes_its_line_alone():
    text = schematic_of("pc_pinv_1")
    w, l = cells.PINV_SIZES["MNC"]
    changed = sweep.schematic(text, {**cells.PINV_SIZES, "MNC": (w + 0.3, l)})
    line = next(line for line in text.splitlines() if line.startswith("XMNC "))
    expected = re.sub(r" w=\S+u ", f" w={w + 0.3:g}u ", line)
    before, after = text.splitlines(), changed.splitlines()
    assert [(old, new) for old, new in zip(before, after) if old != new] == [(line, expected)]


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


# candidates

def test_candidates():
    names = [candidate.name for candidate in sweep.CANDIDATES]
    assert len(names) == len(set(names))
    for candidate in sweep.CANDIDATES:
        candidate.sizes
    for cell in sweep.GENERATORS:
        chosen = next(c for c in sweep.CANDIDATES if c.name == sweep.CHOSEN[cell])
        assert chosen.cell == cell and chosen.sizes == sweep.CHOSEN_SIZES[cell]
        before = next(c for c in sweep.CANDIDATES if c.name == sweep.BEFORE_NAMES[cell])
        assert before.cell == cell and sorted(before.changes) == sorted(sweep.CHOSEN_SIZES[cell])


def test_unknown_device_fails():
    with pytest.raises(sweep.SweepError, match="has no device MPZ"):
        sweep.n("x", MPZ=0.3).sizes


def test_size_text_lists_what_differs_from_the_chosen_point():
    w, l = cells.PINV_SIZES["MNC"]
    assert sweep.size_text(sweep.Candidate("pc_pinv_1", "x", label="chosen")) == "chosen"
    assert sweep.size_text(sweep.Candidate("pc_pinv_1", "x", {"MNC": (w, l)}, "before")) == "before"
    changed = sweep.Candidate("pc_pinv_1", "x", {"MNC": (w + 0.3, l), "MN2": (w + 0.3, l), "MNH": (0.3, 4.0)}, "before")
    assert sweep.size_text(changed) == f"before: MNC, MN2 {w + 0.3:g}; MNH 0.3 / 4"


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
    figures = sweep.swing_figures(CASES / "swing.txt")
    assert figures["swing_high"]["pc_ninv_1"] == pytest.approx(99.998888889)
    assert figures["swing_high"]["pc_pinv_1"] == pytest.approx(99.99)
    assert figures["swing_low"]["pc_ninv_1"] == pytest.approx(-0.003664597222)
    assert figures["swing_low"]["pc_pinv_1"] == pytest.approx(0.017231592593)
    assert figures["static_current"]["pc_pinv_1"] == pytest.approx(0.06818947)


def test_swing_worst_in_the_other_order(tmp_path):
    text = (CASES / "swing.txt").read_text()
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
    text = (CASES / "swing.txt").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    with pytest.raises(sweep.SweepError, match=message):
        sweep.swing_figures(tmp_path / "run.log")


def test_missing_swing_log_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="there is no"):
        sweep.swing_figures(tmp_path / "run.log")


def test_more_jobs_than_allowed_fail():
    with pytest.raises(SystemExit):
        sweep.main(["--jobs", "4"])


def test_unknown_candidate_fails():
    with pytest.raises(SystemExit):
        sweep.main(["--only", "n99"])



# drawing

def boundary_cell(name, sites):
    cell = gdstk.Cell(name)
    number, datatype = tech.layer("prBoundary")
    cell.add(gdstk.rectangle((0, 0), (sites * row.SITE_WIDTH, row.ROW_HEIGHT), layer=number, datatype=datatype))
    return cell


def test_candidate_drawn_by_the_generator_with_its_sizes(tmp_path, monkeypatch):
    given = []
    monkeypatch.setitem(sweep.GENERATORS, "pc_pinv_1", lambda sizes: given.append(sizes) or boundary_cell("pc_pinv_1", 7))
    w, l = cells.PINV_SIZES["MNC"]
    candidate = sweep.Candidate("pc_pinv_1", "x", {"MNC": (w + 0.3, l)})
    assert sweep.draw(candidate, tmp_path) == 7
    assert given == [candidate.sizes]
    assert (tmp_path / "build" / "gds" / "pc_pinv_1.gds").stat().st_size > 0
    assert f"XMNC Y CKB VSS VSS sg13_lv_nmos w={w + 0.3:g}u" in (tmp_path / "cells" / "pc_pinv_1.spice").read_text()
    assert (tmp_path / "cells" / "pc_ninv_1.spice").read_text() == schematic_of("pc_ninv_1")


def test_chosen_point_is_the_cell_as_built(tmp_path):
    chosen = next(c for c in sweep.CANDIDATES if c.name == sweep.CHOSEN["pc_pinv_1"])
    assert sweep.draw(chosen, tmp_path) == sweep.sites_of(cells.pinv())
    for cell in sweep.GENERATORS:
        assert (tmp_path / "cells" / f"{cell}.spice").read_text() == schematic_of(cell)


def test_cell_without_one_boundary_fails():
    with pytest.raises(sweep.SweepError, match="has 0 boundaries"):
        sweep.sites_of(gdstk.Cell("pc_pinv_1"))


# a failed candidate is listed, not dropped

def done(value=None, error=None):
    future = Future()
    if error:
        future.set_exception(error)
    else:
        future.set_result(value)
    return future


EDGE_FIGURES = {"eval_small": 150.0, "eval_sizing": 160.0, "eval_large": 200.0, "restore_small": 120.0,
                "restore_sizing": 130.0, "restore_large": 500.0, "energy": 250.0, "clock_energy": 20.0,
                "q1_reverse": 0.1, "q1_reverse_at": "CK rise + 1 ps", "q2_reverse": 0.2,
                "q2_reverse_at": "CK rise + 2 ps"}


class Simulated:
    def __init__(self, stopped=()):
        self.stopped = stopped

    def submit(self, candidate, netlist, loads):
        error = sweep.SweepError("Y is 0.200 V at the end of evaluation 1") if candidate.name in self.stopped else None
        return {"edges": done(EDGE_FIGURES, error), "a_ff": done(6.0)}


def test_run_lists_each_failure_with_its_reason(tmp_path, monkeypatch):
    def draw(candidate, folder):
        if candidate.name == "n2":
            raise cellroute.Unroutable("pc_ninv_1: no track for CKBn")
        return 44

    def extract(folder, cell):
        if Path(folder).name == "n3":
            raise sweep.SweepError("signoff extract of pc_ninv_1 failed: mismatch")
        return Path(folder) / "extracted" / f"{cell}.spice"

    monkeypatch.setattr(sweep, "draw", draw)
    monkeypatch.setattr(sweep, "extract", extract)
    monkeypatch.setattr(sweep, "committed_capacitance", lambda cell: 6.0)
    names = ["n0", "n2", "n3", "n5", "p0"]
    candidates = [c for c in sweep.CANDIDATES if c.name in names]
    results = sweep.run(candidates, tmp_path, Simulated(stopped=("n5",)))
    assert list(results) == names
    assert results["n2"] == {"cell": "pc_ninv_1", "failed": "does not route: pc_ninv_1: no track for CKBn"}
    assert results["n3"]["failed"] == "signoff extract of pc_ninv_1 failed: mismatch"
    assert results["n5"]["failed"] == "stopped: Y is 0.200 V at the end of evaluation 1"
    assert results["n0"]["sites"] == 44 and results["n0"]["sizing_ff"] == pytest.approx(44.0)
    assert "failed" not in results["p0"]


def test_garbled_schematic_stops_the_run(tmp_path, monkeypatch):
    def draw(candidate, folder):
        raise sweep.SweepError("cannot read the schematic line 'XMNC'")

    monkeypatch.setattr(sweep, "draw", draw)
    monkeypatch.setattr(sweep, "committed_capacitance", lambda cell: 6.0)
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.run(sweep.CANDIDATES[:1], tmp_path, Simulated())


@pytest.mark.parametrize("failing", ["n0", "pb"])
def test_chosen_or_before_point_without_figures_stops_the_sweep(tmp_path, monkeypatch, capsys, failing):
    def run(candidates, out, simulator):
        return {c.name: {"cell": c.cell, "failed": "does not route: x"} if c.name == failing
                else {"cell": c.cell, **EDGE_FIGURES} for c in candidates}

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(sweep.shutil, "which", lambda tool: f"/bin/{tool}")
    monkeypatch.setattr(sweep, "provenance", lambda: {"commit": "abc1234", "dirty": []})
    monkeypatch.setattr(sweep, "Simulator", lambda jobs, pdk_root: type("Idle", (), {"pool": sweep.ThreadPoolExecutor(1)})())
    monkeypatch.setattr(sweep, "run", run)
    assert sweep.main(["--out", str(tmp_path), "--table", str(tmp_path / "table.rst")]) == 1
    assert f"{failing} does not route: x" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


# the table

def table_of(failed=None):
    results = {c.name: {**EDGE_FIGURES, "cell": c.cell, "sites": 46, "a_ff": 6.0, "sizing_ff": 45.0}
               for c in sweep.CANDIDATES}
    for name, reason in (failed or {}).items():
        results[name] = {"cell": results[name]["cell"], "failed": reason}
    paired = {cell: {"load_ff": 40.0, "eval_sizing": 1.0, "restore_sizing": 2.0} for cell in sweep.GENERATORS}
    point = {row_name: {cell: 1.0 for cell in sweep.GENERATORS} for row_name in sweep.SWING_ROWS}
    swing = {where: point for where in sweep.SWING_POINTS}
    info = {"commit": "abc1234", "dirty": [], "seconds": 61, "runs": 4, "jobs": 3}
    return sweep.table(results, paired, swing, swing, info, "make sweep")


def test_table_marks_the_chosen_points():
    text = table_of()
    assert text.startswith(".. generated by ``make sweep`` at commit abc1234; do not edit")
    assert "in 1 min 1 s" in text
    assert f"   * - **{sweep.CHOSEN['pc_ninv_1']}**\n     - chosen\n" in text
    assert "Not measured because" not in text
    assert not any(line != line.rstrip() for line in text.splitlines())


def test_table_lists_a_failed_candidate_with_its_reason():
    text = table_of({"p3": "does not route: pc_pinv_1: no track for CKn"})
    block = text[text.index("   * - p3\n"):].split("   * - ")[1].splitlines()
    assert block[-1] == "     - does not route: pc_pinv_1: no track for CKn"
    assert block.count("     -") == 9
    assert text.count("Not measured because") == 1
    count = len(sweep.CANDIDATES)
    assert f"{count} candidates drawn by the cells' generators, {count - 1} of them extracted and measured" in text
