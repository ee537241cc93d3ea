from pathlib import Path

import pytest

from pilot.block import blockreport

CASES = Path(__file__).resolve().parent / "cases" / "block"
CLEAN = [CASES / name for name in ("small.def", "small.lef", "flow_clean.txt", "route_clean.drc.rpt")]


def case(name):
    return (CASES / name).read_text()


def summary(def_text=None, lef_text=None, log=None, drc=None):
    return blockreport.summary(def_text if def_text is not None else case("small.def"),
                               lef_text if lef_text is not None else case("small.lef"),
                               log if log is not None else case("flow_clean.txt"),
                               drc if drc is not None else case("route_clean.drc.rpt"))


def test_clean_block():
    figures = summary()
    assert figures["die_um"] == pytest.approx((9.6, 45.36))
    assert figures["core_um"] == pytest.approx((4.8, 22.68))
    assert figures["rows"] == ["N", "FS"]
    assert figures["instances"] == {"pc_cell": 2, "pc_gap": 1}
    # two 2.4 um cells of one row height in two rows of ten 0.48 um sites: half the core
    assert figures["cell_area_um2"] == pytest.approx(2 * 2.4 * 11.34)
    assert figures["utilisation_pct"] == pytest.approx(50.0)
    assert figures["violations"] == 0
    assert figures["elapsed_s"] == pytest.approx(12.0)


def test_one_violation_fails():
    paths = [CASES / name for name in ("small.def", "small.lef", "flow_short.txt", "route_short.drc.rpt")]
    with pytest.raises(SystemExit, match="1 router violations"):
        blockreport.main([str(path) for path in paths])


def test_last_iteration_counts_in_both_orders():
    assert summary(log=case("flow_clean.txt"))["violations"] == 0
    assert summary(log=case("flow_short.txt"), drc=case("route_short.drc.rpt"))["violations"] == 1


def test_log_and_report_disagree():
    with pytest.raises(blockreport.ReportError, match="ends with 0 violations .* lists 1"):
        summary(drc=case("route_short.drc.rpt"))
    with pytest.raises(blockreport.ReportError, match="ends with 1 violations .* lists 0"):
        summary(log=case("flow_short.txt"))


def test_unfinished_route():
    log = case("flow_clean.txt").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(blockreport.ReportError, match="detailed routing complete"):
        summary(log=log)


def test_missing_elapsed():
    log = case("flow_clean.txt").replace("flow: elapsed 12.0 s\n", "")
    with pytest.raises(blockreport.ReportError, match="flow: elapsed"):
        summary(log=log)


def test_garbled_router_report():
    with pytest.raises(blockreport.ReportError, match="unread line in the router's report"):
        summary(log=case("flow_short.txt"), drc="violation: Short\n")


def test_garbled_component():
    text = case("small.def").replace("+ PLACED ( 2400 22680 ) FS ;", "+ PLACED ( 2400 22680 ) FS")
    with pytest.raises(blockreport.ReportError, match="unread or unplaced component: - right"):
        summary(def_text=text)


def test_unplaced_component():
    text = case("small.def").replace("+ PLACED ( 2400 22680 ) FS ;", "+ UNPLACED ;")
    with pytest.raises(blockreport.ReportError, match="unread or unplaced component"):
        summary(def_text=text)


def test_component_count():
    text = case("small.def").replace("COMPONENTS 3 ;", "COMPONENTS 4 ;")
    with pytest.raises(blockreport.ReportError, match="declares 4 components and lists 3"):
        summary(def_text=text)


def test_unknown_master():
    text = case("small.def").replace("- left pc_cell", "- left pc_other")
    with pytest.raises(blockreport.ReportError, match="places pc_other, which the LEF lacks"):
        summary(def_text=text)


def test_garbled_row():
    text = case("small.def").replace("DO 10 BY 1 STEP 480 0 ;\nROW ROW_1", "DO 10 BY 2 STEP 480 0 ;\nROW ROW_1")
    with pytest.raises(blockreport.ReportError, match="unread ROW line"):
        summary(def_text=text)


@pytest.mark.parametrize("name", ["small.def", "small.lef", "flow_clean.txt", "route_clean.drc.rpt"])
def test_missing_input(tmp_path, name):
    paths = [tmp_path / path.name if path.name == name else path for path in CLEAN]
    with pytest.raises(SystemExit, match=f"there is no .*{name}"):
        blockreport.main([str(path) for path in paths])


def test_report_file(tmp_path):
    out = tmp_path / "small.rpt"
    assert blockreport.main([str(path) for path in CLEAN] + ["--out", str(out)]) == 0
    text = out.read_text()
    assert "utilisation 50.0 %" in text
    assert "violations  0 after detailed routing" in text
