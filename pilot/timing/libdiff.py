"""Point-by-point difference of two Liberty files of the same cells and grids:
python3 -m pilot.timing.libdiff BEFORE.lib AFTER.lib

Prints, for each kind of figure, how many were compared and the largest absolute and
relative difference with where it lies. Delays and transitions must agree within
0.5 % or 0.5 ps; other kinds are printed and not judged. A figure or table that only
one file holds, a table whose index differs, and a file that cannot be read fail.
"""

import argparse
import sys
from dataclasses import dataclass, field

from . import liberty
from .liberty import LibertyError

TIME_PCT = 0.5              # delays and transitions: within 0.5 % ...
TIME_NS = 0.0005            # ... or within 0.5 ps
ROUNDING = 1e-9             # a figure at a limit is within it, whatever the binary fractions
TABLE_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew",
               "fall_transition": "slew", "rise_power": "energy", "fall_power": "energy"}
CONSTRAINT_KINDS = {"setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold",
                    "hold_falling": "hold", "min_pulse_width": "width"}
ATTRIBUTE_KINDS = {"capacitance": "capacitance", "rise_capacitance": "capacitance",
                   "fall_capacitance": "capacitance", "cell_leakage_power": "leakage", "area": "area"}
JUDGED = ("delay", "slew")


class DiffError(Exception):
    pass


def identity(group):
    """A group's name among its siblings: its kind, argument and the attributes that tell
    apart groups of one kind (the related pin, the state, the timing type)."""
    keys = ("related_pin", "when", "timing_type")
    extra = ",".join(f"{key}={group.attributes[key]}" for key in keys if key in group.attributes)
    return f"{group.kind}({group.argument}){'[' + extra + ']' if extra else ''}"


def figures(group, path=(), kind_hint=None):
    """Every figure of a group and the groups in it: {path: (kind, value)}."""
    found = {}
    here = path + (identity(group),)
    timing_type = group.attributes.get("timing_type")
    if group.kind == "timing" and timing_type in CONSTRAINT_KINDS:
        kind_hint = CONSTRAINT_KINDS[timing_type]
    for name, value in group.attributes.items():
        kind = ATTRIBUTE_KINDS.get(name)
        if group.kind == "leakage_power" and name == "value":
            kind = "leakage"
        if kind:
            found[here + (name,)] = (kind, number(value, here, name))
    for name, arguments in group.complex.items():
        if name.endswith("_capacitance_range"):
            for position, value in enumerate(arguments):
                found[here + (f"{name}[{position}]",)] = ("capacitance", number(value, here, name))
    if "values" in group.complex:
        kind = kind_hint if group.kind.endswith("_constraint") else TABLE_KINDS.get(group.kind)
        if kind is None:
            raise DiffError(f"{'/'.join(here)}: a table of unknown kind")
        indexes = tuple(group.complex.get(f"index_{position}", [""])[0] for position in (1, 2))
        try:
            table = liberty.Table.of(group)
        except LibertyError as error:
            raise DiffError(f"{'/'.join(here)}: {error}") from None
        found[here + ("index",)] = ("index", indexes)
        for row, values in enumerate(table.values):
            for column, value in enumerate(values):
                found[here + (f"[{row}][{column}]",)] = (kind, value)
    for inner in group.groups:
        inner_found = figures(inner, here, kind_hint)
        clash = set(inner_found) & set(found)
        if clash:
            raise DiffError(f"two groups named {'/'.join(sorted(clash)[0])}")
        found.update(inner_found)
    return found


def number(text, path, name):
    try:
        return float(text)
    except ValueError:
        raise DiffError(f"{'/'.join(path)}: {name} reads {text!r}, not a number") from None


@dataclass
class Largest:
    count: int = 0
    absolute: float = 0.0
    absolute_at: str = ""
    relative: float = 0.0
    relative_at: str = ""
    past: list = field(default_factory=list)


def compare(before, after):
    """{kind: Largest} over the figures of two libraries; a figure in one only raises."""
    first, second = figures(before), figures(after)
    only = sorted(set(first) ^ set(second))
    if only:
        side = "before" if only[0] in first else "after"
        raise DiffError(f"{len(only)} figures are in one file only, first {'/'.join(only[0][1:])} ({side})")
    result = {}
    for path in sorted(first):
        kind, old = first[path]
        new = second[path][1]
        if kind == "index":
            if old != new:
                raise DiffError(f"{'/'.join(path[1:])} differs: {old} and {new}")
            continue
        row = result.setdefault(kind, Largest())
        row.count += 1
        where = "/".join(path[1:])
        difference = abs(new - old)
        relative = difference / abs(old) * 100 if old else (0.0 if not difference else float("inf"))
        if difference > row.absolute or not row.absolute_at:
            row.absolute, row.absolute_at = difference, where
        if relative > row.relative or not row.relative_at:
            row.relative, row.relative_at = relative, where
        if kind in JUDGED and difference > TIME_NS * (1 + ROUNDING) and relative > TIME_PCT * (1 + ROUNDING):
            row.past.append(f"{where}: {old:g} and {new:g} ns")
    return result


def report(result):
    lines = [f"{'kind':12} {'figures':>7} {'largest':>12} {'largest %':>10}  where"]
    for kind, row in sorted(result.items()):
        lines.append(f"{kind:12} {row.count:7d} {row.absolute:12.6g} {row.relative:10.4g}  {row.absolute_at}")
        if row.relative_at != row.absolute_at:
            lines.append(f"{'':12} {'':7} {'':12} {'':10}  largest %: {row.relative_at}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.timing.libdiff")
    parser.add_argument("before")
    parser.add_argument("after")
    args = parser.parse_args(argv)
    try:
        result = compare(liberty.read(args.before), liberty.read(args.after))
    except (LibertyError, DiffError) as error:
        print(f"libdiff: {error}", file=sys.stderr)
        return 1
    print(report(result))
    past = [line for kind in JUDGED for line in result.get(kind, Largest()).past]
    if past:
        print(f"libdiff: {len(past)} delays or transitions differ by more than {TIME_PCT} % and "
              f"{TIME_NS * 1e3:g} ps:", file=sys.stderr)
        print("\n".join(past), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
