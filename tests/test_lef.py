import re

import gdstk
import klayout.db as db
import pytest

from pilot.layout import lef, tech
from pilot.layout.frame import row_cell

NAMES = ["pc_fill_1", "pc_fill_2", "pc_fill_4", "pc_ninv_1"]


def macros(text):
    found = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        width, height = re.search(r"^  SIZE (\S+) BY (\S+) ;", body, re.M).groups()
        pins = dict(re.findall(r"^  PIN (\S+)\n.*?^    USE (\w+) ;", body, re.S | re.M))
        found[name] = ((float(width), float(height)), pins, body)
    return found


def boundary(path, name):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*tech.layer("prBoundary"))
    box = db.Region(layout.cell(name).begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)
    return box.width(), box.height()


@pytest.fixture(scope="module")
def text(built):
    return lef.library(built, NAMES)


def test_site(text):
    site = re.search(r"^SITE pc_site\n(.*?)^END pc_site$", text, re.S | re.M)
    assert site, "no SITE pc_site"
    assert "  CLASS CORE ;" in site.group(1)
    assert "  SIZE 0.48 BY 11.34 ;" in site.group(1)


def test_macros(text, built):
    found = macros(text)
    assert sorted(found) == sorted(NAMES)
    for name, (size, pins, body) in found.items():
        width, height = boundary(built / f"{name}.gds", name)
        assert size == (pytest.approx(width, abs=1e-6), pytest.approx(height, abs=1e-6)), name
        assert pins["VDD"] == "POWER" and pins["VSS"] == "GROUND", name
        assert "  SITE pc_site ;" in body, name
        kind = "CORE SPACER" if name.startswith("pc_fill_") else "CORE"
        assert f"  CLASS {kind} ;" in body, name
    signals = {pin for pin, use in found["pc_ninv_1"][1].items() if use == "SIGNAL"}
    assert signals == {"A", "CK", "CKB", "Y"}


def test_directions_are_the_cells_own(built):
    found = macros(lef.library(built, ["pc_ninv_1", "pc_ncarry_1"]))
    directions = {name: dict(re.findall(r"^  PIN (\S+)\n    DIRECTION (\w+) ;", body, re.M))
                  for name, (_, _, body) in found.items()}
    assert directions["pc_ninv_1"]["Y"] == "OUTPUT"
    assert {pin: directions["pc_ncarry_1"][pin] for pin in ("G", "P", "C", "CK", "CKB", "CB")} == {
        "G": "INPUT", "P": "INPUT", "C": "INPUT", "CK": "INPUT", "CKB": "INPUT", "CB": "OUTPUT"}


def test_label_on_no_metal(tmp_path):
    d = row_cell("pc_stray", 1)
    d.label("Metal2.text", "A", 0.24, 5.0)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    library.write_gds(tmp_path / "pc_stray.gds")
    with pytest.raises(ValueError, match="label A on Metal2 is on no metal"):
        lef.library(tmp_path, ["pc_stray"])


def test_inner_label_is_no_pin(tmp_path):
    d = row_cell("pc_probe", 2)
    d.rect("Metal2", 0.14, 4.0, 0.34, 6.0)
    d.label("Metal2.text", "B1", 0.24, 5.0)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    library.write_gds(tmp_path / "pc_probe.gds")
    text = lef.library(tmp_path, ["pc_probe"])
    assert "PIN B1" not in text
    assert "RECT 0.14 4 0.34 6" in text.split("OBS")[1]


def test_missing_gds(tmp_path):
    with pytest.raises(ValueError, match="no layout .*pc_fill_1.gds"):
        lef.library(tmp_path, ["pc_fill_1"])
