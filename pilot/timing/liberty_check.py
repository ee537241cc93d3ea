"""Second simulation of Liberty figures: python3 -m pilot.timing.liberty_check place|judge LIB FOLDER

place writes the figures of each checked cell into the include that its deck reads
(benches/liberty_check.sp for pc_ninv_1, benches/liberty_check_ncarry.sp for pc_ncarry_1,
benches/liberty_check_pcarry.sp for pc_pcarry_1, benches/liberty_check_static.sp for
pc_a21oi_1, benches/liberty_check_edge.sp for the fastest falling edge of pc_ninv_1); judge
compares what each deck printed in its ngspice log with the same figures.
A setup or width copy is judged by the characteriser's own test: the output within 10 % of
VDD of its level at the end and at its due time, and within 5 % where the next phase starts.
An N cell's data arc and its constraints are read from the tables of a rising input and a
falling output, a P cell's from those of a falling input and a rising output. Of the static
cell, only the internal energy of one arc is checked, for both output edges. The edge is
the delay and fall transition of pc_ninv_1's A arc at the smallest slew and load.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from ..atomic import replacing
from .liberty import LibertyError

VDD = 1.2
TEMPERATURE = 25.0
UNITS = {"time_unit": "1ns", "voltage_unit": "1V"}

# wanted grid points; the deck uses the nearest point of each table's index
ARC_SLEW = 0.1
ARC_LOAD = 0.025
CONSTRAINT_SLEW = 0.15

# Tolerances. The two simulations agree within 0.1 % on the A arc, within 0.5 % on both
# energies of the static arc, and within 5 ps, about one step of the characteriser's
# search, on every constraint (Characterisation, Checks). A constraint's margin is never
# less than three times 5 ps, and every tolerance lies far inside a factor of 2.
DELAY_TOLERANCE = 0.05
ENERGY_TOLERANCE = 0.05
# the fast edge at the first grid point is held to signoff's arcs tolerance, 5 % or 2 ps
EDGE_TOLERANCE = 0.05
EDGE_FLOOR_PS = 2.0
CONSTRAINT_TOLERANCE = 0.10
CONSTRAINT_FLOOR = 0.015

# a copy works when Y ends, and is at its due time, within 10 % of VDD of its level, and
# is within 5 % where the next phase starts (the swing rows)
LOGIC_PCT = 10.0
SWING_PCT = 5.0

# the characteriser's search bounds, ns: the deck's reference copies sit at the passing
# ones, and no copy may lie outside them
BOUNDS = {"setup": (-1.0, 6.0), "hold": (-1.0, 3.0), "ck": (0.0, 8.0), "ckb": (0.0, 12.0)}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    """A checked cell: its data arc is the one from pin, under when (None for an arc
    without a condition). arc names that arc in the deck's parameters and printed figures;
    title starts the names of the cell's rows, and include and log are the files of its
    deck in the check's folder. kind is N for a cell that precharges its output high and
    pulls it low while CK is high, P for one that predischarges it and raises it."""
    name: str
    pin: str
    when: str | None
    arc: str
    title: str
    include: str
    log: str
    kind: str = "N"

    @property
    def data_edge(self):
        return "rise" if self.kind == "N" else "fall"

    @property
    def output_edge(self):
        return "fall" if self.kind == "N" else "rise"

    @property
    def restored(self):
        """The output's level while CKB is high, % of VDD."""
        return 100.0 if self.kind == "N" else 0.0

    @property
    def evaluated(self):
        return 100.0 - self.restored

    @property
    def extreme(self):
        """The output's extreme that a hold copy prints: the lowest of a held high level,
        the highest of a held low one."""
        return "low" if self.kind == "N" else "high"


# pc_ninv_1's rows name no cell, as they did before the carry cell was checked
NINV = Cell("pc_ninv_1", "A", None, "a", "", "figures.inc", "liberty_check.log")
NCARRY = Cell("pc_ncarry_1", "C", "!G & P", "cin", "pc_ncarry_1 ", "ncarry_figures.inc",
              "liberty_check_ncarry.log")
PCARRY = Cell("pc_pcarry_1", "CB", "GB & !PB", "cin", "pc_pcarry_1 ", "pcarry_figures.inc",
              "liberty_check_pcarry.log", kind="P")
CELLS = (NINV, NCARRY, PCARRY)


@dataclass(frozen=True)
class Combinational:
    """A checked arc of a static cell: from pin under when, its internal energy for both
    output edges. arc names the arc in the deck's parameters and printed figures; include
    and log are the files of its deck in the check's folder."""
    name: str
    pin: str
    when: str
    arc: str
    include: str
    log: str


AOI = Combinational("pc_a21oi_1", "A1", "A2 & !B1", "a1", "static_figures.inc", "liberty_check_static.log")


@dataclass(frozen=True)
class Edge:
    """A checked falling edge of an N cell: Y falling on pin at the first grid point of its
    arc, the smallest slew and load. arc names it in the deck's parameters and printed
    figures; include and log are the files of its deck in the check's folder."""
    name: str
    pin: str
    arc: str
    include: str
    log: str


EDGE = Edge("pc_ninv_1", "A", "edge", "edge_figures.inc", "liberty_check_edge.log")


@dataclass(frozen=True)
class Figures:
    """Liberty figures of a cell at the deck's grid points: ns, pF and pJ."""
    cell: Cell
    output: str
    arc_slew: float
    arc_load: float
    delay: float
    energy: float
    c_slew: float
    c_load: float
    hold_load: float
    setup: float
    hold: float
    ck: float
    ckb: float
    ck_slew: float
    ckb_slew: float

    def slew(self, kind):
        return getattr(self, f"{kind}_slew") if kind in ("ck", "ckb") else self.c_slew


# reading the Liberty file

def find(parent, kind, name, where):
    found = [group for group in parent.all(kind) if group.argument == name]
    if len(found) != 1:
        what = "no" if not found else f"{len(found)}"
        raise CheckError(f"{where} holds {what} {kind} ({name})")
    return found[0]


def state(when):
    """The levels that a when of ANDed pins and their complements sets, in any order; the
    text itself for any other condition."""
    literals = [literal.strip() for literal in when.split("&")]
    if not all(re.fullmatch(r"!?\w+", literal) for literal in literals):
        return when
    return frozenset((literal.lstrip("!"), not literal.startswith("!")) for literal in literals)


def same(key, found, wanted):
    if key == "when" and found is not None:
        return state(found) == state(wanted)
    return found == wanted


def matching(pin, kind, where, **attributes):
    found = [group for group in pin.all(kind)
             if all(same(key, group.attributes.get(key), value) for key, value in attributes.items())]
    if len(found) != 1:
        described = ", ".join(f"{key} {value}" for key, value in attributes.items())
        what = "no" if not found else f"{len(found)}"
        message = f"{where} holds {what} {kind} group with {described}"
        rest = {key: value for key, value in attributes.items() if key != "when"}
        if not found and rest != attributes:
            others = [group.attributes.get("when") for group in pin.all(kind)
                      if all(same(key, group.attributes.get(key), value) for key, value in rest.items())]
            if others:
                conditions = ", ".join("no when" if when is None else f'when "{when}"' for when in others)
                described = ", ".join(f"{key} {value}" for key, value in rest.items())
                message += f"; those with {described} have {conditions}"
        raise CheckError(message)
    return found[0]


def table(group, kind, where):
    tables = group.all(kind)
    if len(tables) != 1:
        raise CheckError(f"{where} holds {'no' if not tables else len(tables)} {kind} table")
    try:
        return liberty.Table.of(tables[0])
    except KeyError as missing:
        raise CheckError(f"{where}, {kind}: no {missing.args[0]}") from None
    except LibertyError as error:
        raise CheckError(f"{where}, {kind}: {error}") from None


def nearest(index, wanted):
    return min(index, key=lambda value: abs(value - wanted))


def value(grid, where, first, second=None):
    """The table's value at a grid point, which must be one of its indexes."""
    if first not in grid.index_1 or (second is not None and second not in grid.index_2):
        raise CheckError(f"{where}: ({first:g}, {second}) is no grid point of the table")
    row = grid.values[grid.index_1.index(first)]
    found = row[0] if second is None else row[grid.index_2.index(second)]
    if not math.isfinite(found):
        raise CheckError(f"{where}: the value at ({first:g}, {second}) is {found}")
    return found


def number(group, name, where):
    text = group.attributes.get(name)
    if text is None:
        raise CheckError(f"{where} has no {name}")
    try:
        found = float(text)
    except ValueError:
        raise CheckError(f"{where}: {name} is {text!r}, not a number") from None
    if not math.isfinite(found):
        raise CheckError(f"{where}: {name} is {text!r}")
    return found


def ramp(slew):
    """The whole of a straight ramp whose 20 to 80 % time is the slew."""
    return slew / 0.6


def margin(figure):
    return max(CONSTRAINT_TOLERANCE * abs(figure), CONSTRAINT_FLOOR)


# A width at the characteriser's floor, its ramps and 1 ps, leaves no failing copy that
# is a pulse at all, so each width is taken at its own slew.
def width_point(grid, kind, where):
    """(slew, width) at the grid slew nearest CONSTRAINT_SLEW whose failing copy, the width
    less its margin, is longer than its ramps; ties go to the shorter slew."""
    tried = []
    for slew in sorted(grid.index_1, key=lambda slew: (abs(slew - CONSTRAINT_SLEW), slew)):
        second = slew if grid.index_2 != (None,) else None
        width = value(grid, where, slew, second)
        if width - margin(width) > ramp(slew):
            return slew, width
        tried.append(f"{width * 1000:.1f} ps at {slew * 1000:g} ps, ramps {ramp(slew) * 1000:.1f} ps, "
                     f"margin {margin(width) * 1000:.1f} ps")
    raise CheckError(f"{where}: at no slew of the table does the {kind} width exceed its ramps by more "
                     f"than its margin ({'; '.join(tried)}), so no failing copy can test it")


def read_units(path):
    """A Liberty file in ns, V and pF."""
    path = Path(path)
    try:
        library = liberty.read(path)
    except LibertyError as error:
        raise CheckError(str(error)) from None

    for name, unit in UNITS.items():
        if library.attributes.get(name) != unit:
            raise CheckError(f"{path}: {name} is {library.attributes.get(name)!r}, not {unit!r}")
    if library.complex.get("capacitive_load_unit") != ["1", "pf"]:
        raise CheckError(f"{path}: capacitive_load_unit is not (1, pf)")
    return library


def read_library(path):
    """A Liberty file in ns, V and pF at the decks' nominal point."""
    library = read_units(path)
    for name, wanted in (("nom_voltage", VDD), ("nom_temperature", TEMPERATURE)):
        if number(library, name, str(path)) != wanted:
            raise CheckError(f"{path}: {name} is not {wanted:g}, where the deck runs")
    return library


def read_figures(path, checked):
    library = read_library(path)
    cell = find(library, "cell", checked.name, str(path))
    where = f"{path}, cell {checked.name}"
    outputs = [pin.argument for pin in cell.all("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise CheckError(f"{where} has {len(outputs) or 'no'} output pins, where the deck drives one")
    data, output = checked.pin, outputs[0]
    pins = {name: find(cell, "pin", name, where) for name in (data, "CK", "CKB", output)}
    at = {name: f"{where}, pin {name}" for name in pins}

    condition = {} if checked.when is None else {"when": checked.when}
    edge, moving = checked.output_edge, {"rise": "rising", "fall": "falling"}[checked.data_edge]
    arc = matching(pins[output], "timing", at[output], related_pin=data, timing_type="combinational", **condition)
    if arc.attributes.get("timing_sense") != "negative_unate":
        raise CheckError(f"{at[output]}: the arc from {data} is {arc.attributes.get('timing_sense')}, "
                         f"where the deck's {moving} {data} makes {output} {edge}")
    delays = table(arc, f"cell_{edge}", f"{at[output]}, arc from {data}")
    arc_slew, arc_load = nearest(delays.index_1, ARC_SLEW), nearest(delays.index_2, ARC_LOAD)
    delay = value(delays, f"{at[output]}, cell_{edge} from {data}", arc_slew, arc_load)
    power = matching(pins[output], "internal_power", at[output], related_pin=data, **condition)
    energy = value(table(power, f"{edge}_power", f"{at[output]}, internal_power of {data}"),
                   f"{at[output]}, {edge}_power of {data}", arc_slew, arc_load)

    constraints = {}
    for kind, pin, related, timing_type in (("setup", data, "CK", "setup_falling"),
                                            ("hold", data, "CK", "hold_falling"),
                                            ("ck", "CK", "CK", "min_pulse_width"),
                                            ("ckb", "CKB", "CKB", "min_pulse_width")):
        group = matching(pins[pin], "timing", at[pin], related_pin=related, timing_type=timing_type)
        label = f"{at[pin]}, {timing_type}"
        edge = "rise" if kind in ("ck", "ckb") else checked.data_edge
        grid = table(group, f"{edge}_constraint", label)
        if kind in ("ck", "ckb"):
            constraints[kind] = width_point(grid, kind, label)
            continue
        c_slew = nearest(grid.index_1, CONSTRAINT_SLEW)
        second = c_slew if grid.index_2 != (None,) else None
        constraints[kind] = (c_slew, value(grid, label, c_slew, second))
    slews = {constraints[kind][0] for kind in ("setup", "hold")}
    if len(slews) != 1:
        raise CheckError(f"{where}: the setup and hold tables have no common slew near {CONSTRAINT_SLEW:g} ns")

    return Figures(cell=checked, output=output, arc_slew=arc_slew, arc_load=arc_load, delay=delay,
                   energy=energy, c_slew=slews.pop(), c_load=number(pins[output], "max_capacitance", at[output]),
                   hold_load=delays.index_2[0], ck_slew=constraints["ck"][0], ckb_slew=constraints["ckb"][0],
                   **{kind: figure for kind, (_, figure) in constraints.items()})


@dataclass(frozen=True)
class Energies:
    """Liberty internal energies of a static arc at the deck's grid point: ns, pF and pJ."""
    arc: Combinational
    output: str
    slew: float
    load: float
    rise: float
    fall: float


def inverting_arc(path, name, pin, when=None):
    """(output pin, timing group, where) of the negative_unate arc from pin of a cell with one
    output, under when."""
    library = read_library(path)
    cell = find(library, "cell", name, str(path))
    where = f"{path}, cell {name}"
    outputs = [group for group in cell.all("pin") if group.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise CheckError(f"{where} has {len(outputs) or 'no'} output pins, where the deck drives one")
    output = outputs[0]
    find(cell, "pin", pin, where)
    at = f"{where}, pin {output.argument}"
    condition = {} if when is None else {"when": when}
    arc = matching(output, "timing", at, related_pin=pin, timing_type="combinational", **condition)
    if arc.attributes.get("timing_sense") != "negative_unate":
        raise CheckError(f"{at}: the arc from {pin} is {arc.attributes.get('timing_sense')}, "
                         f"where the deck's rising {pin} makes {output.argument} fall")
    return output, arc, at


def read_energies(path, checked):
    output, _, at = inverting_arc(path, checked.name, checked.pin, checked.when)
    power = matching(output, "internal_power", at, related_pin=checked.pin, when=checked.when)
    label = f"{at}, internal_power of {checked.pin}"
    tables = {edge: table(power, f"{edge}_power", label) for edge in ("rise", "fall")}
    slew = nearest(tables["rise"].index_1, ARC_SLEW)
    load = nearest(tables["rise"].index_2, ARC_LOAD)
    found = {edge: value(grid, f"{at}, {edge}_power of {checked.pin}", slew, load) for edge, grid in tables.items()}
    return Energies(arc=checked, output=output.argument, slew=slew, load=load, **found)


@dataclass(frozen=True)
class Transition:
    """Liberty delay and transition of a checked edge at its grid point: ns and pF."""
    edge: Edge
    output: str
    slew: float
    load: float
    delay: float
    transition: float


def read_transition(path, checked):
    output, arc, at = inverting_arc(path, checked.name, checked.pin)
    label = f"{at}, arc from {checked.pin}"
    delays, transitions = table(arc, "cell_fall", label), table(arc, "fall_transition", label)
    slew, load = delays.index_1[0], delays.index_2[0]
    return Transition(edge=checked, output=output.argument, slew=slew, load=load,
                      delay=value(delays, f"{label}, cell_fall", slew, load),
                      transition=value(transitions, f"{label}, fall_transition", slew, load))


# the deck's copies

@dataclass(frozen=True)
class Copies:
    """A constraint moved by its margin toward its passing side (a longer setup or width,
    a later hold) and toward its failing side, ns."""
    margin: float
    passing: float
    failing: float


CONSTRAINTS = ("setup", "hold", "ck", "ckb")


def copies(figures):
    placed = {}
    title = figures.cell.title
    for kind in CONSTRAINTS:
        figure = getattr(figures, kind)
        moved = margin(figure)
        passing, failing = figure + moved, figure - moved
        low, high = BOUNDS[kind]
        if not low < failing < passing < high:
            raise CheckError(f"{title}{kind} {figure * 1000:.1f} ps: its copies at {failing * 1000:.1f} and "
                             f"{passing * 1000:.1f} ps leave {low:g} to {high:g} ns")
        ramps = ramp(figures.slew(kind))
        if kind in ("ck", "ckb") and failing <= ramps:
            raise CheckError(f"{title}{kind} width {figure * 1000:.1f} ps: its failing copy is no longer "
                             f"than its ramps ({ramps * 1000:.1f} ps)")
        placed[kind] = Copies(moved, passing, failing)
    return placed


def include(figures, source):
    placed = copies(figures)
    arc = figures.cell.arc
    lines = [f"* written by pilot.timing.liberty_check from {source}, cell {figures.cell.name}; do not edit",
             f".param {arc}_slew={figures.arc_slew:.6g} {arc}_load={figures.arc_load:.6g}",
             f".param c_slew={figures.c_slew:.6g} c_load={figures.c_load:.6g} hold_load={figures.hold_load:.6g}",
             f".param ck_slew={figures.ck_slew:.6g} ckb_slew={figures.ckb_slew:.6g}"]
    for kind, copy in placed.items():
        lines.append(f".param {kind}_pass={copy.passing:.6g} {kind}_fail={copy.failing:.6g}")
    return "\n".join(lines) + "\n"


def edge_include(transition, source):
    arc = transition.edge.arc
    return (f"* written by pilot.timing.liberty_check from {source}, cell {transition.edge.name}; do not edit\n"
            f".param {arc}_slew={transition.slew:.6g} {arc}_load={transition.load:.6g}\n")


def static_include(energies, source):
    arc = energies.arc.arc
    return (f"* written by pilot.timing.liberty_check from {source}, cell {energies.arc.name}; do not edit\n"
            f".param {arc}_slew={energies.slew:.6g} {arc}_load={energies.load:.6g}\n")


# reading the log

PRINTED = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
TROUBLE = re.compile(r"error|failed|not available|timestep too small|aborted|interrupted|stopped early", re.I)

# the data arc's names start with its cell's arc label (a_slew_ps, cin_slew_ps), a hold
# copy prints the output's lowest (N cell) or highest (P cell), and phase is the output
# 0.2 ns after the 50 % point of the falling clock that ends a copy's phase
PLACED = ("{arc}_slew_ps", "{arc}_load_ff", "c_slew_ps", "c_load_ff", "hold_load_ff", "ck_slew_ps",
          "ckb_slew_ps", "setup_pass_ps", "setup_fail_ps", "hold_pass_ps", "hold_fail_ps",
          "ck_pass_ps", "ck_fail_ps", "ckb_pass_ps", "ckb_fail_ps")
MEASURED = ("{arc}_delay_ps", "{arc}_energy_fj", "setup_due_ps", "ck_due_ps", "ckb_due_ps",
            "setup_pass_end_pct", "setup_pass_due_pct", "setup_fail_end_pct", "setup_fail_due_pct",
            "hold_pass_{extreme}_pct", "hold_fail_{extreme}_pct",
            "ck_pass_end_pct", "ck_pass_due_pct", "ck_fail_end_pct", "ck_fail_due_pct",
            "ckb_pass_end_pct", "ckb_pass_due_pct", "ckb_fail_end_pct", "ckb_fail_due_pct",
            "setup_pass_phase_pct", "setup_fail_phase_pct", "ck_pass_phase_pct", "ck_fail_phase_pct",
            "ckb_pass_phase_pct", "ckb_fail_phase_pct")


def placed_names(cell):
    return tuple(name.format(arc=cell.arc) for name in PLACED)


STATIC_PLACED = ("{arc}_slew_ps", "{arc}_load_ff")
STATIC_MEASURED = ("{arc}_rise_energy_fj", "{arc}_fall_energy_fj")


EDGE_PLACED = ("{arc}_slew_ps", "{arc}_load_ff")
EDGE_MEASURED = ("{arc}_delay_ps", "{arc}_fall_ps")


def names(cell):
    """Every figure that the cell's deck prints."""
    if isinstance(cell, Edge):
        return (tuple(f"placed_{name.format(arc=cell.arc)}" for name in EDGE_PLACED)
                + tuple(name.format(arc=cell.arc) for name in EDGE_MEASURED))
    if isinstance(cell, Combinational):
        return (tuple(f"placed_{name.format(arc=cell.arc)}" for name in STATIC_PLACED)
                + tuple(name.format(arc=cell.arc) for name in STATIC_MEASURED))
    return (tuple(f"placed_{name}" for name in placed_names(cell))
            + tuple(name.format(arc=cell.arc, extreme=cell.extreme) for name in MEASURED))


def printed(path, cell):
    """{name: value} of every figure that the cell's deck prints; an ngspice error, a
    garbled, repeated or missing figure raises."""
    return read_printed(path, names(cell))


def read_printed(path, wanted):
    """{name: value} of each figure named in wanted, from an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"there is no ngspice log {path}")
    lines = path.read_text().splitlines()
    for number_, line in enumerate(lines, start=1):
        if TROUBLE.search(line):
            raise CheckError(f"{path} line {number_}: {line.strip()}")

    found = {}
    for number_, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0] not in wanted:
            continue
        match = PRINTED.match(line.strip())
        try:
            figure = float(match.group(2)) if match else None
        except ValueError:
            figure = None
        if figure is None or not math.isfinite(figure):
            raise CheckError(f"{path} line {number_}: garbled figure: {line.strip()}")
        if words[0] in found:
            raise CheckError(f"{path} line {number_}: {words[0]} is printed twice")
        found[words[0]] = figure
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    return found


# judging

def close(placed, wanted):
    return abs(placed - wanted) <= 1e-4 * max(abs(wanted), 1.0)


def stale(figures, values):
    """Messages for every placed figure that the Liberty file and the tolerance do not give."""
    arc = figures.cell.arc
    wanted = {f"{arc}_slew_ps": figures.arc_slew * 1000, f"{arc}_load_ff": figures.arc_load * 1000,
              "c_slew_ps": figures.c_slew * 1000, "c_load_ff": figures.c_load * 1000,
              "hold_load_ff": figures.hold_load * 1000, "ck_slew_ps": figures.ck_slew * 1000,
              "ckb_slew_ps": figures.ckb_slew * 1000}
    for kind, copy in copies(figures).items():
        wanted[f"{kind}_pass_ps"], wanted[f"{kind}_fail_ps"] = copy.passing * 1000, copy.failing * 1000
    return [f"the {figures.cell.title}deck placed {name} at {values['placed_' + name]:g}, the Liberty file "
            f"gives {wanted[name]:g}; the include is stale"
            for name in placed_names(figures.cell) if not close(values["placed_" + name], wanted[name])]


def works(kind, side, values, cell, output):
    """Whether one constraint copy works, with the reason as text. A hold copy works while
    the held level moves no more than 10 % of VDD; a setup or width copy works when the
    output is within 10 % of VDD of its new level at its due time and at the end, and
    within 5 % where the next phase starts."""
    if kind == "hold":
        extreme = values[f"hold_{side}_{cell.extreme}_pct"]
        text = "lowest" if cell.extreme == "low" else "highest"
        return abs(extreme - cell.restored) <= LOGIC_PCT, f"{output}'s {text} is {extreme:.1f} %"
    level = cell.restored if kind == "ckb" else cell.evaluated
    end, due, phase = (values[f"{kind}_{side}_{point}_pct"] for point in ("end", "due", "phase"))
    good = (abs(end - level) <= LOGIC_PCT and abs(due - level) <= LOGIC_PCT
            and abs(phase - level) <= SWING_PCT)
    return good, (f"{output} is at {due:.1f} % at its due time, {phase:.1f} % where the next phase "
                  f"starts and {end:.1f} % at the end")


def row_names(figures):
    cell = figures.cell
    arc = f"{cell.title}{cell.pin} to {figures.output}"
    when = "" if cell.when is None else f", when {cell.when}"
    return {"delay": f"{arc} delay{when}", "energy": f"{arc} internal energy{when}",
            "setup": f"{cell.title}setup of {cell.pin} to the falling CK",
            "hold": f"{cell.title}hold of {cell.pin} to the falling CK",
            "ck": f"{cell.title}CK pulse width", "ckb": f"{cell.title}CKB pulse width"}


def compare(rows, failures, name, unit, liberty_value, deck_value, tolerance, digits, floor=None):
    """Add the row of one figure, and its failure where the deck's figure lies beyond the
    tolerance of the Liberty figure, either way; given a floor, a difference of no more
    than the floor, in the figure's unit, also passes."""
    error = (deck_value - liberty_value) / abs(liberty_value) if liberty_value else math.inf
    good = abs(error) <= tolerance or (floor is not None and abs(deck_value - liberty_value) <= floor)
    allowed = f"{tolerance:.0%}" + ("" if floor is None else f" or {floor:g} {unit}")
    rows.append((name, f"{liberty_value:.{digits}f} {unit}", f"{deck_value:.{digits}f} {unit}, {error:+.2%}",
                 allowed, "ok" if good else "FAILED"))
    if not good:
        failures.append(f"{name}: the deck gives {deck_value:.{digits}f} {unit}, the Liberty file "
                        f"{liberty_value:.{digits}f} {unit}, {error:+.2%} against a tolerance of {allowed}")


def judge(figures, values):
    """(rows of the report, failure messages)."""
    rows, failures = [], stale(figures, values)
    named, arc = row_names(figures), figures.cell.arc

    for name, unit, liberty_value, deck_value, tolerance in (
            (named["delay"], "ps", figures.delay * 1000, values[f"{arc}_delay_ps"], DELAY_TOLERANCE),
            (named["energy"], "fJ", figures.energy * 1000, values[f"{arc}_energy_fj"], ENERGY_TOLERANCE)):
        compare(rows, failures, name, unit, liberty_value, deck_value, tolerance, 1)

    for kind, copy in copies(figures).items():
        figure, passing, failing = (time * 1000 for time in (getattr(figures, kind), copy.passing, copy.failing))
        name = f"{named[kind]}, slew {figures.slew(kind) * 1000:g} ps"
        tolerance = f"{CONSTRAINT_TOLERANCE:.0%}, {copy.margin * 1000:.1f} ps"
        # the copy on the passing side must work and the one on the failing side must not,
        # so the deck's own constraint lies within the margin of the Liberty figure
        passes, passing_text = works(kind, "pass", values, figures.cell, figures.output)
        still, failing_text = works(kind, "fail", values, figures.cell, figures.output)
        rows.append((name, f"{figure:.1f} ps",
                     f"works at {passing:.1f} ps: {'yes' if passes else 'NO'}, "
                     f"at {failing:.1f} ps: {'YES' if still else 'no'}",
                     tolerance, "ok" if passes and not still else "FAILED"))
        if not passes:
            failures.append(f"{name}: the Liberty file gives {figure:.1f} ps, and the deck's copy at "
                            f"{passing:.1f} ps, past it by the tolerance ({tolerance}) on the passing side, "
                            f"does not work: {passing_text}")
        if still:
            failures.append(f"{name}: the Liberty file gives {figure:.1f} ps, and the deck's copy at "
                            f"{failing:.1f} ps, short of it by the tolerance ({tolerance}) on the failing side, "
                            f"still works: {failing_text}")
    return rows, failures


def stale_point(deck, arc, slew, load, values):
    """Messages for a grid point that the deck placed other than the Liberty file gives it."""
    failures = []
    for name, wanted in ((f"{arc}_slew_ps", slew * 1000), (f"{arc}_load_ff", load * 1000)):
        placed = values[f"placed_{name}"]
        if not close(placed, wanted):
            failures.append(f"the {deck} deck placed {name} at {placed:g}, the Liberty file gives {wanted:g}; "
                            f"the include is stale")
    return failures


def judge_edge(transition, values):
    """(rows of the report, failure messages) of a checked edge's delay and transition."""
    checked = transition.edge
    arc = checked.arc
    failures = stale_point(f"{checked.name} edge", arc, transition.slew, transition.load, values)
    rows = []
    point = f"{transition.slew * 1000:g} ps, {transition.load * 1000:g} fF"
    arc_name = f"{checked.name} {checked.pin} to {transition.output}"
    for name, liberty_value, deck_value in (
            (f"{arc_name} delay, {point}", transition.delay * 1000, values[f"{arc}_delay_ps"]),
            (f"{arc_name} fall transition, {point}", transition.transition * 1000, values[f"{arc}_fall_ps"])):
        compare(rows, failures, name, "ps", liberty_value, deck_value, EDGE_TOLERANCE, 2, floor=EDGE_FLOOR_PS)
    return rows, failures


def judge_energies(energies, values):
    """(rows of the report, failure messages) of a static arc's internal energies."""
    checked = energies.arc
    arc = checked.arc
    failures = stale_point(checked.name, arc, energies.slew, energies.load, values)
    rows = []
    point = f"{energies.slew * 1000:g} ps, {energies.load * 1000:g} fF"
    for edge in ("rise", "fall"):
        name = (f"{checked.name} {checked.pin} to {energies.output} internal energy, {energies.output} "
                f"{'rising' if edge == 'rise' else 'falling'}, when {checked.when}, {point}")
        liberty_value = getattr(energies, edge) * 1000
        deck_value = values[f"{arc}_{edge}_energy_fj"]
        compare(rows, failures, name, "fJ", liberty_value, deck_value, ENERGY_TOLERANCE, 2)
    return rows, failures


def report(rows, header=("figure", "Liberty", "deck", "tolerance", "result")):
    """The rows as a table under header, each column as wide as its widest text."""
    widths = [max(len(row[column]) for row in (header, *rows)) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
                     for row in (header, *rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.timing.liberty_check")
    parser.add_argument("step", choices=("place", "judge"))
    parser.add_argument("library", help="the Liberty file")
    parser.add_argument("folder", help="the folder of the decks' includes and ngspice logs")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        found = [read_figures(args.library, cell) for cell in CELLS]
        energies = read_energies(args.library, AOI)
        transition = read_transition(args.library, EDGE)
        if args.step == "place":
            texts = {cell.include: include(figures, args.library) for cell, figures in zip(CELLS, found)}
            texts[AOI.include] = static_include(energies, args.library)
            texts[EDGE.include] = edge_include(transition, args.library)
            for name, text in texts.items():
                with replacing(folder / name) as partial:
                    Path(partial).write_text(text)
            return 0
        judged = [judge(figures, printed(folder / cell.log, cell)) for cell, figures in zip(CELLS, found)]
        judged.append(judge_energies(energies, printed(folder / AOI.log, AOI)))
        judged.append(judge_edge(transition, printed(folder / EDGE.log, EDGE)))
    except CheckError as error:
        raise SystemExit(f"liberty_check: {error}")
    # a table for each cell, so that pc_ninv_1's lines keep their widths
    print("\n\n".join(report(rows) for rows, _ in judged))
    failures = [failure for _, failed in judged for failure in failed]
    if failures:
        raise SystemExit("liberty_check: figures beyond their tolerance:\n" + "\n".join(failures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
