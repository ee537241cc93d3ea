"""Hand calculation of a dynamic cell's switching energy:
python3 -m pilot.measure.energy --netlists DIR --log LOG CELL [CELL ...]

The charge that one cycle of both phases draws, from the extracted netlist: every net of
the cell except the supplies and A switches, by VDD, except the base of an npn13G2 whose
emitter is VSS, which rises to VBE. Each capacitance is counted at every switched net that
it touches, at that net's swing. The charge times VDD is compared with the bench's energy
figure (benches/targets.sp at 25 fF), which also holds the through currents that the hand
calculation leaves out.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import coupling, targets
from .coupling import CouplingError

VDD = 1.2
LOAD = 25e-15
TOLERANCE = 0.25
HELD = ("vdd", "vss", "a")
VSS = "vss"

# sg13_lv junction parameters at tt (sg13g2_moslv_parm.lib): zero-bias capacitance of
# the bottom (F/m2), the STI edge and the gate edge (F/m), built-in voltages and grading
JUNCTIONS = {
    "sg13_lv_nmos": {"bottom": (0.00097636, 0.70829, 0.31309), "sti": (2.5279e-11, 0.79368, 0.27362),
                     "gate": (3e-11, 2.0, 0.5424)},
    "sg13_lv_pmos": {"bottom": (0.00086306, 0.7686, 0.3618), "sti": (3.1915e-11, 1.7036, 0.2548),
                     "gate": (2.7474e-11, 1.399, 0.6475)},
}

# npn13G2 at tt (sg13g2_hbt_mod.lib), for Nx = 1; the junctions are taken at zero bias
NPN_MODEL = "npn13g2"
NPN_IS = 4.81e-17
NPN_IBEI = 1.9e-19
NPN_NF = 1.018
NPN_TF = 2.08e-13
BOLTZMANN_OVER_Q = 8.617333e-5
TEMPERATURE = 298.15
COLLECTOR_CURRENT = 0.5e-3


def npn_junctions(nx):
    """Zero-bias capacitances of one npn13G2 in farad: base-emitter, base-collector, collector-substrate."""
    scale = nx * 0.25
    base_emitter = (8.418e-15 + 8.00e-16) * scale ** 0.975
    base_collector = (1.53e-15 + 3.56e-15 + 2.36e-15) * scale
    collector_substrate = 4.56e-15 * scale ** 0.8
    return base_emitter, base_collector, collector_substrate


def vbe(nx, current=COLLECTOR_CURRENT):
    """Base-emitter voltage of an npn13G2 at a collector current, from IS and NF at 25 C."""
    return NPN_NF * BOLTZMANN_OVER_Q * TEMPERATURE * math.log(current / (NPN_IS * nx * 0.25))


def junction_charge(zero_bias, built_in, grading, reverse):
    """Charge in coulomb that a reverse-biased junction takes from 0 V to a reverse bias."""
    return zero_bias * built_in / (1 - grading) * ((1 + reverse / built_in) ** (1 - grading) - 1)


def diffusion_charge(model, area, perimeter, width, start, stop):
    """Charge of one drain or source between two reverse biases. The STI edge is the
    perimeter less the gate edge, as PSP counts it with SWJUNCAP = 3."""
    total = 0.0
    for part, size in (("bottom", area), ("sti", perimeter - width), ("gate", width)):
        zero_bias, built_in, grading = JUNCTIONS[model][part]
        charge = [junction_charge(zero_bias * size, built_in, grading, bias) for bias in (start, stop)]
        total += abs(charge[1] - charge[0])
    return total


@dataclass
class Hand:
    cell: str
    swings: dict                                 # folded net: volts
    parts: dict = field(default_factory=dict)    # part: coulomb
    nets: dict = field(default_factory=dict)     # folded net: coulomb

    @property
    def charge(self):
        return sum(self.parts.values())

    @property
    def energy(self):
        return self.charge * VDD


def _add(hand, part, net, charge):
    hand.parts[part] = hand.parts.get(part, 0.0) + charge
    hand.nets[net] = hand.nets.get(net, 0.0) + charge


def hand_energy(path, cell, load=LOAD):
    """The hand calculation of one switching cycle of the extracted cell at a load on Y."""
    path = Path(path)
    nets = coupling.read_netlist(path, cell)
    if "y" not in nets:
        raise CouplingError(f"{cell}: no net Y in {path}")
    devices = []
    for number, fields in coupling._subckt(path, cell, "extracted netlist"):
        if fields[0][0].lower() != "x":
            continue
        terminals, model = coupling._element(fields)
        parameters = {}
        for item in fields:
            if "=" in item:
                name, text = item.lower().split("=", 1)
                try:
                    parameters[name] = coupling.value(text)
                except ValueError:
                    raise CouplingError(f"{path}:{number}: {fields[0]} has {item}, which is not a number") from None
        devices.append((f"{path}:{number}: {fields[0]}", [t.lower() for t in terminals], model.lower(), parameters))

    # swings: VBE on the base of every npn13G2 that pulls down to VSS, VDD elsewhere
    swings = {key: VDD for key in nets if key not in HELD}
    npns = []
    for where, terminals, model, parameters in devices:
        if model != NPN_MODEL:
            continue
        if len(terminals) != 4:
            raise CouplingError(f"{where} has {len(terminals)} terminals, not collector, base, emitter and substrate")
        nx = parameters.get("nx", 1.0)
        npns.append((terminals, nx))
        if terminals[2] == VSS and terminals[1] in swings:
            swings[terminals[1]] = min(swings[terminals[1]], vbe(nx))
    hand = Hand(cell, swings)

    for key, net in nets.items():
        if key in swings:
            _add(hand, "wiring", key, net.wiring * swings[key])
    _add(hand, "load", "y", load * swings["y"])

    for where, terminals, model, parameters in devices:
        if model == NPN_MODEL:
            continue
        if model not in JUNCTIONS:
            raise CouplingError(f"{where} is a {model}, whose gate and junctions are not known here")
        if len(terminals) != 4:
            raise CouplingError(f"{where} has {len(terminals)} terminals, not drain, gate, source and bulk")
        missing = [name for name in ("w", "l", "ad", "pd", "as", "ps") if name not in parameters]
        if missing:
            raise CouplingError(f"{where} has no {'=, '.join(missing)}=")
        drain, gate, source, bulk = terminals
        if bulk != ("vss" if model.endswith("nmos") else "vdd"):
            raise CouplingError(f"{where} has its bulk on {bulk}, not on the supply its junctions are taken at")
        width, length = parameters["w"], parameters["l"]
        if gate in swings:
            _add(hand, "MOS gates", gate, coupling.gate(model, width, length, parameters.get("m", 1.0)) * swings[gate])
        for net, area, perimeter in ((drain, parameters["ad"], parameters["pd"]),
                                     (source, parameters["as"], parameters["ps"])):
            if net not in swings:
                continue
            # reverse bias at both ends of a swing up from VSS
            low, high = (0.0, swings[net]) if model.endswith("nmos") else (VDD - swings[net], VDD)
            charge = diffusion_charge(model, area, perimeter, width, low, high)
            _add(hand, "MOS diffusions", net, charge * parameters.get("m", 1.0))

    for (collector, base, emitter, substrate), nx in npns:
        base_emitter, base_collector, collector_substrate = npn_junctions(nx)
        for first, second, farad in ((base, emitter, base_emitter), (base, collector, base_collector),
                                     (collector, substrate, collector_substrate)):
            for net in (first, second):
                if net in swings:
                    part = "npn13G2 bases" if net == base else "npn13G2 junctions"
                    _add(hand, part, net, farad * swings[net])

    # the base current and the stored charge of a pull-down are drawn from VDD and end
    # in VSS; those of a pull-up end in Y, which is counted already
    for (collector, base, emitter, substrate), nx in npns:
        if emitter == VSS and collector in swings:
            carried = hand.nets[collector]
            beta = NPN_IS / NPN_IBEI
            _add(hand, "npn13G2 bases", base, carried / beta + NPN_TF * COLLECTOR_CURRENT)
    return hand


@dataclass
class Comparison:
    hand: Hand
    bench: float        # fJ

    @property
    def ratio(self):
        return self.hand.energy * 1e15 / self.bench

    @property
    def within(self):
        return abs(self.ratio - 1) <= TOLERANCE * (1 + 1e-9)


PARTS = ("load", "wiring", "MOS gates", "MOS diffusions", "npn13G2 junctions", "npn13G2 bases")


def report(comparison):
    hand = comparison.hand
    lines = [f"{hand.cell}, one cycle at {LOAD * 1e15:g} fF, charge in fC"]
    for part in PARTS:
        lines.append(f"  {part:18} {hand.parts.get(part, 0.0) * 1e15:8.2f}")
    swings = ", ".join(f"{net} {volts:.3f} V" for net, volts in sorted(hand.swings.items()) if volts != VDD)
    lines.append(f"  {'total':18} {hand.charge * 1e15:8.2f}   nets below VDD: {swings or 'none'}")
    verdict = "within" if comparison.within else "outside"
    lines.append(f"{hand.cell}: hand {hand.energy * 1e15:.1f} fJ, bench {comparison.bench:.1f} fJ, "
                 f"ratio {comparison.ratio:.3f}, {verdict} {TOLERANCE:.0%}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.measure.energy")
    parser.add_argument("--netlists", type=Path, required=True, help="folder of extracted CELL.spice files")
    parser.add_argument("--log", type=Path, required=True, help="output of ngspice on benches/targets.sp")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    if not args.log.is_file():
        print(f"energy: no bench log at {args.log}", file=sys.stderr)
        return 2
    figures, _ = targets.parse(args.log.read_text(errors="replace"), str(args.log))
    status = 0
    for cell in args.cells:
        bench = figures.get(("energy", cell))
        if bench is None:
            print(f"energy: {args.log} gives no energy of {cell}", file=sys.stderr)
            status = 2
            continue
        try:
            hand = hand_energy(args.netlists / f"{cell}.spice", cell)
        except CouplingError as error:
            print(f"energy: {error}", file=sys.stderr)
            status = 2
            continue
        comparison = Comparison(hand, bench.value)
        print(report(comparison))
        if not comparison.within and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
