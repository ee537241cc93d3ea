from pathlib import Path

import klayout.db as db
import pytest

from pilot.block import stream
from pilot.layout import lef, tech

CASES = Path(__file__).resolve().parent / "cases" / "block"
PLACED = ["pc_ninv_1", "pc_fill_2"]


@pytest.fixture(scope="module")
def lefs(built, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "pilot_carry.lef"
    path.write_text(lef.library(built, PLACED))
    return [tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef", path]


def test_cells_come_from_their_gds(built, lefs, tmp_path):
    out = tmp_path / "stream.gds"
    top, masters = stream.merge(CASES / "stream.def", built, lefs, out)
    assert (top, masters) == ("stream", sorted(PLACED))

    merged, drawn = db.Layout(), db.Layout()
    merged.read(str(out))
    drawn.read(str(built / "pc_ninv_1.gds"))
    active = drawn.find_layer(*tech.layer("Activ"))
    shapes = db.Region(drawn.cell("pc_ninv_1").begin_shapes_rec(active))
    assert not shapes.is_empty()
    placed = db.Region(merged.cell("pc_ninv_1").begin_shapes_rec(merged.find_layer(*tech.layer("Activ"))))
    assert (placed ^ shapes).is_empty(), "pc_ninv_1 differs from its own GDS"
    children = {merged.cell(inst.cell_index).name for inst in merged.cell("stream").each_inst()}
    assert set(PLACED) <= children


def test_missing_cell_layout(built, lefs, tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "pc_ninv_1.gds").write_bytes((built / "pc_ninv_1.gds").read_bytes())
    with pytest.raises(stream.StreamError, match="places pc_fill_2, and there is no layout"):
        stream.merge(CASES / "stream.def", tmp_path / "gds", lefs, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_layout_without_the_cell(built, lefs, tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "pc_ninv_1.gds").write_bytes((built / "pc_ninv_1.gds").read_bytes())
    (tmp_path / "gds" / "pc_fill_2.gds").write_bytes((built / "pc_fill_1.gds").read_bytes())
    with pytest.raises(stream.StreamError, match="holds no cell pc_fill_2"):
        stream.merge(CASES / "stream.def", tmp_path / "gds", lefs, tmp_path / "out.gds")


def test_missing_def(built, lefs, tmp_path):
    with pytest.raises(SystemExit, match="there is no DEF"):
        stream.main([str(tmp_path / "none.def"), str(built), str(tmp_path / "out.gds"),
                     "--lef", str(lefs[0]), "--lef", str(lefs[1])])


def test_garbled_components(built, lefs, tmp_path):
    text = (CASES / "stream.def").read_text().replace("COMPONENTS 2 ;", "COMPONENTS 3 ;")
    (tmp_path / "bad.def").write_text(text)
    with pytest.raises(stream.StreamError, match="declares 3 components and lists 2"):
        stream.merge(tmp_path / "bad.def", built, lefs, tmp_path / "out.gds")
