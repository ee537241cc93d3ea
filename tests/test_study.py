import subprocess
from pathlib import Path

import pytest

from pilot.study import study

CASES = Path(__file__).resolve().parent / "cases" / "study"


def case(name):
    return (CASES / name).read_text()


def point(**figures):
    values = {"high": 100.0, "low": 0.0, "drift": 0.0, "rev": 0.0, "vce": 1.2, "static": 0.0}
    values.update(figures)
    return values


# log

def test_clean_log():
    found = study.figures(case("clean.txt"))
    assert found["n"]["high_pct"] == pytest.approx(34.21770)
    assert found["n"]["rev"] == pytest.approx(0.1662762)
    assert found["p"]["low_pct2"] == pytest.approx(91.28550)
    assert found["p"]["static"] == pytest.approx(17.10348)


def test_garbled_figure_fails():
    with pytest.raises(study.StudyError, match="garbled figure .* n_rev = 1.66276x-01"):
        study.figures(case("garbled.txt"))


def test_missing_figure_fails():
    with pytest.raises(study.StudyError, match="lacks p_static"):
        study.figures(case("missing.txt"))


def test_empty_figure_fails():
    text = case("clean.txt").replace("n_vce = 1.255942e+00", "n_vce =")
    with pytest.raises(study.StudyError, match="garbled figure .* n_vce"):
        study.figures(text)


def test_nan_figure_fails():
    text = case("clean.txt").replace("n_drift_pct = 3.888139e+01", "n_drift_pct = nan")
    with pytest.raises(study.StudyError, match="n_drift_pct is nan"):
        study.figures(text)


def test_figure_printed_twice_fails():
    text = case("clean.txt") + "n_static = 1.0e+00\n"
    with pytest.raises(study.StudyError, match="n_static is printed twice"):
        study.figures(text)


def test_ngspice_error_fails():
    with pytest.raises(study.StudyError, match="ngspice error in log line 258"):
        study.figures(case("error.txt"))


def test_timestep_too_small_fails():
    with pytest.raises(study.StudyError, match="timestep too small"):
        study.figures(case("timestep.txt"))


def test_failed_measurement_fails():
    text = case("clean.txt") + " meas tran in1 avg i(vddn3) from=12.4375n to=12.9375n failed!\n"
    with pytest.raises(study.StudyError, match="failed measurement"):
        study.figures(text)


# worst of the two loads

def test_worse_load_in_both_orders():
    raw = {"high_pct": 96.0, "high_pct2": 94.0, "low_pct": 4.0, "low_pct2": 6.0,
           "drift_pct": 1.0, "rev": 0.1, "vce": 1.2, "static": 0.1}
    swapped = dict(raw, high_pct=94.0, high_pct2=96.0, low_pct=6.0, low_pct2=4.0)
    for figures in (raw, swapped):
        cell = study.cell_figures(figures)
        assert (cell["high"], cell["low"]) == (94.0, 6.0)


# limits

def test_at_each_limit_works():
    edge = point(high=95.0, low=5.0, drift=10.0, rev=0.8, static=1.0)
    assert study.failed_rows(edge) == []
    assert study.working(edge)


@pytest.mark.parametrize("figure, value, row", [
    ("high", 94.99, "swing_high"),
    ("low", 5.01, "swing_low"),
    ("drift", 10.01, "hold"),
    ("rev", 0.801, "npn_reverse_vbe"),
    ("static", 1.001, "static_current"),
])
def test_past_each_limit_fails(figure, value, row):
    assert study.failed_rows(point(**{figure: value})) == [row]


@pytest.mark.parametrize("figure, value, works", [
    ("high", 94.99, False), ("low", 5.01, False), ("drift", 10.01, False),
    ("rev", 0.801, True), ("static", 1.001, True),
])
def test_working_means_swing_and_hold(figure, value, works):
    assert study.working(point(**{figure: value})) is works


def test_no_figures_never_work():
    assert not study.working(None)


def test_rating_marks():
    assert study.outside_rating(1.32, point(rev=1.0, vce=1.4)) == ""
    assert study.outside_rating(1.33, point()) == "V"
    assert study.outside_rating(1.2, point(rev=1.001)) == "R"
    assert study.outside_rating(1.2, point(vce=1.401)) == "C"
    assert study.outside_rating(1.5, None) == "V"


# lowest working VDD

def test_lowest_working_in_both_orders():
    fails, works = point(high=90.0), point()
    rising = {0.90: fails, 0.95: works, 1.00: works}
    falling = {1.00: works, 0.95: works, 0.90: fails}
    assert study.lowest_working(rising) == (0.95, True)
    assert study.lowest_working(falling) == (0.95, True)


def test_lowest_working_with_a_gap_above():
    works = point()
    assert study.lowest_working({0.90: works, 0.95: point(low=6.0), 1.00: works}) == (0.90, False)
    assert study.lowest_working({1.00: works, 0.95: None, 0.90: works}) == (0.90, False)


def test_lowest_working_none():
    assert study.lowest_working({0.90: point(drift=11.0), 0.95: None}) == (None, False)


# deck

def build(bench=None, process="tt", n=("cell_n.sp", "test_ninv"), p=("cell_p.sp", "test_pinv")):
    return study.deck(bench if bench is not None else case("bench.sp"), process, 1.08, -40,
                      n[0], n[1], p[0], p[1], root=CASES)


def test_deck_renames_cells_under_test_only():
    lines = build().splitlines()
    instances = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("X")}
    assert instances == {"XDN1": "test_ninv", "XLN1": "pc_ninv_1", "XDP1": "test_pinv", "XLP1": "pc_ninv_1"}


def test_deck_header_replaces_models_supply_and_temperature():
    lines = build(process="ss").splitlines()
    assert lines[0] == "small bench of the deck builder"
    directives = [line for line in lines if line.startswith((".lib", ".include", ".param", ".temp"))]
    assert directives == [".lib cornerMOSlv.lib mos_ss", ".lib cornerHBT.lib hbt_wcs",
                          f".include {CASES / 'cells/pc_ninv_1.spice'}", f".include {CASES / 'cell_n.sp'}",
                          f".include {CASES / 'cell_p.sp'}", ".param vdd=1.08", ".temp -40", ".param load=10f"]
    assert ".ic v(xdn1.b1)=0 v(xdn1.b2)=0 v(xdp1.b1)=0 v(xdp1.b2)=0 v(yn)=0 v(yp)=0" in lines


def test_deck_includes_the_load_cell_once():
    text = build(n=("cells/pc_ninv_1.spice", "pc_ninv_1"))
    assert text.count(".include") == 2


def test_deck_unknown_process_fails():
    with pytest.raises(study.StudyError, match="unknown process 'nokit'"):
        build(process="nokit")


def test_deck_missing_cell_file_fails():
    with pytest.raises(study.StudyError, match="no subcircuit file absent.sp"):
        build(n=("absent.sp", "test_ninv"))


def test_deck_wrong_cell_name_fails():
    with pytest.raises(study.StudyError, match="cell_n.sp defines no subcircuit other_ninv"):
        build(n=("cell_n.sp", "other_ninv"))


def test_deck_unknown_cell_under_test_fails():
    bench = case("bench.sp").replace("XDP1 a ck ckb yp vdd 0 pc_pinv_1", "XDP1 a ck ckb yp vdd 0 pc_nand2_1")
    with pytest.raises(study.StudyError, match="XDP1 is not an instance"):
        build(bench)


def test_deck_without_cells_under_test_fails():
    bench = "\n".join(line for line in case("bench.sp").splitlines() if not line.startswith("XD"))
    with pytest.raises(study.StudyError, match="no cell under test"):
        build(bench)


def test_deck_sets_the_step_limit():
    lines = build().splitlines()
    start = lines.index(".control")
    assert lines[start + 1:start + 3] == [f"stop after {study.STEP_LIMIT}", "run"]


@pytest.mark.parametrize("control, count", [("", 0), (".control\nrun\n.endc\n.control\n", 2)])
def test_deck_needs_one_control_block(control, count):
    bench = case("bench.sp").replace(".control\nrun\n.endc\n", control)
    with pytest.raises(study.StudyError, match=f"has {count} .control blocks, not one"):
        build(bench)


def test_deck_of_the_swing_bench():
    library = study.variant("library")
    paper = study.variant("paper")
    text = study.deck(study.BENCH.read_text(), "tt", 1.2, 25, paper.n_file, paper.n_cell,
                      library.p_file, library.p_cell)
    lines = text.splitlines()
    cells = [line.split()[-1] for line in lines if line.startswith("XD")]
    assert cells and set(cells) == {"study_paper_ninv", "pc_pinv_1", "pc_ncarry_1", "pc_pcarry_1"}
    for path in study.CARRY_FILES.values():
        assert f".include {study.ROOT / path}" in lines
    # the study's own line, then the bench's for the P carry copies
    held = [line.split() for line in lines if line.startswith(".ic ")]
    assert len(held) == 4
    assert "v(xdca2.b2)=0" in held[0] and "v(cb_a2)=0" in held[0]
    assert "v(xdpa2.b1)=0" in held[0] and "v(c_pa2)=0" in held[0]


@pytest.mark.parametrize("carry", ["pc_ncarry_1", "pc_pcarry_1"])
def test_deck_carry_without_its_schematic_fails(carry):
    bench = case("bench.sp").replace("XDP1 a ck ckb yp vdd 0 pc_pinv_1",
                                     f"XDP1 a ck ckb yp vdd 0 pc_pinv_1\nXDC1 a a a ck ckb cb vdd 0 {carry}")
    with pytest.raises(study.StudyError, match=f"cells/{carry}.spice defines no subcircuit {carry}"):
        build(bench)


# runs

def test_every_variant_is_recorded_once_for_each_of_its_kinds():
    found = study.figures(case("clean.txt"))
    recorded = []
    for n, p in study.pairs():
        rows = study.rows_of(study.Run("corners", n, p, "tt", 1.2, 25), found)
        recorded += [(row["kind"], row["variant"]) for row in rows]
    expected = [("n", row.name) for row in study.VARIANTS if row.n_file]
    expected += [("p", row.name) for row in study.VARIANTS if row.p_file]
    assert sorted(recorded) == sorted(expected)


def test_filler_rows_are_dropped():
    run = study.Run("sweep", study.FILLER, "keeper", "tt", 1.2, 25)
    found = study.figures(case("clean.txt"))
    rows = study.rows_of(run, found)
    assert [(row["kind"], row["variant"]) for row in rows] == [("p", "keeper")]
    assert float(rows[0]["low"]) == pytest.approx(91.46042)


def test_nonzero_exit_fails(monkeypatch, tmp_path):
    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, stdout=case("clean.txt"))
    monkeypatch.setattr(study.subprocess, "run", fake)
    run = study.Run("corners", "paper", "paper", "tt", 1.2, 25)
    with pytest.raises(study.StudyError, match="ngspice exited with 1"):
        study.simulate(run, study.BENCH.read_text(), "", tmp_path)


def test_log_of_a_run_is_judged(monkeypatch, tmp_path):
    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout=case("timestep.txt"))
    monkeypatch.setattr(study.subprocess, "run", fake)
    run = study.Run("corners", "paper", "paper", "tt", 1.2, 25)
    with pytest.raises(study.StudyError, match="log: timestep too small"):
        study.simulate(run, study.BENCH.read_text(), "", tmp_path)
    assert (study.folder(run, tmp_path) / "deck.sp").is_file()


def test_run_at_the_step_limit_fails(monkeypatch, tmp_path):
    def fake(*args, **kwargs):
        assert "timeout" not in kwargs
        return subprocess.CompletedProcess(args, 1, stdout=case("limit.txt"))
    monkeypatch.setattr(study.subprocess, "run", fake)
    monkeypatch.setattr(study, "STEP_LIMIT", 1000)
    run = study.Run("corners", "library", "library", "tt", 1.2, 25)
    with pytest.raises(study.StudyError, match="log: ngspice stopped the run at its limit of 1000 time points"):
        study.simulate(run, study.BENCH.read_text(), "", tmp_path)
    assert "stop after 1000" in (study.folder(run, tmp_path) / "deck.sp").read_text().splitlines()


# results

def test_results_round_trip_and_tables(tmp_path):
    found = study.figures(case("clean.txt"))
    rows = []
    for vdd in (1.2, 1.25):
        rows += study.rows_of(study.Run("sweep", "paper", "paper", "tt", vdd, 25), found, tmp_path)
    error = study.StudyError("run folder/log: timestep too small in log line 14")
    rows += study.rows_of(study.Run("sweep", "paper", "paper", "tt", 1.3, 25), error, tmp_path)
    info = {"command": "python -m pilot.study.study sweep -j 8", "commit": "0000000", "dirty": ["benches/swing.sp"],
            "runs": 3, "jobs": 8, "seconds": 75.0, "date": "today"}
    study.write_results("sweep", rows, info, tmp_path)
    read, about = study.read_results("sweep", tmp_path)
    assert about == info
    assert [row["point"] is None for row in read] == [False, False, False, False, True, True]
    text = "\n".join(study.sweep_tables(read, about))
    assert "at commit 0000000 with uncommitted changes to ``benches/swing.sp``" in text
    assert "1 min 15 s" in text
    assert "     - err" in text


def test_garbled_results_fail(tmp_path):
    study.write_results("corners", [], {}, tmp_path)
    table = tmp_path / "corners.csv"
    table.write_text(table.read_text() + "corners,n,paper,tt,1.2x,25,ok,1,1,1,1,1,1,run\n")
    with pytest.raises(study.StudyError, match="line 2 is garbled"):
        study.read_results("corners", tmp_path)


def test_half_written_results_fail(tmp_path):
    study.write_results("corners", [], {}, tmp_path)
    (tmp_path / "corners.json").unlink()
    with pytest.raises(study.StudyError, match="missing"):
        study.read_results("corners", tmp_path)


def test_tables_name_each_run_once():
    found = study.figures(case("clean.txt"))
    rows = [dict(row, vdd=float(row["vdd"]), temp=int(row["temp"]),
                 point={key: float(row[key]) for key in study.NUMBERS})
            for row in study.rows_of(study.Run("corners", "paper", "paper", "tt", 1.2, 25), found)]
    info = {"command": "python -m pilot.study.study all -j 8", "commit": "0000000", "dirty": [],
            "runs": 1, "jobs": 8, "seconds": 30.0, "date": "today"}
    text = study.tables((rows, info), (rows, info))
    assert text.splitlines()[0] == ".. generated by ``python -m pilot.study.study all -j 8`` at commit 0000000; do not edit"
    later = dict(info, command="python -m pilot.study.study sweep -j 4", commit="1111111")
    first = study.tables((rows, info), (rows, later)).splitlines()[0]
    assert "commit 0000000 and ``python -m pilot.study.study sweep -j 4`` at commit 1111111" in first
    with pytest.raises(study.StudyError, match="neither"):
        study.tables(None, None)


def test_rounded_negative_zero_drops_its_sign():
    assert study.number(-0.0004, 1) == "0.0"
    assert study.number(-0.06, 1) == "-0.1"


# runs

def test_one_kind_variants_run_beside_the_filler():
    rows = (study.Variant("both", "n.sp", "n", "p.sp", "p", ""),
            study.Variant("n_only", "n.sp", "n", None, None, ""),
            study.Variant("p_only", None, None, "p.sp", "p", ""))
    assert study.pairs(rows) == [("both", "both"), ("n_only", study.FILLER), (study.FILLER, "p_only")]
