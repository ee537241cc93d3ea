from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from pilot.layout import tech
from pilot.layout.primitives import NPN13G2_SHAPES, npn13g2_cell

DBU = 0.001


def kit_library():
    return tech.pdk_root() / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"


def read_device(path, name, box=None):
    """Merged shapes by (layer, datatype) and TEXT labels inside box, the cell's own TRANS box
    unless given, with the box itself."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}, so {name} cannot be compared")
    layout = db.Layout()
    layout.read(str(path))
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"{path} has a database unit of {layout.dbu} um, not {DBU} um")
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} has no cell {name}")
    if box is None:
        trans = layout.find_layer(*tech.layer("TRANS"))
        box = db.Region(cell.begin_shapes_rec(trans)).bbox() if trans is not None else db.Box()
        if box.empty():
            raise ValueError(f"{name} in {path} has no TRANS")

    window = db.Region(box)
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        inside = (db.Region(cell.begin_shapes_rec(index)) & window).merged()
        if not inside.is_empty():
            shapes[(info.layer, info.datatype)] = inside

    labels = set()
    text = layout.find_layer(*tech.layer("TEXT"))
    if text is not None:
        for label in db.Texts(cell.begin_shapes_rec(text)).each():
            if box.contains(db.Point(label.x, label.y)):
                labels.add((label.string, label.x, label.y))
    return shapes, labels, box


def differences(ours, kit):
    names = {number: name for name, number in tech.kit_layers().items()}
    our_shapes, our_labels, _ = ours
    kit_shapes, kit_labels, _ = kit
    found = []
    for key in sorted(set(our_shapes) | set(kit_shapes)):
        name = names.get(key, f"{key[0]}/{key[1]}")
        if key not in our_shapes:
            found.append(f"{name}: in the kit's TRANS but not drawn by us")
            continue
        if key not in kit_shapes:
            found.append(f"{name}: drawn by us but not in the kit's TRANS")
            continue
        extra = our_shapes[key] - kit_shapes[key]
        lacking = kit_shapes[key] - our_shapes[key]
        if not extra.is_empty():
            found.append(f"{name}: ours also covers {extra.bbox().to_dtype(DBU)}")
        if not lacking.is_empty():
            found.append(f"{name}: ours leaves out {lacking.bbox().to_dtype(DBU)}")
    for string, x, y in sorted(kit_labels - our_labels):
        found.append(f"TEXT {string!r} at ({x * DBU:.3f}, {y * DBU:.3f}) is in the kit but not ours")
    for string, x, y in sorted(our_labels - kit_labels):
        found.append(f"TEXT {string!r} at ({x * DBU:.3f}, {y * DBU:.3f}) is ours but not the kit's")
    return found


def read_cell(cell, folder, kit):
    library = gdstk.Library(unit=1e-6, precision=DBU * 1e-6)
    library.add(cell)
    path = folder / f"{cell.name}.gds"
    library.write_gds(path)
    # our copy is clipped to the kit's TRANS, so that a moved or missing TRANS of ours shows up
    return read_device(path, cell.name, box=kit[2])


def first_polygon(cell, name):
    number, datatype = tech.layer(name)
    return next(p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype))


@pytest.fixture(scope="module")
def kit():
    return read_device(kit_library(), "npn13G2")


def test_matches_kit(kit, tmp_path):
    assert differences(read_cell(npn13g2_cell(), tmp_path, kit), kit) == []


def test_left_out_layer_differs(kit, tmp_path):
    cell = npn13g2_cell()
    number, datatype = tech.layer("HeatTrans")
    cell.filter([(number, datatype)], remove=True)
    found = differences(read_cell(cell, tmp_path, kit), kit)
    assert found == ["HeatTrans.drawing: in the kit's TRANS but not drawn by us"]


@pytest.mark.parametrize("name", sorted(NPN13G2_SHAPES))
def test_moved_shape_differs(kit, tmp_path, name):
    cell = npn13g2_cell()
    first_polygon(cell, name).translate(tech.GRID, 0)
    assert differences(read_cell(cell, tmp_path, kit), kit)


@pytest.mark.parametrize("name", sorted(NPN13G2_SHAPES))
def test_removed_shape_differs(kit, tmp_path, name):
    cell = npn13g2_cell()
    cell.remove(first_polygon(cell, name))
    found = differences(read_cell(cell, tmp_path, kit), kit)
    kit_name = f"{name.split('.')[0]}.{tech.LAYERS[name]}:"
    assert any(line.startswith(kit_name) for line in found), found


def test_moved_label_differs(kit, tmp_path):
    cell = npn13g2_cell()
    cell.labels[0].origin = (cell.labels[0].origin[0] + tech.GRID, cell.labels[0].origin[1])
    found = differences(read_cell(cell, tmp_path, kit), kit)
    assert any(line.startswith("TEXT") for line in found), found


def test_missing_kit_fails(tmp_path):
    path = tmp_path / "nokit" / "sg13g2_pr.gds"
    with pytest.raises(FileNotFoundError, match="no layout at .*nokit"):
        read_device(path, "npn13G2")
