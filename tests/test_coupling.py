import shutil
from pathlib import Path

import pytest

from pilot.measure import coupling
from pilot.layout.cells import ClockBudget

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "coupling"
SCHEMATIC = CASES / "schematic.spice"
ONE_CLOCK = ClockBudget(("CK",), ("X",), ())
TWO_CLOCKS = ClockBudget(("CK", "CKB"), ("X",), ())
BASE = ClockBudget(("CK", "CKB"), (), ("B1",))


def measure(name, budget, schematic=SCHEMATIC, cell="case"):
    return coupling.measure(CASES / f"{name}.spice", schematic, cell, budget)


def run(tmp_path, name, rows=None, budget=ONE_CLOCK):
    """Run the command on a case as the cell 'case'; return its exit code."""
    for folder, source in (("extracted", CASES / f"{name}.spice"), ("cells", SCHEMATIC)):
        (tmp_path / folder).mkdir()
        shutil.copy(source, tmp_path / folder / "case.spice")
    pending = tmp_path / "pending"
    if rows is not None:
        pending.write_text("# open items\n" + "".join(f"{row}\n" for row in rows))
    return coupling.main(["--netlists", str(tmp_path / "extracted"), "--schematics", str(tmp_path / "cells"),
                          "--pending", str(pending), "case"], budgets={"case": budget})


def only(report):
    (share,) = report.shares
    return share


def test_at_the_limit_passes_and_past_it_fails():
    at = only(measure("at_limit", ONE_CLOCK))
    past = only(measure("past_limit", ONE_CLOCK))
    assert at.total == pytest.approx(10e-15) and past.total == pytest.approx(10e-15)
    assert at.share == pytest.approx(0.05) and not at.over
    assert past.share == pytest.approx(0.051) and past.over


@pytest.mark.parametrize("name", ["small_first", "large_first"])
def test_aggressors_are_summed_and_ranked_in_either_order(name):
    report = measure(name, TWO_CLOCKS)
    share = only(report)
    assert share.clocks == pytest.approx({"CK": 0.3e-15, "CKB": 0.1e-15})
    assert share.share == pytest.approx(0.04)
    ranked = report.nets["x"].aggressors()
    assert [net for net, _ in ranked] == ["VSS", "CK", "CKB"]
    assert [farad for _, farad in ranked] == pytest.approx([9.6e-15, 0.3e-15, 0.1e-15])


def test_two_clocks_are_summed():
    share = only(measure("two_clocks", TWO_CLOCKS))
    assert max(share.clocks.values()) / share.total == pytest.approx(0.03)
    assert share.share == pytest.approx(0.06) and share.over


def test_base_total_against_a_hand_sum():
    report = measure("base", BASE)
    share = only(report)
    total = 0.01706 + 0.01685 + 2.56477 + 1.12206 + 1.05686 + 1.54794
    assert total == pytest.approx(6.32554)
    assert share.net == "B1" and share.role == "base"
    assert share.total == pytest.approx(total * 1e-15)
    assert share.coupled == pytest.approx((0.01685 + 2.56477) * 1e-15)
    assert report.nets["b1"].aggressors()[0] == ("CKB", pytest.approx(2.56477e-15))


def test_gate_capacitance():
    nmos = 3.9 * 8.854e-12 / 2.2404e-9 * 0.3e-6 * (0.13e-6 + 2 * 29.423e-9)
    pmos = 3.9 * 8.854e-12 / 1.9704e-9 * 0.6e-6 * (0.5e-6 + 2 * 25.254e-9) * 2
    assert nmos == pytest.approx(0.8732e-15, rel=1e-4)
    assert pmos == pytest.approx(11.577e-15, rel=1e-4)
    assert coupling.read_gates(SCHEMATIC, "case") == pytest.approx({"gn": nmos, "gp": pmos})

    # the schematic's GN is the extracted gn
    gn = measure("base", BASE).nets["gn"]
    assert (gn.wiring, gn.gate) == pytest.approx((1e-15, nmos))


@pytest.mark.parametrize("text, farad", [("1.2f", 1.2e-15), ("3e-16", 3e-16), ("0.5p", 0.5e-12),
                                         ("0.3U", 0.3e-6), ("2meg", 2e6), (".5", 0.5)])
def test_spice_numbers(text, farad):
    assert coupling.value(text) == pytest.approx(farad)


@pytest.mark.parametrize("text", ["1.2q", "f", "1.2.3", ""])
def test_not_spice_numbers(text):
    with pytest.raises(ValueError):
        coupling.value(text)


@pytest.mark.parametrize("name, budget, schematic, words", [
    ("absent", ONE_CLOCK, SCHEMATIC, "no extracted netlist at"),
    ("garbled_value", ONE_CLOCK, SCHEMATIC, "garbled_value.spice:4: C1 has the value '1.2q', which is not a number"),
    ("garbled_fields", ONE_CLOCK, SCHEMATIC, "garbled_fields.spice:4: C1 has 3 fields"),
    ("at_limit", ClockBudget(("CK",), ("X",), ("B1",)), SCHEMATIC, "the base net B1 is not in"),
    ("at_limit", TWO_CLOCKS, SCHEMATIC, "the clock net CKB is not in"),
    ("at_limit", ONE_CLOCK, CASES / "absent.spice", "no schematic at"),
    ("at_limit", ONE_CLOCK, CASES / "no_width.spice", "no_width.spice:4: XMP has no w="),
])
def test_what_cannot_be_measured(name, budget, schematic, words):
    with pytest.raises(coupling.CouplingError, match=words.replace(".", r"\.")):
        measure(name, budget, schematic)


def test_no_subckt_of_the_cell():
    with pytest.raises(coupling.CouplingError, match="no .subckt other"):
        measure("at_limit", ONE_CLOCK, cell="other")


def test_a_pending_miss_is_open(tmp_path, capsys):
    assert run(tmp_path, "past_limit", ["coupling:case:X  clock wiring beside X, layout being redrawn"]) == 0
    assert "5.10 %  open (pending)" in capsys.readouterr().out


def test_a_miss_off_the_list_fails(tmp_path, capsys):
    assert run(tmp_path, "past_limit", []) == 1
    output = capsys.readouterr()
    assert "5.10 %  fail" in output.out and "FAIL in case" in output.err


def test_a_stale_row_fails(tmp_path, capsys):
    assert run(tmp_path, "at_limit", ["coupling:case:X  clock wiring beside X"]) == 1
    assert "nothing fails under the pending row coupling:case:X: remove the row" in capsys.readouterr().err


def test_a_missing_pending_list_fails(tmp_path, capsys):
    assert run(tmp_path, "at_limit") == 2
    assert "no pending list at" in capsys.readouterr().err


def test_a_cell_without_a_budget_fails(tmp_path, capsys):
    (tmp_path / "pending").write_text("")
    assert coupling.main(["--netlists", str(CASES), "--schematics", str(CASES), "--pending",
                          str(tmp_path / "pending"), "case"], budgets={}) == 2
    assert "no clock budget" in capsys.readouterr().err
