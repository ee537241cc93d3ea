import re

import pytest

from conftest import ROOT

PAGE = ROOT / "doc" / "cells.rst"
DEVICE = re.compile(r"^X(\w+) .* (sg13_lv_\w+|npn13G2) (?:w=([\d.]+)u l=([\d.]+)u)?", re.M)
WORDS = {"four": 4, "three": 3, "two": 2}


def schematic(cell):
    found = {}
    for name, model, width, length in DEVICE.findall((ROOT / "cells" / f"{cell}.spice").read_text()):
        found[name] = (model, (float(width), float(length)) if width else None)
    return found


def rows(section):
    """The rows of a section's device table: (devices, types, sizes) as the page writes them."""
    start = section.index("   * - Device\n")
    table = section[start:section.index("\n\n", start)] + "\n"
    cells = re.findall(r"^   \* - (.*)\n     -(?: (.*))?\n     -(?: (.*))?\n", table, re.M)
    return [row for row in cells if row[0] != "Device"]


def sections():
    text = PAGE.read_text()
    heads = [(match.start(), match.group(1)) for match in re.finditer(r"^(\S.*)\n-+\n", text, re.M)]
    ends = [start for start, _ in heads[1:]] + [len(text)]
    return {name: text[start:end] for (start, name), end in zip(heads, ends) if name.startswith("pc_")}


def sizes(text, count):
    """'0.30 / 0.13, 0.90 / 0.13', '1.80 / 0.13 each' or '3.60 / 0.13, four fingers'."""
    pairs = [tuple(float(value) for value in pair) for pair in re.findall(r"([\d.]+) / ([\d.]+)", text)]
    if text.rstrip().endswith("each") or re.search(r", \w+ fingers$", text):
        pairs = pairs * count
    return pairs


@pytest.mark.parametrize("cell", ["pc_ninv_1", "pc_pinv_1", "pc_ncarry_1"])
def test_device_table_matches_the_schematic(cell):
    section = sections()[cell]
    devices = schematic(cell)
    listed = set()
    for names, types, size in rows(section):
        names = [name.strip() for name in names.split(",")]
        if names[0].startswith("Q"):
            assert all(devices[name][0] == "npn13G2" for name in names)
            listed.update(names)
            continue
        for name, pair in zip(names, sizes(size, len(names)), strict=True):
            assert devices[name][1] == pytest.approx(pair), f"{cell} {name}: page {pair}, schematic {devices[name][1]}"
            listed.add(name)
    assert listed == set(devices), f"{cell}: the page lists {sorted(listed)}, the schematic {sorted(devices)}"


def test_size_past_the_schematic_is_found():
    devices = {"MNA": ("sg13_lv_nmos", (0.6, 0.13))}
    page = sizes("1.80 / 0.13 each", 1)
    assert devices["MNA"][1] != pytest.approx(page[0])


def test_a_cell_missing_from_the_page_fails():
    with pytest.raises(KeyError):
        sections()["pc_nosuch_1"]
