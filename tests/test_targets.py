import re
from pathlib import Path

import pytest

from pilot.measure import targets

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "targets" / "bench.txt"
TEXT = BENCH.read_text()
CARRY = targets.CARRY
AOI = targets.AOI
PCARRY = targets.PCARRY
OAI = targets.OAI


def replace(pattern, new, text=TEXT):
    """The bench log with the one line that matches pattern replaced."""
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if re.search(pattern, line)]
    assert len(hits) == 1, pattern
    lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def line_of(key):
    """The figure line of key in the case log."""
    words = [str(word) for word in key[1:]]
    if key[0] == "delay":
        pattern = rf"^figure delay {words[0]} {words[1]} load_ff={words[2]} "
    elif key[0] == "energy":
        pattern = rf"^figure energy {words[0]} "
    else:
        pattern = rf"^figure capacitance {words[0]} pin=(?i:{words[1]}) "
    (line,) = [line for line in TEXT.splitlines() if re.search(pattern, line)]
    return pattern, line


def with_value(key, value, text=TEXT):
    pattern, line = line_of(key)
    name = {"delay": "ps", "energy": "fj", "capacitance": "ff"}[key[0]]
    return replace(pattern, re.sub(rf" {name}=\S+$", f" {name}={value}", line), text)


def rows_of(text):
    figures, problems = targets.parse(text)
    assert problems == []
    return {row.target.key: row for row in targets.judge(figures)}


def run(tmp_path, text):
    log = tmp_path / "targets.log"
    log.write_text(text)
    return targets.main([str(log)])


def test_the_case_log_is_read():
    figures, problems = targets.parse(TEXT)
    assert problems == []
    assert set(figures) == set(targets.expected()) and len(figures) == 59
    assert figures[("delay", "pc_ninv_1", "evaluation", 25)].value == pytest.approx(553.7)
    assert figures[("delay", "sg13g2_nor2_1", "rise", 300)].value == pytest.approx(1772.6)
    energy = figures[("energy", "pc_ninv_1")]
    assert energy.value == pytest.approx(236.2)
    assert dict(energy.parts) == pytest.approx({"supply": 208.1, "clocks": 28.0})
    assert figures[("capacitance", targets.NAND, "A")].value == pytest.approx(3.3)
    assert figures[("delay", CARRY, "carry", 300)].value == pytest.approx(163.9)
    assert figures[("delay", CARRY, "evaluation", 300)].value == pytest.approx(168.0)
    assert figures[("delay", AOI, "rise", 25)].value == pytest.approx(207.2)
    assert dict(figures[("energy", CARRY)].parts) == pytest.approx({"supply": 139.0, "clocks": 10.8})
    # ngspice prints the pins of a list in lower case
    assert figures[("capacitance", CARRY, "C")].value == pytest.approx(1.16)
    assert figures[("capacitance", AOI, "A2")].value == pytest.approx(2.94)
    assert figures[("delay", PCARRY, "carry", 300)].value == pytest.approx(747.7)
    assert figures[("delay", PCARRY, "predischarge", 25)].value == pytest.approx(137.8)
    assert figures[("delay", OAI, "rise", 300)].value == pytest.approx(2125.7)
    assert dict(figures[("energy", PCARRY)].parts) == pytest.approx({"supply": 120.0, "clocks": 12.0})
    assert figures[("capacitance", PCARRY, "GB")].value == pytest.approx(1.93)
    assert figures[("capacitance", OAI, "B1")].value == pytest.approx(3.63)


def test_the_verdicts_of_the_case_log():
    rows = rows_of(TEXT)
    met = {key for key, row in rows.items() if row.verdict == "met"}
    assert met == {("delay", "pc_pinv_1", "predischarge", 25), ("capacitance", "pc_ninv_1", "A"),
                   ("capacitance", "pc_pinv_1", "A"), ("delay", CARRY, "carry", 25), ("delay", CARRY, "carry", 300),
                   ("delay", CARRY, "precharge", 25), ("delay", CARRY, "precharge", 300), ("energy", CARRY),
                   ("delay", PCARRY, "carry", 25), ("delay", PCARRY, "carry", 300),
                   ("delay", PCARRY, "predischarge", 25), ("delay", PCARRY, "predischarge", 300), ("energy", PCARRY)}
    reported = {key for key, row in rows.items() if row.verdict == "reported"}
    assert reported == {("delay", CARRY, "evaluation", 25), ("delay", CARRY, "evaluation", 300),
                        ("capacitance", CARRY, "G"), ("capacitance", CARRY, "P"), ("capacitance", CARRY, "C"),
                        ("delay", PCARRY, "evaluation", 25), ("delay", PCARRY, "evaluation", 300),
                        ("capacitance", PCARRY, "GB"), ("capacitance", PCARRY, "PB"), ("capacitance", PCARRY, "CB")}
    assert {row.verdict for row in rows.values()} == {"met", "missed", "reported"}
    assert rows[("capacitance", "pc_ninv_1", "A")].bound == pytest.approx(6.6)
    assert rows[("delay", "pc_ninv_1", "precharge", 300)].reference.value == pytest.approx(873.1)
    assert rows[("delay", CARRY, "carry", 25)].reference.value == pytest.approx(158.5)
    assert rows[("capacitance", CARRY, "G")].reference.value == pytest.approx(3.24)
    assert rows[("delay", PCARRY, "carry", 300)].reference.value == pytest.approx(2125.7)
    assert rows[("delay", PCARRY, "predischarge", 300)].reference.value == pytest.approx(1265.5)
    assert rows[("capacitance", PCARRY, "CB")].reference.value == pytest.approx(3.47)


@pytest.mark.parametrize("target", [t for t in targets.TARGETS if not t.relative and not t.reported],
                         ids=lambda t: t.label)
def test_just_past_each_target_in_both_directions(target):
    assert rows_of(with_value(target.key, target.limit - 0.1))[target.key].verdict == "met"
    assert rows_of(with_value(target.key, target.limit))[target.key].verdict == "met"
    assert rows_of(with_value(target.key, target.limit + 0.1))[target.key].verdict == "missed"


@pytest.mark.parametrize("cell", ["pc_ninv_1", "pc_pinv_1"])
def test_input_capacitance_against_twice_the_nand2(cell):
    key = ("capacitance", cell, "A")
    nand = ("capacitance", targets.NAND, "A")
    assert rows_of(with_value(key, 6.59))[key].verdict == "met"
    assert rows_of(with_value(key, 6.61))[key].verdict == "missed"

    # the same figure against a nand2 just above and just below half of it
    text = with_value(key, 6.12)
    assert rows_of(with_value(nand, 3.07, text))[key].verdict == "met"
    assert rows_of(with_value(nand, 3.05, text))[key].verdict == "missed"


@pytest.mark.parametrize("target", [t for t in targets.TARGETS if t.reported], ids=lambda t: t.label)
def test_a_figure_without_a_target_is_only_reported(target):
    for value in (0.1, 1e4):
        row = rows_of(with_value(target.key, value))[target.key]
        assert row.verdict == "reported" and row.value.value == pytest.approx(value)


@pytest.mark.parametrize("cell, carry, evaluation, verdict", [
    (CARRY, 201, 150, "missed"), (CARRY, 150, 201, "met"),
    (PCARRY, 251, 150, "missed"), (PCARRY, 150, 251, "met"),
])
def test_the_carry_target_is_judged_on_the_carry_edge_alone(cell, carry, evaluation, verdict):
    key = ("delay", cell, "carry", 25)
    text = with_value(("delay", cell, "evaluation", 25), evaluation, with_value(key, carry))
    rows = rows_of(text)
    assert rows[key].verdict == verdict
    assert rows[("delay", cell, "evaluation", 25)].verdict == "reported"


@pytest.mark.parametrize("load, limit", [(25, 250), (300, 900)])
def test_the_p_carry_edge_takes_the_p_cell_targets(load, limit):
    key = ("delay", PCARRY, "carry", load)
    assert rows_of(with_value(key, limit + 0.1))[key].verdict == "missed"
    assert rows_of(with_value(key, limit))[key].verdict == "met"
    # the o21ai beside it does not move the bound
    text = with_value(("delay", OAI, "rise", load), 1.0, with_value(key, limit + 0.1))
    assert rows_of(text)[key].verdict == "missed"


def test_misses_do_not_fail(tmp_path, capsys):
    assert run(tmp_path, TEXT) == 0
    output = capsys.readouterr().out
    assert "32 figures measured, 13 met, 9 missed, 10 reported" in output
    assert re.search(r"pc_pcarry_1 carry, C rises, 300 fF +747\.7 ps +at most 900 ps +"
                     r"sg13g2_o21ai_1 rise 2125\.7 ps +met", output)
    assert re.search(r"pc_pcarry_1 input capacitance of GB +1\.93 fF +- +sg13g2_o21ai_1 B1 3\.63 fF +reported", output)
    assert re.search(r"pc_ninv_1 evaluation, Y falls, 25 fF +553\.7 ps +at most 200 ps +"
                     r"sg13g2_nand2_1 fall 150\.8 ps +missed", output)
    assert re.search(r"pc_ncarry_1 carry, CB falls, 25 fF +124\.5 ps +at most 200 ps +"
                     r"sg13g2_a21oi_1 fall 158\.5 ps +met", output)
    assert re.search(r"pc_ncarry_1 input capacitance of P +1\.47 fF +- +sg13g2_a21oi_1 A1 3\.07 fF +reported", output)


@pytest.mark.parametrize("key", [
    ("delay", "pc_pinv_1", "evaluation", 300),
    ("delay", CARRY, "carry", 25),
    ("delay", CARRY, "evaluation", 300),
    ("delay", AOI, "rise", 300),
    ("energy", CARRY),
    ("capacitance", CARRY, "C"),
    ("capacitance", AOI, "B1"),
    ("delay", PCARRY, "carry", 300),
    ("delay", PCARRY, "predischarge", 25),
    ("delay", OAI, "fall", 25),
    ("energy", PCARRY),
    ("energy", OAI),
    ("capacitance", PCARRY, "CB"),
    ("capacitance", OAI, "A1"),
])
def test_a_missing_line_fails(tmp_path, capsys, key):
    pattern, _ = line_of(key)
    assert run(tmp_path, replace(pattern, "")) == 1
    assert f"no line for {' '.join(map(str, key))}" in capsys.readouterr().err


def test_a_pin_of_another_cell_fails():
    _, line = line_of(("capacitance", CARRY, "G"))
    _, problems = targets.parse(TEXT.replace(line, line.replace("pin=g", "pin=b1")))
    assert problems == [f"log: no line for capacitance {CARRY} G",
                        f"log: capacitance {CARRY} B1 is no figure of the bench"]


def test_a_pin_of_the_other_carry_cell_fails():
    _, line = line_of(("capacitance", PCARRY, "CB"))
    _, problems = targets.parse(TEXT.replace(line, line.replace("pin=cb", "pin=c")))
    assert problems == [f"log: no line for capacitance {PCARRY} CB",
                        f"log: capacitance {PCARRY} C is no figure of the bench"]


def test_a_missing_kit_line_fails_and_leaves_its_targets_unjudged(tmp_path, capsys):
    pattern, _ = line_of(("capacitance", targets.NAND, "A"))
    text = replace(pattern, "")
    figures, problems = targets.parse(text)
    assert problems == [f"log: no line for capacitance {targets.NAND} A"]
    rows = {row.target.key: row for row in targets.judge(figures)}
    assert rows[("capacitance", "pc_ninv_1", "A")].verdict == "not measured"
    assert run(tmp_path, text) == 1


@pytest.mark.parametrize("key, garbled", [
    (("delay", "pc_ninv_1", "evaluation", 25), "figure delay pc_ninv_1 evaluation load_ff=25 start_pct=101 ps=55x.7"),
    (("delay", "pc_ninv_1", "evaluation", 25), "figure delay pc_ninv_1 evaluation load_ff=25 ps=553.7"),
    (("delay", "pc_ninv_1", "evaluation", 25), "figure delay pc_ninv_1 evaluation load_ff=25 start_pct=101 ps="),
    (("delay", "pc_ninv_1", "evaluation", 25), "figure delay pc_ninv_1 evaluation"),
    (("delay", CARRY, "carry", 300), "figure delay pc_ncarry_1 carry load_ff=300 start_pct=100.3 ps=1 63.9"),
    (("energy", CARRY), "figure energy pc_ncarry_1 load_ff=25 supply_fj=139 fj=149.8"),
    (("capacitance", CARRY, "P"), "figure capacitance pc_ncarry_1 pin= ff=1.47"),
    (("delay", PCARRY, "carry", 25), "figure delay pc_pcarry_1 carry load_ff=25 start_pct=-0.3 ps=149.6 ps"),
    (("energy", PCARRY), "figure energy pc_pcarry_1 load_ff=25 supply_fj=120 clock_fj= fj=132"),
    (("capacitance", PCARRY, "GB"), "figure capacitance pc_pcarry_1 pin=gb ff=1,93"),
])
def test_a_garbled_line_fails(tmp_path, capsys, key, garbled):
    pattern, _ = line_of(key)
    assert run(tmp_path, replace(pattern, garbled)) == 1
    error = capsys.readouterr().err
    assert "cannot read" in error and f"no line for {' '.join(map(str, key))}" in error


@pytest.mark.parametrize("key, value", [
    (("delay", "pc_ninv_1", "precharge", 300), "failed"),
    (("delay", targets.NOR, "fall", 25), "late"),
    (("capacitance", "pc_pinv_1", "A"), "failed"),
    (("energy", "pc_pinv_1"), "failed"),
    (("delay", CARRY, "carry", 300), "late"),
    (("delay", CARRY, "evaluation", 25), "failed"),
    (("energy", CARRY), "failed"),
    (("capacitance", AOI, "A2"), "failed"),
    (("delay", PCARRY, "carry", 300), "late"),
    (("delay", PCARRY, "predischarge", 25), "failed"),
    (("energy", PCARRY), "failed"),
    (("capacitance", OAI, "B1"), "failed"),
])
def test_a_failed_measure_fails(tmp_path, capsys, key, value):
    assert run(tmp_path, with_value(key, value)) == 1
    assert f"{' '.join(map(str, key))} reads {value}" in capsys.readouterr().err


def test_a_failed_part_of_the_energy_fails():
    pattern, line = line_of(("energy", "pc_ninv_1"))
    _, problems = targets.parse(replace(pattern, line.replace("clock_fj=28", "clock_fj=failed")))
    assert problems == ["log:" + str(TEXT.splitlines().index(line) + 1) + ": energy pc_ninv_1 reads failed"]


def test_energy_at_another_load_fails():
    pattern, line = line_of(("energy", "pc_ninv_1"))
    _, problems = targets.parse(replace(pattern, line.replace("load_ff=25", "load_ff=50")))
    assert len(problems) == 1 and "is at 50 fF, not 25 fF" in problems[0]


def test_a_line_printed_twice_fails():
    _, line = line_of(("delay", "pc_ninv_1", "evaluation", 25))
    _, problems = targets.parse(TEXT + line + "\n")
    assert problems == [f"log:{len(TEXT.splitlines()) + 1}: delay pc_ninv_1 evaluation 25 is printed twice"]


def test_an_unknown_figure_fails():
    _, problems = targets.parse(TEXT + "figure delay pc_ninv_1 evaluation load_ff=50 start_pct=100 ps=570\n")
    assert problems == ["log: delay pc_ninv_1 evaluation 50 is no figure of the bench"]


@pytest.mark.parametrize("complaint", [
    "Error: no such vector y_n25",
    "Warning from checkvalid: vector v(y_n25) is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 2.51e-08, timestep = 1.25e-21: trouble with node \"xn25.b2\"",
    "targets failed: the transient stopped early",
])
def test_an_ngspice_complaint_fails(tmp_path, complaint):
    assert run(tmp_path, complaint + "\n" + TEXT) == 1
    _, problems = targets.parse(complaint + "\n" + TEXT)
    assert problems == [f"log:1: {complaint}"]


def test_no_log_fails(tmp_path, capsys):
    assert targets.main([str(tmp_path / "absent.log")]) == 1
    assert "no bench log at" in capsys.readouterr().err
