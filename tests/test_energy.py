import shutil
from pathlib import Path

import pytest

from pilot.measure import energy
from pilot.measure.coupling import CouplingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "energy"
VDD = 1.2


def charge(zero_bias, built_in, grading, reverse):
    return zero_bias * built_in / (1 - grading) * ((1 + reverse / built_in) ** (1 - grading) - 1)


def test_junction_charge():
    assert energy.junction_charge(1.0, 1.0, 0.5, 3.0) == pytest.approx(2.0)
    # small biases see the zero-bias capacitance
    assert energy.junction_charge(1e-15, 0.7, 0.3, 1e-6) == pytest.approx(1e-21, rel=1e-5)


def test_npn13g2_figures():
    assert energy.vbe(1) == pytest.approx(1.018 * 0.0256926 * 31.3586, rel=1e-4)
    assert energy.vbe(1) == pytest.approx(0.8202, abs=1e-4)
    assert energy.vbe(2) < energy.vbe(1)
    assert energy.npn_junctions(1) == pytest.approx((9.218e-15 * 0.25882, 7.45e-15 * 0.25, 4.56e-15 * 0.32988), rel=1e-4)


def test_the_case_cell_against_a_hand_sum():
    hand = energy.hand_energy(CASES / "case.spice", "case")
    vbe = energy.vbe(1)
    assert hand.swings == pytest.approx({"y": VDD, "ck": VDD, "b2": vbe})

    gate = 3.9 * 8.854e-12 / 1.9704e-9 * 0.6e-6 * (0.13e-6 + 2 * 25.254e-9)
    nmos = (charge(0.1e-12 * 0.00097636, 0.70829, 0.31309, VDD) + charge(1.1e-6 * 2.5279e-11, 0.79368, 0.27362, VDD)
            + charge(0.3e-6 * 3e-11, 2.0, 0.5424, VDD))
    pmos = (charge(0.2e-12 * 0.00086306, 0.7686, 0.3618, VDD) + charge(1.4e-6 * 3.1915e-11, 1.7036, 0.2548, VDD)
            + charge(0.6e-6 * 2.7474e-11, 1.399, 0.6475, VDD))
    base_emitter, base_collector, substrate = 2.38577e-15, 1.8625e-15, 1.50424e-15
    y = 3e-15 * VDD + 25e-15 * VDD + nmos + pmos + (base_collector + substrate) * VDD
    recombination = y / (4.81e-17 / 1.9e-19) + 2.08e-13 * 0.5e-3

    assert hand.parts == pytest.approx({
        "wiring": 3e-15 * VDD + 1e-15 * vbe,
        "load": 25e-15 * VDD,
        "MOS gates": gate * VDD,
        "MOS diffusions": nmos + pmos,
        "npn13G2 junctions": (base_collector + substrate) * VDD,
        "npn13G2 bases": (base_emitter + base_collector) * vbe + recombination,
    }, rel=1e-4)
    assert hand.nets["y"] == pytest.approx(y, rel=1e-4)
    assert hand.energy == pytest.approx(hand.charge * VDD)


@pytest.mark.parametrize("name", ["npn_nx1_first", "npn_nx2_first"])
def test_a_base_takes_the_least_vbe_in_either_order(name):
    hand = energy.hand_energy(CASES / f"{name}.spice", "case")
    assert hand.swings["b2"] == pytest.approx(energy.vbe(2))


def test_a_wider_load_counts():
    small = energy.hand_energy(CASES / "case.spice", "case", load=25e-15)
    large = energy.hand_energy(CASES / "case.spice", "case", load=300e-15)
    assert large.parts["load"] - small.parts["load"] == pytest.approx(275e-15 * VDD)


@pytest.mark.parametrize("ratio, within", [(1.249, True), (1.251, False), (0.751, True), (0.749, False),
                                           (1.25, True), (0.75, True)])
def test_just_past_the_tolerance_in_both_directions(ratio, within):
    hand = energy.Hand("case", {}, {"load": 100e-15})
    comparison = energy.Comparison(hand, 120.0 / ratio)
    assert comparison.ratio == pytest.approx(ratio)
    assert comparison.within is within


@pytest.mark.parametrize("name, words", [
    ("absent", "no extracted netlist at"),
    ("garbled_area", "garbled_area.spice:3: X0 has ad=0.1q, which is not a number"),
    ("no_area", "no_area.spice:3: X0 has no ad="),
    ("unknown_model", "unknown_model.spice:4: X1 is a sg13_hv_pmos, whose gate and junctions are not known here"),
    ("pmos_bulk", "pmos_bulk.spice:4: X1 has its bulk on ck"),
    ("no_y", "no net Y in"),
])
def test_what_cannot_be_calculated(name, words):
    with pytest.raises(CouplingError, match=words.replace(".", r"\.")):
        energy.hand_energy(CASES / f"{name}.spice", "case")


def run(tmp_path, bench=None):
    netlists = tmp_path / "extracted"
    netlists.mkdir(parents=True)
    shutil.copy(CASES / "case.spice", netlists / "case.spice")
    log = tmp_path / "targets.log"
    if bench is not None:
        log.write_text(f"figure energy case load_ff=25 supply_fj={bench - 5} clock_fj=5 fj={bench}\n")
    return energy.main(["--netlists", str(netlists), "--log", str(log), "case"])


def test_a_bench_figure_within_passes_and_one_outside_fails(tmp_path, capsys):
    hand = energy.hand_energy(CASES / "case.spice", "case").energy * 1e15
    assert run(tmp_path / "near", round(hand / 1.2, 1)) == 0
    assert "within 25%" in capsys.readouterr().out
    assert run(tmp_path / "far", round(hand / 1.3, 1)) == 1
    assert "outside 25%" in capsys.readouterr().out


def test_no_bench_figure_fails(tmp_path, capsys):
    (tmp_path / "targets.log").write_text("figure energy case load_ff=25 supply_fj=failed clock_fj=5 fj=failed\n")
    assert energy.main(["--netlists", str(CASES), "--log", str(tmp_path / "targets.log"), "case"]) == 2
    assert "gives no energy of case" in capsys.readouterr().err


def test_no_log_fails(tmp_path, capsys):
    assert run(tmp_path) == 2
    assert "no bench log at" in capsys.readouterr().err
