"""Sizing targets of the dynamic cells: python3 -m pilot.measure.targets LOG

Reads the log of benches/targets.sp and prints every figure of the plan's targets table
beside its target and the kit cell that it is compared with. A figure past its target is
printed as missed and does not fail; a figure that cannot be measured fails the command.
Figures that have no target (the clock edges and the input capacitances of the carry
cells) are printed as reported.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NAND = "sg13g2_nand2_1"
NOR = "sg13g2_nor2_1"
AOI = "sg13g2_a21oi_1"
OAI = "sg13g2_o21ai_1"
CARRY = "pc_ncarry_1"
PCARRY = "pc_pcarry_1"
LOADS = (25, 300)
ENERGY_LOAD = 25
PIN = "A"

# cell: (edges as the bench names them, each with the direction of the output)
DELAY_EDGES = {
    "pc_ninv_1": (("evaluation", "falls"), ("precharge", "rises")),
    "pc_pinv_1": (("evaluation", "rises"), ("predischarge", "falls")),
    NAND: (("fall", "falls"), ("rise", "rises")),
    NOR: (("fall", "falls"), ("rise", "rises")),
    CARRY: (("carry", "falls"), ("evaluation", "falls"), ("precharge", "rises")),
    AOI: (("fall", "falls"), ("rise", "rises")),
    PCARRY: (("carry", "rises"), ("evaluation", "rises"), ("predischarge", "falls")),
    OAI: (("fall", "falls"), ("rise", "rises")),
}
OUTPUTS = {CARRY: "CB", PCARRY: "C"}
ENERGY_CELLS = ("pc_ninv_1", "pc_pinv_1", NAND, NOR, CARRY, AOI, PCARRY, OAI)
CAPACITANCE_PINS = {
    "pc_ninv_1": (PIN,),
    "pc_pinv_1": (PIN,),
    NAND: (PIN,),
    CARRY: ("G", "P", "C"),
    AOI: ("A1", "A2", "B1"),
    PCARRY: ("GB", "PB", "CB"),
    OAI: ("A1", "A2", "B1"),
}
CAPACITANCE_FACTOR = 2.0

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
VALUE = rf"(?:{NUMBER}|failed|late)"
LINES = {
    "delay": re.compile(rf"figure delay (\S+) (\S+) load_ff=(\d+) start_pct=({NUMBER}) ps=({VALUE})"),
    "energy": re.compile(rf"figure energy (\S+) load_ff=(\d+) supply_fj=({VALUE}) clock_fj=({VALUE}) fj=({VALUE})"),
    "capacitance": re.compile(rf"figure capacitance (\S+) pin=(\S+) ff=({VALUE})"),
}
# ngspice's own complaints; the bench's "failed" values are judged figure by figure
TROUBLE = re.compile(r"\berror\b|not available|timestep too small|targets failed", re.IGNORECASE)


class TargetsError(ValueError):
    """A bench log that cannot be read."""


@dataclass(frozen=True)
class Figure:
    value: float
    unit: str
    parts: tuple = ()       # (name, value) shown beside the value, the energy's supply and clocks


@dataclass(frozen=True)
class Target:
    key: tuple              # the figure, as parse() keys it
    label: str
    reference: tuple        # the kit figure printed beside it
    limit: float = None     # at most this, in the figure's unit; None where only reported
    relative: bool = False  # at most CAPACITANCE_FACTOR times the reference instead

    @property
    def reported(self):
        return self.limit is None and not self.relative

    def bound(self, figures):
        if self.relative:
            return CAPACITANCE_FACTOR * figures[self.reference].value
        return self.limit


def _delay_target(cell, edge, load, limit, kit, kit_edge):
    direction = dict(DELAY_EDGES[cell])[edge]
    return Target(("delay", cell, edge, load), f"{cell} {edge}, {OUTPUTS.get(cell, 'Y')} {direction}, {load} fF",
                  ("delay", kit, kit_edge, load), limit)


def _capacitance_target(cell, pin, kit, kit_pin, relative=False):
    return Target(("capacitance", cell, pin), f"{cell} input capacitance of {pin}",
                  ("capacitance", kit, kit_pin), relative=relative)


TARGETS = (
    _delay_target("pc_ninv_1", "evaluation", 25, 200, NAND, "fall"),
    _delay_target("pc_ninv_1", "evaluation", 300, 260, NAND, "fall"),
    _delay_target("pc_ninv_1", "precharge", 25, 300, NAND, "rise"),
    _delay_target("pc_ninv_1", "precharge", 300, 900, NAND, "rise"),
    _delay_target("pc_pinv_1", "evaluation", 25, 250, NOR, "rise"),
    _delay_target("pc_pinv_1", "evaluation", 300, 900, NOR, "rise"),
    _delay_target("pc_pinv_1", "predischarge", 25, 200, NOR, "fall"),
    _delay_target("pc_pinv_1", "predischarge", 300, 700, NOR, "fall"),
    Target(("energy", "pc_ninv_1"), f"pc_ninv_1 energy of a cycle, {ENERGY_LOAD} fF", ("energy", NAND), 160),
    Target(("energy", "pc_pinv_1"), f"pc_pinv_1 energy of a cycle, {ENERGY_LOAD} fF", ("energy", NOR), 160),
    _capacitance_target("pc_ninv_1", PIN, NAND, PIN, relative=True),
    _capacitance_target("pc_pinv_1", PIN, NAND, PIN, relative=True),
    # the carry cell: the inverters' N-cell targets on its C to CB edge, its restore and its cycle
    _delay_target(CARRY, "carry", 25, 200, AOI, "fall"),
    _delay_target(CARRY, "carry", 300, 260, AOI, "fall"),
    _delay_target(CARRY, "evaluation", 25, None, AOI, "fall"),
    _delay_target(CARRY, "evaluation", 300, None, AOI, "fall"),
    _delay_target(CARRY, "precharge", 25, 300, AOI, "rise"),
    _delay_target(CARRY, "precharge", 300, 900, AOI, "rise"),
    Target(("energy", CARRY), f"{CARRY} energy of a cycle, {ENERGY_LOAD} fF", ("energy", AOI), 160),
    _capacitance_target(CARRY, "G", AOI, "B1"),
    _capacitance_target(CARRY, "P", AOI, "A1"),
    _capacitance_target(CARRY, "C", AOI, "A2"),
    # the P carry cell: the inverters' P-cell targets on its CB to C edge, its restore and its cycle
    _delay_target(PCARRY, "carry", 25, 250, OAI, "rise"),
    _delay_target(PCARRY, "carry", 300, 900, OAI, "rise"),
    _delay_target(PCARRY, "evaluation", 25, None, OAI, "rise"),
    _delay_target(PCARRY, "evaluation", 300, None, OAI, "rise"),
    _delay_target(PCARRY, "predischarge", 25, 200, OAI, "fall"),
    _delay_target(PCARRY, "predischarge", 300, 700, OAI, "fall"),
    Target(("energy", PCARRY), f"{PCARRY} energy of a cycle, {ENERGY_LOAD} fF", ("energy", OAI), 160),
    _capacitance_target(PCARRY, "GB", OAI, "B1"),
    _capacitance_target(PCARRY, "PB", OAI, "A1"),
    _capacitance_target(PCARRY, "CB", OAI, "A2"),
)


def expected():
    """Every figure that the bench must print, as parse() keys it."""
    keys = [("delay", cell, edge, load) for cell, edges in DELAY_EDGES.items()
            for edge, _ in edges for load in LOADS]
    keys += [("energy", cell) for cell in ENERGY_CELLS]
    keys += [("capacitance", cell, pin) for cell, pins in CAPACITANCE_PINS.items() for pin in pins]
    return keys


def _measured(text, what):
    if text in ("failed", "late"):
        raise TargetsError(f"{what} reads {text}")
    return float(text)


def _key(kind, match):
    if kind == "delay":
        cell, edge, load = match.group(1, 2, 3)
        return ("delay", cell, edge, int(load))
    if kind == "energy":
        return ("energy", match[1])
    # ngspice lowers the case of the words in a list, so the bench prints pin=a for A
    return ("capacitance", match[1], match[2].upper())


def _figure(kind, match, what):
    if kind == "delay":
        return Figure(_measured(match[5], what), "ps")
    if kind == "energy":
        if int(match[2]) != ENERGY_LOAD:
            raise TargetsError(f"{what} is at {match[2]} fF, not {ENERGY_LOAD} fF")
        parts = (("supply", _measured(match[3], what)), ("clocks", _measured(match[4], what)))
        return Figure(_measured(match[5], what), "fJ", parts)
    return Figure(_measured(match[3], what), "fF")


def _name(key):
    return " ".join(map(str, key))


def parse(text, name="log"):
    """{key: Figure} of every figure line, and the problems that keep a figure from being measured."""
    figures, seen, problems = {}, set(), []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{name}:{number}"
        if TROUBLE.search(line):
            problems.append(f"{where}: {line.strip()}")
            continue
        words = line.split()
        if not words or words[0] != "figure":
            continue
        kind = words[1] if len(words) > 1 else ""
        match = LINES[kind].fullmatch(line.strip()) if kind in LINES else None
        if match is None:
            problems.append(f"{where}: cannot read {line.strip()!r}")
            continue
        key = _key(kind, match)
        if key in seen:
            problems.append(f"{where}: {_name(key)} is printed twice")
            continue
        seen.add(key)
        try:
            figures[key] = _figure(kind, match, f"{where}: {_name(key)}")
        except TargetsError as error:
            problems.append(str(error))

    wanted = expected()
    problems += [f"{name}: no line for {_name(key)}" for key in wanted if key not in seen]
    problems += [f"{name}: {_name(key)} is no figure of the bench" for key in sorted(seen - set(wanted), key=str)]
    return figures, problems


@dataclass
class Row:
    target: Target
    value: Figure = None
    bound: float = None
    reference: Figure = None

    @property
    def verdict(self):
        if self.value is None:
            return "not measured"
        if self.target.reported:
            return "reported"
        if self.bound is None:
            return "not measured"
        return "met" if self.value.value <= self.bound else "missed"


def judge(figures):
    """One row a target, judged where its figure, and its bound's reference, were measured."""
    rows = []
    for target in TARGETS:
        reference = figures.get(target.reference)
        bound = None if target.relative and reference is None else target.bound(figures)
        rows.append(Row(target, figures.get(target.key), bound, reference))
    return rows


def _number(value, unit):
    digits = 2 if unit == "fF" else 1
    return f"{value:.{digits}f} {unit}"


def table(rows):
    head = ("figure", "measured", "target", "beside it", "")
    lines = []
    for row in rows:
        target = row.target
        unit = {"delay": "ps", "energy": "fJ", "capacitance": "fF"}[target.key[0]]
        measured = "-" if row.value is None else _number(row.value.value, unit)
        if row.value is not None and row.value.parts:
            measured += " (" + ", ".join(f"{name} {value:.1f}" for name, value in row.value.parts) + ")"
        if target.relative:
            bound = "-" if row.bound is None else f"at most {_number(row.bound, unit)}"
            bound += f" ({CAPACITANCE_FACTOR:g} x {target.reference[1]})"
        elif target.reported:
            bound = "-"
        else:
            bound = f"at most {row.bound:g} {unit}"
        kit = target.reference[1] + (f" {target.reference[2]}" if target.key[0] != "energy" else "")
        beside = f"{kit} " + ("-" if row.reference is None else _number(row.reference.value, unit))
        lines.append((target.label, measured, bound, beside, row.verdict))
    widths = [max(len(line[k]) for line in [head] + lines) for k in range(len(head))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
                     for line in [head] + lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.measure.targets")
    parser.add_argument("log", type=Path, help="output of ngspice on benches/targets.sp")
    args = parser.parse_args(argv)
    if not args.log.is_file():
        print(f"targets: no bench log at {args.log}", file=sys.stderr)
        return 1

    figures, problems = parse(args.log.read_text(errors="replace"), str(args.log))
    rows = judge(figures)
    print(table(rows))
    for problem in problems:
        print(f"targets: {problem}", file=sys.stderr)
    if problems:
        print(f"targets: FAIL, {len(problems)} figures or lines cannot be measured or read", file=sys.stderr)
        return 1
    verdicts = [row.verdict for row in rows]
    print(f"targets: {len(rows)} figures measured, {verdicts.count('met')} met, {verdicts.count('missed')} missed, "
          f"{verdicts.count('reported')} reported")
    return 0


if __name__ == "__main__":
    sys.exit(main())
