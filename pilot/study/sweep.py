"""Sizing sweep of the dynamic inverters: each candidate drawn by its cell's generator, extracted and simulated.

    python -m pilot.study.sweep [--out build/sweep] [--table doc/sweep_table.rst] [--jobs 3] [--only NAME ...]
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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import checkout
from ..atomic import replacing
from ..layout import cellroute, cells, row, tech
from ..timing import characterise, liberty
from ..timing.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "sweep"
TABLE = ROOT / "doc" / "sweep_table.rst"
LIBERTY = ROOT / "lib" / "pilot_carry_tt_1p20V_25C.lib"
COPIED = ("signoff/pilot.toml", "signoff/pilot.limits.toml", "benches/swing.sp", "cells/pc_ncarry_1.spice")
MOST_JOBS = 3

GENERATORS = {"pc_ninv_1": cells.ninv, "pc_pinv_1": cells.pinv}
CHOSEN_SIZES = {"pc_ninv_1": cells.NINV_SIZES, "pc_pinv_1": cells.PINV_SIZES}
OTHER = {"pc_ninv_1": "pc_pinv_1", "pc_pinv_1": "pc_ninv_1"}
KIND = {cell.name: cell for cell in characterise.CELLS}

WIRE = 20.0                  # fF of wire in the sizing load, beside four legal inputs
LOADS = {"small": 25.0, "large": 300.0}
SETTLED = 0.05               # of VDD: a level that a phase must reach


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    """Sizes changed from the chosen ones in pilot/layout/cells.py, drawn as the cell's generator draws them."""
    cell: str
    name: str
    changes: dict = field(default_factory=dict)
    label: str = ""

    @property
    def sizes(self):
        chosen = CHOSEN_SIZES[self.cell]
        unknown = sorted(set(self.changes) - set(chosen))
        if unknown:
            raise SweepError(f"{self.name}: {self.cell} has no device {', '.join(unknown)}")
        return {**chosen, **self.changes}


N = 0.13

# the sizes of commit 2f8eedf, before the re-sizing
BEFORE = {
    "pc_ninv_1": {
        "MPI": (0.30, N), "MNI": (0.30, N),
        "MP1": (0.30, N), "MN1": (1.20, N), "MPU": (0.60, N), "MPX": (0.30, N),
        "MNA": (0.30, N), "MNK": (0.30, N), "MPK": (0.30, 1.00),
        "MPG": (0.60, N), "MPB": (0.60, N), "MNB": (0.30, N), "MNG": (0.30, N),
        "MPF": (0.60, N), "MNF": (1.20, N), "MPE": (0.30, 0.50), "MNE": (0.30, 2.00),
    },
    "pc_pinv_1": {
        "MPI": (0.30, N), "MNI": (0.30, N),
        "MPK": (2.40, N), "MPA": (0.60, N), "MPY": (1.80, N),
        "MN1": (0.60, N), "MN2": (0.60, N), "MNC": (0.60, N),
        "MPF": (0.60, N), "MNF": (0.60, N), "MNE": (0.30, N),
        "MPE": (0.30, 0.50), "MNH": (0.30, 2.00),
    },
}


def n(name, **widths):
    return Candidate("pc_ninv_1", name, {device: (w, N) for device, w in widths.items()})


def p(name, **widths):
    return Candidate("pc_pinv_1", name, {device: (w, N) for device, w in widths.items()})


CANDIDATES = (
    Candidate("pc_ninv_1", "n0", label="chosen"),
    Candidate("pc_ninv_1", "nb", BEFORE["pc_ninv_1"], "before"),
    n("n1", MNA=1.8, MNK=1.8),
    n("n2", MNA=1.2),
    n("n3", MNK=1.8),
    n("n4", MPB=1.2, MPG=1.2),
    n("n5", MPB=2.4, MPG=2.4),
    n("n6", MPU=0.6),
    n("n7", MP1=0.3),
    n("n8", MP1=0.6),
    n("n9", MNI=0.6),
    n("n10", MNI=1.2),
    n("n11", MN1=1.2),

    Candidate("pc_pinv_1", "p0", label="chosen"),
    Candidate("pc_pinv_1", "pb", BEFORE["pc_pinv_1"], "before"),
    p("p1", MNI=0.9),
    p("p2", MPK=2.4),
    p("p3", MPY=2.4),
    p("p4", MPA=1.2),
    p("p5", MNC=0.6),
    p("p6", MNC=1.2),
    p("p7", MN2=0.9),
)

CHOSEN = {"pc_ninv_1": "n0", "pc_pinv_1": "p0"}
BEFORE_NAMES = {"pc_ninv_1": "nb", "pc_pinv_1": "pb"}


# layout and schematic of a candidate

DEVICE = re.compile(r"^X(M\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+?)u l=(\S+?)u(\s.*)$")


def schematic(text, sizes):
    """A schematic with the sizes of every MOS device replaced. A device of the sizes that the
    schematic lacks, or a MOS device of the schematic that the sizes lack, raises."""
    seen, lines = set(), []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if line.startswith("XM") and ("sg13_lv_nmos" in line or "sg13_lv_pmos" in line) and not match:
            raise SweepError(f"cannot read the schematic line {line!r}")
        if not match:
            lines.append(line)
            continue
        device, *nets, model = match.groups()[:6]
        if device not in sizes:
            raise SweepError(f"no size for {device}")
        if device in seen:
            raise SweepError(f"{device} appears twice in the schematic")
        seen.add(device)
        w, l = sizes[device]
        # unchanged figures keep their spelling, so that the chosen sizes give the file back
        width = match.group(7) if float(match.group(7)) == w else f"{w:g}"
        length = match.group(8) if float(match.group(8)) == l else f"{l:g}"
        lines.append(f"X{device} {' '.join(nets)} {model} w={width}u l={length}u{match.group(9)}")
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
    """Write the candidate's GDS and its schematic into folder, the other cell's schematic at its
    chosen sizes beside them; the candidate's width in sites."""
    folder = Path(folder)
    sizes = candidate.sizes
    cell = GENERATORS[candidate.cell](sizes)
    for path in COPIED:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / path, folder / path)
    (folder / "cells").mkdir(exist_ok=True)
    for name in GENERATORS:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        written = schematic(text, sizes if name == candidate.cell else CHOSEN_SIZES[name])
        (folder / "cells" / f"{name}.spice").write_text(written)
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


def edges_deck(cell, netlist, loads, corner, pdk_root, timing=TIMING, options=characterise.OPTIONS[0]):
    """Copies of the cell at each load, each with its own supply and clock sources. The data
    input is set to its active level in the middle of the first restore and held, so that Y
    switches in both evaluations and both restores."""
    kind, vdd, s = KIND[cell], corner.vdd, characterise.seconds
    ports = characterise.subckt_ports(Path(netlist), cell)
    set_at = timing.start + timing.phase / 2
    active = kind.active * vdd
    lines = [f"* {cell} edges and energy at {corner.name}, generated by pilot.study.sweep",
             corner.header(pdk_root),
             f".include {Path(netlist).resolve()}",
             options,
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
    def __init__(self, jobs, pdk_root):
        self.pdk_root = pdk_root
        self.init = characterise.spiceinit(pdk_root)
        self.corner = tt_corner()
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.submitted = 0

    def edges(self, cell, netlist, loads, folder):
        def attempt(options):
            text, names = edges_deck(cell, netlist, loads, self.corner, self.pdk_root, options=options)
            return characterise.simulate(text, [name.lower() for name in names], folder, self.init)
        values = characterise.stalls_retried(attempt)
        return edge_figures(cell, values, loads, self.corner)

    def capacitance(self, cell, netlists, folder):
        context = characterise.Context(netlists, folder, self.pdk_root)
        runs = input_runs(cell, self.corner)
        results = {key: context.run(run) for key, run in runs.items()}
        return input_capacitance(cell, runs, results, self.corner)

    def submit(self, candidate, netlist, loads):
        folder = netlist.parent.parent
        self.submitted += 1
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


def run(candidates, out, simulator):
    """Draw, extract and simulate every candidate; the figures of each by name, or the reason
    that it has none."""
    loads = {cell: {"small": LOADS["small"], "sizing": sizing_load(cell, committed_capacitance(OTHER[cell])),
                    "large": LOADS["large"]} for cell in GENERATORS}
    pending, results = [], {}
    for candidate in candidates:
        folder = Path(out) / candidate.name
        results[candidate.name] = {"cell": candidate.cell}
        try:
            sites = draw(candidate, folder)
        except cellroute.Unroutable as error:
            results[candidate.name]["failed"] = f"does not route: {error}"
            continue
        try:
            netlist = extract(folder, candidate.cell)
        except SweepError as error:
            results[candidate.name]["failed"] = str(error)
            continue
        pending.append((candidate, sites, simulator.submit(candidate, netlist, loads[candidate.cell])))
        print(f"sweep: {candidate.name} drawn, {sites} sites, and extracted", flush=True)
    for candidate, sites, futures in pending:
        try:
            figures = {key: future.result() for key, future in futures.items()}
        except (CharacteriseError, SweepError) as error:
            results[candidate.name]["failed"] = f"stopped: {error}"
            continue
        results[candidate.name] |= {"sites": sites, **figures["edges"], "a_ff": figures["a_ff"],
                                    "sizing_ff": loads[candidate.cell]["sizing"]}
    return results


def chosen_pair(results, out, simulator):
    """Each chosen cell at the sizing load that the other chosen cell's extracted input makes."""
    futures = {}
    for cell, name in CHOSEN.items():
        load = sizing_load(cell, results[CHOSEN[OTHER[cell]]]["a_ff"])
        netlist = Path(out) / name / "extracted" / f"{cell}.spice"
        futures[cell] = (load, simulator.pool.submit(simulator.edges, cell, netlist, {"sizing": load},
                                                      Path(out) / name / "paired"))
    return {cell: {"load_ff": load, **future.result()} for cell, (load, future) in futures.items()}


# table

def provenance():
    try:
        commit, dirty = checkout.head(ROOT)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the commit of HEAD: {error}") from None
    return {"commit": commit, "dirty": dirty}


def size_text(candidate):
    """The candidate's label and its sizes that differ from the chosen ones, W (and L where it is
    not 0.13) in um."""
    chosen = CHOSEN_SIZES[candidate.cell]
    groups = {}
    for device, (w, l) in candidate.changes.items():
        if (w, l) != chosen[device]:
            groups.setdefault((w, l), []).append(device)
    changes = "; ".join(f"{', '.join(devices)} {w:g}" + ("" if l == N else f" / {l:g}")
                        for (w, l), devices in groups.items())
    return ": ".join(part for part in (candidate.label, changes) if part)


TARGETS = {"pc_ninv_1": {"eval_small": 200, "eval_large": 260, "restore_small": 300, "restore_large": 900},
           "pc_pinv_1": {"eval_small": 250, "eval_large": 900, "restore_small": 200, "restore_large": 700}}
ENERGY_TARGET = 160
A_TARGET = 2 * 2.9
EDGES = ("eval_small", "eval_sizing", "eval_large", "restore_small", "restore_sizing", "restore_large")


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row_cells in [header] + body:
        lines.append(f"   * - {row_cells[0]}")
        lines += [f"     - {item}".rstrip() for item in row_cells[1:]]
    return lines


def number(value, digits=0):
    return f"{value:.{digits}f}"


def candidate_table(cell, results):
    restore = "Precharge" if cell == "pc_ninv_1" else "Predischarge"
    listed = [candidate for candidate in CANDIDATES if candidate.cell == cell]
    failed = any("failed" in results[candidate.name] for candidate in listed)
    header = ["Candidate", "Sizes changed from the chosen point (W um)", "Evaluation 25 fF", "Evaluation sizing load",
              "Evaluation 300 fF", f"{restore} 25 fF", f"{restore} sizing load", f"{restore} 300 fF", "Energy (fJ)",
              "A (fF)", "Sites"] + (["Not measured because"] if failed else [])
    targets = TARGETS[cell]
    body = [["target", "", str(targets["eval_small"]), "", str(targets["eval_large"]), str(targets["restore_small"]),
             "", str(targets["restore_large"]), str(ENERGY_TARGET), f"{A_TARGET:.1f}", "41"] + ([""] if failed else [])]
    for candidate in listed:
        figures = results[candidate.name]
        name = f"**{candidate.name}**" if CHOSEN[cell] == candidate.name else candidate.name
        if "failed" in figures:
            body.append([name, size_text(candidate)] + [""] * 9 + [figures["failed"]])
            continue
        body.append([name, size_text(candidate)] + [number(figures[key]) for key in EDGES]
                    + [number(figures["energy"]), number(figures["a_ff"], 2), str(figures["sites"])]
                    + ([""] if failed else []))
    return list_table(header, body)


def swing_table(before, chosen):
    names = {"swing_high": "high level (%)", "swing_low": "low level (%)", "hold": "hold drift (%)",
             "npn_reverse_vbe": "reverse VBE (V)", "static_current": "settled current (uA)"}
    digits = {"swing_high": 2, "swing_low": 3, "hold": 2, "npn_reverse_vbe": 3, "static_current": 3}
    header = ["Cell", "Row"] + [f"{corner} {temp} C" for corner, temp in SWING_POINTS]
    body = []
    for cell in GENERATORS:
        for row_name in SWING_ROWS:
            values = [f"{before[point][row_name][cell]:.{digits[row_name]}f} / "
                      f"{chosen[point][row_name][cell]:.{digits[row_name]}f}" for point in SWING_POINTS]
            body.append([cell, names[row_name]] + values)
    return list_table(header, body)


def table(results, paired, before, chosen, info, command):
    tree = "" if not info["dirty"] else " with uncommitted changes to " + ", ".join(
        f"``{path}``" for path in info["dirty"])
    minutes, seconds = divmod(round(info["seconds"]), 60)
    measured = sum("failed" not in figures for figures in results.values())
    lines = [f".. generated by ``{command}`` at commit {info['commit']}; do not edit", "",
             f"Run ``{command}`` at commit {info['commit']}{tree}: {len(results)} candidates drawn by the cells' "
             f"generators, {measured} of them extracted and measured, {info['runs']} ngspice runs on {info['jobs']} "
             f"parallel jobs and the swing bench of two pairs, in {minutes} min {seconds} s.", ""]
    for cell in GENERATORS:
        load = results[CHOSEN[cell]]["sizing_ff"]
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
            for cell in GENERATORS for name in (BEFORE_NAMES[cell], CHOSEN[cell])]
    lines += list_table(header, body) + [""]
    lines += [".. rubric:: Swing rows, pair before re-sizing / chosen pair, worst copy of each cell", ""]
    lines += swing_table(before, chosen)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot.study.sweep", description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--only", nargs="*", help="these candidates alone, with no swing and no table")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie between 1 and {MOST_JOBS}")
    unknown = sorted(set(args.only or ()) - {candidate.name for candidate in CANDIDATES})
    if unknown:
        parser.error(f"no candidate {', '.join(unknown)}")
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
        simulator = Simulator(args.jobs, pdk_root)
        try:
            results = run(candidates, args.out, simulator)
            for name, figures in results.items():
                print(f"sweep: {name} {json.dumps(figures, sort_keys=True)}")
            if args.only:
                return 0
            # the pair runs need both points of each cell
            lacking = [f"{name} {results[name]['failed']}" for name in (*CHOSEN.values(), *BEFORE_NAMES.values())
                       if "failed" in results[name]]
            if lacking:
                raise SweepError("; ".join(lacking))
            paired = chosen_pair(results, args.out, simulator)
        finally:
            simulator.pool.shutdown(wait=True, cancel_futures=True)
        before = swing(Path(args.out) / "swing_before", BEFORE_NAMES, args.out, args.jobs)
        chosen = swing(Path(args.out) / "swing_chosen", CHOSEN, args.out, args.jobs)
        for row_name in SWING_ROWS:
            for cell in GENERATORS:
                for label, pair, figures in (("before", BEFORE_NAMES, before), ("chosen", CHOSEN, chosen)):
                    values = " ".join(f"{corner}_{temp}={figures[(corner, temp)][row_name][cell]:.4g}"
                                      for corner, temp in SWING_POINTS)
                    print(f"swing {row_name} {cell} {label} {pair[cell]} {values}")
        info |= {"seconds": time.monotonic() - began, "jobs": args.jobs,
                 "runs": 4 * simulator.submitted + len(paired)}
        command = "make sweep"
        Path(args.out, "results.json").write_text(json.dumps(
            {"candidates": results, "paired": paired,
             "swing": {kind: {f"{corner} {temp}": figures for (corner, temp), figures in pair.items()}
                       for kind, pair in (("before", before), ("chosen", chosen))},
             "run": info}, indent=1, sort_keys=True) + "\n")
        with replacing(args.table) as partial:
            Path(partial).write_text(table(results, paired, before, chosen, info, command))
        print(f"sweep: {args.table} written")
    except (SweepError, CharacteriseError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
