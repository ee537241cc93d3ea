"""Cell generators of the library, one function a cell."""

from dataclasses import dataclass

from .dynamic import bicmos_cell
from .frame import row_cell
from .static import static_cell


@dataclass(frozen=True)
class Guarded:
    """What a cell keeps in guard rings: its npn13G2 count and its precharged nets."""
    npn: int = 0
    precharged: tuple = ()


@dataclass(frozen=True)
class ClockBudget:
    """The nets of a dynamic cell under its clock budget: the clock nets (pins and local
    copies), and the precharged nodes and npn13G2 bases that they may couple onto."""
    clocks: tuple
    precharged: tuple
    bases: tuple


def fill(sites):
    def generate():
        return row_cell(f"pc_fill_{sites}", sites).cell
    return generate


GENERATORS = {
    "pc_fill_1": fill(1),
    "pc_fill_2": fill(2),
    "pc_fill_4": fill(4),
}

# cells with no device, which a placer may put in any gap
SPACERS = ("pc_fill_1", "pc_fill_2", "pc_fill_4")

GUARDED = {name: Guarded() for name in SPACERS}

# the output pins of each cell; every other signal pin is an input
OUTPUTS = {}


def npns(output):
    """The npn13G2 of a dynamic cell: Q1 pulls the output up from its base B1, Q2 pulls it down."""
    return {"C": "VDD", "B": "B1", "E": output}, {"C": output, "B": "B2", "E": "VSS"}


INVERTER_PINS = ["A", "CK", "CKB", "Y"]


NINV_SIZES = {
    "MPI": (0.30, 0.13), "MNI": (0.90, 0.13),
    "MP1": (0.90, 0.13), "MN1": (0.60, 0.13), "MPU": (1.20, 0.13), "MPX": (0.30, 0.13),
    "MNA": (0.60, 0.13), "MNK": (2.40, 0.13), "MPK": (0.30, 1.00),
    "MPG": (1.80, 0.13), "MPB": (1.80, 0.13), "MNB": (0.30, 0.13), "MNG": (0.30, 0.13),
    "MPF": (0.60, 0.13), "MNF": (1.20, 0.13), "MPE": (0.30, 0.50), "MNE": (0.30, 2.00),
}

NINV_CLOCKS = ("CK", "CKB", "CKBn")
NINV_PROBES = ("B1", "B2", "X", "F")
NINV_PRECHARGED = ("X", "Y")
NINV_BASES = ("B1", "B2")
NINV_NPNS = npns("Y")


def ninv(sizes=NINV_SIZES):
    nmos = [
        ["X", ("A", "MNA"), "~n1", ("CK", "MNK"), "VSS", ("CKB", "MNI"), "CKBn"],
        ["F", ("Y", "MNF"), "VSS", ("F", "MNE"), "Y", ("CKBn", "MN1"), "B1"],
        ["VSS", ("F", "MNG"), "B2", ("X", "MNB"), "VSS"],
    ]
    pmos = [
        ["B1", ("CKBn", "MP1"), "VDD", ("CKB", "MPI"), "CKBn"],
        ["VDD", ("F", "MPK"), "X", ("CKBn", "MPX"), "VDD", ("F", "MPG"), "~n2", ("X", "MPB"), "B2"],
        ["VDD", ("Y", "MPF"), "F"],
        ["Y", ("F", "MPE"), "VDD", ("CKBn", "MPU"), "Y"],
    ]
    return bicmos_cell("pc_ninv_1", nmos, pmos, sizes, NINV_NPNS, INVERTER_PINS, clocks=NINV_CLOCKS,
                       guarded=NINV_PRECHARGED + NINV_BASES, probes=NINV_PROBES, anchor="right").cell


GENERATORS["pc_ninv_1"] = ninv
GUARDED["pc_ninv_1"] = Guarded(npn=2, precharged=NINV_PRECHARGED)
OUTPUTS["pc_ninv_1"] = ("Y",)
CLOCK_BUDGET = {"pc_ninv_1": ClockBudget(NINV_CLOCKS, NINV_PRECHARGED, NINV_BASES)}


PINV_SIZES = {
    "MPI": (0.30, 0.13), "MNI": (1.20, 0.13),
    "MPK": (3.60, 0.13), "MPA": (0.60, 0.13), "MPY": (1.80, 0.13),
    "MN1": (0.60, 0.13), "MN2": (0.60, 0.13), "MNC": (0.90, 0.13),
    "MPF": (0.60, 0.13), "MNF": (0.60, 0.13), "MNE": (0.30, 0.13),
    "MPE": (0.30, 0.50), "MNH": (0.30, 2.00),
}

PINV_CLOCKS = ("CK", "CKB", "CKn")
PINV_PROBES = ("B1", "B2", "F")
PINV_PRECHARGED = ("Y",)
PINV_BASES = ("B1", "B2")
PINV_NPNS = npns("Y")


def pinv(sizes=PINV_SIZES):
    nmos = [
        ["VSS", ("F", "MNE"), "B2", ("CKB", "MN2"), "Y"],
        ["F", ("Y", "MNF"), "VSS", ("F", "MNH"), "Y"],
        ["B1", ("CKB", "MN1"), "Y", ("CKB", "MNC"), "VSS", ("CK", "MNI"), "CKn"],
    ]
    # MPK as four fingers, MPY as three
    pmos = [
        ["F", ("Y", "MPF"), "VDD", ("F", "MPE"), "Y"],
        ["B1", ("A", "MPA"), "n1", ("CKn", "MPK"), "VDD", ("CKn", "MPK"), "n1", ("A", "MPY"), "Y",
         ("A", "MPY"), "n1", ("CKn", "MPK"), "VDD", ("CKn", "MPK"), "n1", ("A", "MPY"), "Y"],
        ["VDD", ("CK", "MPI"), "CKn"],
    ]
    return bicmos_cell("pc_pinv_1", nmos, pmos, sizes, PINV_NPNS, INVERTER_PINS, clocks=PINV_CLOCKS,
                       guarded=PINV_PRECHARGED + PINV_BASES, probes=PINV_PROBES).cell


GENERATORS["pc_pinv_1"] = pinv
GUARDED["pc_pinv_1"] = Guarded(npn=2, precharged=PINV_PRECHARGED)
OUTPUTS["pc_pinv_1"] = ("Y",)
CLOCK_BUDGET["pc_pinv_1"] = ClockBudget(PINV_CLOCKS, PINV_PRECHARGED, PINV_BASES)


# the carry of an N stage: pc_ninv_1 with G beside the series pair of P and C
# between X and the clocked foot, the late input C next to X
NCARRY_PINS = ["G", "P", "C", "CK", "CKB", "CB"]

NCARRY_SIZES = {
    **{device: size for device, size in NINV_SIZES.items() if device != "MNA"},
    "MNDG": (0.60, 0.13), "MNDC": (1.20, 0.13), "MNDP": (1.20, 0.13),
}

NCARRY_PROBES = ("B1", "B2", "X", "F", "n3")
NCARRY_PRECHARGED = ("X", "CB")
NCARRY_NPNS = npns("CB")


def ncarry(sizes=NCARRY_SIZES):
    nmos = [
        ["n1", ("P", "MNDP"), "~n3", ("C", "MNDC"), "X", ("G", "MNDG"), "n1", ("CK", "MNK"), "VSS",
         ("CKB", "MNI"), "CKBn"],
        ["F", ("CB", "MNF"), "VSS", ("F", "MNE"), "CB", ("CKBn", "MN1"), "B1"],
        ["VSS", ("X", "MNB"), "B2", ("F", "MNG"), "VSS"],
    ]
    pmos = [
        ["B1", ("CKBn", "MP1"), "VDD", ("CKB", "MPI"), "CKBn"],
        ["VDD", ("F", "MPK"), "X", ("CKBn", "MPX"), "VDD", ("F", "MPG"), "~n2", ("X", "MPB"), "B2"],
        ["CB", ("F", "MPE"), "VDD", ("CKBn", "MPU"), "CB"],
        ["F", ("CB", "MPF"), "VDD"],
    ]
    # from the right edge the channel routes only with the pMOS strips moved left; 1.0 um
    # left, in this order, the clocks couple least onto X, CB and the bases
    return bicmos_cell("pc_ncarry_1", nmos, pmos, sizes, NCARRY_NPNS, NCARRY_PINS, clocks=NINV_CLOCKS,
                       guarded=NCARRY_PRECHARGED + NINV_BASES, probes=NCARRY_PROBES, anchor="right",
                       shift=1.0).cell


GENERATORS["pc_ncarry_1"] = ncarry
GUARDED["pc_ncarry_1"] = Guarded(npn=2, precharged=NCARRY_PRECHARGED)
OUTPUTS["pc_ncarry_1"] = ("CB",)
CLOCK_BUDGET["pc_ncarry_1"] = ClockBudget(NINV_CLOCKS, NCARRY_PRECHARGED, NINV_BASES)


# the carry of a P stage: pc_pinv_1 with GB beside the series pairs of PB and CB below
# the clocked top MPK, the late input CB next to B1 and C, and MNN and MNM in series,
# which empty n1 while CK is low and C is low. Each pair is drawn as finger stacks,
# each with its own middle node, as the schematic has them.
PCARRY_PINS = ["GB", "PB", "CB", "CK", "CKB", "C"]

PCARRY_SIZES = {
    **{device: size for device, size in PINV_SIZES.items() if device not in ("MPA", "MPY")},
    "MNN": (0.60, 0.13), "MNM": (0.60, 0.13), "MPAG": (0.60, 0.13), "MPAP": (1.20, 0.13), "MPAC": (1.20, 0.13),
    "MPYG": (1.80, 0.13), "MPYP": (3.60, 0.13), "MPYC": (3.60, 0.13),
}

PCARRY_PROBES = ("B1", "B2", "F", "n1")
PCARRY_PRECHARGED = ("C",)
PCARRY_NPNS = npns("C")


def pcarry(sizes=PCARRY_SIZES):
    nmos = [
        ["VSS", ("F", "MNE"), "B2", ("CKB", "MN2"), "C"],
        ["F", ("C", "MNF"), "VSS", ("F", "MNH"), "C"],
        ["B1", ("CKB", "MN1"), "C", ("CKB", "MNC"), "VSS"],
        ["n1", ("CKn", "MNN"), "~n5", ("F", "MNM"), "VSS", ("CK", "MNI"), "CKn", ("CK", "MNI"), "VSS"],
    ]
    # MPK as four fingers, MPYG as two; the pair into B1 as two stacks, the pair to C as four
    pmos = [
        ["VDD", ("CK", "MPI"), "CKn"],
        ["C", ("F", "MPE"), "VDD", ("C", "MPF"), "F"],
        ["B1", ("GB", "MPAG"), "n1", ("PB", "MPAP"), "~n3a", ("CB", "MPAC"), "B1", ("CB", "MPAC"), "~n3b",
         ("PB", "MPAP"), "n1", ("CKn", "MPK"), "VDD", ("CKn", "MPK"), "n1", ("CKn", "MPK"), "VDD", ("CKn", "MPK"),
         "n1", ("PB", "MPYP"), "~n4a", ("CB", "MPYC"), "C", ("CB", "MPYC"), "~n4b", ("PB", "MPYP"), "n1",
         ("GB", "MPYG"), "C", ("GB", "MPYG"), "n1",
         ("PB", "MPYP"), "~n4c", ("CB", "MPYC"), "C", ("CB", "MPYC"), "~n4d", ("PB", "MPYP"), "n1"],
    ]
    # the channel routes only with the substrate and well rings unstrapped across the
    # cell, Q1's collector fed from the well ring's strap at the left side, and MNI in
    # two fingers, which lowers the nMOS zone by 0.3 um
    return bicmos_cell("pc_pcarry_1", nmos, pmos, sizes, PCARRY_NPNS, PCARRY_PINS, clocks=PINV_CLOCKS,
                       guarded=PCARRY_PRECHARGED + PINV_BASES, probes=PCARRY_PROBES, vdd="strap",
                       long_straps=False).cell


GENERATORS["pc_pcarry_1"] = pcarry
GUARDED["pc_pcarry_1"] = Guarded(npn=2, precharged=PCARRY_PRECHARGED)
OUTPUTS["pc_pcarry_1"] = ("C",)
CLOCK_BUDGET["pc_pcarry_1"] = ClockBudget(PINV_CLOCKS, PCARRY_PRECHARGED, PINV_BASES)


# static CMOS cells with the devices of the kit cells of the same function; first is
# the channel's track count and the strips' offsets that the search found, tried first
STATIC_N = (0.74, 0.13)
STATIC_P = (1.12, 0.13)


def inv():
    return static_cell("pc_inv_1", ["VSS", ("A", "MNA"), "Y"], ["VDD", ("A", "MPA"), "Y"],
                       {"MNA": STATIC_N, "MPA": STATIC_P}, ["A", "Y"], sites=4, first=(4, 0.0, 0.14)).cell


def static_sizes(n, p):
    return {"MNA1": n, "MNA2": n, "MNB1": n, "MPA1": p, "MPA2": p, "MPB1": p}


def a21oi():
    return static_cell("pc_a21oi_1", ["Y", ("A1", "MNA1"), "~net1", ("A2", "MNA2"), "VSS", ("B1", "MNB1"), "Y"],
                       ["Y", ("B1", "MPB1"), "net2", ("A2", "MPA2"), "VDD", ("A1", "MPA1"), "net2"],
                       static_sizes(STATIC_N, STATIC_P), ["A1", "A2", "B1", "Y"], sites=9,
                       first=(6, 1.48, 0.36)).cell


def o21ai():
    # the kit's o21ai has 0.15 um gates
    return static_cell("pc_o21ai_1", ["net1", ("A1", "MNA1"), "VSS", ("A2", "MNA2"), "net1", ("B1", "MNB1"), "Y"],
                       ["Y", ("A2", "MPA2"), "~net14", ("A1", "MPA1"), "VDD", ("B1", "MPB1"), "Y"],
                       static_sizes((STATIC_N[0], 0.15), (STATIC_P[0], 0.15)), ["A1", "A2", "B1", "Y"], sites=9,
                       first=(8, 0.77, 0.43)).cell


for _name, _generator in (("pc_inv_1", inv), ("pc_a21oi_1", a21oi), ("pc_o21ai_1", o21ai)):
    GENERATORS[_name] = _generator
    GUARDED[_name] = Guarded()
    OUTPUTS[_name] = ("Y",)
