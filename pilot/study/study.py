"""Full-swing study of the paper's cells and the candidate changes: python3 -m pilot.study.study corners|sweep|all|tables [-j N]

Every run is benches/swing.sp with its own corner, supply and temperature, and with
the cells under test (instances XD*) swapped for the subcircuits of a variant. The carry
cells of the bench stay the library's schematic in every run.
"""

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import checkout
from ..atomic import replacing

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "swing.sp"
LOAD = "cells/pc_ninv_1.spice"
CARRY_FILES = {"pc_ncarry_1": "cells/pc_ncarry_1.spice", "pc_pcarry_1": "cells/pc_pcarry_1.spice"}
OUT = ROOT / "build" / "study"
TABLES = ROOT / "doc" / "study_tables.rst"

Variant = namedtuple("Variant", "name n_file n_cell p_file p_cell change")

VARIANTS = tuple(Variant(*row) for row in (
    ("library", "cells/pc_ninv_1.spice", "pc_ninv_1", "cells/pc_pinv_1.spice", "pc_pinv_1",
     "the library's cells as they stand when the study runs"),
    ("first_cut", "benches/first_cut_ninv.spice", "first_cut_ninv", "benches/first_cut_pinv.spice", "first_cut_pinv",
     "the library's first cut (commit 4f23266), whose base drive of Q2 lasts until the next phase"),
    ("paper", "benches/study/paper_ninv.sp", "study_paper_ninv", "benches/study/paper_pinv.sp", "study_paper_pinv",
     "none, the paper's circuits"),
    ("base_into_y", "benches/study/base_into_y_ninv.sp", "study_base_into_y_ninv",
     "benches/study/base_into_y_pinv.sp", "study_base_into_y_pinv",
     "MN1 empties the base of Q1 into Y instead of VSS"),
    ("x_drive", "benches/study/x_drive_ninv.sp", "study_x_drive_ninv", None, None,
     "the nMOS block discharges a precharged node X, and a pMOS from VDD gated by X feeds the base of Q2"),
    ("level_devices", "benches/study/level_devices_ninv.sp", "study_level_devices_ninv",
     "benches/study/level_devices_pinv.sp", "study_level_devices_pinv",
     "a MOS device with full gate drive carries each level of Y past the feedback threshold"),
    ("level_high", "benches/study/level_high_ninv.sp", "study_level_high_ninv",
     "benches/study/level_high_pinv.sp", "study_level_high_pinv",
     "the high half of level_devices only, so that the evaluation path is seen after a full precharge"),
    ("low_restore", None, None, "benches/study/low_restore_pinv.sp", "study_low_restore_pinv",
     "an nMOS gated by the feedback inverter completes the low level"),
    ("keeper", None, None, "benches/study/keeper_pinv.sp", "study_keeper_pinv",
     "a weak nMOS gated by the feedback inverter holds the low level"),
    ("base_drive_end", "benches/study/base_drive_end_ninv.sp", "study_base_drive_end_ninv",
     "benches/study/base_drive_end_pinv.sp", "study_base_drive_end_pinv",
     "once Y has crossed the feedback threshold, the base drive of each npn13G2 ends and a device empties the base"),
))

# the cell that fills the other half of a run whose variant has one kind only
FILLER = "paper"

Corner = namedtuple("Corner", "process mos hbt vdd")
CORNERS = (Corner("tt", "mos_tt", "hbt_typ", 1.20), Corner("ss", "mos_ss", "hbt_wcs", 1.08))
MODELS = {corner.process: corner for corner in CORNERS}
TEMPERATURES = (-40, 25, 125)
SWEEP_VDD = tuple(round(0.90 + 0.05 * step, 2) for step in range(13))

# specification rows
HIGH_MIN = 95.0
LOW_MAX = 5.0
DRIFT_MAX = 10.0
REVERSE_MAX = 0.8
STATIC_MAX = 1.0

# rated range: sg13_lv devices, BVEBO and open-base BVCEO of npn13G2
VDD_RATED = 1.32
REVERSE_RATED = 1.0
VCE_RATED = 1.4

FIGURES = ("high_pct", "high_pct2", "low_pct", "low_pct2", "drift_pct", "rev", "vce", "static")
KINDS = ("n", "p")
FIGURE_LINE = re.compile(r"^\s*([np])_([a-z0-9_]+)\s*=(.*)$")
# ngspice stops a run after this many time points, about ten times what a run takes
# (3,200 to 4,300 in seven runs across variants and corners), so that a run crawling at
# tiny steps fails there
STEP_LIMIT = 40000
LIMIT_REACHED = re.compile(r"condition met: stop\s+after", re.I)
FAILURES = (
    (re.compile(r"timestep too small", re.I), "timestep too small"),
    (re.compile(r"simulation\(s\) aborted", re.I), "simulation aborted"),
    (re.compile(r"\berror\b", re.I), "ngspice error"),
    (re.compile(r"^\s*meas\b.*\bfailed!", re.I), "failed measurement"),
    (re.compile(r"not available or has zero length", re.I), "missing vector"),
)

COLUMNS = ("part", "kind", "variant", "process", "vdd", "temp", "status",
           "high", "low", "drift", "rev", "vce", "static", "run")
NUMBERS = ("high", "low", "drift", "rev", "vce", "static")


class StudyError(ValueError):
    pass


def variant(name):
    for row in VARIANTS:
        if row.name == name:
            return row
    raise StudyError(f"unknown variant {name!r}")


# deck

DROPPED = re.compile(r"^\s*(\.lib\b|\.include\b|\.inc\b|\.temp\b|\.param\s+vdd\s*=)", re.I)


def deck(bench, process, vdd, temp, n_file, n_cell, p_file, p_cell, root=ROOT):
    """The bench with its own models, supply and temperature, cells under test renamed."""
    lines = bench.splitlines()
    if not lines:
        raise StudyError("the bench is empty")
    corner = MODELS.get(process)
    if corner is None:
        raise StudyError(f"unknown process {process!r}")

    cells = {"pc_ninv_1": n_cell, "pc_pinv_1": p_cell}
    for path, name in ((LOAD, "pc_ninv_1"), (n_file, n_cell), (p_file, p_cell)):
        source = root / path
        if not source.is_file():
            raise StudyError(f"there is no subcircuit file {path}")
        if not re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", source.read_text(), re.I | re.M):
            raise StudyError(f"{path} defines no subcircuit {name}")
    includes = [LOAD] + [path for path in dict.fromkeys((n_file, p_file)) if path != LOAD]
    for carry, path in CARRY_FILES.items():
        if not re.search(rf"^\s*XD\S*\s.*\s{carry}\s*$", bench, re.I | re.M):
            continue
        source = root / path
        if not source.is_file() or not re.search(rf"^\s*\.subckt\s+{carry}\s", source.read_text(), re.I | re.M):
            raise StudyError(f"{path} defines no subcircuit {carry}")
        includes.append(path)

    header = [f"* study run: {process}, VDD {vdd:.2f} V, {temp} C, cells {n_cell} and {p_cell}",
              f".lib cornerMOSlv.lib {corner.mos}",
              f".lib cornerHBT.lib {corner.hbt}"]
    header += [f".include {root / path}" for path in includes]
    header += [f".param vdd={vdd:.4g}", f".temp {temp}"]

    body = []
    renamed = []
    controls = 0
    for number, line in enumerate(lines[1:], start=2):
        if re.match(r"^\s*\.control\b", line, re.I):
            controls += 1
            body += [line, f"stop after {STEP_LIMIT}"]
            continue
        if DROPPED.match(line):
            if re.match(r"^\s*\.param", line, re.I) and len(re.findall(r"=", line)) != 1:
                raise StudyError(f"bench line {number} sets more than vdd: {line.strip()}")
            continue
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("XD"):
            if number < len(lines) and lines[number].lstrip().startswith("+"):
                raise StudyError(f"bench line {number}: a cell under test continues on the next line")
            names = [index for index, token in enumerate(tokens) if "=" not in token]
            cell = tokens[names[-1]].lower()
            if cell in CARRY_FILES and len(names) == 10:
                renamed.append((tokens[0].lower(), tokens[6].lower()))
                body.append(line)
                continue
            if len(names) < 7 or cell not in cells:
                raise StudyError(f"bench line {number}: {tokens[0]} is not an instance of pc_ninv_1, pc_pinv_1 "
                                 f"or a carry cell")
            tokens[names[-1]] = cells[cell]
            line = " ".join(tokens)
            renamed.append((tokens[0].lower(), tokens[4].lower()))
        body.append(line)
    if not renamed:
        raise StudyError("the bench has no cell under test (instance XD*)")
    if controls != 1:
        raise StudyError(f"the bench has {controls} .control blocks, not one, to set the step limit in")

    # The bench starts in the hold state, where the operating point of a cell with a
    # floating npn13G2 base or an undecided feedback latch can fail (the model's thermal
    # node turns NaN). Both bases and Y of every cell under test are therefore held at
    # 0 V for the operating point only; cycle 0 of the bench settles the cells.
    held = [f"v({name}.{base})=0" for name, _ in renamed for base in ("b1", "b2")]
    held += [f"v({output})=0" for _, output in renamed]
    header.append(".ic " + " ".join(held))
    return "\n".join([lines[0]] + header + body) + "\n"


# log

def figures(log):
    """{kind: {figure: value}} from an ngspice log of the bench; any failure raises."""
    for number, line in enumerate(log.splitlines(), start=1):
        for pattern, what in FAILURES:
            if pattern.search(line):
                raise StudyError(f"{what} in log line {number}: {line.strip()}")

    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match is None:
            continue
        kind, figure, text = match.groups()
        name = f"{kind}_{figure}"
        if figure not in FIGURES:
            continue
        try:
            value = float(text.strip())
        except ValueError:
            raise StudyError(f"garbled figure in log line {number}: {line.strip()}") from None
        if not math.isfinite(value):
            raise StudyError(f"figure {name} is {text.strip()} in log line {number}")
        if (kind, figure) in found:
            raise StudyError(f"figure {name} is printed twice")
        found[kind, figure] = value

    missing = [f"{kind}_{figure}" for kind in KINDS for figure in FIGURES if (kind, figure) not in found]
    if missing:
        raise StudyError(f"the log lacks {', '.join(missing)}")
    return {kind: {figure: found[kind, figure] for figure in FIGURES} for kind in KINDS}


def cell_figures(raw):
    """The figures of one cell with each level at the worse of its two loads."""
    return {"high": min(raw["high_pct"], raw["high_pct2"]),
            "low": max(raw["low_pct"], raw["low_pct2"]),
            "drift": raw["drift_pct"], "rev": raw["rev"], "vce": raw["vce"], "static": raw["static"]}


# judgement

def failed_rows(point):
    rows = []
    if point["high"] < HIGH_MIN:
        rows.append("swing_high")
    if point["low"] > LOW_MAX:
        rows.append("swing_low")
    if point["drift"] > DRIFT_MAX:
        rows.append("hold")
    if point["rev"] > REVERSE_MAX:
        rows.append("npn_reverse_vbe")
    if point["static"] > STATIC_MAX:
        rows.append("static_current")
    return rows


def working(point):
    """Swing and hold rows met; a point without figures never works."""
    if point is None:
        return False
    return not {"swing_high", "swing_low", "hold"} & set(failed_rows(point))


def outside_rating(vdd, point):
    """Letters for each rating the point exceeds: V supply, R reverse VBE, C collector-emitter."""
    marks = "V" if vdd > VDD_RATED else ""
    if point is not None:
        marks += "R" if point["rev"] > REVERSE_RATED else ""
        marks += "C" if point["vce"] > VCE_RATED else ""
    return marks


def lowest_working(points):
    """(lowest working VDD or None, whether every point above it works) from {vdd: point or None}."""
    ordered = sorted(points.items())
    for index, (vdd, point) in enumerate(ordered):
        if working(point):
            return vdd, all(working(above) for _, above in ordered[index + 1:])
    return None, False


# runs

Run = namedtuple("Run", "part n p process vdd temp")


def pairs(variants=VARIANTS):
    """(N variant, P variant) of every run: a variant's own pair, or a one-kind variant
    beside the filler, so that a failed run of one variant costs no other its point."""
    runs = []
    for row in variants:
        if row.n_file and row.p_file:
            runs.append((row.name, row.name))
        elif row.n_file:
            runs.append((row.name, FILLER))
        else:
            runs.append((FILLER, row.name))
    return runs


def plan(part):
    runs = []
    if part == "corners":
        points = [(corner.process, corner.vdd, temp) for corner in CORNERS for temp in TEMPERATURES]
    else:
        points = [(corner.process, vdd, temp) for corner in CORNERS for temp in TEMPERATURES for vdd in SWEEP_VDD]
    for n, p in pairs():
        runs += [Run(part, n, p, process, vdd, temp) for process, vdd, temp in points]
    return runs


def folder(run, out=OUT):
    temp = f"m{-run.temp}" if run.temp < 0 else str(run.temp)
    return out / run.part / f"{run.n}-{run.p}_{run.process}_{run.vdd:.2f}V_{temp}C"


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise StudyError(f"there is no {path}")
    return path.read_text().rstrip("\n") + "\nset num_threads=1\nset rndseed=1\n"


def simulate(run, bench, init, out=OUT):
    """Figures of both cells of one run, or raises with the run's folder in the message."""
    where = folder(run, out)
    n, p = variant(run.n), variant(run.p)
    text = deck(bench, run.process, run.vdd, run.temp, n.n_file, n.n_cell, p.p_file, p.p_cell)
    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)
    (where / ".spiceinit").write_text(init)
    (where / "deck.sp").write_text(text)
    env = dict(os.environ, HOME=str(where), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (where / "log").write_text(done.stdout)
    if LIMIT_REACHED.search(done.stdout):
        raise StudyError(f"{shown(where / 'log')}: ngspice stopped the run at its limit of {STEP_LIMIT} time points")
    if done.returncode:
        raise StudyError(f"{shown(where)}: ngspice exited with {done.returncode}")
    try:
        return figures(done.stdout)
    except StudyError as error:
        raise StudyError(f"{shown(where / 'log')}: {error}") from None


def rows_of(run, result, out=OUT):
    """CSV rows of the run's own variants; a failed run gives rows with its message as status."""
    rows = []
    where = shown(folder(run, out))
    for kind, name in (("n", run.n), ("p", run.p)):
        row = variant(name)
        if (row.n_file if kind == "n" else row.p_file) is None:
            continue
        if (run.n, run.p) != (name, name) and name == FILLER:
            continue
        base = {"part": run.part, "kind": kind, "variant": name, "process": run.process,
                "vdd": f"{run.vdd:.2f}", "temp": str(run.temp), "run": where}
        if isinstance(result, StudyError):
            rows.append(dict(base, status=str(result), **{key: "" for key in NUMBERS}))
        else:
            point = cell_figures(result[kind])
            rows.append(dict(base, status="ok", **{key: f"{point[key]:.6g}" for key in NUMBERS}))
    return rows


def execute(part, jobs, out=OUT):
    bench = BENCH.read_text()
    init = spiceinit()
    runs = plan(part)

    def one(run):
        try:
            return run, simulate(run, bench, init, out)
        except StudyError as error:
            return run, error

    rows, failures = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for count, (run, result) in enumerate(pool.map(one, runs), start=1):
            if isinstance(result, StudyError):
                failures.append(str(result))
            rows += rows_of(run, result, out)
            state = "failed" if isinstance(result, StudyError) else "ok"
            print(f"pilot.study.study: {part} {count}/{len(runs)} {folder(run, out).name} {state}", flush=True)
    return runs, rows, failures


# results files

def write_results(part, rows, info, out=OUT):
    with replacing(out / f"{part}.csv") as partial:
        with open(partial, "w", newline="") as handle:
            writer = csv.DictWriter(handle, COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
    with replacing(out / f"{part}.json") as partial:
        Path(partial).write_text(json.dumps(info, indent=1) + "\n")


def read_results(part, out=OUT):
    """(rows with numbers, run information), or None when the part has not been run."""
    table, about = out / f"{part}.csv", out / f"{part}.json"
    if not table.exists() and not about.exists():
        return None
    if not table.is_file() or not about.is_file():
        raise StudyError(f"{part}: one of {table.name} and {about.name} is missing")
    with open(table, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise StudyError(f"{table} has columns {reader.fieldnames}, not {list(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                row["vdd"], row["temp"] = float(row["vdd"]), int(row["temp"])
                row["point"] = {key: float(row[key]) for key in NUMBERS} if row["status"] == "ok" else None
            except (TypeError, ValueError):
                raise StudyError(f"{table} line {number} is garbled") from None
            rows.append(row)
    return rows, json.loads(about.read_text())


def provenance(command):
    try:
        commit, dirty = checkout.head(ROOT)
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot read the commit of HEAD: {error}") from None
    return {"command": command, "commit": commit, "dirty": dirty}


# tables

def changes(info):
    if not info["dirty"]:
        return ""
    return " with uncommitted changes to " + ", ".join(f"``{path}``" for path in info["dirty"])


def run_line(info):
    tree = changes(info)
    minutes, seconds = divmod(round(info["seconds"]), 60)
    return (f"Run ``{info['command']}`` at commit {info['commit']}{tree}, on {info['date']}: "
            f"{info['runs']} ngspice runs on {info['jobs']} parallel jobs in {minutes} min {seconds} s.")


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return lines + [""]


def kind_title(kind):
    return "N-cell" if kind == "n" else "P-cell"


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and not text.strip("-0.") else text


def order(row):
    names = [variant.name for variant in VARIANTS]
    rank = names.index(row["variant"]) if row["variant"] in names else len(names)
    return rank, row["process"] != "tt", row["vdd"], row["temp"]


def corner_tables(rows, info):
    lines = ["Corners", "~~~~~~~", "", run_line(info), ""]
    for kind in KINDS:
        body = []
        for row in sorted(rows, key=order):
            if row["kind"] != kind:
                continue
            point = row["point"]
            where = [row["variant"], row["process"], number(row["vdd"], 2), str(row["temp"])]
            if point is None:
                body.append(where + ["error"] * 5 + [row["status"], ""])
                continue
            failed = failed_rows(point)
            body.append(where + [number(point["high"], 1), number(point["low"], 1), number(point["drift"], 1),
                                 number(point["rev"], 2), number(point["static"], 2),
                                 ", ".join(failed) or "none", outside_rating(row["vdd"], point)])
        lines += [f"{kind_title(kind)} at the corners.", ""]
        lines += list_table(["Variant", "Process", "VDD (V)", "Temp. (C)", "High (%)", "Low (%)",
                             "Drift (%)", "Rev. VBE (V)", "Static (uA)", "Rows failed", "Outside rating"], body)
    return lines


def grouped(rows, kind):
    """{(variant, process, temp): {vdd: point or None}} in the order of VARIANTS."""
    groups = {}
    for row in sorted(rows, key=order):
        if row["kind"] == kind:
            points = groups.setdefault((row["variant"], row["process"], row["temp"]), {})
            if row["vdd"] in points:
                raise StudyError(f"{row['variant']} {kind} {row['process']} {row['temp']} C has two results "
                                 f"at {row['vdd']:.2f} V")
            points[row["vdd"]] = row["point"]
    return groups


def lowest_text(points):
    vdd, above = lowest_working(points)
    if vdd is None:
        return "none"
    marks = outside_rating(vdd, points[vdd])
    text = number(vdd, 2) + ("" if above else ", not all above")
    return text + (f" ({marks})" if marks else "")


def sweep_tables(rows, info):
    lines = ["Sweep", "~~~~~", "", run_line(info), ""]
    for kind in KINDS:
        groups = grouped(rows, kind)
        body = []
        for variant_name in dict.fromkeys(name for name, _, _ in groups):
            for process in ("tt", "ss"):
                cells = [lowest_text(groups[variant_name, process, temp]) if (variant_name, process, temp) in groups
                         else "not run" for temp in TEMPERATURES]
                body.append([variant_name, process] + cells)
        lines += [f"{kind_title(kind)}, lowest working VDD (V).", ""]
        lines += list_table(["Variant", "Process"] + [f"{temp} C" for temp in TEMPERATURES], body)

    for kind in KINDS:
        groups = grouped(rows, kind)
        supplies = sorted({vdd for points in groups.values() for vdd in points})
        body = []
        for (variant_name, process, temp), points in groups.items():
            cells = []
            for vdd in supplies:
                if vdd not in points:
                    cells.append("not run")
                    continue
                point = points[vdd]
                state = "err" if point is None else ("ok" if working(point) else "--")
                marks = outside_rating(0.0, point)
                cells.append(state + (f" {marks}" if marks else ""))
            body.append([variant_name, process, str(temp)] + cells)
        header = ["Variant", "Process", "Temp. (C)"] + [number(vdd, 2) + (" V" if vdd > VDD_RATED else "")
                                                        for vdd in supplies]
        lines += [f"{kind_title(kind)}, every sweep point.", ""]
        lines += list_table(header, body)
    return lines


def tables(corners, sweep):
    runs = []
    for part in (corners, sweep):
        if part:
            info = part[1]
            run = f"``{info['command']}`` at commit {info['commit']}{changes(info)}"
            if run not in runs:
                runs.append(run)
    if not runs:
        raise StudyError("neither the corners nor the sweep have been run")
    lines = [f".. generated by {' and '.join(runs)}; do not edit", ""]
    lines += corner_tables(*corners) if corners else ["Corners", "~~~~~~~", "", "The corners have not been run.", ""]
    lines += sweep_tables(*sweep) if sweep else ["Sweep", "~~~~~", "", "The sweep has not been run.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.study.study")
    parser.add_argument("part", choices=("corners", "sweep", "all", "tables"),
                        help="tables writes the tables again from the results of the last runs")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    command = f"python -m pilot.study.study {args.part} -j {args.jobs}"
    parts = {"all": ("corners", "sweep"), "tables": ()}.get(args.part, (args.part,))

    failures = []
    try:
        info = provenance(command)
        for part in parts:
            started = time.monotonic()
            runs, rows, failed = execute(part, args.jobs)
            write_results(part, rows, dict(info, runs=len(runs), jobs=args.jobs,
                                           seconds=time.monotonic() - started, date=time.strftime("%Y-%m-%d")))
            print(f"pilot.study.study: {part}: {len(runs)} runs in {time.monotonic() - started:.0f} s, {len(failed)} failed")
            failures += failed
        text = tables(read_results("corners"), read_results("sweep"))
    except StudyError as error:
        raise SystemExit(f"pilot.study.study: {error}")
    with replacing(TABLES) as partial:
        Path(partial).write_text(text)
    print(TABLES.relative_to(ROOT))
    if failures:
        raise SystemExit("pilot.study.study: runs failed:\n" + "\n".join(failures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
