"""Run report of a routed block: python3 -m pilot.block.blockreport DEF LEF LOG DRC [--out FILE]

DRC is the report that detailed_route -output_drc writes. The report fails
unless the router ends with no violation.
"""

import argparse
import re
import sys
from pathlib import Path

UNITS = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;$", re.M)
DIEAREA = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$", re.M)
ROW = re.compile(r"^ROW (\S+) (\S+) (-?\d+) (-?\d+) (N|FS|S|FN) DO (\d+) BY 1 STEP (\d+) 0 ;$")
COMPONENTS = re.compile(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS$", re.S | re.M)
COMPONENT = re.compile(r"^\s*- (\S+) (\S+)(?: \+ SOURCE \w+)? \+ (PLACED|FIXED) \( (-?\d+) (-?\d+) \) (N|FS|S|FN) ;$")

SITE = re.compile(r"^SITE (\S+)\n(.*?)^END \1$", re.S | re.M)
MACRO = re.compile(r"^MACRO (\S+)\n(.*?)^END \1$", re.S | re.M)
SIZE = re.compile(r"^\s*SIZE (\S+) BY (\S+) ;$", re.M)
CLASS = re.compile(r"^\s*CLASS ([A-Z ]+?) ;$", re.M)

ROUTED = "[INFO DRT-0198] Complete detail routing."
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
ELAPSED = re.compile(r"^flow: elapsed (\d+(?:\.\d+)?) s$", re.M)
MARKER = "violation type: "


class ReportError(ValueError):
    pass


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"there is no {what} {path}")
    return path.read_text()


def library(text):
    """Site sizes and {macro: (width, height, class)} from a LEF, in um."""
    sites = {}
    for name, body in SITE.findall(text):
        size = SIZE.search(body)
        if size is None:
            raise ReportError(f"LEF site {name} has no SIZE")
        sites[name] = (float(size.group(1)), float(size.group(2)))
    macros = {}
    for name, body in MACRO.findall(text):
        size, kind = SIZE.search(body), CLASS.search(body)
        if size is None or kind is None:
            raise ReportError(f"LEF macro {name} has no SIZE or no CLASS")
        macros[name] = (float(size.group(1)), float(size.group(2)), kind.group(1))
    if not sites or not macros:
        raise ReportError("the LEF has no SITE or no MACRO")
    return sites, macros


def design(text):
    """Units, die, rows and placed components of a DEF."""
    units = UNITS.search(text)
    die = DIEAREA.search(text)
    if units is None or die is None:
        raise ReportError("the DEF has no UNITS DISTANCE MICRONS or no rectangular DIEAREA")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) / scale for value in die.groups())

    rows = []
    for line in text.splitlines():
        if line.startswith("ROW "):
            match = ROW.match(line)
            if match is None:
                raise ReportError(f"unread ROW line: {line}")
            name, site, x, y, orient, count, step = match.groups()
            rows.append((name, site, int(x) / scale, int(y) / scale, orient, int(count), int(step) / scale))
    if not rows:
        raise ReportError("the DEF has no ROW")

    section = COMPONENTS.search(text)
    if section is None:
        raise ReportError("the DEF has no COMPONENTS section")
    components = []
    for line in section.group(2).splitlines():
        if not line.strip():
            continue
        match = COMPONENT.match(line)
        if match is None:
            raise ReportError(f"unread or unplaced component: {line.strip()}")
        components.append((match.group(1), match.group(2)))
    if len(components) != int(section.group(1)):
        raise ReportError(f"the DEF declares {section.group(1)} components and lists {len(components)}")
    return (x1 - x0, y1 - y0), rows, components


def violations(log, drc):
    """The router's violations at its last iteration, which its report must list one by one."""
    if ROUTED not in log:
        raise ReportError("the log does not show detailed routing complete")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise ReportError("the log has no violation count of the detailed router")
    final = int(counts[-1])
    listed = 0
    for line in drc.splitlines():
        if line.startswith(MARKER):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unread line in the router's report: {line}")
    if listed != final:
        raise ReportError(f"the log ends with {final} violations and the router's report lists {listed}")
    return final


def elapsed(log):
    found = ELAPSED.findall(log)
    if len(found) != 1:
        raise ReportError("the log must end with exactly one 'flow: elapsed N s' line")
    return float(found[0])


def summary(def_text, lef_text, log, drc):
    sites, macros = library(lef_text)
    die, rows, components = design(def_text)

    row_sites = {site for _, site, *_ in rows}
    if len(row_sites) != 1 or next(iter(row_sites)) not in sites:
        raise ReportError(f"the rows use sites {sorted(row_sites)}, not one site of the LEF")
    height = sites[next(iter(row_sites))][1]
    left = min(x for _, _, x, *_ in rows)
    right = max(x + count * step for _, _, x, _, _, count, step in rows)
    bottom = min(y for _, _, _, y, *_ in rows)
    top = max(y for _, _, _, y, *_ in rows) + height
    core = (right - left, top - bottom)

    by_cell = {}
    cell_area = 0.0
    for _, master in components:
        if master not in macros:
            raise ReportError(f"the DEF places {master}, which the LEF lacks")
        by_cell[master] = by_cell.get(master, 0) + 1
        width, cell_height, kind = macros[master]
        if kind != "CORE SPACER":
            cell_area += width * cell_height

    return {
        "die_um": die,
        "core_um": core,
        "rows": [orient for *_, orient, _, _ in sorted(rows, key=lambda row: row[3])],
        "instances": dict(sorted(by_cell.items())),
        "cell_area_um2": cell_area,
        "utilisation_pct": 100.0 * cell_area / (core[0] * core[1]),
        "violations": violations(log, drc),
        "elapsed_s": elapsed(log),
    }


def text(name, figures):
    die, core = figures["die_um"], figures["core_um"]
    lines = [f"block {name}",
             f"die         {die[0]:.2f} x {die[1]:.2f} um",
             f"core        {core[0]:.2f} x {core[1]:.2f} um",
             f"rows        {len(figures['rows'])}, bottom up {' '.join(figures['rows'])}",
             f"instances   {sum(figures['instances'].values())}"]
    lines += [f"  {master:<12}{count}" for master, count in figures["instances"].items()]
    lines += [f"cell area   {figures['cell_area_um2']:.2f} um2 without spacers",
              f"utilisation {figures['utilisation_pct']:.1f} %",
              f"violations  {figures['violations']} after detailed routing",
              f"openroad    {figures['elapsed_s']:.1f} s"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.block.blockreport")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("lef", type=Path)
    parser.add_argument("log", type=Path)
    parser.add_argument("drc", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    try:
        figures = summary(_read(args.def_path, "DEF"), _read(args.lef, "LEF"),
                          _read(args.log, "flow log"), _read(args.drc, "router report"))
    except ReportError as error:
        raise SystemExit(f"pilot.block.blockreport: {error}")
    report = text(args.def_path.stem, figures)
    print(report, end="")
    if args.out:
        args.out.write_text(report)
    if figures["violations"]:
        raise SystemExit(f"pilot.block.blockreport: {figures['violations']} router violations; the block must route clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
