import collections
import re
import types
from dataclasses import dataclass

import pytest

from conftest import ROOT
from pilot.layout import cells

CELLS_PAGE = ROOT / "doc" / "cells.rst"
SIZING_PAGE = ROOT / "doc" / "sizing.rst"
LOADS_BENCH = ROOT / "benches" / "loads.sp"
DYNAMIC = [name for name in cells.GENERATORS if name not in cells.SPACERS]
DEVICE = re.compile(r"^X(\w+) \S.* (sg13_lv_\w+|npn13G2) (?:w=([\d.]+)u l=([\d.]+)u|Nx=(\d+))", re.M)
STACK = re.compile(r"(\w*[A-Z])(\d+)")
WORDS = {"one": 1, "two": 2, "three": 3, "four": 4}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1
    nx: int = 0


# sources

def schematic(text):
    """Devices of a schematic; the finger stacks NAME0, NAME1, ... of one device are summed."""
    found = {}
    for name, model, width, length, nx in DEVICE.findall(text):
        found[name] = Device(model, float(width), float(length)) if width else Device(model, nx=int(nx))
    stems = collections.defaultdict(list)
    for name in found:
        match = STACK.fullmatch(name)
        if match:
            stems[match[1]].append(int(match[2]))
    for stem, numbers in stems.items():
        if stem in found or sorted(numbers) != list(range(len(numbers))) or len(numbers) < 2:
            continue
        stacks = [found.pop(f"{stem}{number}") for number in numbers]
        if len({(stack.model, stack.length) for stack in stacks}) > 1:
            raise TableError(f"the stacks of {stem} differ in type or length")
        found[stem] = Device(stacks[0].model, round(sum(stack.width for stack in stacks), 6), stacks[0].length,
                             len(stacks))
    return found


def schematic_of(cell):
    return schematic((ROOT / "cells" / f"{cell}.spice").read_text())


def drawn(cell, sizes=None):
    """The MOS devices that the cell's generator draws: width, length and finger count."""
    seen = {}

    def record(name, nmos, pmos, given, *args, **kwargs):
        seen["fingers"] = collections.Counter(gate[1] for strip in nmos + pmos for gate in strip[1::2])
        seen["sizes"] = given
        return types.SimpleNamespace(cell=None)

    def record_static(name, nmos, pmos, given, *args, **kwargs):
        # a static cell has one strip of each kind
        return record(name, [nmos], [pmos], given)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cells, "bicmos_cell", record)
        patch.setattr(cells, "static_cell", record_static)
        cells.GENERATORS[cell](sizes) if sizes else cells.GENERATORS[cell]()
    return {name: Device("", width, length, seen["fingers"][name]) for name, (width, length) in seen["sizes"].items()}


# page

def sections(text):
    """Every section of a page under its title, of any level, up to the next title."""
    heads = [(match.start(), match.group(1)) for match in re.finditer(r"^(\S.*)\n([-=~])\2+\n", text, re.M)]
    ends = [start for start, _ in heads[1:]] + [len(text)]
    return {name: text[start:end] for (start, name), end in zip(heads, ends)}


def tables(text, header):
    """The rows of every list-table whose first column is headed `header`."""
    found = []
    for match in re.finditer(rf"^   \* - {re.escape(header)}\n", text, re.M):
        end = text.find("\n\n", match.start())
        body = text[match.start():end if end >= 0 else len(text)] + "\n"
        rows = [re.findall(r"^     -(?: (.*))?$", row, re.M) for row in re.split(r"^   \* - ", body, flags=re.M)[1:]]
        heads = re.findall(r"^   \* - (.*)$", body, re.M)
        found.append([(first, *rest) for first, rest in zip(heads, rows)][1:])
    return found


def count(word):
    if word not in WORDS:
        raise TableError(f"cannot read {word!r} as a count")
    return WORDS[word]


def sizes(text, names):
    """'0.30 / 0.13, 0.90 / 0.13', '1.80 / 0.13 each', '3.60 / 0.13, four fingers',
    '1.20 / 0.13 in two fingers' or '1.20 / 0.13 each, two stacks of 0.60', per device named."""
    found = []
    for token in text.split(", "):
        size = re.fullmatch(r"([\d.]+) / ([\d.]+)( each)?(?: in (\w+) fingers)?", token)
        split = re.fullmatch(r"(\w+) (?:fingers|stacks of ([\d.]+))", token)
        if size:
            fingers = count(size[4]) if size[4] else 1
            found.append([float(size[1]), float(size[2]), fingers, bool(size[3])])
        elif split and found:
            found[-1][2] = count(split[1])
            if split[2] and float(split[2]) * found[-1][2] != pytest.approx(found[-1][0]):
                raise TableError(f"{text!r}: {split[1]} stacks of {split[2]} um are not {found[-1][0]} um")
        else:
            raise TableError(f"cannot read {token!r} in {text!r}")
    if len(found) > 1 and any(each for *_, each in found):
        raise TableError(f"{text!r} gives several sizes and one of them to each device")
    if len(found) == 1 and found[0][3]:
        found = found * len(names)
    if len(found) != len(names):
        raise TableError(f"{text!r} does not give one size to each of {', '.join(names)}")
    return {name: (width, length, fingers) for name, (width, length, fingers, _) in zip(names, found)}


def models(text, names):
    listed = text.split(", ")
    if len(listed) == 1:
        listed = listed * len(names)
    if len(listed) != len(names):
        raise TableError(f"{text!r} does not give one type to each of {', '.join(names)}")
    return dict(zip(names, listed))


# checks

def table_faults(cell, section, devices, fingers):
    """How the device table of a cell's section differs from its schematic and its drawing."""
    found = tables(section, "Device")
    if len(found) != 1:
        return [f"{cell}: {len(found)} device tables in its section, not one"]
    faults = []
    listed = set()
    for names, kind, size, *_ in found[0]:
        names = [name.strip() for name in names.split(",")]
        listed.update(names)
        if names[0].startswith("Q"):
            npn = re.fullmatch(r"npn13G2, Nx = (\d+)", kind)
            for name in names:
                device = devices.get(name)
                if not npn or not device or device.model != "npn13G2" or device.nx != int(npn[1]):
                    faults.append(f"{cell} {name}: page {kind!r}, schematic {device}")
            continue
        page_sizes = sizes(size, names)
        for name, model in models(kind, names).items():
            device = devices.get(name)
            page = page_sizes[name]
            if not device or device.model != model or (device.width, device.length) != pytest.approx(page[:2]):
                faults.append(f"{cell} {name}: page {model} {page[0]} / {page[1]}, schematic {device}")
            elif fingers.get(name) != page[2]:
                faults.append(f"{cell} {name}: page {page[2]} fingers, drawn {fingers.get(name)}")
    if listed != set(devices):
        faults.append(f"{cell}: the page lists {sorted(listed)}, the schematic {sorted(devices)}")
    return faults


def drawing_faults(cell, devices, drawing):
    """How the sizes that the generator draws differ from the schematic."""
    mos = {name: device for name, device in devices.items() if device.model != "npn13G2"}
    faults = []
    if set(mos) != set(drawing):
        faults.append(f"{cell}: the generator draws {sorted(drawing)}, the schematic has {sorted(mos)}")
    for name in set(mos) & set(drawing):
        device, drawn_device = mos[name], drawing[name]
        if (device.width, device.length) != pytest.approx((drawn_device.width, drawn_device.length)):
            faults.append(f"{cell} {name}: drawn {drawn_device.width} / {drawn_device.length}, "
                          f"schematic {device.width} / {device.length}")
        if device.fingers > 1 and device.fingers != drawn_device.fingers:
            faults.append(f"{cell} {name}: {device.fingers} stacks in the schematic, {drawn_device.fingers} drawn")
    return faults


def chosen_faults(text, drawings):
    """How the table of chosen sizes differs from what the generators draw."""
    found = tables(text, "Cell")
    if len(found) != 1:
        return [f"{len(found)} tables of chosen sizes, not one"]
    faults = []
    for cell, names, _, chosen, drawn_as in found[0]:
        names = [name.strip() for name in names.split(",")]
        shape = re.fullmatch(r"(\w+) fingers?(?: of ([\d.]+))?(?: each)?", drawn_as)
        if not shape:
            raise TableError(f"cannot read {drawn_as!r}")
        for name, (width, length, _) in sizes(chosen, names).items():
            device = drawings[cell].get(name)
            fingers = count(shape[1])
            if not device or (device.width, device.length, device.fingers) != pytest.approx((width, length, fingers)):
                faults.append(f"{cell} {name}: chosen {width} / {length} in {fingers} fingers, drawn {device}")
            elif shape[2] and float(shape[2]) * fingers != pytest.approx(width):
                faults.append(f"{cell} {name}: {fingers} fingers of {shape[2]} um are not {width} um")
    return faults


def bench_faults(text, devices):
    """How the hand-estimate path of the loads bench differs from MPK and MPY of pc_pinv_1."""
    bench = schematic(text)
    faults = []
    for copy, name in (("HK", "MPK"), ("HY", "MPY")):
        if copy not in bench or (bench[copy].width, bench[copy].length) != (devices[name].width, devices[name].length):
            faults.append(f"X{copy}: bench {bench.get(copy)}, schematic {name} {devices[name]}")
    return faults


# the committed pages, schematics, generators and bench

@pytest.mark.parametrize("cell", DYNAMIC)
def test_device_table_matches_the_schematic_and_the_drawing(cell):
    drawing = drawn(cell)
    fingers = {name: device.fingers for name, device in drawing.items()}
    assert table_faults(cell, sections(CELLS_PAGE.read_text())[cell], schematic_of(cell), fingers) == []


@pytest.mark.parametrize("cell", DYNAMIC)
def test_generator_draws_the_sizes_of_the_schematic(cell):
    assert drawing_faults(cell, schematic_of(cell), drawn(cell)) == []


def test_every_device_table_is_in_a_cell_section():
    for name, section in sections(CELLS_PAGE.read_text()).items():
        if tables(section, "Device"):
            assert name in DYNAMIC, f"a device table under {name!r}"
    assert not tables(SIZING_PAGE.read_text(), "Device")


def test_chosen_sizes_are_drawn():
    drawings = {cell: drawn(cell) for cell in ("pc_ninv_1", "pc_pinv_1")}
    assert chosen_faults(sections(SIZING_PAGE.read_text())["Sizing sweep"], drawings) == []


def test_hand_path_of_the_loads_bench_has_the_schematic_sizes():
    assert bench_faults(LOADS_BENCH.read_text(), schematic_of("pc_pinv_1")) == []


def test_pc_ninv_1_evaluation_block():
    devices = schematic_of("pc_ninv_1")
    assert (devices["MNA"].width, devices["MNK"].width) == (0.6, 2.4)
    assert "   * - MNA, MNK\n     - sg13_lv_nmos\n     - 0.60 / 0.13, 2.40 / 0.13\n" in CELLS_PAGE.read_text()


# drifted tables, drawings and benches

def section_with(cell, old, new):
    section = sections(CELLS_PAGE.read_text())[cell]
    assert old in section
    return section.replace(old, new)


def fingers_of(cell):
    return {name: device.fingers for name, device in drawn(cell).items()}


def test_the_old_sizes_of_mna_and_mnk_fail():
    section = section_with("pc_ninv_1", "0.60 / 0.13, 2.40 / 0.13", "1.80 / 0.13 each")
    faults = table_faults("pc_ninv_1", section, schematic_of("pc_ninv_1"), fingers_of("pc_ninv_1"))
    assert [fault.split(":")[0] for fault in faults] == ["pc_ninv_1 MNA", "pc_ninv_1 MNK"]


def test_a_length_one_grid_step_off_fails():
    section = section_with("pc_pinv_1", "0.30 / 0.50, 0.30 / 2.00", "0.30 / 0.50, 0.30 / 1.995")
    faults = table_faults("pc_pinv_1", section, schematic_of("pc_pinv_1"), fingers_of("pc_pinv_1"))
    assert len(faults) == 1 and faults[0].startswith("pc_pinv_1 MNH")


def test_a_wrong_finger_count_fails():
    section = section_with("pc_pinv_1", "3.60 / 0.13, four fingers", "3.60 / 0.13, three fingers")
    faults = table_faults("pc_pinv_1", section, schematic_of("pc_pinv_1"), fingers_of("pc_pinv_1"))
    assert faults == ["pc_pinv_1 MPK: page 3 fingers, drawn 4"]


def test_an_unstated_finger_count_fails():
    section = section_with("pc_pcarry_1", "1.20 / 0.13 in two fingers", "1.20 / 0.13")
    faults = table_faults("pc_pcarry_1", section, schematic_of("pc_pcarry_1"), fingers_of("pc_pcarry_1"))
    assert faults == ["pc_pcarry_1 MNI: page 1 fingers, drawn 2"]


def test_stacks_that_do_not_make_the_width_fail():
    section = section_with("pc_pcarry_1", "four stacks of 0.90", "four stacks of 0.60")
    with pytest.raises(TableError, match="four stacks of 0.60 um are not 3.6 um"):
        table_faults("pc_pcarry_1", section, schematic_of("pc_pcarry_1"), fingers_of("pc_pcarry_1"))


def test_a_wrong_type_fails():
    section = section_with("pc_ncarry_1", "   * - MNDG\n     - sg13_lv_nmos", "   * - MNDG\n     - sg13_lv_pmos")
    faults = table_faults("pc_ncarry_1", section, schematic_of("pc_ncarry_1"), fingers_of("pc_ncarry_1"))
    assert len(faults) == 1 and faults[0].startswith("pc_ncarry_1 MNDG")


def test_a_device_missing_from_the_table_fails():
    section = section_with("pc_ninv_1", "   * - MPX\n", "   * - MPXX\n")
    faults = table_faults("pc_ninv_1", section, schematic_of("pc_ninv_1"), fingers_of("pc_ninv_1"))
    assert "the page lists" in faults[-1]


def test_a_cell_section_without_its_device_table_fails():
    section = section_with("pc_ninv_1", "   * - Device\n", "   * - Part\n")
    assert table_faults("pc_ninv_1", section, schematic_of("pc_ninv_1"), {}) == [
        "pc_ninv_1: 0 device tables in its section, not one"]


@pytest.mark.parametrize("old, new", [
    ("0.60 / 0.13, 2.40 / 0.13", "0.60 - 0.13, 2.40 / 0.13"),
    ("0.60 / 0.13, 2.40 / 0.13", "0.60 / 0.13"),
    ("0.30 / 0.13 each", "0.30 / 0.13 each, 0.30 / 0.13 each"),
    ("0.60 / 0.13, 1.20 / 0.13", "0.60 / 0.13, 1.20 / 0.13, five fingers"),
])
def test_a_garbled_size_fails(old, new):
    section = section_with("pc_ninv_1", old, new)
    with pytest.raises(TableError):
        table_faults("pc_ninv_1", section, schematic_of("pc_ninv_1"), fingers_of("pc_ninv_1"))


def test_a_cell_missing_from_the_page_fails():
    with pytest.raises(KeyError):
        sections(CELLS_PAGE.read_text())["pc_nosuch_1"]


def test_a_generator_past_its_schematic_fails():
    faults = drawing_faults("pc_ninv_1", schematic_of("pc_ninv_1"),
                            drawn("pc_ninv_1", {**cells.NINV_SIZES, "MNA": (1.80, 0.13)}))
    assert faults == ["pc_ninv_1 MNA: drawn 1.8 / 0.13, schematic 0.6 / 0.13"]


def test_a_generator_without_a_device_of_the_schematic_fails():
    sizes = {name: size for name, size in cells.NINV_SIZES.items() if name != "MPX"}
    drawing = {name: device for name, device in drawn("pc_ninv_1").items() if name in sizes}
    assert "the generator draws" in drawing_faults("pc_ninv_1", schematic_of("pc_ninv_1"), drawing)[0]


def test_stacks_other_than_the_drawn_fingers_fail():
    text = (ROOT / "cells" / "pc_pcarry_1.spice").read_text()
    stacks = "".join(f"XMPAP{number} n3{number} PB n1 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1\n" for number in range(3))
    text = re.sub(r"^XMPAP0 .*\n", stacks, re.sub(r"^XMPAP1 .*\n", "", text, flags=re.M), flags=re.M)
    assert schematic(text)["MPAP"] == Device("sg13_lv_pmos", 1.2, 0.13, 3)
    assert drawing_faults("pc_pcarry_1", schematic(text), drawn("pc_pcarry_1")) == [
        "pc_pcarry_1 MPAP: 3 stacks in the schematic, 2 drawn"]


def test_stacks_are_summed_and_single_numbered_devices_kept():
    devices = schematic_of("pc_pcarry_1")
    assert devices["MPYP"] == Device("sg13_lv_pmos", 3.6, 0.13, 4)
    assert devices["MPAC"] == Device("sg13_lv_pmos", 1.2, 0.13, 2)
    assert {"MN1", "MN2"} <= set(devices) and "MN" not in devices
    assert devices["Q1"] == Device("npn13G2", nx=1)


def test_a_chosen_size_past_the_drawing_fails():
    text = sections(SIZING_PAGE.read_text())["Sizing sweep"]
    assert "     - 0.60 / 0.13, 2.40 / 0.13\n" in text
    drawings = {cell: drawn(cell) for cell in ("pc_ninv_1", "pc_pinv_1")}
    faults = chosen_faults(text.replace("     - 0.60 / 0.13, 2.40 / 0.13\n", "     - 1.80 / 0.13 each\n"), drawings)
    assert [fault.split(":")[0] for fault in faults] == ["pc_ninv_1 MNA", "pc_ninv_1 MNK"]
    faults = chosen_faults(text.replace("four fingers of 0.90", "three fingers of 1.20"), drawings)
    assert len(faults) == 1 and faults[0].startswith("pc_pinv_1 MPK: chosen 3.6 / 0.13 in 3 fingers")


def test_a_loads_bench_with_the_old_mpk_fails():
    text = LOADS_BENCH.read_text()
    assert "XHK hn1 0 vdd vdd sg13_lv_pmos w=3.6u" in text
    faults = bench_faults(text.replace("XHK hn1 0 vdd vdd sg13_lv_pmos w=3.6u", "XHK hn1 0 vdd vdd sg13_lv_pmos w=2.4u"),
                          schematic_of("pc_pinv_1"))
    assert len(faults) == 1 and faults[0].startswith("XHK")
    assert bench_faults(re.sub(r"^XHY .*\n", "", text, flags=re.M), schematic_of("pc_pinv_1"))
