import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pilot.layout import build, cells, row, tech

ROOT = Path(__file__).resolve().parent.parent


def off_grid_sizes():
    sizes = dict(cells.NINV_SIZES)
    sizes["MNA"] = (0.3012, sizes["MNA"][1])
    return sizes


def test_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pilot.layout.build", "--out", str(tmp_path), "unknown_cell"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown_cell" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_off_grid_width_raises():
    with pytest.raises(ValueError, match=r"MNA w = 0\.3012 .*grid"):
        cells.ninv(off_grid_sizes())


def test_off_grid_width_leaves_no_file(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.GENERATORS, "pc_ninv_1", lambda: cells.ninv(off_grid_sizes()))
    with pytest.raises(ValueError, match="grid"):
        build.write("pc_ninv_1", tmp_path)
    with pytest.raises(SystemExit, match="pc_ninv_1: .*grid"):
        build.main(["--out", str(tmp_path), "pc_ninv_1"])
    assert list(tmp_path.iterdir()) == []


def test_every_cell_builds(built):
    assert sorted(path.name for path in built.iterdir()) == sorted(f"{name}.gds" for name in cells.GENERATORS)


@pytest.mark.parametrize("name", sorted(cells.GENERATORS))
def test_boundary(built, name):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    index = layout.find_layer(*tech.layer("prBoundary"))
    assert index is not None, f"{name} has no prBoundary"
    box = db.Region(layout.cell(name).begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)
    assert (box.left, box.bottom) == (0, 0)
    sites = box.width() / row.SITE_WIDTH
    assert sites == pytest.approx(round(sites), abs=1e-6) and round(sites) >= 1
    assert box.height() == pytest.approx(11.34, abs=1e-6)


@pytest.mark.parametrize("name", ["pc_ninv_1", "pc_pinv_1", "pc_ncarry_1"])
def test_nmos_zone_between_the_npn13g2(built, name):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    cell = layout.cell(name)

    def region(layer):
        index = layout.find_layer(*tech.layer(layer))
        return db.Region(cell.begin_shapes_rec(index))

    trans = sorted((box.to_dtype(layout.dbu) for box in (p.bbox() for p in region("TRANS").each())),
                   key=lambda box: box.left)
    width = region("prBoundary").bbox().to_dtype(layout.dbu).width()
    assert len(trans) == 2
    margin = trans[0].left
    assert width - trans[1].right == pytest.approx(margin, abs=1e-6)

    nwell = region("NWell")
    gates = (region("GatPoly") & region("Activ")) - nwell
    assert not gates.is_empty()
    box = gates.bbox().to_dtype(layout.dbu)
    assert box.left >= trans[0].right + tech.npnG2_d - 1e-6
    assert box.right <= trans[1].left - tech.npnG2_d + 1e-6


def test_probes_of_pc_ncarry_1(built):
    layout = db.Layout()
    layout.read(str(built / "pc_ncarry_1.gds"))
    cell = layout.cell("pc_ncarry_1")

    def texts(layer):
        index = layout.find_layer(*tech.layer(layer))
        return {shape.text.string: shape.text for shape in cell.shapes(index).each() if shape.is_text()}

    assert set(texts("Metal2.text")) >= {"B1", "B2", "X", "F"}
    # n3 has no contact, so its label sits on the Activ between the gates of MNDC and MNDP
    series = texts("Activ")["n3"]
    point = db.Region(db.Box(series.x - 1, series.y - 1, series.x + 1, series.y + 1))
    activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("Activ"))))
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("GatPoly"))))
    assert not (activ - poly).interacting(point).is_empty()
