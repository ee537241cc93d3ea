"""Characterisation of the dynamic and static cells on the netlists that `signoff extract` writes.

    python -m pilot.timing.characterise [--netlists build/extracted] [--lef build/lef/pilot_carry.lef]
                                 [--out build/lib] [--runs build/char] [--jobs N]

Writes one Liberty file a corner of the locked limits (signoff/pilot.limits.toml), and beside
it a JSON file of every figure. Each ngspice run has its own folder under --runs, with the
kit's .spiceinit and one thread; as many runs go at once as --jobs (default: the cores that
the process may use). A run is a deck of table points, simulated one after the other.

A dynamic cell is a latch in Liberty: it evaluates while CK is high, precharges (N-cell) or
predischarges (P-cell) while CKB is high, and holds while both are low. A static cell is
combinational, with one arc for each input and each state of the other inputs in which the
output follows it. Times are in ns, loads in pF, energies in pJ and leakage in pW; slews are
20 to 80 % times of a straight ramp, and delays run from 50 % to 50 %.
"""

import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "pilot.limits.toml"
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"

# index grids: input slews (20 to 80 %, ns) and output loads (pF); the small steps sit where
# the delay bends, below the cells' own output slews and loads of a few inputs
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
LOADS = (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3)
CONSTRAINT_SLEWS = (0.02, 0.15, 0.6)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
CLOCK_RAMP = 0.125          # the plan's clock edge, 100 ps from 10 to 90 %, as a whole ramp
GAP = 0.2                   # between one clock's ramp and the other's, where no edge is measured
NEXT_PHASE = 0.2            # the plan's gap, from the 50 % point of one clock's fall to the next phase
WAIT = 3.0                  # before a measured edge, after the last clock ramp: a settled start
SETTLED = 0.05              # a measured output starts and ends within 5 % of VDD of its rails
LOGIC = 0.10                # a constraint is met when the output ends within 10 % of its rail
SWING = 0.05                # and is within 5 % of it where the next phase starts (swing rows)
RESOLUTION = 0.005          # of each constraint's search, ns
MAX_STEP = "20p"
# Table points of the dynamic and the static cells take 5 ps. At 20 ps the fastest
# edges, a few tens of ps at 1 and 5 fF, came out up to 3.4 ps (11 %) slower than at a
# step of 1 or 2 ps and trtol=1, past the 5 % or 2 ps that signoff's arcs check allows.
ARC_STEP = "5p"
# The npn13G2 can stall ngspice with "timestep too small" where a late input
# half-evaluates pc_ninv_1, at tolerances that run every other point. A run that
# stalls is run again at the next tolerances of this list, and fails at the last.
OPTIONS = (".options method=gear reltol=1e-4 trtol=7 abstol=1e-10",
           ".options method=gear reltol=1e-4 trtol=1 abstol=1e-10",
           ".options method=gear reltol=1e-4 trtol=7 abstol=1e-9")
STALLED = re.compile(r"timestep too small", re.I)
CAP_TAIL = 0.5              # ns after an input ramp over which its charge is counted
LIBRARY_PREFIX = "pilot_carry"


class CharacteriseError(Exception):
    pass


def seconds(ns):
    """A time in ns as ngspice reads it, in seconds and with no scale suffix."""
    return f"{ns * 1e-9:.12g}"


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{LIBRARY_PREFIX}_{self.name}_{volts}V_{temp}C"

    def header(self, pdk_root):
        models = Path(pdk_root) / MODELS
        return "\n".join([
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {models}/cornerDIO.lib dio_{self.process}",
            f".temp {self.temp:g}",
        ])


def corners(limits=LIMITS):
    """The corners of the locked limits, which signoff judges the Liberty files at."""
    path = Path(limits)
    if not path.is_file():
        raise CharacteriseError(f"there is no limits file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    found = []
    for row in table.get("corner", []):
        try:
            found.append(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                                row.get("res", "typ"), row.get("cap", "typ"), row.get("hbt", "typ")))
        except KeyError as missing:
            raise CharacteriseError(f"{path}: a corner has no {missing}") from None
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


# cells

@dataclass(frozen=True)
class Dynamic:
    """A dynamic cell: an N-cell pulls its output low while CK is high and its function of
    the data inputs holds, a P-cell pulls it high. Levels are tuples of (pin, level).

    clock_arcs: (when, levels) of each CK arc; the last is also the state of the widths.
    data_arcs: (pin, when, levels of the other inputs) of each data arc, the pin moving
    to its evaluating level while CK is high.
    restore_arcs: (when, levels while evaluating, levels held through the restore) of
    each CKB arc."""
    name: str
    kind: str
    inputs: tuple
    output: str
    function: str
    clock_arcs: tuple
    data_arcs: tuple
    restore_arcs: tuple

    @property
    def active(self):
        return 1 if self.kind == "N" else 0       # the level of a data input that evaluates

    @property
    def restored(self):
        return 1 if self.kind == "N" else 0       # the output's level while CKB is high

    @property
    def evaluates(self):
        return "fall" if self.kind == "N" else "rise"

    @property
    def restores(self):
        return "rise" if self.kind == "N" else "fall"

    @property
    def data_edge(self):
        return "rise" if self.kind == "N" else "fall"   # the edge of a data input that evaluates

    @property
    def inactive(self):
        return tuple((pin, 1 - self.active) for pin in self.inputs)

    @property
    def sources(self):
        return (*self.inputs, "CK", "CKB")

    def evaluating(self, levels):
        """Whether the function holds at levels, a mapping of every input to 0 or 1."""
        return logic(self.function, self.inputs, levels)

    def data_arc(self, pin):
        found = [arc for arc in self.data_arcs if arc[0] == pin]
        if len(found) != 1:
            raise CharacteriseError(f"{self.name} has no data arc from {pin}")
        return found[0]


def logic(function, inputs, levels):
    """A function of the inputs in Liberty's !, & and | at levels, a mapping of every input
    to 0 or 1."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(text, {"__builtins__": {}}, {pin: bool(levels[pin]) for pin in inputs}))


def condition(levels):
    """A Liberty condition that holds at exactly these levels."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels)


def inverter(name, kind):
    active = 1 if kind == "N" else 0
    return Dynamic(name, kind, ("A",), "Y", "A" if kind == "N" else "!A",
                   clock_arcs=((None, (("A", active),)),),
                   data_arcs=(("A", None, ()),),
                   restore_arcs=(("!A", (("A", active),), (("A", 0),)),
                                 ("A", (("A", active),), (("A", 1),))))


def carry(name, kind, generate, propagate, carry_in, output):
    """G in parallel with the series pair of P and the late carry C: an N-cell evaluates on
    G | P & C, a P-cell on the complements."""
    on, off = (1, 0) if kind == "N" else (0, 1)
    pins = (generate, propagate, carry_in)
    lit = {pin: pin if kind == "N" else f"!{pin}" for pin in pins}
    function = f"{lit[generate]} | {lit[propagate]} & {lit[carry_in]}"
    by_generate = ((generate, on), (propagate, off), (carry_in, off))
    by_pair = ((generate, off), (propagate, on), (carry_in, on))
    none = ((generate, off), (propagate, off), (carry_in, off))
    data = ((generate, ((propagate, off), (carry_in, off))),
            (propagate, ((generate, off), (carry_in, on))),
            (carry_in, ((generate, off), (propagate, on))))
    return Dynamic(name, kind, pins, output, function,
                   clock_arcs=((condition(by_generate), by_generate), (condition(by_pair), by_pair)),
                   data_arcs=tuple((pin, condition(sides), sides) for pin, sides in data),
                   restore_arcs=((condition(by_pair), by_pair, by_pair),
                                 (condition(none), by_generate, none)))


@dataclass(frozen=True)
class Static:
    """A static CMOS cell: the output is a function of its inputs, and falls when any input
    that it follows rises."""
    name: str
    inputs: tuple
    output: str
    function: str

    @property
    def sources(self):
        return self.inputs

    def value(self, levels):
        return int(logic(self.function, self.inputs, levels))

    def states(self, pin):
        """The levels of the other inputs, each a tuple of (pin, level), at which the output
        follows pin."""
        others = [name for name in self.inputs if name != pin]
        found = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            sides = tuple(zip(others, bits))
            low, high = (self.value({**dict(sides), pin: level}) for level in (0, 1))
            if low == high:
                continue
            if (low, high) != (1, 0):
                where = f" at {condition(sides)}" if sides else ""
                raise CharacteriseError(f"{self.name}: {self.output} rises with {pin}{where}, "
                                        "and only inverting cells are characterised")
            found.append(sides)
        if not found:
            raise CharacteriseError(f"{self.name}: {self.output} does not follow {pin} in any state")
        return tuple(found)

    def arcs(self):
        """(pin, sides) of every arc: each input in each state that it is followed in."""
        return tuple((pin, sides) for pin in self.inputs for sides in self.states(pin))


CELLS = (inverter("pc_ninv_1", "N"), inverter("pc_pinv_1", "P"),
         carry("pc_ncarry_1", "N", "G", "P", "C", "CB"), carry("pc_pcarry_1", "P", "GB", "PB", "CB", "C"))
STATIC = (Static("pc_inv_1", ("A",), "Y", "!A"),
          Static("pc_a21oi_1", ("A1", "A2", "B1"), "Y", "!(A1 & A2 | B1)"),
          Static("pc_o21ai_1", ("A1", "A2", "B1"), "Y", "!((A1 | A2) & B1)"))
FILLS = ("pc_fill_1", "pc_fill_2", "pc_fill_4")


def settle(load):
    """Time given to an output to reach its rail at a load, ns."""
    return 3.0 + 40.0 * load


def ramp(slew):
    """The whole of a straight ramp whose 20 to 80 % time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


class Wave:
    """A PWL source of ramps between rails, each placed by its 50 % time."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def edge(self, middle, level, whole):
        start = middle - whole / 2
        if start <= self.points[-1][0]:
            raise CharacteriseError(f"a ramp at {start:.4f} ns starts before the wave's last point")
        self.points += [(start, self.level), (start + whole, level)]
        self.level = level
        return start

    def pwl(self, vdd):
        pairs = " ".join(f"{seconds(when)} {level * vdd:.6g}" for when, level in self.points)
        return f"pwl({pairs})"


# decks and runs

@dataclass
class Run:
    """One transient: waves on A, CK and CKB, a load on Y, and .meas lines."""
    name: str
    cell: Dynamic
    corner: Corner
    waves: dict
    load: float
    stop: float
    measures: list
    extra: dict = field(default_factory=dict)


def subckt_ports(netlist, cell):
    if not netlist.is_file():
        raise CharacteriseError(f"there is no extracted netlist {netlist}; run make extract")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist} defines no subcircuit {cell}")


def copy_measure(line, index):
    """A measure line of a one-copy run, renamed for copy index of a deck, as the control
    section of the deck gives it."""
    words = line.split(maxsplit=3)
    if words[0].lower() != ".meas":
        raise CharacteriseError(f"not a measure line: {line!r}")
    words[2] = f"{words[2]}_{index}"
    return " ".join(words)[1:]


def vector(wave, vdd):
    """A wave's points as the vector that ngspice's alter gives a PWL source."""
    return "[ " + " ".join(f"{seconds(when)} {level * vdd:.6g}" for when, level in wave.points) + " ]"


def deck(copies, netlist, pdk_root, options=OPTIONS[0]):
    """One deck of copies of a cell, simulated one after the other in one ngspice run, so
    that the models and the netlist are read once. Before each copy's transient the input
    sources take its waves and the load its value; its measures are named with its index."""
    first = copies[0]
    cell, corner = first.cell, first.corner
    if any(run.cell != cell or run.corner != corner for run in copies):
        raise CharacteriseError("the copies of one deck must be of one cell at one corner")
    vdd = corner.vdd
    ports = subckt_ports(netlist, cell.name)
    nodes = {"VDD": "vdd", "VSS": "0", cell.output: "y", "CK": "ck", "CKB": "ckb",
             **{pin: pin.lower() for pin in cell.inputs}}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise CharacteriseError(f"{netlist}: unknown ports {' '.join(missing)} of {cell.name}")
    lines = [f"* {cell.name} {', '.join(run.name for run in copies)} at {corner.name}, "
             f"generated by pilot.timing.characterise",
             corner.header(pdk_root),
             f".include {netlist}",
             f"xdut {' '.join(nodes[port] for port in ports)} {cell.name}",
             f"vvdd vdd 0 {vdd:g}"]
    sources = cell.sources
    for pin in sources:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {first.waves[pin].pwl(vdd)}")
    lines += [f"cload y 0 {first.load:g}p", options, ".control"]
    for index, run in enumerate(copies):
        lines.append(f"* copy {index}: {run.name}")
        if index:
            lines += [f"alter @v{pin.lower()}[pwl] = {vector(run.waves[pin], vdd)}" for pin in sources]
            lines.append(f"alter cload {run.load:g}p")
        step = run.extra.get("step", MAX_STEP)
        lines.append(f"tran 1p {seconds(run.stop * 1.0001 + 0.05)} 0 {step}")
        lines += [copy_measure(line, index) for line in run.measures]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_names(run):
    return [line.split()[2].lower() for line in run.measures if line.startswith(".meas")]


def by_copy(values, copies):
    """The measures of one deck split back to its copies, each under its own names."""
    found = []
    for index, run in enumerate(copies):
        own = {}
        for name in measure_names(run):
            key = f"{name}_{index}"
            if key not in values:
                raise CharacteriseError(f"copy {index} ({run.name}) has no value for measure {name}")
            own[name] = values[key]
        found.append(own)
    return found


def spiceinit(pdk_root):
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharacteriseError(f"there is no {path}")
    return path.read_text().rstrip("\n") + "\nset num_threads=1\n"


MEASURE = re.compile(r"^\s*([a-z][a-z0-9_()]*)\s*=\s*(\S+)", re.I)
TROUBLE = re.compile(r"timestep too small|singular matrix|error|aborted|failed", re.I)


def measured(log, names):
    """The value of each named .meas, from an ngspice log; a failed or garbled line raises."""
    values = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            name, text = match.group(1).lower(), match.group(2)
            try:
                value = float(text)
            except ValueError:
                raise CharacteriseError(f"measure {name} reads {text!r}, not a number") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"measure {name} reads {text!r}")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"no value for measure {', '.join(missing)}")
    return values


def simulate(text, names, folder, init):
    """Runs one deck in its own folder; the measures by name, or raises naming the folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, HOME=str(folder), PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    (folder / "log").write_text(done.stdout)
    trouble = [line.strip() for line in done.stdout.splitlines()
               if TROUBLE.search(line) and not line.lower().startswith("warning")]
    if done.returncode:
        first = f": {trouble[0]}" if trouble else ""
        raise CharacteriseError(f"{folder}/log: ngspice exited with {done.returncode}{first}")
    if trouble:
        raise CharacteriseError(f"{folder}/log: {trouble[0]}")
    try:
        return measured(done.stdout, names)
    except CharacteriseError as error:
        raise CharacteriseError(f"{folder}/log: {error}") from None


class Context:
    """Where runs go and what they need: netlists, kit, run folders; and what the runs cost."""

    def __init__(self, netlists, runs, pdk_root):
        self.netlists = Path(netlists)
        self.runs = Path(runs)
        self.pdk_root = pdk_root
        self.init = spiceinit(pdk_root)
        self.profile = Profile()

    def netlist(self, cell):
        path = self.netlists / f"{cell.name}.spice"
        subckt_ports(path, cell.name)
        return path.resolve()

    def folder(self, cell, corner, name):
        return self.runs / corner.name / cell.name / name

    def run(self, run):
        """One copy in a deck of its own; its measures by name."""
        return self.run_copies([run], run.name)[0]

    def run_copies(self, copies, name, kind=None):
        """Copies of one cell at one corner in one deck; the measures of each copy."""
        cell, corner = copies[0].cell, copies[0].corner
        names = [f"{measure}_{index}" for index, run in enumerate(copies) for measure in measure_names(run)]
        folder = self.folder(cell, corner, name)
        netlist = self.netlist(cell)
        started = time.monotonic()
        values = stalls_retried(lambda options: simulate(deck(copies, netlist, self.pdk_root, options=options),
                                                         names, folder, self.init))
        self.profile.add(kind or name.split("_")[0], len(copies), time.monotonic() - started, folder / "log")
        return by_copy(values, copies)


TOTAL_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.]+)", re.M)


class Profile:
    """ngspice runs, copies and seconds for each kind of run: the wall time of each run, as
    the pool saw it, and the analysis time that ngspice gives at its end. A run whose log
    lacks that line is counted as untimed."""

    COLUMNS = ("runs", "copies", "wall", "analysis", "untimed")

    def __init__(self):
        self.kinds = {}
        self.lock = threading.Lock()

    def add(self, kind, copies, wall, log):
        text = log.read_text() if log.is_file() else ""
        analysis = TOTAL_TIME.findall(text)
        with self.lock:
            row = self.kinds.setdefault(kind, dict.fromkeys(self.COLUMNS, 0))
            row["runs"] += 1
            row["copies"] += copies
            row["wall"] += wall
            if analysis:
                row["analysis"] += float(analysis[-1])
            else:
                row["untimed"] += 1

    def table(self):
        lines = [f"{'kind':10} {'runs':>6} {'copies':>7} {'wall s':>8} {'analysis s':>11} {'untimed':>8}"]
        total = dict.fromkeys(self.COLUMNS, 0)
        for kind, row in [*sorted(self.kinds.items()), ("all", total)]:
            lines.append(f"{kind:10} {row['runs']:6d} {row['copies']:7d} {row['wall']:8.1f} "
                         f"{row['analysis']:11.1f} {row['untimed']:8d}")
            if kind != "all":
                for key in self.COLUMNS:
                    total[key] += row[key]
        return "\n".join(lines)


def stalls_retried(attempt, options=OPTIONS):
    """attempt(options) at each tolerance of options in turn while ngspice stalls; any
    other failure, or a stall at the last, raises."""
    for count, line in enumerate(options, start=1):
        try:
            return attempt(line)
        except CharacteriseError as error:
            if not STALLED.search(str(error)) or count == len(options):
                raise


# measure lines

def meas_delay(name, pin, edge, out_edge, vdd, after):
    return (f".meas tran {name} trig v({pin}) val={vdd / 2:.6g} {edge}=1 td={seconds(after)} "
            f"targ v(y) val={vdd / 2:.6g} {out_edge}=1 td={seconds(after)}")


def meas_slew(name, out_edge, vdd, after):
    first, second = (SLEW_LOW, SLEW_HIGH) if out_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    return (f".meas tran {name} trig v(y) val={first * vdd:.6g} {out_edge}=1 td={seconds(after)} "
            f"targ v(y) val={second * vdd:.6g} {out_edge}=1 td={seconds(after)}")


def meas_at(name, node, when):
    return f".meas tran {name} find v({node}) at={seconds(when)}"


def meas_integral(name, source, start, stop):
    return f".meas tran {name} integ i({source}) from={seconds(start)} to={seconds(stop)}"


def meas_average(name, source, start, stop):
    return f".meas tran {name} avg i({source}) from={seconds(start)} to={seconds(stop)}"


def meas_extreme(name, kind, start, stop):
    return f".meas tran {name} {kind} v(y) from={seconds(start)} to={seconds(stop)}"


# arcs: one run a grid point, each giving a delay, a slew, an energy and an input charge

def precharged(cell, levels, wait=WAIT):
    """Waves that start with CKB high and the data inputs at levels, CKB falling at 1 ns;
    the time after which the next ramp may start."""
    levels = dict(levels)
    waves = {pin: Wave(levels[pin]) for pin in cell.inputs}
    waves.update({"CK": Wave(0), "CKB": Wave(1)})
    waves["CKB"].edge(1.0, 0, CLOCK_RAMP)
    return waves, 1.0 + CLOCK_RAMP / 2 + wait


def arc_run(cell, corner, arc, slew, load, side=None):
    """The run of one table point. arc: 'CK' (evaluation by the clock, in the state of
    clock arc side), a data input (evaluation by it while CK is high) or 'CKB' (restore,
    from the evaluated level, in the state of restore arc side)."""
    vdd, whole, window = corner.vdd, ramp(slew), settle(load)
    if arc == "CK":
        waves, free = precharged(cell, cell.clock_arcs[side or 0][1])
        start = waves["CK"].edge(free + whole / 2, 1, whole)
        pin, edge, out_edge = "ck", "rise", cell.evaluates
    elif arc in cell.inputs:
        _, _, sides = cell.data_arc(arc)
        waves, free = precharged(cell, (*sides, (arc, 1 - cell.active)), GAP)
        waves["CK"].edge(free + CLOCK_RAMP / 2, 1, CLOCK_RAMP)
        start = waves[arc].edge(free + CLOCK_RAMP + WAIT + whole / 2, cell.active, whole)
        pin, edge, out_edge = arc.lower(), cell.data_edge, cell.evaluates
    elif arc == "CKB":
        _, evaluating, held = cell.restore_arcs[side]
        waves, free = precharged(cell, evaluating, GAP)
        rise = free + CLOCK_RAMP / 2
        waves["CK"].edge(rise, 1, CLOCK_RAMP)
        for held_pin, level in held:
            if waves[held_pin].level != level:
                waves[held_pin].edge(rise + 0.75 * window, level, CLOCK_RAMP)
        fall = rise + window
        waves["CK"].edge(fall, 0, CLOCK_RAMP)
        start = waves["CKB"].edge(fall + CLOCK_RAMP / 2 + WAIT + whole / 2, 1, whole)
        pin, edge, out_edge = "ckb", "rise", cell.restores
    else:
        raise CharacteriseError(f"no arc {arc}")
    stop = start + window
    name = f"{arc.lower()}_{slew:g}_{load:g}" + ("" if side is None else f"_a{side}")
    measures = arc_measures(pin, edge, out_edge, vdd, start, stop, whole)
    return Run(name, cell, corner, waves, load, stop, measures,
               {"out_edge": out_edge, "start": start, "step": ARC_STEP})


def arc_measures(pin, edge, out_edge, vdd, start, stop, whole):
    """The measures that arc_figures reads: pin's edge to Y's, Y's slew and levels at both
    ends of the window, the supply's charge and tail current, and the pin's charge."""
    return [
        meas_delay("delay", pin, edge, out_edge, vdd, start),
        meas_slew("slew", out_edge, vdd, start),
        meas_at("y_start", "y", start),
        meas_at("y_stop", "y", stop),
        meas_integral("q_vdd", "vvdd", start, stop),
        meas_average("i_tail", "vvdd", stop - 0.5, stop),
        meas_integral("q_pin", f"v{pin}", start, start + whole + CAP_TAIL),
    ]


def arc_figures(run, values):
    """Delay, slew, internal energy and input charge of one arc run; an output that did not
    start and end at its rails raises."""
    vdd = run.corner.vdd
    out_edge = run.extra["out_edge"]
    start_level, stop_level = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
    for key, level in (("y_start", start_level), ("y_stop", stop_level)):
        if abs(values[key] - level) > SETTLED * vdd:
            raise CharacteriseError(f"{run.name} at {run.corner.name}: {key} is {values[key]:.3f} V, "
                                    f"more than {SETTLED:.0%} of VDD from {level:g} V")
    window = run.stop - run.extra["start"]
    leakage = -vdd * values["i_tail"] * window * 1e-9
    energy = -vdd * values["q_vdd"] - leakage
    if out_edge == "rise":
        energy -= run.load * 1e-12 * vdd * vdd
    return {"delay": values["delay"] * 1e9, "slew": values["slew"] * 1e9,
            "energy": energy * 1e12, "charge": -values["q_pin"]}


# passive edges: an input moves and Y does not

PASSIVE_WAIT = WAIT         # ns before each passive edge, so that its baseline is steady
PASSIVE_WINDOW = 1.0        # ns after each passive ramp over which its energy is counted


def passive_kinds(cell):
    """Each data input while CKB is high (precharge) and while both clocks are low (hold),
    and each clock with the data inputs inactive."""
    return (*((pin, state) for pin in cell.inputs for state in ("precharge", "hold")),
            ("CK", "inactive"), ("CKB", "inactive"))


def passive_when(cell, pin, state):
    """The Liberty condition of a passive run's state."""
    if state == "precharge":
        return "!CK & CKB"
    if state == "hold":
        return "!CK & !CKB"
    inactive = condition(cell.inactive)
    return f"{inactive} & !CKB" if pin == "CK" else f"{inactive} & !CK"


def passive_run(cell, corner, pin, state, slew):
    """Both edges of one input at one slew that leave the output where it is: a data input
    while CKB is high (precharge) or while both clocks are low (hold), the others at the
    levels of its data arc, and CK and CKB with the data inputs inactive. Each edge
    follows 3 ns of steady state; its energy window is the ramp and 1 ns."""
    whole = ramp(slew)
    if pin in cell.inputs and state in ("precharge", "hold"):
        levels = (*cell.data_arc(pin)[2], (pin, 0))
        if state == "precharge":
            waves = {name: Wave(level) for name, level in levels}
            waves.update({"CK": Wave(0), "CKB": Wave(1)})
            free = 1.0
        else:
            waves, free = precharged(cell, levels, PASSIVE_WAIT)
        first = waves[pin].edge(free + whole / 2, 1, whole)
        second = waves[pin].edge(first + whole + PASSIVE_WAIT + whole / 2, 0, whole)
        starts = {"rise": first, "fall": second}
    elif (pin, state) == ("CK", "inactive"):
        waves, free = precharged(cell, cell.inactive, PASSIVE_WAIT)
        first = waves["CK"].edge(free + whole / 2, 1, whole)
        second = waves["CK"].edge(first + whole + PASSIVE_WAIT + whole / 2, 0, whole)
        starts = {"rise": first, "fall": second}
    elif (pin, state) == ("CKB", "inactive"):
        waves = {name: Wave(level) for name, level in cell.inactive}
        waves.update({"CK": Wave(0), "CKB": Wave(1)})
        first = waves["CKB"].edge(1.0 + whole / 2, 0, whole)
        rise = first + whole + PASSIVE_WAIT + CLOCK_RAMP / 2
        waves["CK"].edge(rise, 1, CLOCK_RAMP)
        waves["CK"].edge(rise + PASSIVE_WAIT, 0, CLOCK_RAMP)
        second = waves["CKB"].edge(rise + PASSIVE_WAIT + CLOCK_RAMP / 2 + PASSIVE_WAIT + whole / 2, 1, whole)
        starts = {"fall": first, "rise": second}
    else:
        raise CharacteriseError(f"no passive run of {pin} in {state}")
    stop = max(starts.values()) + whole + PASSIVE_WINDOW
    measures = []
    for edge, start in starts.items():
        measures += [
            meas_integral(f"q_vdd_{edge}", "vvdd", start, start + whole + PASSIVE_WINDOW),
            meas_average(f"i_base_{edge}", "vvdd", start - 0.3, start),
            meas_integral(f"q_pin_{edge}", f"v{pin.lower()}", start, start + whole + CAP_TAIL),
            meas_extreme(f"y_min_{edge}", "min", start, start + whole + PASSIVE_WINDOW),
            meas_extreme(f"y_max_{edge}", "max", start, start + whole + PASSIVE_WINDOW),
        ]
    return Run(f"passive_{pin.lower()}_{state}_{slew:g}", cell, corner, waves, LOADS[1], stop, measures,
               {"starts": starts, "whole": whole})


def passive_figures(run, values):
    vdd = run.corner.vdd
    level = run.cell.restored * vdd
    figures = {}
    for edge in run.extra["starts"]:
        for key in (f"y_min_{edge}", f"y_max_{edge}"):
            if abs(values[key] - level) >= vdd / 2:
                raise CharacteriseError(f"{run.name} at {run.corner.name}: Y moved to {values[key]:.3f} V "
                                        f"on a {edge} that should leave it at {level:g} V")
        window = run.extra["whole"] + PASSIVE_WINDOW
        energy = -vdd * values[f"q_vdd_{edge}"] + vdd * values[f"i_base_{edge}"] * window * 1e-9
        sign = -1 if edge == "rise" else 1
        figures[edge] = {"energy": energy * 1e12, "charge": sign * values[f"q_pin_{edge}"]}
    return figures


# capacitance: charge over swing, averaged over the edges that were run at the nominal slew

def capacitance(charges, vdd):
    """rise, fall and all: the mean charge over swing in pF, from lists of charges in C."""
    result = {}
    for edge in ("rise", "fall"):
        values = charges.get(edge, [])
        if not values:
            raise CharacteriseError(f"no {edge} edge to take a capacitance from")
        caps = [charge / vdd * 1e12 for charge in values]
        result[edge] = (sum(caps) / len(caps), min(caps), max(caps))
    result["all"] = (result["rise"][0] + result["fall"][0]) / 2
    return result


# leakage: the supply power of a state, held until its floating nodes have settled

LEAK_HOLD = 100e6           # ns that a state is held: 100 ms, by when no floating node moves
LEAK_STEP = "1m"


@dataclass(frozen=True)
class State:
    levels: tuple           # (pin, level) of every data input
    ck: int
    ckb: int
    y: int

    def when(self, cell):
        terms = [*self.levels, ("CK", self.ck), ("CKB", self.ckb), (cell.output, self.y)]
        return condition(terms)


def vectors(cell):
    """Every combination of the data inputs, the first input changing slowest."""
    return [tuple(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def leakage_states(cell):
    """The states that legal sequences reach: precharge with every input vector, evaluation
    with every vector (those that evaluate first), a hold after precharge with every vector,
    and a hold after each evaluation that switched the output."""
    rest = cell.restored
    every = vectors(cell)
    evaluating = [levels for levels in every if cell.evaluating(dict(levels))]
    idle = [levels for levels in every if not cell.evaluating(dict(levels))]
    return (*(State(levels, 0, 1, rest) for levels in every),
            *(State(levels, 1, 0, 1 - rest) for levels in evaluating),
            *(State(levels, 1, 0, rest) for levels in idle),
            *(State(levels, 0, 0, rest) for levels in every),
            *(State(levels, 0, 0, 1 - rest) for levels in evaluating))


def state_waves(cell, state):
    """Waves that reach a state within 6 ns and hold it."""
    evaluated = state.y != cell.restored
    if state.ckb:
        waves = {pin: Wave(level) for pin, level in state.levels}
        waves.update({"CK": Wave(0), "CKB": Wave(1)})
        return waves
    waves, free = precharged(cell, state.levels, GAP)
    if state.ck or evaluated:
        waves["CK"].edge(free + CLOCK_RAMP / 2, 1, CLOCK_RAMP)
        if not state.ck:
            waves["CK"].edge(free + 2.5, 0, CLOCK_RAMP)
    return waves


def leakage_run(cell, corner, state):
    stop = LEAK_HOLD
    sources = [f"v{pin.lower()}" for pin in (*cell.inputs, "CK", "CKB")]
    measures = [f".meas tran i_{source} find i({source}) at={seconds(stop)}" for source in ("vvdd", *sources)]
    measures.append(meas_at("y_end", "y", stop))
    bits = "".join(str(level) for _, level in state.levels)
    name = f"leak_{bits}{state.ck}{state.ckb}{state.y}"
    return Run(name, cell, corner, state_waves(cell, state), LOADS[1], stop, measures,
               {"state": state, "step": LEAK_STEP})


def leakage_figure(run, values):
    """Leakage power in pW: the power that all sources give at the end of the hold."""
    cell, corner, state = run.cell, run.corner, run.extra["state"]
    if abs(values["y_end"] - state.y * corner.vdd) > LOGIC * corner.vdd:
        raise CharacteriseError(f"{run.name} at {corner.name}: {cell.output} ends at {values['y_end']:.3f} V, "
                                f"not in the state {state.when(cell)}")
    levels = {"vvdd": corner.vdd, "vck": state.ck * corner.vdd, "vckb": state.ckb * corner.vdd,
              **{f"v{pin.lower()}": level * corner.vdd for pin, level in state.levels}}
    return -sum(level * values[f"i_{source}"] for source, level in levels.items()) * 1e12


# constraints: a search between a failing and a passing value

class Search:
    """The least passing value between a failing and a passing bound, for a monotonic test,
    on the grid that a bisection to the resolution would reach, so that it lands where the
    bisection lands. A trial gives a margin, which passes at zero or more and moves
    smoothly with the value.

    Given a guess (the value found at a neighbouring point of the table), the search first
    tries the two ends of the aligned block of the grid that holds the guess. Where both
    pass or both fail, the block doubles toward the side that is still open, until it
    brackets the value or has grown to the bounds. Without a guess, the first step tries
    both bounds. A bound that does not behave raises; a failing bound that passes ends the
    search where failing_may_pass allows it.

    Inside the bracket, each step tries the grid point that the ITP method picks from the
    margins of the bracket's two ends (I. F. D. Oliveira and R. H. C. Takahashi, "An
    enhancement of the bisection method average performance preserving minmax
    optimality", ACM Transactions on Mathematical Software, 2020): regula falsi, moved
    toward the middle and kept close enough to it that the search takes at most one step
    more than a bisection of the bracket."""

    SLACK = 1                   # steps past a bisection's count that the search may take
    PULL = 0.2                  # kappa 1 of the method, over the bracket's first width
    BLOCK = 128                 # grid steps of the first block about a guess

    def __init__(self, failing, passing, resolution=RESOLUTION, guess=None, failing_may_pass=False):
        self.failing, self.passing = failing, passing
        self.size = 2 ** math.ceil(math.log2(abs(passing - failing) / resolution))
        self.failing_may_pass = failing_may_pass
        self.low, self.high = 0, self.size          # grid indices: low fails, high passes
        self.low_margin = self.high_margin = None
        self.shortest = False       # the failing bound passed where that is allowed
        self.bracketed = False
        self.steps = 0
        self.span = self.most = 0
        if guess is not None:
            where = (guess - failing) / (passing - failing) * self.size
            block = min(self.BLOCK, self.size)
            self.low = min(max(0, math.floor(where / block) * block), self.size - block)
            self.high = self.low + block
        self.open = ["low", "high"]                 # ends of the block not yet tried

    def value(self, index):
        return self.failing + (self.passing - self.failing) * index / self.size

    @property
    def result(self):
        return self.value(self.high)

    @property
    def done(self):
        return self.shortest or (self.bracketed and self.high - self.low <= 1)

    def index(self):
        low, high = self.low, self.high
        middle = (low + high) / 2
        radius = 0.5 * 2 ** (self.most - self.steps) - (high - low) / 2
        falsi = (high * self.low_margin - low * self.high_margin) / (self.low_margin - self.high_margin)
        toward = 1 if middle >= falsi else -1
        pull = self.PULL / self.span * (high - low) ** 2
        moved = falsi + toward * pull if pull <= abs(middle - falsi) else middle
        chosen = moved if abs(moved - middle) <= radius else middle - toward * radius
        return min(max(round(chosen), low + 1), high - 1)

    def indexes(self):
        if not self.bracketed:
            return [self.low if end == "low" else self.high for end in self.open]
        return [self.index()]

    def trials(self):
        """The values to try next, in order from the failing bound; none when done."""
        return [] if self.done else [self.value(index) for index in self.indexes()]

    def update(self, margins):
        """margins: the margin of each value of trials(), in the same order."""
        indexes = self.indexes()
        if len(margins) != len(indexes):
            raise CharacteriseError(f"{len(margins)} results for {len(indexes)} trials of a search")
        if self.bracketed:
            ((index, margin),) = zip(indexes, margins)
            if margin >= 0:
                self.high, self.high_margin = index, margin
            else:
                self.low, self.low_margin = index, margin
            self.steps += 1
            return
        for end, margin in zip(self.open, margins):
            if end == "low":
                self.low_margin = margin
            else:
                self.high_margin = margin
        low_passes, high_fails = self.low_margin >= 0, self.high_margin < 0
        if low_passes and high_fails:
            raise CharacteriseError(f"the constraint holds at {self.value(self.low):g} ns and not at "
                                    f"{self.value(self.high):g} ns")
        if low_passes:
            if self.low == 0:
                if not self.failing_may_pass:
                    raise CharacteriseError(f"the constraint already holds at {self.failing:g} ns, "
                                            f"its failing bound")
                self.shortest = True
                return
            self.grow("low")
        elif high_fails:
            if self.high == self.size:
                raise CharacteriseError(f"the constraint does not hold at {self.passing:g} ns, "
                                        f"its passing bound")
            self.grow("high")
        else:
            self.bracketed = True
            self.span = self.high - self.low
            self.most = round(math.log2(self.span)) + self.SLACK

    def grow(self, end):
        """Doubles the block toward an end whose trial did not bracket the value; the
        tried end becomes the other end of the new block."""
        width = self.high - self.low
        if end == "low":
            self.high, self.high_margin = self.low, self.low_margin
            self.low = max(0, self.low - width)
        else:
            self.low, self.low_margin = self.high, self.high_margin
            self.high = min(self.size, self.high + width)
        self.open = [end]


def search(margin, failing, passing, resolution=RESOLUTION, guess=None, failing_may_pass=False):
    """Search with a margin function of one value at a time."""
    found = Search(failing, passing, resolution, guess, failing_may_pass)
    while not found.done:
        found.update([margin(value) for value in found.trials()])
    return found


def constraint_run(cell, corner, kind, value, data_slew, clock_slew, due=None, pin=None):
    """One trial of a constraint. kind: 'setup' or 'hold' of a data input (pin, by default
    the first) to the falling CK, in the state of its data arc, or 'ck' or 'ckb' for the
    width of a clock pulse, in the state of the last clock arc. Returns the run and the
    margin of its measures, in volts, which is zero or more where the trial works.

    A setup or a width works when Y is within 5 % of VDD of its new level (the swing rows)
    where the next phase starts, 0.2 ns after the 50 % point of the clock edge that ends
    this one, and ends within 10 % of it. Given due (ns after the 50 % point of the edge
    that starts the change: A for a setup, the clock for a width), Y must also be within
    10 % by then; without due, the run measures when Y gets there (t_cross), for the
    reference run at the passing bound. A hold works when the held level never moves
    more than 10 % of VDD toward the other rail.

    A setup's A edge comes 3 ns after CK has risen, as in the arcs, and CK falls the
    setup later; a hold's CK stays high for the settling time of its load before it
    falls."""
    vdd = corner.vdd
    whole_data, whole_clock = ramp(data_slew), ramp(clock_slew)
    if kind in ("setup", "hold"):
        load = LOADS[-1] if kind == "setup" else LOADS[0]
        window = settle(load)
        pin = pin or cell.inputs[0]
        waves, free = precharged(cell, (*cell.data_arc(pin)[2], (pin, 1 - cell.active)))
        rise = free + whole_clock / 2
        waves["CK"].edge(rise, 1, whole_clock)
        if kind == "setup":
            edge_at = rise + whole_clock / 2 + WAIT + whole_data / 2 + max(0.0, -value)
            fall = edge_at + value
        else:
            fall = rise + whole_clock + window
            edge_at = fall + value
        waves[pin].edge(edge_at, cell.active, whole_data)
        waves["CK"].edge(fall, 0, whole_clock)
        stop = max(fall, edge_at) + window
        start, target, y_edge = edge_at, 1 - cell.restored, cell.evaluates
    elif kind == "ck":
        load = LOADS[-1]
        window = settle(load)
        waves, free = precharged(cell, cell.clock_arcs[-1][1])
        rise = free + whole_clock / 2
        waves["CK"].edge(rise, 1, whole_clock)
        fall = rise + max(value, whole_clock + 0.001)
        waves["CK"].edge(fall, 0, whole_clock)
        stop = rise + value + window
        start, target, y_edge = rise, 1 - cell.restored, cell.evaluates
    elif kind == "ckb":
        load = LOADS[-1]
        window = settle(load)
        waves, free = precharged(cell, cell.clock_arcs[-1][1])
        waves["CK"].edge(free + CLOCK_RAMP / 2, 1, CLOCK_RAMP)
        evaluated = free + CLOCK_RAMP + window
        waves["CK"].edge(evaluated, 0, CLOCK_RAMP)
        rise = evaluated + CLOCK_RAMP / 2 + WAIT + whole_clock / 2
        waves["CKB"].edge(rise, 1, whole_clock)
        fall = rise + max(value, whole_clock + 0.001)
        waves["CKB"].edge(fall, 0, whole_clock)
        stop = rise + value + window
        start, target, y_edge = rise, cell.restored, cell.restores
    else:
        raise CharacteriseError(f"no constraint {kind}")
    name = f"{kind}_{data_slew:g}_{clock_slew:g}_{value:+.4f}"
    if kind == "hold":
        # the held level must not move toward the other rail; a step past its own rail
        # (coupling from A) is no loss of the level
        held = cell.restored * vdd
        toward = "y_low" if cell.restored else "y_high"
        measures = [meas_extreme(toward, "min" if cell.restored else "max", rise, stop)]

        def margin(values):
            return LOGIC * vdd - abs(values[toward] - held)
        return Run(name, cell, corner, waves, load, stop, measures, {"start": start}), margin
    level = target * vdd
    crossing = (1 - LOGIC if target else LOGIC) * vdd
    measures = [meas_at("y_end", "y", stop)]
    if due is None:
        measures.append(f".meas tran t_cross when v(y)={crossing:.6g} {y_edge}=1 "
                        f"td={seconds(start - whole_data - whole_clock)}")
    else:
        measures.append(meas_at("y_due", "y", start + due))
    measures.append(meas_at("y_phase", "y", fall + NEXT_PHASE))

    def margin(values):
        limits = {"y_end": LOGIC, "y_phase": SWING, **({} if due is None else {"y_due": LOGIC})}
        return min(limit * vdd - abs(values[key] - level) for key, limit in limits.items())
    return Run(name, cell, corner, waves, load, stop, measures, {"start": start}), margin


BOUNDS = {"setup": (-1.0, 6.0), "hold": (-1.0, 3.0), "ck": (0.0, 8.0), "ckb": (0.0, 12.0)}
PUSHOUT = 1.1               # a setup or width may delay Y's arrival by 10 % of the reference


def constraints(context, cell, corner, kind, points, pin=None):
    """Setups or holds of A to the falling CK, or widths of a clock pulse, in ns, at each
    (data slew, clock slew) of points. The first point is searched between the bounds on
    its own; the others then go in step from its value as their guess, each step one deck
    with a copy for every trial of every point.

    The passing bound is the reference: a setup or width must bring Y within 10 % of VDD of
    its level no later than 1.1 times the reference takes, and within 5 % where the next
    phase starts. A pulse that works as short as its two ramps allow is given as that
    width."""
    failing, passing = BOUNDS[kind]
    widths = kind in ("ck", "ckb")
    where = f"{cell.name} at {corner.name}, {kind}" + (f" of {pin}" if pin else "")
    label = f"width_{kind}" if widths else kind
    folder = label if pin is None or len(cell.inputs) == 1 else f"{label}_{pin.lower()}"
    dues = {point: None for point in points}
    if kind != "hold":
        trials = [constraint_run(cell, corner, kind, passing, *point, pin=pin) for point in points]
        values = context.run_copies([run for run, _ in trials], f"{folder}_reference", label)
        for point, (run, margin), found in zip(points, trials, values):
            if margin(found) < 0:
                raise CharacteriseError(f"{where} at slews {point[0]:g} and {point[1]:g} ns: the constraint "
                                        f"does not hold at {passing:g} ns, its passing bound")
            dues[point] = PUSHOUT * (found["t_cross"] * 1e9 - run.extra["start"])
    first, *others = points
    searches = {first: Search(failing, passing, failing_may_pass=widths)}
    steps = [0]

    def run_in_step(searches):
        while not all(search.done for search in searches.values()):
            steps[0] += 1
            trials = {point: [constraint_run(cell, corner, kind, value, *point, dues[point], pin=pin)
                              for value in search.trials()]
                      for point, search in searches.items() if not search.done}
            copies = [run for runs in trials.values() for run, _ in runs]
            values = iter(context.run_copies(copies, f"{folder}_{steps[0]}", label))
            for point, runs in trials.items():
                try:
                    searches[point].update([margin(next(values)) for _, margin in runs])
                except CharacteriseError as error:
                    raise CharacteriseError(f"{where} at slews {point[0]:g} and {point[1]:g} ns: "
                                            f"{error}") from None

    run_in_step(searches)
    guess = failing if searches[first].shortest else searches[first].result
    searches.update({point: Search(failing, passing, guess=guess, failing_may_pass=widths) for point in others})
    run_in_step({point: searches[point] for point in others})
    found = {}
    for point in points:
        search = searches[point]
        if widths:
            shortest = ramp(point[1]) + 0.001
            found[point] = shortest if search.shortest else max(search.result, shortest)
        else:
            found[point] = search.result
    return found


# the whole characterisation of one cell at one corner

def output_arcs(cell):
    """(key, related pin, when) of every arc to the output: the data inputs, the CK states,
    the CKB states. A key is (arc, side) as arc_run takes them."""
    single = len(cell.clock_arcs) == 1
    return (*(((pin, None), pin, when) for pin, when, _ in cell.data_arcs),
            *((("CK", None if single else side), "CK", when) for side, (when, _) in enumerate(cell.clock_arcs)),
            *((("CKB", side), "CKB", when) for side, (when, _, _) in enumerate(cell.restore_arcs)))


def submit(context, cell, corner, pool):
    """Puts every deck of one cell at one corner into the pool; collect() gathers them. The
    loads of one arc and slew share a deck, as do the slews of one passive state, the
    leakage states, and the slews of one constraint at each step of its searches."""
    decks = {}
    for slew in SLEWS:
        for (arc, side), _, _ in output_arcs(cell):
            runs = [arc_run(cell, corner, arc, slew, load, side) for load in LOADS]
            name = f"{arc.lower()}_{slew:g}" + ("" if side is None else f"_a{side}")
            decks[(arc, slew, side)] = (name, runs)
    for pin, state in passive_kinds(cell):
        runs = [passive_run(cell, corner, pin, state, slew) for slew in SLEWS]
        decks[("passive", pin, state)] = (f"passive_{pin.lower()}_{state}", runs)
    states = leakage_states(cell)
    decks[("leakage",)] = ("leak", [leakage_run(cell, corner, state) for state in states])
    futures = {key: pool.submit(context.run_copies, runs, name) for key, (name, runs) in decks.items()}
    # the middle slews first, where the other points' values lie closest
    middle = CONSTRAINT_SLEWS[len(CONSTRAINT_SLEWS) // 2]
    pairs = sorted(((data_slew, clock_slew) for data_slew in CONSTRAINT_SLEWS for clock_slew in CONSTRAINT_SLEWS),
                   key=lambda pair: pair != (middle, middle))
    widths = sorted(((0.0, clock_slew) for clock_slew in CONSTRAINT_SLEWS), key=lambda pair: pair[1] != middle)
    constraint_futures = {(kind, pin): pool.submit(constraints, context, cell, corner, kind, pairs, pin)
                          for pin in cell.inputs for kind in ("setup", "hold")}
    constraint_futures.update({(kind, None): pool.submit(constraints, context, cell, corner, kind, widths)
                               for kind in ("ck", "ckb")})
    return {"decks": decks, "futures": futures, "constraints": constraint_futures}


def collect(cell, corner, submitted):
    """Every figure of one cell at one corner, as a dictionary the Liberty writer reads."""
    decks, futures = submitted["decks"], submitted["futures"]

    def copies(key):
        return zip(decks[key][1], futures[key].result())

    arcs = {}
    for (arc, side), _, _ in output_arcs(cell):
        points = {}
        for slew in SLEWS:
            for load, (run, values) in zip(LOADS, copies((arc, slew, side))):
                points[(slew, load)] = arc_figures(run, values)
        arcs[(arc, side)] = points

    passive = {}
    charges = {pin: {"rise": [], "fall": []} for pin in (*cell.inputs, "CK", "CKB")}
    nominal = SLEWS[2]
    for pin, state in passive_kinds(cell):
        passive[(pin, state)] = {}
        for slew, (run, values) in zip(SLEWS, copies(("passive", pin, state))):
            figures = passive_figures(run, values)
            passive[(pin, state)][slew] = figures
            if slew == nominal:
                for edge in ("rise", "fall"):
                    charges[pin][edge].append(figures[edge]["charge"])
    for (arc, side), pin, _ in output_arcs(cell):
        edge = cell.data_edge if pin in cell.inputs else "rise"
        point = arcs[(arc, side)][(nominal, LOADS[1])]
        charges[pin][edge].append(point["charge"] * (1 if edge == "rise" else -1))
    capacitances = {pin: capacitance(charges[pin], corner.vdd) for pin in charges}

    leakage = {run.extra["state"].when(cell): leakage_figure(run, values) for run, values in copies(("leakage",))}
    constraints = {}
    for (kind, pin), future in submitted["constraints"].items():
        for (data_slew, clock_slew), value in future.result().items():
            key = (kind, pin, data_slew, clock_slew) if pin else (kind, clock_slew)
            constraints[key] = value
    return {"arcs": arcs, "passive": passive, "capacitance": capacitances,
            "leakage": leakage, "constraints": constraints}


# static cells: a deck for each arc and slew, with both output edges at every load

EDGES = ("fall", "rise")


def static_run(cell, corner, pin, sides, out_edge, slew, load):
    """One table point of one output edge of a static cell's arc: from the operating point
    with the other inputs at sides, pin moves at 1 ns. The window runs from the start of
    the ramp until 3 ns and 40 ns per pF after its end; arc_figures reads the run."""
    vdd, whole = corner.vdd, ramp(slew)
    window = whole + settle(load)
    before = 0 if out_edge == "fall" else 1
    in_edge = "rise" if out_edge == "fall" else "fall"
    waves = {name: Wave(level) for name, level in sides}
    waves[pin] = Wave(before)
    start = waves[pin].edge(1.0 + whole / 2, 1 - before, whole)
    stop = start + window
    measures = arc_measures(pin.lower(), in_edge, out_edge, vdd, start, stop, whole)
    name = f"{static_deck(pin, sides, slew)}_{out_edge}_{load:g}"
    return Run(name, cell, corner, waves, load, stop, measures,
               {"out_edge": out_edge, "start": start, "step": ARC_STEP})


def static_deck(pin, sides, slew):
    bits = "".join(str(level) for _, level in sides)
    return f"{pin.lower()}_{bits}_{slew:g}" if bits else f"{pin.lower()}_{slew:g}"


def slowest(tables):
    """The tables of a pin without a state: at each point and output edge, the figures of
    the state with the longest delay. tables: {when: {point: {edge: figures}}}."""
    first = next(iter(tables.values()))
    return {point: {edge: max((table[point][edge] for table in tables.values()), key=lambda found: found["delay"])
                    for edge in first[point]}
            for point in first}


def static_leakage_run(cell, corner, levels):
    """An input vector held for 100 ms, as the dynamic cells' states are."""
    stop = LEAK_HOLD
    sources = [f"v{pin.lower()}" for pin in cell.inputs]
    measures = [f".meas tran i_{source} find i({source}) at={seconds(stop)}" for source in ("vvdd", *sources)]
    measures.append(meas_at("y_end", "y", stop))
    bits = "".join(str(level) for _, level in levels)
    waves = {pin: Wave(level) for pin, level in levels}
    return Run(f"leak_{bits}", cell, corner, waves, LOADS[1], stop, measures, {"levels": levels, "step": LEAK_STEP})


def static_leakage_figure(run, values):
    """Leakage power in pW of an input vector; an output away from the function's level raises."""
    cell, corner, levels = run.cell, run.corner, run.extra["levels"]
    level = cell.value(dict(levels)) * corner.vdd
    if abs(values["y_end"] - level) > LOGIC * corner.vdd:
        raise CharacteriseError(f"{run.name} at {corner.name}: {cell.output} ends at {values['y_end']:.3f} V, "
                                f"where {condition(levels)} gives {level:g} V")
    supplies = {"vvdd": corner.vdd, **{f"v{pin.lower()}": level * corner.vdd for pin, level in levels}}
    return -sum(level * values[f"i_{source}"] for source, level in supplies.items()) * 1e12


def submit_static(context, cell, corner, pool):
    """Puts every deck of a static cell at one corner into the pool: the loads of one arc
    and slew share a deck, as do the input vectors of the leakage."""
    decks = {}
    for pin, sides in cell.arcs():
        for slew in SLEWS:
            runs = [static_run(cell, corner, pin, sides, edge, slew, load) for edge in EDGES for load in LOADS]
            decks[(pin, sides, slew)] = (static_deck(pin, sides, slew), runs, "comb")
    decks[("leakage",)] = ("leak", [static_leakage_run(cell, corner, levels) for levels in vectors(cell)], "comb_leak")
    futures = {key: pool.submit(context.run_copies, runs, name, kind) for key, (name, runs, kind) in decks.items()}
    return {"decks": decks, "futures": futures}


def collect_static(cell, corner, submitted):
    """Every figure of a static cell at one corner: the tables of each arc by (pin, when),
    the pins' capacitances and the leakage of every input vector."""
    decks, futures = submitted["decks"], submitted["futures"]
    arcs = {}
    for pin, sides in cell.arcs():
        points = {}
        for slew in SLEWS:
            for run, values in zip(decks[(pin, sides, slew)][1], futures[(pin, sides, slew)].result()):
                points.setdefault((slew, run.load), {})[run.extra["out_edge"]] = arc_figures(run, values)
        arcs[(pin, condition(sides))] = points

    # an input rises under a falling output and falls under a rising one
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for (pin, _), points in arcs.items():
        figures = points[(SLEWS[2], LOADS[1])]
        charges[pin]["rise"].append(figures["fall"]["charge"])
        charges[pin]["fall"].append(-figures["rise"]["charge"])
    capacitances = {pin: capacitance(charges[pin], corner.vdd) for pin in cell.inputs}

    runs = decks[("leakage",)][1]
    leakage = {condition(run.extra["levels"]): static_leakage_figure(run, values)
               for run, values in zip(runs, futures[("leakage",)].result())}
    return {"arcs": arcs, "capacitance": capacitances, "leakage": leakage}


# Liberty

def areas(lef):
    path = Path(lef)
    if not path.is_file():
        raise CharacteriseError(f"there is no LEF {path}; run make lef")
    found, macro = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            found[macro] = float(words[1]) * float(words[3])
    return found


def write_library(corner, results, area, path):
    w = liberty.Writer()
    w.lines.append(f"/* Generated by pilot.timing.characterise from the netlists that signoff extract "
                   f"writes; do not edit. */")
    w.open("library", corner.library)
    for name, value in (
            ("delay_model", "table_lookup"), ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
            ("current_unit", '"1uA"'), ("leakage_power_unit", '"1pW"'),
            ("pulling_resistance_unit", '"1kohm"')):
        w.attribute(name, value)
    w.line("capacitive_load_unit (1, pf);")
    for name, value in (
            ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
            ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
            ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
            ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
            ("slew_derate_from_library", 1), ("nom_process", 1),
            ("nom_temperature", liberty.number(corner.temp)), ("nom_voltage", liberty.number(corner.vdd)),
            ("default_max_transition", liberty.number(SLEWS[-1])), ("default_cell_leakage_power", 0)):
        w.attribute(name, value)
    w.open("operating_conditions", corner.library)
    w.attribute("process", 1)
    w.attribute("temperature", liberty.number(corner.temp))
    w.attribute("voltage", liberty.number(corner.vdd))
    w.close()
    w.attribute("default_operating_conditions", corner.library)
    templates = (
        ("lu_table_template", "delay_template", ("input_net_transition", "total_output_net_capacitance")),
        ("power_lut_template", "energy_template", ("input_transition_time", "total_output_net_capacitance")),
        ("power_lut_template", "passive_energy_template", ("input_transition_time",)),
        ("lu_table_template", "constraint_template", ("constrained_pin_transition", "related_pin_transition")),
        ("lu_table_template", "width_template", ("constrained_pin_transition",)),
    )
    indexes = {"delay_template": (SLEWS, LOADS), "energy_template": (SLEWS, LOADS),
               "passive_energy_template": (SLEWS,), "constraint_template": (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS),
               "width_template": (CONSTRAINT_SLEWS,)}
    for kind, name, variables in templates:
        w.open(kind, name)
        for position, variable in enumerate(variables, start=1):
            w.attribute(f"variable_{position}", variable)
        for position, index in enumerate(indexes[name], start=1):
            w.line(f"index_{position} ({liberty.quoted(index)});")
        w.close()
    for cell in CELLS:
        write_dynamic(w, cell, corner, results[cell.name], area[cell.name])
    for cell in STATIC:
        write_static(w, cell, results[cell.name], area[cell.name])
    for name in FILLS:
        w.open("cell", name)
        w.attribute("area", liberty.number(area[name]))
        w.attribute("cell_leakage_power", 0)
        w.attribute("dont_touch", "true")
        w.attribute("dont_use", "true")
        w.attribute("is_filler_cell", "true")
        w.close()
    w.close()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(w.text())


def sdf_condition(when):
    """A Liberty condition as SDF writes it: each pin compared with its level."""
    words = re.findall(r"!?[A-Za-z_][A-Za-z0-9_]*|[&|()!]", when)
    text = []
    for word in words:
        if word in "&|":
            text.append({"&": "&&", "|": "||"}[word])
        elif word in "()!":
            text.append(word)
        else:
            level = "1'b0" if word.startswith("!") else "1'b1"
            text.append(f"{word.lstrip('!')} == {level}")
    return " ".join(text).replace("( ", "(").replace(" )", ")").replace("! (", "!(")


def grid(points, key):
    return [[points[(slew, load)][key] for load in LOADS] for slew in SLEWS]


def edge_grid(points, edge, key):
    return [[points[(slew, load)][edge][key] for load in LOADS] for slew in SLEWS]


def write_leakage(w, leakage):
    w.attribute("cell_leakage_power", liberty.number(sum(leakage.values()) / len(leakage)))
    for when, value in leakage.items():
        w.open("leakage_power")
        w.attribute("when", f'"{when}"')
        w.attribute("value", liberty.number(value))
        w.close()


def write_capacitance(w, caps):
    w.attribute("capacitance", liberty.number(caps["all"]))
    for edge in ("rise", "fall"):
        mean, low, high = caps[edge]
        w.attribute(f"{edge}_capacitance", liberty.number(mean))
        w.line(f"{edge}_capacitance_range ({liberty.number(low)}, {liberty.number(high)});")
    w.attribute("max_transition", liberty.number(SLEWS[-1]))


def latch_terms(cell):
    """enable and data_in of the latch that stands for the cell: it takes the evaluated
    level while CK is high and the function holds."""
    simple = re.fullmatch(r"!?\w+", cell.function) is not None
    function = cell.function if simple else f"({cell.function})"
    if cell.kind == "P":
        return f"CK & {function}", cell.function
    negated = cell.function[1:] if cell.function.startswith("!") and simple else f"!{function}"
    return f"CK & {function}", negated


def write_dynamic(w, cell, corner, result, area):
    w.open("cell", cell.name)
    w.attribute("area", liberty.number(area))
    write_leakage(w, result["leakage"])
    caps = result["capacitance"]
    constraints = result["constraints"]
    data = cell.data_edge
    for pin in (*cell.inputs, "CK", "CKB"):
        w.open("pin", pin)
        w.attribute("direction", "input")
        if pin == "CK":
            w.attribute("clock", "true")
        write_capacitance(w, caps[pin])
        if pin in cell.inputs:
            for kind in ("setup", "hold"):
                w.open("timing")
                w.attribute("related_pin", '"CK"')
                w.attribute("timing_type", f"{kind}_falling")
                values = [[constraints[(kind, pin, data_slew, clock_slew)] for clock_slew in CONSTRAINT_SLEWS]
                          for data_slew in CONSTRAINT_SLEWS]
                w.table(f"{data}_constraint", "constraint_template", (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS),
                        values)
                w.close()
        else:
            w.open("timing")
            w.attribute("related_pin", f'"{pin}"')
            w.attribute("timing_type", "min_pulse_width")
            w.table("rise_constraint", "width_template", (CONSTRAINT_SLEWS,),
                    [constraints[(pin.lower(), slew)] for slew in CONSTRAINT_SLEWS])
            w.close()
        for (passive_pin, state), figures in result["passive"].items():
            if passive_pin != pin:
                continue
            w.open("internal_power")
            w.attribute("when", f'"{passive_when(cell, pin, state)}"')
            for edge in ("rise", "fall"):
                w.table(f"{edge}_power", "passive_energy_template", (SLEWS,),
                        [figures[slew][edge]["energy"] for slew in SLEWS])
            w.close()
        w.close()

    arcs = result["arcs"]
    w.open("pin", cell.output)
    w.attribute("direction", "output")
    w.attribute("function", '"IQ"')
    w.attribute("max_capacitance", liberty.number(LOADS[-1]))
    restore_type = "preset" if cell.kind == "N" else "clear"
    restore_sense = "positive_unate" if cell.kind == "N" else "negative_unate"
    # the restore by CKB depends on the inputs, which the cell holds through it: one arc
    # for each state of its restore arcs
    kinds = {"CK": ("non_unate", "rising_edge", cell.evaluates),
             "CKB": (restore_sense, restore_type, cell.restores)}
    timings = [(key, related, when, *kinds.get(related, ("negative_unate", "combinational", cell.evaluates)))
               for key, related, when in output_arcs(cell)]
    for arc, related, when, sense, kind, edge in timings:
        w.open("timing")
        w.attribute("related_pin", f'"{related}"')
        if when:
            w.attribute("when", f'"{when}"')
            w.attribute("sdf_cond", f'"{sdf_condition(when)}"')
        w.attribute("timing_sense", sense)
        w.attribute("timing_type", kind)
        w.table(f"cell_{edge}", "delay_template", (SLEWS, LOADS), grid(arcs[arc], "delay"))
        w.table(f"{edge}_transition", "delay_template", (SLEWS, LOADS), grid(arcs[arc], "slew"))
        w.close()
    for arc, related, when, sense, kind, edge in timings:
        w.open("internal_power")
        w.attribute("related_pin", f'"{related}"')
        if when:
            w.attribute("when", f'"{when}"')
        w.table(f"{edge}_power", "energy_template", (SLEWS, LOADS), grid(arcs[arc], "energy"))
        w.close()
    w.close()
    w.open("latch", "IQ, IQN")
    enable, data_in = latch_terms(cell)
    w.attribute("enable", f'"{enable}"')
    w.attribute("data_in", f'"{data_in}"')
    w.attribute(restore_type, '"CKB"')
    w.close()
    w.close()


def write_static(w, cell, result, area):
    w.open("cell", cell.name)
    w.attribute("area", liberty.number(area))
    write_leakage(w, result["leakage"])
    caps = result["capacitance"]
    for pin in cell.inputs:
        w.open("pin", pin)
        w.attribute("direction", "input")
        write_capacitance(w, caps[pin])
        w.close()

    arcs = result["arcs"]
    w.open("pin", cell.output)
    w.attribute("direction", "output")
    w.attribute("function", f'"{cell.function}"')
    w.attribute("max_capacitance", liberty.number(LOADS[-1]))
    # a pin followed in several states also gets an arc without a condition, for tools
    # that read no when: the slowest state at each point
    timings = []
    for pin in cell.inputs:
        own = {when: points for (related, when), points in arcs.items() if related == pin}
        timings += [(pin, when, points) for when, points in own.items()]
        if len(own) > 1:
            timings.append((pin, "", slowest(own)))
    for pin, when, points in timings:
        w.open("timing")
        w.attribute("related_pin", f'"{pin}"')
        if when:
            w.attribute("when", f'"{when}"')
            w.attribute("sdf_cond", f'"{sdf_condition(when)}"')
        w.attribute("timing_sense", "negative_unate")
        w.attribute("timing_type", "combinational")
        for edge in ("rise", "fall"):
            w.table(f"cell_{edge}", "delay_template", (SLEWS, LOADS), edge_grid(points, edge, "delay"))
            w.table(f"{edge}_transition", "delay_template", (SLEWS, LOADS), edge_grid(points, edge, "slew"))
        w.close()
    for (pin, when), points in arcs.items():
        w.open("internal_power")
        w.attribute("related_pin", f'"{pin}"')
        if when:
            w.attribute("when", f'"{when}"')
        for edge in ("rise", "fall"):
            w.table(f"{edge}_power", "energy_template", (SLEWS, LOADS), edge_grid(points, edge, "energy"))
        w.close()
    w.close()
    w.close()


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot.timing.characterise", description=__doc__.split("\n")[0])
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef/pilot_carry.lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--corner", action="append", help="only these corners (default: all)")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CharacteriseError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise CharacteriseError("ngspice is not on PATH")
        context = Context(args.netlists, args.runs, pdk_root)
        area = areas(args.lef)
        missing = [name for name in [cell.name for cell in (*CELLS, *STATIC)] + list(FILLS) if name not in area]
        if missing:
            raise CharacteriseError(f"{args.lef} has no macro {' '.join(missing)}")
        for cell in (*CELLS, *STATIC):
            context.netlist(cell)
        chosen = [corner for corner in corners() if not args.corner or corner.name in args.corner]
        pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
        try:
            submitted = {(corner.name, cell.name): submit(context, cell, corner, pool)
                         for corner in chosen for cell in CELLS}
            submitted.update({(corner.name, cell.name): submit_static(context, cell, corner, pool)
                              for corner in chosen for cell in STATIC})
            for corner in chosen:
                results = {cell.name: collect(cell, corner, submitted[(corner.name, cell.name)])
                           for cell in CELLS}
                results.update({cell.name: collect_static(cell, corner, submitted[(corner.name, cell.name)])
                                for cell in STATIC})
                out = Path(args.out)
                write_library(corner, results, area, out / f"{corner.library}.lib")
                (out / f"{corner.library}.json").write_text(json.dumps(
                    jsonable(results), indent=1, sort_keys=True) + "\n")
                print(f"characterise: {corner.library}.lib written")
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(context.profile.table())
    print(f"characterise: {time.monotonic() - began:.0f} s on {args.jobs} jobs")
    return 0


def jsonable(value):
    if isinstance(value, dict):
        return {"/".join(str(part) for part in key) if isinstance(key, tuple) else str(key): jsonable(item)
                for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [jsonable(item) for item in value]
    return value


if __name__ == "__main__":
    sys.exit(main())
