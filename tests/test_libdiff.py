import pytest

from pilot.timing import libdiff, liberty

from conftest import ROOT

SMALL = ROOT / "tests" / "cases" / "libdiff" / "small.lib"
# the CK to Y fall table and the first row of its values, as the case writes them
CK_ROW = '"0.1, 0.2", \\'
CK_WHERE = "cell(nd_1)/pin(Y)/timing()[related_pin=CK,timing_type=rising_edge]/cell_fall(delay_template)"


def changed(tmp_path, old, new, name="after.lib"):
    text = SMALL.read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def run(tmp_path, old, new, capsys):
    code = libdiff.main([str(SMALL), str(changed(tmp_path, old, new))])
    return code, capsys.readouterr()


def test_same_file_passes(capsys):
    assert libdiff.main([str(SMALL), str(SMALL)]) == 0
    out = capsys.readouterr().out
    assert "delay" in out and "setup" in out and "width" in out and "capacitance" in out


def test_delay_at_half_a_picosecond_passes(tmp_path, capsys):
    code, _ = run(tmp_path, CK_ROW, '"0.1005, 0.2", \\', capsys)
    assert code == 0


def test_delay_just_past_half_a_picosecond_and_half_a_percent_fails(tmp_path, capsys):
    code, out = run(tmp_path, CK_ROW, '"0.10051, 0.2", \\', capsys)
    assert code == 1
    assert "cell_fall(delay_template)/[0][0]: 0.1 and 0.10051 ns" in out.err


def test_large_delay_within_half_a_percent_passes(tmp_path, capsys):
    code, _ = run(tmp_path, CK_ROW, '"0.1, 0.200999", \\', capsys)
    assert code == 0


def test_constraint_difference_is_printed_and_not_judged(tmp_path, capsys):
    code, out = run(tmp_path, '"0.2, 0.3", \\', '"0.25, 0.3", \\', capsys)
    assert code == 0
    assert "setup" in out.out and "0.05" in out.out


@pytest.mark.parametrize("first, second, absolute, absolute_at, relative, relative_at", [
    ("0.1003", "0.2004", 0.0004, "[0][1]", 0.3, "[0][0]"),
    ("0.1004", "0.2003", 0.0004, "[0][0]", 0.4, "[0][0]"),
    ("0.1001", "0.2006", 0.0006, "[0][1]", 0.3, "[0][1]"),
])
def test_largest_difference_in_both_orders(tmp_path, first, second, absolute, absolute_at, relative,
                                           relative_at):
    after = liberty.read(changed(tmp_path, CK_ROW, f'"{first}, {second}", \\'))
    largest = libdiff.compare(liberty.read(SMALL), after)["delay"]
    assert largest.absolute == pytest.approx(absolute)
    assert largest.absolute_at == f"{CK_WHERE}/{absolute_at}"
    assert largest.relative == pytest.approx(relative)
    assert largest.relative_at == f"{CK_WHERE}/{relative_at}"


def test_figure_in_one_file_only_fails(tmp_path, capsys):
    code, out = run(tmp_path, "      capacitance : 0.002;\n", "", capsys)
    assert code == 1
    assert "1 figures are in one file only, first cell(nd_1)/pin(A)/capacitance (before)" in out.err


def test_index_that_differs_fails(tmp_path, capsys):
    code, out = run(tmp_path, 'index_1 ("0.05, 0.1");\n          values ("1, 2");',
                    'index_1 ("0.05, 0.2");\n          values ("1, 2");', capsys)
    assert code == 1
    assert "min_pulse_width" in out.err and "differs" in out.err


def test_garbled_value_fails(tmp_path, capsys):
    code, out = run(tmp_path, "area : 10;", "area : ten;", capsys)
    assert code == 1
    assert "area reads 'ten', not a number" in out.err


def test_missing_file_fails(tmp_path, capsys):
    assert libdiff.main([str(SMALL), str(tmp_path / "none.lib")]) == 1
    assert "there is no Liberty file" in capsys.readouterr().err
