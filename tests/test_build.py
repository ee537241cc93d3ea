import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pilot.layout import build, cells, dynamic, row, tech
from pilot.layout.draw import Drawing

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


def shapes(built, name, layer):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    index = layout.find_layer(*tech.layer(layer))
    return layout, db.Region(layout.cell(name).begin_shapes_rec(index))


def test_pc_pcarry_1_rings_without_long_straps(built):
    # no Metal1 runs across the cell on the substrate ring's upper side or the well
    # ring's lower side; the other dynamic cells keep their straps
    for name, strapped in (("pc_pcarry_1", False), ("pc_pinv_1", True)):
        layout, metal1 = shapes(built, name, "Metal1")
        width = layout.cell(name).dbbox().width()
        for y in ((row.PWELL_RING_BOTTOM + row.PWELL_RING_TOP) / 2, (row.NWELL_RING_BOTTOM + row.NWELL_RING_TOP) / 2):
            band = db.Region(db.DBox(0, y - 0.01, width, y + 0.01).to_itype(layout.dbu))
            covered = (metal1 & band).area() * layout.dbu ** 2 / 0.02
            assert (covered > 0.9 * width) == strapped, (name, y, covered)


def test_pc_pcarry_1_well_ring_contacts_within_lu_d(built):
    # along the well ring's lower side, no point lies further than LU.d from a contact
    layout, cont = shapes(built, "pc_pcarry_1", "Cont")
    width = layout.cell("pc_pcarry_1").dbbox().width()
    y0, y1 = row.NWELL_RING_BOTTOM, row.NWELL_RING_TOP
    band = db.Region(db.DBox(0, y0, width, y1).to_itype(layout.dbu))
    xs = sorted(box.to_dtype(layout.dbu).center().x for box in (p.bbox() for p in (cont & band).each()))
    assert len(xs) >= 3
    gaps = [b - a for a, b in zip(xs, xs[1:])]
    assert max(gaps) / 2 <= tech.LU_d


def test_vdd_must_be_drop_or_strap():
    with pytest.raises(ValueError, match="vdd must be drop or strap"):
        dynamic.bicmos_cell("pc_pinv_bad", *pinv_parts(), vdd="rail")


def pinv_parts():
    nmos = [["VSS", ("F", "MNE"), "B2", ("CKB", "MN2"), "Y"],
            ["F", ("Y", "MNF"), "VSS", ("F", "MNH"), "Y"],
            ["B1", ("CKB", "MN1"), "Y", ("CKB", "MNC"), "VSS", ("CK", "MNI"), "CKn"]]
    pmos = [["F", ("Y", "MPF"), "VDD", ("F", "MPE"), "Y"],
            ["B1", ("A", "MPA"), "n1", ("CKn", "MPK"), "VDD", ("CKn", "MPK"), "n1", ("A", "MPY"), "Y"],
            ["VDD", ("CK", "MPI"), "CKn"]]
    return nmos, pmos, cells.PINV_SIZES, cells.PINV_NPNS, cells.INVERTER_PINS


def psd_gaps(cell):
    layout = db.Layout()
    top = layout.create_cell(cell.name)
    index = layout.layer(*tech.layer("pSD"))
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == tech.layer("pSD"):
            top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in polygon.points]))
    psd = db.Region(top.begin_shapes_rec(index)).merged()
    space = int(round(tech.pSD_b / layout.dbu))
    return psd.space_check(space).count() + psd.notch_check(space).count()


@pytest.mark.parametrize("gap, bridged", [(0.36, False), (0.52, True), (0.66, True), (0.67, False)])
def test_psd_bridged_between_pmos_strips(gap, bridged):
    # a gap between the Activ of two pMOS strips: up to both pSD enclosures (0.36) the
    # pSD merges, from there to pSD.b past them (0.67) it is bridged, beyond it keeps pSD.b
    d = Drawing("psd_bridge")
    pmos = [["VDD", ("CK", "MPI"), "CKn"], ["Y", ("F", "MPE"), "VDD"]]
    sizes = {"MPI": (0.3, 0.13), "MPE": (0.3, 0.5)}
    dynamic.pmos_strips(d, 1.0, 9.0, pmos, sizes, {}, [gap])
    assert psd_gaps(d.cell) == 0
    bridges = [p for p in d.cell.polygons if (p.layer, p.datatype) == tech.layer("pSD")]
    assert len(bridges) == 2 + bridged


def test_psd_of_every_cell_leaves_no_gap():
    for name in ("pc_pcarry_1", "pc_pinv_1", "pc_ninv_1", "pc_ncarry_1"):
        assert psd_gaps(cells.GENERATORS[name]()) == 0, name
