"""Sizing sweep of the dynamic inverters: each candidate drawn, extracted and simulated.

    python -m pilot.sweep [--out build/sweep] [--table doc/sweep_table.rst] [--jobs 3]
                          [--only NAME ...] [--swing NAME NAME]
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import cells, characterise, liberty, row, tech
from .atomic import replacing
from .characterise import CharacteriseError
from .dynamic import bicmos_cell

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweep"
TABLE = ROOT / "doc" / "sweep_table.rst"
LIBERTY = ROOT / "lib" / "pilot_carry_tt_1p20V_25C.lib"
COPIED = ("signoff/pilot.toml", "signoff/pilot.limits.toml", "benches/swing.sp")
MOST_JOBS = 3

GENERATORS = {"pc_ninv_1": cells.ninv, "pc_pinv_1": cells.pinv}
PRESENT = {"pc_ninv_1": cells.NINV_SIZES, "pc_pinv_1": cells.PINV_SIZES}
OTHER = {"pc_ninv_1": "pc_pinv_1", "pc_pinv_1": "pc_ninv_1"}
KIND = {cell.name: cell for cell in characterise.CELLS}

WIRE = 20.0                  # fF of wire in the sizing load, beside four legal inputs
LOADS = {"small": 25.0, "large": 300.0}
SETTLED = 0.05               # of VDD: a level that a phase must reach


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    """Sizes changed from the present ones, and the devices drawn in more fingers than now.
    The count of a series pair of pc_ninv_1 (MPG and MPB, MNA and MNK) is one of whole stacks."""
    cell: str
    name: str
    about: str
    changes: dict = field(default_factory=dict)
    fingers: dict = field(default_factory=dict)

    @property
    def sizes(self):
        present = PRESENT[self.cell]
        unknown = sorted(set(self.changes) - set(present))
        if unknown:
            raise SweepError(f"{self.name}: {self.cell} has no device {', '.join(unknown)}")
        return {**present, **self.changes}


def n(name, about, fingers=None, **changes):
    return Candidate("pc_ninv_1", name, about, changes, fingers or {})


def p(name, about, fingers=None, **changes):
    return Candidate("pc_pinv_1", name, about, changes, fingers or {})


# strips of the present floorplan with more fingers; a pMOS finger stays at most 0.6 um
# wide, since a deeper pMOS zone leaves the channel too few tracks to route

NINV_FINGERS = {"MNA": 1, "MNK": 1, "MPB": 1, "MPG": 1, "MPU": 1}
PINV_FINGERS = {"MPK": 4, "MPY": 3, "MNC": 1}


def ninv_strips(fingers):
    count = {**NINV_FINGERS, **fingers}
    if count["MPB"] != count["MPG"] or count["MNA"] != count["MNK"]:
        raise SweepError("MPB with MPG, and MNA with MNK, are drawn as whole stacks, so their finger "
                         "counts must agree")
    if count["MNA"] not in (1, 2):
        raise SweepError("MNA and MNK are drawn as one stack or two")
    block = ["X", ("A", "MNA"), "~n1", ("CK", "MNK"), "VSS", ("CKB", "MNI"), "CKBn"]
    if count["MNA"] == 2:
        block = ["CKBn", ("CKB", "MNI"), "VSS", ("CK", "MNK"), "~n1", ("A", "MNA"), "X", ("A", "MNA"), "~n1",
                 ("CK", "MNK"), "VSS"]
    nmos = [
        ["B1", ("CKBn", "MN1"), "Y", ("F", "MNE"), "VSS", ("X", "MNB"), "B2", ("F", "MNG"), "VSS",
         ("Y", "MNF"), "F"],
        block,
    ]
    drive = ["VDD", ("F", "MPK"), "X", ("CKBn", "MPX"), "VDD"]
    for stack in range(count["MPB"]):
        drive += ([("F", "MPG"), "~n2", ("X", "MPB"), "B2"] if stack % 2 == 0
                  else [("X", "MPB"), "~n2", ("F", "MPG"), "VDD"])
    restore = ["Y", ("F", "MPE"), "VDD"]
    for finger in range(count["MPU"]):
        restore += [("CKBn", "MPU"), "Y" if finger % 2 == 0 else "VDD"]
    pmos = [drive, ["B1", ("CKBn", "MP1"), "VDD", ("CKB", "MPI"), "CKBn"], ["VDD", ("Y", "MPF"), "F"], restore]
    return nmos, pmos


def pinv_block(clocked, pulls):
    """The pMOS block as one strip: MPK fingers between n1 and VDD, MPY fingers between Y and
    n1, MPA from n1 into B1 at the end."""
    if clocked % 2:
        raise SweepError("MPK is drawn in pairs of fingers about a VDD column")
    columns = ["Y", "n1"] if pulls % 2 else ["n1"]
    supplies, outputs, turn = clocked // 2, pulls // 2, "VDD"
    while supplies or outputs:
        if turn == "VDD" and supplies:
            columns += ["VDD", "n1"]
            supplies -= 1
        elif turn == "Y" and outputs:
            columns += ["Y", "n1"]
            outputs -= 1
        turn = "Y" if turn == "VDD" else "VDD"
    columns.append("B1")
    gates = {frozenset(("Y", "n1")): ("A", "MPY"), frozenset(("n1", "VDD")): ("CKn", "MPK"),
             frozenset(("n1", "B1")): ("A", "MPA")}
    items = [columns[0]]
    for left, right in zip(columns, columns[1:]):
        items += [gates[frozenset((left, right))], right]
    return items


def pinv_strips(fingers):
    count = {**PINV_FINGERS, **fingers}
    if count["MNC"] not in (1, 2):
        raise SweepError("MNC is drawn in one or two fingers")
    nmos = [
        ["CKn", ("CK", "MNI"), "VSS", ("CKB", "MNC"), "Y", ("CKB", "MN1"), "B1"],
        ["B2", ("CKB", "MN2"), "Y", ("F", "MNH"), "VSS"] + ([("CKB", "MNC"), "Y"] if count["MNC"] == 2 else []),
        ["F", ("Y", "MNF"), "VSS", ("F", "MNE"), "B2"],
    ]
    pmos = [
        ["Y", ("F", "MPE"), "VDD", ("Y", "MPF"), "F"],
        pinv_block(count["MPK"], count["MPY"]),
        ["VDD", ("CK", "MPI"), "CKn"],
    ]
    return nmos, pmos


def generate(candidate):
    """The candidate's layout: the cell's own generator where no finger count changes."""
    sizes = candidate.sizes
    if not candidate.fingers:
        return GENERATORS[candidate.cell](sizes)
    if candidate.cell == "pc_ninv_1":
        nmos, pmos = ninv_strips(candidate.fingers)
        return bicmos_cell("pc_ninv_1", nmos, pmos, sizes, cells.NINV_NPNS, cells.INVERTER_PINS,
                           clocks=cells.NINV_CLOCKS, guarded=cells.NINV_PRECHARGED + cells.NINV_BASES,
                           probes=cells.NINV_PROBES, anchor="right").cell
    nmos, pmos = pinv_strips(candidate.fingers)
    return bicmos_cell("pc_pinv_1", nmos, pmos, sizes, cells.PINV_NPNS, cells.INVERTER_PINS,
                       clocks=cells.PINV_CLOCKS, guarded=cells.PINV_PRECHARGED + cells.PINV_BASES,
                       probes=cells.PINV_PROBES).cell


def stacks(candidate):
    """Series nodes drawn as several stacks, each a node of its own in the layout."""
    if candidate.cell != "pc_ninv_1":
        return {}
    return {node: candidate.fingers[device] for node, device in (("n1", "MNA"), ("n2", "MPB"))
            if candidate.fingers.get(device, 1) > 1}


N = 0.13
EVALUATION_N = {"MNA": (1.2, N), "MNK": (1.2, N), "MPB": (2.4, N), "MPG": (2.4, N)}
PRECHARGE_N = {"MPU": (1.2, N), "MNI": (0.6, N), "MN1": (0.6, N)}
EVALUATION_P = {"MNI": (0.6, N), "MPK": (3.6, N), "MPY": (2.4, N)}

CANDIDATES = (
    # pc_ninv_1: evaluation, then precharge, then both
    n("n0", "present sizes"),
    n("n1", "block and foot doubled", MNA=(0.6, N), MNK=(0.6, N)),
    n("n2", "block and foot at 1.2 um", MNA=(1.2, N), MNK=(1.2, N)),
    n("n3", "Q2 base drive doubled, two stacks", {"MPB": 2, "MPG": 2}, MPB=(1.2, N), MPG=(1.2, N)),
    n("n4", "Q2 base drive at 2.4 um, four stacks", {"MPB": 4, "MPG": 4}, MPB=(2.4, N), MPG=(2.4, N)),
    n("n5", "n2 and n4", {"MPB": 4, "MPG": 4}, **EVALUATION_N),
    n("n6", "n5 with MNB doubled", {"MPB": 4, "MPG": 4}, **EVALUATION_N, MNB=(0.6, N)),
    n("n7", "MPU doubled, two fingers", {"MPU": 2}, MPU=(1.2, N)),
    n("n8", "Q1 base drive doubled", MP1=(0.6, N)),
    n("n9", "clock inverter nMOS doubled", MNI=(0.6, N)),
    n("n10", "MN1 halved", MN1=(0.6, N)),
    n("n11", "n7, n9 and n10", {"MPU": 2}, **PRECHARGE_N),
    n("n12", "n5 and n11", {"MPB": 4, "MPG": 4, "MPU": 2}, **EVALUATION_N, **PRECHARGE_N),
    n("n13", "n12 with the Q2 base drive at 1.8 um, three stacks", {"MPB": 3, "MPG": 3, "MPU": 2},
      **{**EVALUATION_N, "MPB": (1.8, N), "MPG": (1.8, N)}, **PRECHARGE_N),
    n("n14", "n12 with MN1 kept at 1.2 um", {"MPB": 4, "MPG": 4, "MPU": 2},
      **EVALUATION_N, **{**PRECHARGE_N, "MN1": (1.2, N)}),
    n("n15", "n12 with the block and foot at 2.4 um, two stacks", {"MNA": 2, "MNK": 2, "MPB": 4, "MPG": 4, "MPU": 2},
      **{**EVALUATION_N, "MNA": (2.4, N), "MNK": (2.4, N)}, **PRECHARGE_N),
    n("n16", "n15 with MN1 kept at 1.2 um", {"MNA": 2, "MNK": 2, "MPB": 4, "MPG": 4, "MPU": 2},
      **{**EVALUATION_N, "MNA": (2.4, N), "MNK": (2.4, N)}, **{**PRECHARGE_N, "MN1": (1.2, N)}),
    n("n17", "n15 with the Q1 base drive doubled", {"MNA": 2, "MNK": 2, "MPB": 4, "MPG": 4, "MPU": 2},
      **{**EVALUATION_N, "MNA": (2.4, N), "MNK": (2.4, N)}, **PRECHARGE_N, MP1=(0.6, N)),

    # pc_pinv_1: evaluation, then predischarge, then both
    p("p0", "present sizes"),
    p("p1", "clock inverter nMOS doubled", MNI=(0.6, N)),
    p("p2", "MPK at 3.6 um, six fingers", {"MPK": 6}, MPK=(3.6, N)),
    p("p3", "MPY at 2.4 um, four fingers", {"MPY": 4}, MPY=(2.4, N)),
    p("p4", "Q1 base drive halved", MPA=(0.3, N)),
    p("p5", "p1, p2 and p3", {"MPK": 6, "MPY": 4}, **EVALUATION_P),
    p("p6", "p5 with MPK at 4.8 um and MPY at 3.6 um", {"MPK": 8, "MPY": 6},
      **{**EVALUATION_P, "MPK": (4.8, N), "MPY": (3.6, N)}),
    p("p7", "Q2 base drive halved", MN2=(0.3, N)),
    p("p8", "MNC at 0.9 um", MNC=(0.9, N)),
    p("p9", "MNC doubled, two fingers", {"MNC": 2}, MNC=(1.2, N)),
    p("p10", "p5 and p8", {"MPK": 6, "MPY": 4}, **EVALUATION_P, MNC=(0.9, N)),
    p("p11", "p10 with both base drives halved", {"MPK": 6, "MPY": 4}, **EVALUATION_P, MNC=(0.9, N),
      MPA=(0.3, N), MN2=(0.3, N)),
    p("p12", "p6 and p8", {"MPK": 8, "MPY": 6}, **{**EVALUATION_P, "MPK": (4.8, N), "MPY": (3.6, N)},
      MNC=(0.9, N)),
    p("p13", "p6 and p9", {"MPK": 8, "MPY": 6, "MNC": 2}, **{**EVALUATION_P, "MPK": (4.8, N), "MPY": (3.6, N)},
      MNC=(1.2, N)),
    p("p14", "p10 with the clock inverter nMOS at 0.9 um", {"MPK": 6, "MPY": 4},
      **{**EVALUATION_P, "MNI": (0.9, N)}, MNC=(0.9, N)),
)

# pc_ninv_1: the least energy of the candidates that meet the four edge targets; pc_pinv_1: the
# least input capacitance of those, since every fF of it is four on the pc_ninv_1 that drives it
CHOSEN = {"pc_ninv_1": "n15", "pc_pinv_1": "p14"}
PRESENT_NAMES = {"pc_ninv_1": "n0", "pc_pinv_1": "p0"}


# layout and schematic of a candidate

DEVICE = re.compile(r"^X(M\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+?)u l=(\S+?)u(\s.*)$")


def schematic(text, sizes, split=None):
    """A schematic with the sizes of every MOS device replaced. split maps a series node to a
    count of stacks: every device on that node becomes that many devices, each with its share
    of the width and a node of its own. A device of the sizes that the schematic lacks, or a
    MOS device of the schematic that the sizes lack, raises."""
    split = split or {}
    seen, lines = set(), []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if line.startswith("XM") and ("sg13_lv_nmos" in line or "sg13_lv_pmos" in line) and not match:
            raise SweepError(f"cannot read the schematic line {line!r}")
        if match:
            device, *nets, model = match.groups()[:6]
            rest = match.group(9)
            if device not in sizes:
                raise SweepError(f"no size for {device}")
            if device in seen:
                raise SweepError(f"{device} appears twice in the schematic")
            seen.add(device)
            w, l = sizes[device]
            node = next((net for net in nets if net in split), None)
            if node is None:
                # unchanged figures keep their spelling, so that the present sizes give the file back
                width = match.group(7) if float(match.group(7)) == w else f"{w:g}"
                length = match.group(8) if float(match.group(8)) == l else f"{l:g}"
                lines.append(f"X{device} {' '.join(nets)} {model} w={width}u l={length}u{rest}")
                continue
            count = split[node]
            share = tech.snap(w / count)
            if abs(share * count - w) > 1e-9:
                raise SweepError(f"{device} w = {w:g} um does not split into {count} stacks on the grid")
            for stack in range(1, count + 1):
                renamed = [f"{net}_{stack}" if net == node else net for net in nets]
                lines.append(f"X{device}_{stack} {' '.join(renamed)} {model} w={share:g}u l={l:g}u{rest}")
            continue
        lines.append(line)
    missing = sorted(set(sizes) - seen)
    if missing:
        raise SweepError(f"the schematic has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def sites_of(cell):
    number, datatype = tech.layer("prBoundary")
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if polygon.layer == number and polygon.datatype == datatype]
    if len(boxes) != 1:
        raise SweepError(f"{cell.name} has {len(boxes)} boundaries, not one")
    (x0, _), (x1, _) = boxes[0]
    return row.sites_of(round(x1 - x0, 6))


def draw(candidate, folder):
    """Write the candidate's GDS and its schematic into folder; its width in sites."""
    folder = Path(folder)
    sizes = candidate.sizes
    for path in COPIED:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / path, folder / path)
    for name in GENERATORS:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        written = (schematic(text, sizes, stacks(candidate)) if name == candidate.cell
                   else schematic(text, PRESENT[name]))
        (folder / "cells").mkdir(exist_ok=True)
        (folder / "cells" / f"{name}.spice").write_text(written)
    cell = generate(candidate)
    library = gdstk.Library(name="pilot_carry", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    with replacing(folder / "build" / "gds" / f"{candidate.cell}.gds") as partial:
        library.write_gds(partial)
    return sites_of(cell)


def extract(folder, cell):
    netlist = Path(folder) / "extracted" / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", "signoff/pilot.toml", cell, "--to", "extracted"],
                          cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode or not netlist.is_file():
        lines = done.stdout.strip().splitlines() or ["no output"]
        raise SweepError(f"signoff extract of {cell} in {folder} failed: {lines[-1]}")
    return netlist


# edges and energy

@dataclass(frozen=True)
class Timing:
    """Two cycles of the plan's clocks, phases between 50 % points, CKB first."""
    phase: float = 5.0
    gap: float = 0.2
    edge: float = 0.125        # a whole ramp: 100 ps from 10 to 90 %
    start: float = 0.5

    @property
    def period(self):
        return 2 * (self.phase + self.gap)

    @property
    def evaluations(self):
        first = self.start + self.phase + self.gap
        return first, first + self.period

    @property
    def restores(self):
        return self.start, self.start + self.period

    @property
    def window(self):
        """One cycle from the middle of the gap after the first evaluation, which leaves Y
        switched, to the same point one period on."""
        begin = self.evaluations[0] + self.phase + self.gap / 2
        return begin, begin + self.period


TIMING = Timing()


def pulse(timing, first, vdd):
    s = characterise.seconds
    return (f"pulse(0 {vdd:g} {s(first - timing.edge / 2)} {s(timing.edge)} {s(timing.edge)} "
            f"{s(timing.phase - timing.edge)} {s(timing.period)})")


def edges_deck(cell, netlist, loads, corner, pdk_root, timing=TIMING):
    """Copies of the cell at each load, each with its own supply and clock sources. The data
    input is set to its active level in the middle of the first restore and held, so that Y
    switches in both evaluations and both restores."""
    kind, vdd, s = KIND[cell], corner.vdd, characterise.seconds
    ports = characterise.subckt_ports(Path(netlist), cell)
    set_at = timing.start + timing.phase / 2
    active = kind.active * vdd
    lines = [f"* {cell} edges and energy at {corner.name}, generated by pilot.sweep",
             corner.header(pdk_root),
             f".include {Path(netlist).resolve()}",
             characterise.OPTIONS,
             f"va a 0 pwl(0 {(1 - kind.active) * vdd:g} {s(set_at)} {(1 - kind.active) * vdd:g} "
             f"{s(set_at + timing.edge)} {active:g})"]
    measures = []
    for key, load in loads.items():
        nodes = {"A": "a", "CK": f"ck_{key}", "CKB": f"ckb_{key}", "Y": f"y_{key}", "VDD": f"vdd_{key}",
                 "VSS": "0"}
        unknown = [port for port in ports if port not in nodes]
        if unknown:
            raise SweepError(f"{netlist}: unknown ports {' '.join(unknown)}")
        lines += [f"vvdd_{key} vdd_{key} 0 {vdd:g}",
                  f"vck_{key} ck_{key} 0 {pulse(timing, timing.evaluations[0], vdd)}",
                  f"vckb_{key} ckb_{key} 0 {pulse(timing, timing.restores[0], vdd)}",
                  f"x_{key} {' '.join(nodes[port] for port in ports)} {cell}",
                  f"c_{key} y_{key} 0 {load:g}f"]
        half = vdd / 2
        evaluation, restore = timing.evaluations[1], timing.restores[1]
        measures += [
            f".meas tran eval_{key} trig v(ck_{key}) val={half:g} rise=1 td={s(evaluation - 0.1)} "
            f"targ v(y_{key}) val={half:g} {kind.evaluates}=1 td={s(evaluation - 0.1)}",
            f".meas tran restore_{key} trig v(ckb_{key}) val={half:g} rise=1 td={s(restore - 0.1)} "
            f"targ v(y_{key}) val={half:g} {kind.restores}=1 td={s(restore - 0.1)}",
        ]
        for phase, when in (("evaluated", timing.evaluations), ("restored", timing.restores)):
            for position, begin in enumerate(when, start=1):
                measures.append(f".meas tran {phase}{position}_{key} find v(y_{key}) "
                                f"at={s(begin + timing.phase - timing.edge / 2)}")
    begin, end = timing.window
    evaluation, restore = timing.evaluations[1], timing.restores[1]
    if "small" in loads:
        measures += [
            f".meas tran q_vdd integ i(vvdd_small) from={s(begin)} to={s(end)}",
            f".meas tran q_ck integ i(vck_small) from={s(evaluation - timing.edge / 2)} "
            f"to={s(evaluation + timing.phase - timing.edge / 2)}",
            f".meas tran q_ckb integ i(vckb_small) from={s(restore - timing.edge / 2)} "
            f"to={s(restore + timing.phase - timing.edge / 2)}",
        ]
        # reverse bias of Q1 (emitter Y) and Q2 (emitter VSS), from the probed bases
        for device, voltage in (("q1", "v(y_small)-v(x_small.b1)"), ("q2", "-v(x_small.b2)")):
            measures += [f".meas tran {device}_reverse max par('{voltage}')",
                         f".meas tran {device}_reverse_at max_at par('{voltage}')"]
    lines += [f".tran 5p {s(end + 0.05)} 0 10p", *measures, ".end"]
    names = [line.split()[2] for line in measures]
    return "\n".join(lines) + "\n", names


def edge_figures(cell, values, loads, corner, timing=TIMING):
    """Delays in ps and the cycle energy in fJ; a level short of its rail at the end of a
    phase, or an edge that crosses after its phase, raises."""
    kind, vdd = KIND[cell], corner.vdd
    figures = {}
    for key in loads:
        for phase, noun, level in (("evaluated", "evaluation", 1 - kind.restored),
                                   ("restored", "restore", kind.restored)):
            for position in (1, 2):
                value = values[f"{phase}{position}_{key}"]
                if abs(value - level * vdd) > SETTLED * vdd:
                    raise SweepError(f"{cell} at {loads[key]:g} fF: Y is {value:.3f} V at the end of "
                                     f"{noun} {position}, short of {level * vdd:g} V")
        for figure in ("eval", "restore"):
            delay = values[f"{figure}_{key}"]
            if not 0 < delay < timing.phase * 1e-9:
                raise SweepError(f"{cell} at {loads[key]:g} fF: {figure} edge of {delay * 1e12:.0f} ps")
            figures[f"{figure}_{key}"] = delay * 1e12
    if "small" in loads:
        figures["energy"] = -vdd * (values["q_vdd"] + values["q_ck"] + values["q_ckb"]) * 1e15
        figures["clock_energy"] = -vdd * (values["q_ck"] + values["q_ckb"]) * 1e15
        for device in ("q1", "q2"):
            figures[f"{device}_reverse"] = values[f"{device}_reverse"]
            figures[f"{device}_reverse_at"] = clock_offset(values[f"{device}_reverse_at"] * 1e9, timing)
    return figures


def clock_offset(when, timing=TIMING):
    """A time in ns as the clock edge before it and the ps after that edge's 50 % point."""
    edges = []
    for name, rises in (("CK", timing.evaluations), ("CKB", timing.restores)):
        for at in rises:
            edges += [(at, f"{name} rise"), (at + timing.phase, f"{name} fall")]
    before = [(at, name) for at, name in edges if at <= when]
    if not before:
        return f"{when * 1e3:.0f} ps"
    at, name = max(before)
    return f"{name} + {(when - at) * 1e3:.0f} ps"


# input capacitance of A, as the characteriser takes it for the Liberty file

def input_runs(cell, corner):
    kind = KIND[cell]
    nominal = characterise.SLEWS[2]
    return {("passive", state): characterise.passive_run(kind, corner, "A", state, nominal)
            for state in ("precharge", "hold")} | {
        ("arc",): characterise.arc_run(kind, corner, "A", nominal, characterise.LOADS[1])}


def input_capacitance(cell, runs, results, corner):
    """fF, the mean of the rise and fall charges over VDD."""
    kind = KIND[cell]
    charges = {"rise": [], "fall": []}
    for key, run in runs.items():
        if key[0] == "passive":
            figures = characterise.passive_figures(run, results[key])
            for edge in charges:
                charges[edge].append(figures[edge]["charge"])
        else:
            point = characterise.arc_figures(run, results[key])
            charges[kind.data_edge].append(point["charge"] * (1 if kind.data_edge == "rise" else -1))
    return characterise.capacitance(charges, corner.vdd)["all"] * 1e3


def committed_capacitance(cell, path=LIBERTY):
    try:
        pin = liberty.read(path).one("cell", cell).one("pin", "A")
        return float(pin.attributes["capacitance"]) * 1e3
    except (liberty.LibertyError, KeyError, ValueError) as error:
        raise SweepError(f"no input capacitance of {cell} A in {path}: {error}") from None


def sizing_load(cell, capacitance):
    """Four inputs of the cell type that this one drives, plus the wire, in fF."""
    return 4 * capacitance + WIRE


# runs

def tt_corner():
    found = [corner for corner in characterise.corners() if corner.name == "tt"]
    if not found:
        raise SweepError("the locked limits have no tt corner")
    return found[0]


class Simulator:
    def __init__(self, out, jobs, pdk_root):
        self.out = Path(out)
        self.pdk_root = pdk_root
        self.init = characterise.spiceinit(pdk_root)
        self.corner = tt_corner()
        self.pool = ThreadPoolExecutor(max_workers=jobs)

    def edges(self, cell, netlist, loads, folder):
        text, names = edges_deck(cell, netlist, loads, self.corner, self.pdk_root)
        values = characterise.simulate(text, [name.lower() for name in names], folder, self.init)
        return edge_figures(cell, values, loads, self.corner)

    def capacitance(self, cell, netlists, folder):
        context = characterise.Context(netlists, folder, self.pdk_root)
        runs = input_runs(cell, self.corner)
        results = {key: context.run(run) for key, run in runs.items()}
        return input_capacitance(cell, runs, results, self.corner)

    def submit(self, candidate, netlist, loads):
        folder = netlist.parent.parent
        return {"edges": self.pool.submit(self.edges, candidate.cell, netlist, loads, folder / "edges"),
                "a_ff": self.pool.submit(self.capacitance, candidate.cell, netlist.parent, folder / "char")}


SWING_ROWS = ("swing_high", "swing_low", "hold", "npn_reverse_vbe", "static_current")
# the figures that the swing bench prints for each cell, with n_ or p_ before them
SWING_FIGURES = {"swing_high": (("high_pct", "high_pct2"), min), "swing_low": (("low_pct", "low_pct2"), max),
                 "hold": (("drift_pct",), max), "npn_reverse_vbe": (("rev",), max),
                 "static_current": (("static",), max)}
SWING_POINTS = tuple((corner, temp) for corner in ("tt", "ss") for temp in (-40, 25, 125))
PREFIX = {"pc_ninv_1": "n", "pc_pinv_1": "p"}
PRINTED = re.compile(r"^([np]_[a-z0-9_]+) = (\S+)$")


def swing(folder, pair, out, jobs):
    """The swing bench at both corners and three temperatures on the extracted pair, given as
    the candidate of each cell; the figures of each cell by row and point."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for path in COPIED:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / path, folder / path)
    for cell, name in pair.items():
        for part in (f"build/gds/{cell}.gds", f"cells/{cell}.spice"):
            (folder / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(Path(out) / name / part, folder / part)
    done = subprocess.run(["signoff", "sim", "signoff/pilot.toml", "swing", "--at", "temp=-40,25,125",
                           "-j", str(jobs)], cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "swing.log").write_text(done.stdout)
    if done.returncode:
        lines = done.stdout.strip().splitlines() or ["no output"]
        raise SweepError(f"swing in {folder} exited with {done.returncode}: {lines[-1]}")
    runs = folder / "build" / "signoff" / "pilot.sim.swing" / "spec" / "swing"
    return {point: swing_figures(runs / f"{point[0]}_temp_{float(point[1]):.1f}" / "run.log")
            for point in SWING_POINTS}


def swing_figures(log):
    """{row: {cell: value}} from the log of one swing run; a figure that is missing or not a
    number raises."""
    log = Path(log)
    if not log.is_file():
        raise SweepError(f"there is no {log}")
    printed = {}
    for line in log.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise SweepError(f"{log}: {name} reads {text!r}") from None
            if not math.isfinite(value):
                raise SweepError(f"{log}: {name} reads {text!r}")
            if name in printed:
                raise SweepError(f"{log}: {name} is printed twice")
            printed[name] = value
    figures = {}
    for row_name, (names, worst) in SWING_FIGURES.items():
        figures[row_name] = {}
        for cell, prefix in PREFIX.items():
            keys = [f"{prefix}_{name}" for name in names]
            missing = [key for key in keys if key not in printed]
            if missing:
                raise SweepError(f"{log} prints no {', '.join(missing)}")
            figures[row_name][cell] = worst(printed[key] for key in keys)
    return figures


def run(candidates, out, jobs, simulator):
    """Draw, extract and simulate every candidate; the figures of each by name."""
    loads = {cell: {"small": LOADS["small"], "sizing": sizing_load(cell, committed_capacitance(OTHER[cell])),
                    "large": LOADS["large"]} for cell in GENERATORS}
    pending, results = {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as drawers:
        drawn = {candidate.name: drawers.submit(draw, candidate, Path(out) / candidate.name)
                 for candidate in candidates}
        for candidate in candidates:
            try:
                sites = drawn[candidate.name].result()
            except (ValueError, SweepError) as error:
                raise SweepError(f"{candidate.name}: {error}") from None
            netlist = extract(Path(out) / candidate.name, candidate.cell)
            pending[candidate.name] = (sites, simulator.submit(candidate, netlist, loads[candidate.cell]))
            print(f"sweep: {candidate.name} drawn, {sites} sites, and extracted", flush=True)
    for candidate in candidates:
        sites, futures = pending[candidate.name]
        try:
            figures = {key: future.result() for key, future in futures.items()}
        except (CharacteriseError, SweepError) as error:
            raise SweepError(f"{candidate.name}: {error}") from None
        results[candidate.name] = {"cell": candidate.cell, "about": candidate.about, "sites": sites, **figures["edges"],
                                   "a_ff": figures["a_ff"], "sizing_ff": loads[candidate.cell]["sizing"]}
    return results


def chosen_pair(results, out, simulator):
    """Each chosen cell at the sizing load that the other chosen cell's extracted input makes."""
    figures = {}
    futures = {}
    for cell, name in CHOSEN.items():
        load = sizing_load(cell, results[CHOSEN[OTHER[cell]]]["a_ff"])
        netlist = Path(out) / name / "extracted" / f"{cell}.spice"
        futures[cell] = (load, simulator.pool.submit(simulator.edges, cell, netlist, {"sizing": load},
                                                      Path(out) / name / "paired"))
    for cell, (load, future) in futures.items():
        figures[cell] = {"load_ff": load, **future.result()}
    return figures


# table

def provenance():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    try:
        commit = git("rev-parse", "--short=7", "HEAD").strip()
        dirty = sorted(line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines())
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the commit of HEAD: {error}") from None
    return {"commit": commit, "dirty": dirty}


SERIES = {"pc_ninv_1": ("MNA", "MNK", "MPB", "MPG"), "pc_pinv_1": ()}


def size_text(candidate):
    if not candidate.changes:
        return "present sizes"
    groups = {}
    for device, (w, l) in candidate.changes.items():
        groups.setdefault((w, l, candidate.fingers.get(device)), []).append(device)
    parts = []
    for (w, l, count), devices in groups.items():
        unit = "stacks" if devices[0] in SERIES[candidate.cell] else "fingers"
        drawn = f" ({count} {unit})" if count else ""
        parts.append(f"{', '.join(devices)} {w:g}{drawn}" + ("" if l == N else f" / {l:g}"))
    return "; ".join(parts)


TARGETS = {"pc_ninv_1": {"eval_small": 200, "eval_large": 260, "restore_small": 300, "restore_large": 900},
           "pc_pinv_1": {"eval_small": 250, "eval_large": 900, "restore_small": 200, "restore_large": 700}}
ENERGY_TARGET = 160
A_TARGET = 2 * 2.9


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row_cells in [header] + body:
        lines.append(f"   * - {row_cells[0]}")
        lines += [f"     - {item}".rstrip() for item in row_cells[1:]]
    return lines


def number(value, digits=0):
    return f"{value:.{digits}f}"


def candidate_table(cell, results):
    restore = "precharge" if cell == "pc_ninv_1" else "predischarge"
    header = ["Candidate", "Changes from the present sizes (W um)", "Evaluation 25 fF", "Evaluation sizing load",
              "Evaluation 300 fF", f"{restore.capitalize()} 25 fF", f"{restore.capitalize()} sizing load",
              f"{restore.capitalize()} 300 fF", "Energy (fJ)", "A (fF)", "Sites"]
    targets = TARGETS[cell]
    body = [["target", "", str(targets["eval_small"]), "", str(targets["eval_large"]), str(targets["restore_small"]),
             "", str(targets["restore_large"]), str(ENERGY_TARGET), f"{A_TARGET:.1f}", "41"]]
    for candidate in CANDIDATES:
        if candidate.cell != cell:
            continue
        figures = results[candidate.name]
        name = f"**{candidate.name}**" if CHOSEN.get(cell) == candidate.name else candidate.name
        body.append([name, size_text(candidate)] + [number(figures[key]) for key in (
            "eval_small", "eval_sizing", "eval_large", "restore_small", "restore_sizing", "restore_large")]
            + [number(figures["energy"]), number(figures["a_ff"], 2), str(figures["sites"])])
    return list_table(header, body)


def swing_table(present, chosen):
    names = {"swing_high": "high level (%)", "swing_low": "low level (%)", "hold": "hold drift (%)",
             "npn_reverse_vbe": "reverse VBE (V)", "static_current": "settled current (uA)"}
    digits = {"swing_high": 2, "swing_low": 3, "hold": 2, "npn_reverse_vbe": 3, "static_current": 3}
    header = ["Cell", "Row"] + [f"{corner} {temp} C" for corner, temp in SWING_POINTS]
    body = []
    for cell in GENERATORS:
        for row_name in SWING_ROWS:
            values = []
            for point in SWING_POINTS:
                before, after = present[point][row_name][cell], chosen[point][row_name][cell]
                values.append(f"{before:.{digits[row_name]}f} / {after:.{digits[row_name]}f}")
            body.append([cell, names[row_name]] + values)
    return list_table(header, body)


def table(results, paired, present, chosen, info, command):
    tree = "" if not info["dirty"] else " with uncommitted changes to " + ", ".join(
        f"``{path}``" for path in info["dirty"])
    minutes, seconds = divmod(round(info["seconds"]), 60)
    lines = [f".. generated by ``{command}`` at commit {info['commit']}; do not edit", "",
             f"Run ``{command}`` at commit {info['commit']}{tree}: {len(results)} candidates drawn and "
             f"extracted, {info['runs']} ngspice runs on {info['jobs']} parallel jobs and the swing bench of two "
             f"pairs, in {minutes} min {seconds} s.", ""]
    for cell in GENERATORS:
        load = results[next(c.name for c in CANDIDATES if c.cell == cell)]["sizing_ff"]
        lines += [f".. rubric:: {cell}, delays in ps, sizing load {load:.1f} fF", ""]
        lines += candidate_table(cell, results) + [""]
    lines += [".. rubric:: The chosen pair, each at the sizing load of the other's extracted input", ""]
    header = ["Cell", "Candidate", "Load (fF)", "Evaluation (ps)", "Restore (ps)"]
    body = [[cell, CHOSEN[cell], number(figures["load_ff"], 1), number(figures["eval_sizing"]),
             number(figures["restore_sizing"])] for cell, figures in paired.items()]
    lines += list_table(header, body) + [""]
    lines += [".. rubric:: Largest reverse VBE on the 25 fF copy, tt 1.2 V 25 C", ""]
    header = ["Cell", "Candidate", "Q1 (V)", "Q1 at", "Q2 (V)", "Q2 at"]
    body = [[cell, name, f"{results[name]['q1_reverse']:.3f}", results[name]["q1_reverse_at"],
             f"{results[name]['q2_reverse']:.3f}", results[name]["q2_reverse_at"]]
            for cell in GENERATORS for name in (PRESENT_NAMES[cell], CHOSEN[cell])]
    lines += list_table(header, body) + [""]
    lines += [".. rubric:: Swing rows, present pair / chosen pair, worst copy of each cell", ""]
    lines += swing_table(present, chosen)
    return "\n".join(lines) + "\n"


def swing_pair(names, out, jobs):
    found = {candidate.name: candidate for candidate in CANDIDATES}
    pair = {found[name].cell: name for name in names if name in found}
    if sorted(pair) != sorted(GENERATORS):
        print(f"sweep: --swing takes one candidate of each cell, not {' '.join(names)}", file=sys.stderr)
        return 1
    try:
        figures = swing(Path(out) / f"swing_{'_'.join(names)}", pair, out, jobs)
    except (SweepError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for row_name in SWING_ROWS:
        for cell in GENERATORS:
            values = " ".join(f"{corner}_{temp}={figures[(corner, temp)][row_name][cell]:.4g}"
                              for corner, temp in SWING_POINTS)
            print(f"swing {row_name} {pair[cell]} {values}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot.sweep", description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--only", nargs="*", help="these candidates alone, with no swing and no table")
    parser.add_argument("--swing", nargs=2, metavar="NAME",
                        help="the swing bench alone, on a pair of candidates that an earlier run drew")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie between 1 and {MOST_JOBS}")
    unknown = sorted(set(args.only or ()) - {candidate.name for candidate in CANDIDATES})
    if unknown:
        parser.error(f"no candidate {', '.join(unknown)}")
    if args.swing:
        return swing_pair(args.swing, args.out, args.jobs)
    began = time.monotonic()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SweepError("PDK_ROOT is not set")
        for tool in ("ngspice", "signoff"):
            if shutil.which(tool) is None:
                raise SweepError(f"{tool} is not on PATH")
        info = provenance()
        candidates = [candidate for candidate in CANDIDATES if not args.only or candidate.name in args.only]
        simulator = Simulator(args.out, args.jobs, pdk_root)
        try:
            results = run(candidates, args.out, args.jobs, simulator)
            for name, figures in results.items():
                print(f"sweep: {name} {json.dumps(figures, sort_keys=True)}")
            if args.only:
                return 0
            paired = chosen_pair(results, args.out, simulator)
        finally:
            simulator.pool.shutdown(wait=True, cancel_futures=True)
        present = swing(Path(args.out) / "swing_present", PRESENT_NAMES,
                        args.out, args.jobs)
        chosen = swing(Path(args.out) / "swing_chosen", CHOSEN, args.out, args.jobs)
        info |= {"seconds": time.monotonic() - began, "jobs": args.jobs, "runs": 4 * len(results) + len(paired)}
        command = "make sweep"
        Path(args.out, "results.json").write_text(json.dumps(
            {"candidates": results, "paired": paired,
             "swing": {kind: {f"{corner} {temp}": figures for (corner, temp), figures in pair.items()}
                       for kind, pair in (("present", present), ("chosen", chosen))},
             "run": info}, indent=1, sort_keys=True) + "\n")
        with replacing(args.table) as partial:
            Path(partial).write_text(table(results, paired, present, chosen, info, command))
        print(f"sweep: {args.table} written")
    except (SweepError, CharacteriseError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
