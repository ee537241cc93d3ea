"""The dynamic outputs at their Liberty setups and pulse widths: python3 -m
pilot.timing.constraint_levels place|judge LIB FOLDER

place writes FOLDER/figures.inc, which benches/constraint_levels.sp reads, from the Liberty
file of one corner of the locked limits; judge holds each level that the deck printed in
FOLDER/constraint_levels.log to the swing rows.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ..atomic import replacing
from . import characterise
from .liberty_check import CheckError, find, matching, number, read_printed, read_units, report, table, value

SLEW = 0.15                 # data and clock slew of the table point, ns
HIGH_PCT = 95.0             # swing_high
LOW_PCT = 5.0               # swing_low
INCLUDE = "figures.inc"
LOG = "constraint_levels.log"


@dataclass(frozen=True)
class Copy:
    """One copy of the deck: a setup of pin to the falling CK, or the width of a CK or CKB
    pulse, of a cell that the deck calls label."""
    cell: str
    label: str
    kind: str
    constraint: str
    pin: str | None = None

    @property
    def name(self):
        return f"{self.label}_{self.constraint}" + (f"_{self.pin.lower()}" if self.pin else "")

    @property
    def high(self):
        """Whether the copy ends its phase high: a P cell after an evaluation, an N cell
        after a restore."""
        return (self.kind == "P") == (self.constraint != "ckb")

    def describe(self):
        if self.pin:
            return f"{self.cell} setup of {self.pin}"
        return f"{self.cell} {self.constraint.upper()} pulse width"


CELLS = (("pc_ninv_1", "ninv", "N", ("A",)), ("pc_pinv_1", "pinv", "P", ("A",)),
         ("pc_ncarry_1", "ncarry", "N", ("G", "P", "C")), ("pc_pcarry_1", "pcarry", "P", ("GB", "PB", "CB")))
COPIES = tuple(copy for cell, label, kind, pins in CELLS
               for copy in (*(Copy(cell, label, kind, "setup", pin) for pin in pins),
                            Copy(cell, label, kind, "ck"), Copy(cell, label, kind, "ckb")))
LABELS = {cell: label for cell, label, _, _ in CELLS}

# the characteriser's bounds: the deck's data edges follow CK's rise by 3 ns for setups
# up to the bound, and its run is long enough for widths up to theirs
LONGEST = {"setup": characterise.BOUNDS["setup"][1], "ck": characterise.BOUNDS["ck"][1],
           "ckb": characterise.BOUNDS["ckb"][1]}


@dataclass(frozen=True)
class Figures:
    corner: characterise.Corner
    loads: dict             # pF, by cell
    times: dict             # ns, by copy name


def corner_of(library, path):
    """The corner of the locked limits whose library name the file has, at that corner's
    voltage and temperature."""
    found = [corner for corner in characterise.corners() if corner.library == library.argument]
    if not found:
        raise CheckError(f"{path}: the library {library.argument} is at no corner of the limits")
    corner = found[0]
    for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if number(library, name, str(path)) != wanted:
            raise CheckError(f"{path}: {name} is not {wanted:g}, that of corner {corner.name}")
    return corner


def read_figures(path):
    try:
        library = read_units(path)
        corner = corner_of(library, path)
    except characterise.CharacteriseError as error:
        raise CheckError(str(error)) from None
    loads, times = {}, {}
    for copy in COPIES:
        cell = find(library, "cell", copy.cell, str(path))
        where = f"{path}, cell {copy.cell}"
        if copy.cell not in loads:
            outputs = [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "output"]
            if len(outputs) != 1:
                raise CheckError(f"{where} has {len(outputs) or 'no'} output pins, where the deck loads one")
            loads[copy.cell] = number(outputs[0], "max_capacitance", f"{where}, pin {outputs[0].argument}")
        if copy.pin:
            pin = find(cell, "pin", copy.pin, where)
            group = matching(pin, "timing", f"{where}, pin {copy.pin}", related_pin="CK",
                             timing_type="setup_falling")
            edge = "rise" if copy.kind == "N" else "fall"
            label = f"{where}, pin {copy.pin}, setup_falling"
            times[copy.name] = value(table(group, f"{edge}_constraint", label), label, SLEW, SLEW)
        else:
            clock = copy.constraint.upper()
            pin = find(cell, "pin", clock, where)
            group = matching(pin, "timing", f"{where}, pin {clock}", related_pin=clock,
                             timing_type="min_pulse_width")
            label = f"{where}, pin {clock}, min_pulse_width"
            width = value(table(group, "rise_constraint", label), label, SLEW)
            if width <= characterise.ramp(SLEW) + 1e-9:
                raise CheckError(f"{label}: {width * 1000:.1f} ps at {SLEW * 1000:g} ps is no longer than "
                                 f"its two ramps, so the deck can draw no such pulse")
            times[copy.name] = width
        if not 0 < times[copy.name] < LONGEST[copy.constraint]:
            raise CheckError(f"{copy.describe()} is {times[copy.name] * 1000:.1f} ps, outside 0 to "
                             f"{LONGEST[copy.constraint]:g} ns, where the deck places it")
    return Figures(corner, loads, times)


def include(figures, source, pdk_root):
    corner = figures.corner
    lines = [f"* written by pilot.timing.constraint_levels from {source}, corner {corner.name}; do not edit",
             corner.header(pdk_root),
             f".param vdd={corner.vdd:g} slew={SLEW:g}",
             ".param " + " ".join(f"{LABELS[cell]}_load={load:.6g}" for cell, load in figures.loads.items())]
    for _, label, _, _ in CELLS:
        own = [copy for copy in COPIES if copy.label == label]
        lines.append(".param " + " ".join(f"{copy.name}={figures.times[copy.name]:.6g}" for copy in own))
    return "\n".join(lines) + "\n"


def wanted():
    """Every figure that the deck prints."""
    return ("placed_vdd_mv", "placed_slew_ps",
            *(f"placed_{label}_load_ff" for _, label, _, _ in CELLS),
            *(f"placed_{copy.name}_ps" for copy in COPIES),
            *(f"{copy.name}_pct" for copy in COPIES))


def stale(figures, values):
    placed = {"placed_vdd_mv": figures.corner.vdd * 1000, "placed_slew_ps": SLEW * 1000,
              **{f"placed_{LABELS[cell]}_load_ff": load * 1000 for cell, load in figures.loads.items()},
              **{f"placed_{name}_ps": time * 1000 for name, time in figures.times.items()}}
    return [f"the deck placed {name[len('placed_'):]} at {values[name]:g}, the Liberty file gives {figure:g}; "
            f"the include is stale"
            for name, figure in placed.items() if abs(values[name] - figure) > 1e-4 * max(abs(figure), 1.0)]


def judge(figures, values):
    """(rows of the report, failure messages)."""
    rows, failures = [], stale(figures, values)
    for copy in COPIES:
        level = values[f"{copy.name}_pct"]
        good = level >= HIGH_PCT if copy.high else level <= LOW_PCT
        limit = f"at least {HIGH_PCT:g} %" if copy.high else f"at most {LOW_PCT:g} %"
        time = figures.times[copy.name] * 1000
        rows.append((copy.describe(), f"{time:.1f} ps", f"{level:.2f} %", limit, "ok" if good else "FAILED"))
        if not good:
            row = "swing_high" if copy.high else "swing_low"
            failures.append(f"{copy.describe()} of {time:.1f} ps at {figures.corner.name}: the output is at "
                            f"{level:.2f} % of VDD where the next phase starts, against {row}, {limit}")
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.timing.constraint_levels")
    parser.add_argument("step", choices=("place", "judge"))
    parser.add_argument("library", help="the Liberty file of one corner")
    parser.add_argument("folder", help="the folder of the deck's include and ngspice log")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        figures = read_figures(args.library)
        if args.step == "place":
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise CheckError("PDK_ROOT is not set")
            with replacing(folder / INCLUDE) as partial:
                Path(partial).write_text(include(figures, args.library, pdk_root))
            return 0
        rows, failures = judge(figures, read_printed(folder / LOG, wanted()))
    except CheckError as error:
        raise SystemExit(f"constraint_levels: {error}")
    print(report(rows, (f"at {figures.corner.name}", "Liberty", "level", "limit", "result")))
    if failures:
        raise SystemExit("constraint_levels: levels beyond the swing rows:\n" + "\n".join(failures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
