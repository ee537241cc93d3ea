import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from pilot.layout import cells
from pilot.measure import rings
from pilot.layout.cells import Guarded
from pilot.layout.draw import Drawing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rings"
SIDES = ("left", "right", "bottom", "top")


def draw(name, out, cell="case"):
    """Write tests/cases/rings/NAME.toml as out/CELL.gds; return the path and what it guards."""
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    d = Drawing(cell)
    for layer, *box in case.get("boxes", []):
        d.rect(layer, *box)
    for ring in case.get("rings", []):
        x0, y0, x1, y1 = ring["inner"]
        width = ring["width"]
        boxes = {
            "left": (x0 - width, y0 - width, x0, y1 + width),
            "right": (x1, y0 - width, x1 + width, y1 + width),
            "bottom": (x0 - width, y0 - width, x1 + width, y0),
            "top": (x0 - width, y1, x1 + width, y1 + width),
        }
        for side in ring.get("sides", SIDES):
            d.rect(ring["layer"], *boxes[side])
    for layer, text, x, y in case.get("labels", []):
        d.label(layer, text, x, y)
    library = gdstk.Library(name="cases", unit=1e-6, precision=1e-9)
    library.add(d.cell)
    path = out / f"{cell}.gds"
    library.write_gds(path)
    return path, Guarded(npn=case["npn"], precharged=tuple(case.get("precharged", ()))), case["stated"]


def measure(name, tmp_path):
    path, guarded, stated = draw(name, tmp_path)
    report = rings.measure(path, "case", guarded)
    return report, stated


def test_cases_are_drawn_for_the_stated_spacings():
    stated = {what: spacing for what, (_, spacing) in rings.STATED.items()}
    assert stated == pytest.approx({"npn13G2": 0.32, "nMOS": 0.38, "pMOS": 0.33}, abs=1e-9)
    for path in CASES.glob("*.toml"):
        case = tomllib.loads(path.read_text())
        assert any(case["stated"] == pytest.approx(value, abs=1e-9) for value in stated.values()), path.name


@pytest.mark.parametrize("name, what", [
    ("npn_at_spacing", "npn13G2"),
    ("nmos_at_spacing", "nMOS"),
    ("pmos_at_spacing", "pMOS"),
])
def test_at_the_stated_spacing_passes(tmp_path, name, what):
    report, stated = measure(name, tmp_path)
    assert not report.failures, rings.table(report)
    assert report.least() == {what: pytest.approx(stated, abs=1e-9)}


@pytest.mark.parametrize("name, what", [
    ("npn_one_step_closer", "npn13G2"),
    ("nmos_one_step_closer", "nMOS"),
    ("pmos_one_step_closer", "pMOS"),
])
def test_one_grid_step_closer_fails(tmp_path, name, what):
    report, stated = measure(name, tmp_path)
    assert report.least() == {what: pytest.approx(stated - 0.005, abs=1e-9)}
    assert len(report.failures) == 1
    assert "closer than the stated" in report.failures[0].fault


@pytest.mark.parametrize("name", ["npn_pair_left_closer", "npn_pair_right_closer"])
def test_least_of_two_rings_in_either_order(tmp_path, name):
    report, _ = measure(name, tmp_path)
    assert sorted(item.spacing for item in report.items) == pytest.approx([0.35, 0.40], abs=1e-9)
    assert report.least() == {"npn13G2": pytest.approx(0.35, abs=1e-9)}
    assert not report.failures
    assert "least npn13G2 ring spacing 0.350 um" in rings.table(report)


@pytest.mark.parametrize("name", ["npn_nested_inner_first", "npn_nested_outer_first"])
def test_innermost_of_two_rings_in_either_order(tmp_path, name):
    report, _ = measure(name, tmp_path)
    assert [item.spacing for item in report.items] == pytest.approx([0.35], abs=1e-9)
    assert not report.failures


def test_open_ring_fails(tmp_path):
    report, _ = measure("npn_open_ring", tmp_path)
    assert [item.fault for item in report.items] == ["no closed substrate ring: the Activ around it is open"]
    assert report.least() == {}


def test_missing_ring_fails(tmp_path):
    report, _ = measure("npn_no_ring", tmp_path)
    assert [item.fault for item in report.items] == ["no substrate ring"]


def test_wrong_ring_kind_fails(tmp_path):
    report, _ = measure("nmos_in_well_ring", tmp_path)
    assert [item.fault for item in report.items] == ["its ring is a well ring, not a substrate ring"]


def test_no_trans_where_an_npn_is_expected(tmp_path):
    with pytest.raises(rings.RingError, match="1 npn13G2 expected, the layout has 0 TRANS"):
        measure("no_trans", tmp_path)


def test_trans_where_none_is_expected(tmp_path):
    path, _, _ = draw("npn_at_spacing", tmp_path)
    with pytest.raises(rings.RingError, match="0 npn13G2 expected, the layout has 1 TRANS"):
        rings.measure(path, "case", Guarded())


def test_precharged_net_without_label(tmp_path):
    path, _, _ = draw("nmos_at_spacing", tmp_path)
    with pytest.raises(rings.RingError, match="precharged net Y has no label"):
        rings.measure(path, "case", Guarded(precharged=("Y",)))


def test_precharged_net_without_diffusion(tmp_path):
    with pytest.raises(rings.RingError, match="precharged net X has no diffusion outside TRANS"):
        measure("label_without_diffusion", tmp_path)


def test_missing_layout(tmp_path):
    with pytest.raises(rings.RingError, match="no layout at"):
        rings.measure(tmp_path / "case.gds", "case", Guarded())


def test_garbled_layout(tmp_path):
    path = tmp_path / "case.gds"
    shutil.copy(CASES / "not_a_layout.txt", path)
    with pytest.raises(rings.RingError, match="cannot be read as a layout"):
        rings.measure(path, "case", Guarded())


def test_cut_layout(tmp_path):
    path, guarded, _ = draw("npn_at_spacing", tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(rings.RingError, match="cannot be read as a layout"):
        rings.measure(path, "case", guarded)


def test_layout_without_the_cell(tmp_path):
    path, guarded, _ = draw("npn_at_spacing", tmp_path)
    with pytest.raises(rings.RingError, match="has no cell pc_ninv_1"):
        rings.measure(path, "pc_ninv_1", guarded)


def test_distance_is_symmetric_and_euclidean():
    inner = [(0, 0), (10, 0), (10, 10), (0, 10)]
    outer = [(-3, -4), (20, -4), (20, 20), (-3, 20)]
    assert rings.distance(inner, outer) == rings.distance(outer, inner) == 3
    corner = [(13, 14), (20, 14), (20, 20), (13, 20)]
    assert rings.distance(inner, corner) == rings.distance(corner, inner) == 5


def run(*args):
    return subprocess.run([sys.executable, "-m", "pilot.measure.rings", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_fails_on_a_close_ring(tmp_path, monkeypatch):
    path, guarded, _ = draw("npn_one_step_closer", tmp_path, cell="pc_fill_1")
    monkeypatch.setitem(cells.GUARDED, "pc_fill_1", guarded)
    assert rings.main([str(tmp_path), "pc_fill_1"]) == 1


def test_command_fails_on_a_cell_it_knows_nothing_of(tmp_path):
    draw("npn_at_spacing", tmp_path, cell="pc_unknown_1")
    result = run(tmp_path, "pc_unknown_1")
    assert result.returncode == 1
    assert "states nothing to guard" in result.stderr


def test_command_fails_on_a_missing_layout(tmp_path):
    result = run(tmp_path, "pc_ninv_1")
    assert result.returncode == 1
    assert "no layout at" in result.stderr


def test_built_cells_pass(built):
    result = run(built, *cells.GENERATORS)
    assert result.returncode == 0, result.stdout + result.stderr
    # the fill cells and the static cells have no npn13G2 and no precharged net
    unguarded = [name for name in cells.GENERATORS if cells.GUARDED[name] == cells.Guarded()]
    assert len(unguarded) == len(cells.SPACERS) + 3
    assert result.stdout.count("nothing to guard") == len(unguarded)


def test_left_npn13g2_of_pc_ninv_1_against_its_drawn_coordinates(built):
    # TRANS of the left npn13G2 (Q2) from x = 0.86 to 5.76 and y = 0.62 to 5.93; the
    # ring's inner edge at x = 0.54 on the left, y = 0.30 below (the VSS tie) and y = 6.25 above
    report = rings.measure(built / "pc_ninv_1.gds", "pc_ninv_1", cells.GUARDED["pc_ninv_1"])
    left = report.items[0]
    assert (left.what, left.box) == ("npn13G2", (0.86, 0.62, 5.76, 5.93))
    assert left.spacing == pytest.approx(min(0.86 - 0.54, 0.62 - 0.30, 6.25 - 5.93), abs=1e-9)
