"""Clock budget inside a cell: python3 -m pilot.measure.coupling --netlists DIR --schematics DIR CELL [CELL ...]

The clock nets of a dynamic cell together may couple at most 5 % of the capacitance
of each precharged node and each npn13G2 base. The coupling and the wiring
capacitance come from the C lines of the extracted netlist, the gate capacitance
from the MOS devices of the schematic. Diffusion and npn13G2 junction capacitance
are left out of the node capacitance, so the share is an upper bound.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..layout import cells

CLOCK_SHARE_LIMIT = 0.05
# relative, so that a share of exactly 5 % is not failed by rounding
TOLERANCE = 1e-9
PENDING = Path("signoff/pending")

EPSILON0 = 8.854e-12
# oxide permittivity, thickness and gate overlap at pre_layout = 1, from the kit's sg13_lv model parameters
EPSROXO = 3.9
NMOS_TOXO = 2.2404e-9
PMOS_TOXO = 1.9704e-9
NMOS_LOV = 29.423e-9
PMOS_LOV = 25.254e-9
MOS = {"sg13_lv_nmos": (NMOS_TOXO, NMOS_LOV), "sg13_lv_pmos": (PMOS_TOXO, PMOS_LOV)}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?")


class CouplingError(ValueError):
    """A netlist, schematic or pending list cannot be read."""


def value(text):
    """A SPICE number such as 1.2f, 3e-16 or 0.5p."""
    match = NUMBER.fullmatch(text.lower())
    if match is None:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def gate(model, width, length, multiplier=1):
    """Gate capacitance in farad of a MOS device, with width and length in metre."""
    toxo, lov = MOS[model.lower()]
    return EPSROXO * EPSILON0 / toxo * width * (length + 2 * lov) * multiplier


@dataclass
class Net:
    name: str
    wiring: float = 0.0
    gate: float = 0.0
    coupling: dict = field(default_factory=dict)

    @property
    def total(self):
        return self.wiring + self.gate

    def aggressors(self):
        """(net, farad) of every other net, largest first."""
        return sorted(self.coupling.items(), key=lambda item: (-item[1], item[0].lower()))


@dataclass
class Share:
    net: str             # as the budget names it
    role: str            # precharged or base
    clocks: dict         # clock net as the budget names it, farad
    total: float
    verdict: str = ""    # pass, fail or open

    @property
    def coupled(self):
        return sum(self.clocks.values())

    @property
    def share(self):
        return self.coupled / self.total

    @property
    def over(self):
        return self.share > CLOCK_SHARE_LIMIT * (1 + TOLERANCE)


@dataclass
class Report:
    cell: str
    nets: dict           # folded name: Net
    shares: list

    @property
    def failures(self):
        return [share for share in self.shares if share.verdict == "fail"]


def _subckt(path, cell, what):
    """The lines of the cell's .subckt, continuations joined, as (line number, fields)."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{cell}: no {what} at {path}")
    logical = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and logical:
            logical[-1][1].extend(text[1:].split())
        else:
            logical.append((number, text.split()))

    body = None
    for number, fields in logical:
        keyword = fields[0].lower()
        if body is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
                body = []
        elif keyword == ".ends":
            return body
        else:
            body.append((number, fields))
    if body is None:
        raise CouplingError(f"{path}: no .subckt {cell}")
    raise CouplingError(f"{path}: the .subckt {cell} has no .ends")


def _element(fields):
    """The nets of an element line and its model or value, the last field that is no parameter."""
    last = max(k for k, item in enumerate(fields) if "=" not in item)
    return fields[1:last], fields[last] if last else ""


def read_netlist(path, cell):
    """Every net of the extracted cell with its wiring capacitance and coupling, by folded name."""
    nets = {}

    def net(name):
        return nets.setdefault(name.lower(), Net(name))

    for number, fields in _subckt(path, cell, "extracted netlist"):
        kind = fields[0][0].lower()
        if kind == ".":
            continue
        if kind != "c":
            for name in _element(fields)[0]:
                net(name)
            continue
        where = f"{path}:{number}"
        if len(fields) != 4:
            raise CouplingError(f"{where}: {fields[0]} has {len(fields)} fields, not name, two nets and a value")
        try:
            farad = value(fields[3])
        except ValueError:
            raise CouplingError(f"{where}: {fields[0]} has the value {fields[3]!r}, which is not a number") from None
        if farad < 0:
            raise CouplingError(f"{where}: {fields[0]} has the negative value {fields[3]}")
        first, second = net(fields[1]), net(fields[2])
        if first is second:
            continue
        for victim, aggressor in ((first, second), (second, first)):
            victim.wiring += farad
            victim.coupling[aggressor.name] = victim.coupling.get(aggressor.name, 0.0) + farad
    return nets


def read_gates(path, cell):
    """Gate capacitance of the schematic's MOS devices, summed by folded gate net."""
    gates = {}
    for number, fields in _subckt(path, cell, "schematic"):
        if fields[0][0].lower() != "x":
            continue
        nodes, model = _element(fields)
        model = model.lower()
        if not model.endswith("mos"):
            continue
        where = f"{path}:{number}"
        if model not in MOS:
            raise CouplingError(f"{where}: {fields[0]} is a {model}, whose oxide is not known here")
        if len(nodes) != 4:
            raise CouplingError(f"{where}: {fields[0]} has {len(nodes)} terminals, not drain, gate, source and bulk")
        parameters = dict(item.lower().split("=", 1) for item in fields if "=" in item)
        for name in ("w", "l"):
            if name not in parameters:
                raise CouplingError(f"{where}: {fields[0]} has no {name}=")
        try:
            farad = gate(model, value(parameters["w"]), value(parameters["l"]), value(parameters.get("m", "1")))
        except ValueError as error:
            raise CouplingError(f"{where}: {fields[0]}: {error}") from None
        key = nodes[1].lower()
        gates[key] = gates.get(key, 0.0) + farad
    return gates


def measure(netlist, schematic, cell, budget):
    """The clock share of every precharged node and base of the cell against budget (a cells.ClockBudget)."""
    nets = read_netlist(netlist, cell)
    for key, farad in read_gates(schematic, cell).items():
        if key in nets:
            nets[key].gate = farad

    for role, names in (("clock", budget.clocks), ("precharged", budget.precharged), ("base", budget.bases)):
        for name in names:
            if name.lower() not in nets:
                raise CouplingError(f"{cell}: the {role} net {name} is not in {netlist}")

    shares = []
    for role, names in (("precharged", budget.precharged), ("base", budget.bases)):
        for name in names:
            node = nets[name.lower()]
            if node.total <= 0:
                raise CouplingError(f"{cell}: the {role} net {name} has no capacitance in {netlist}")
            coupling = {key.lower(): farad for key, farad in node.coupling.items()}
            clocks = {clock: coupling.get(clock.lower(), 0.0) for clock in budget.clocks}
            shares.append(Share(name, role, clocks, node.total))
    return Report(cell, nets, shares)


def read_pending(path):
    """{(cell, folded net): key} of the coupling rows of a pending list."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no pending list at {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or not fields[0].startswith("coupling:"):
            continue
        parts = fields[0].split(":")
        if len(parts) != 3 or not all(parts):
            raise CouplingError(f"{path}:{number}: the row {fields[0]} must read coupling:CELL:NET")
        if len(fields) < 2:
            raise CouplingError(f"{path}:{number}: the row {fields[0]} needs its reason on the same line")
        rows[(parts[1], parts[2].lower())] = fields[0]
    return rows


def judge(reports, rows):
    """Set the verdict of every share; return the rows under which nothing fails."""
    used = set()
    for report in reports:
        for share in report.shares:
            key = (report.cell, share.net.lower())
            if not share.over:
                share.verdict = "pass"
            elif key in rows:
                share.verdict = "open"
                used.add(key)
            else:
                share.verdict = "fail"
    measured = {report.cell for report in reports}
    return [row for key, row in rows.items() if key[0] in measured and key not in used]


def _femto(farad):
    return f"{farad * 1e15:.3f}"


def table(report):
    lines = [report.cell, f"  {'net':8} {'wiring fF':>9} {'gate fF':>8} {'total fF':>9}  largest aggressor fF"]
    for key in sorted(report.nets):
        net = report.nets[key]
        aggressors = net.aggressors()
        largest = f"{aggressors[0][0]} {_femto(aggressors[0][1])}" if aggressors else "-"
        lines.append(f"  {net.name:8} {_femto(net.wiring):>9} {_femto(net.gate):>8} {_femto(net.total):>9}  {largest}")

    for share in report.shares:
        clocks = ", ".join(f"{clock} {_femto(farad)}" for clock, farad in share.clocks.items())
        verdict = "open (pending)" if share.verdict == "open" else share.verdict
        lines.append(f"  {share.role} {share.net}: {clocks}, sum {_femto(share.coupled)} of "
                     f"{_femto(share.total)} fF, {share.share * 100:.2f} %  {verdict}")

    counts = {verdict: sum(share.verdict == verdict for share in report.shares) for verdict in ("pass", "fail", "open")}
    worst = max(report.shares, key=lambda share: share.share, default=None)
    summary = f"{report.cell}: {len(report.shares)} nodes, {counts['pass']} within {CLOCK_SHARE_LIMIT * 100:g} %, " \
              f"{counts['fail']} fail, {counts['open']} open"
    if worst is not None:
        summary += f", largest share {worst.share * 100:.2f} % on {worst.net}"
    lines.append(summary)
    return "\n".join(lines)


def main(argv=None, budgets=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.measure.coupling")
    parser.add_argument("--netlists", type=Path, required=True, help="folder of extracted CELL.spice files")
    parser.add_argument("--schematics", type=Path, required=True, help="folder of schematic CELL.spice files")
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    budgets = cells.CLOCK_BUDGET if budgets is None else budgets

    try:
        rows = read_pending(args.pending)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2

    reports = []
    errors = []
    for name in args.cells:
        try:
            if name not in budgets:
                raise CouplingError(f"{name}: the library states no clock budget for this cell")
            reports.append(measure(args.netlists / f"{name}.spice", args.schematics / f"{name}.spice",
                                   name, budgets[name]))
        except CouplingError as error:
            print(f"coupling: {error}", file=sys.stderr)
            errors.append(name)

    stale = judge(reports, rows)
    for report in reports:
        print(table(report))
    for row in stale:
        print(f"coupling: nothing fails under the pending row {row}: remove the row", file=sys.stderr)
    if errors:
        print(f"coupling: cannot measure {', '.join(errors)}", file=sys.stderr)
        return 2
    failed = [report.cell for report in reports if report.failures]
    if failed or stale:
        if failed:
            print(f"coupling: FAIL in {', '.join(failed)}", file=sys.stderr)
        return 1
    opened = [report.cell for report in reports if any(share.verdict == "open" for share in report.shares)]
    if opened:
        print(f"coupling: OPEN in {', '.join(opened)}, every miss is on the pending list")
    else:
        print(f"coupling: the clocks couple at most {CLOCK_SHARE_LIMIT * 100:g} % onto every precharged node "
              f"and base of {len(reports)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
