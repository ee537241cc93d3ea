import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pilot.timing import characterise

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "tb_dynamic.v"
MODELS = ROOT / "verilog"

CHECKS = [
    "precharge",
    "gap_after_precharge",
    "evaluate_active",
    "one_way",
    "gap_after_evaluate",
    "precharge_again",
    "evaluate_inactive",
    "gap_held",
    "overlap",
]
DYNAMIC = {"pc_ninv_1": 1, "pc_pinv_1": 0}
FILLS = ["pc_fill_1", "pc_fill_2", "pc_fill_4"]

CHECK_LINE = re.compile(r"^check (\w+) y=(\S) expect=([01]) (ok|fail)$")
RESULT_LINE = re.compile(r"^result (\d+) checks (\d+) failures$")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def compile_verilog(sources, top, output, defines=()):
    command = [tool("iverilog"), "-g2005", "-Wall", "-s", top, "-o", str(output)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def run_bench(model, cell, folder):
    binary = folder / f"{cell}.vvp"
    defines = [f"CELL={cell}", f"PRECHARGE={DYNAMIC[cell]}"]
    compile_verilog([BENCH, model], "tb_dynamic", binary, defines)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    outcomes = {}
    summary = None
    for line in result.stdout.splitlines():
        match = CHECK_LINE.match(line.strip())
        if match:
            assert match.group(1) not in outcomes, line
            outcomes[match.group(1)] = match.group(4)
        match = RESULT_LINE.match(line.strip())
        if match:
            summary = int(match.group(1)), int(match.group(2))

    # a bench that stops early must not pass
    assert list(outcomes) == CHECKS, result.stdout
    failures = sum(outcome == "fail" for outcome in outcomes.values())
    assert summary == (len(CHECKS), failures), result.stdout
    return outcomes


@pytest.mark.parametrize("cell", sorted(DYNAMIC))
def test_dynamic_model(cell, tmp_path):
    outcomes = run_bench(MODELS / f"{cell}.v", cell, tmp_path)
    assert [name for name, outcome in outcomes.items() if outcome != "ok"] == []


@pytest.mark.parametrize("cell", FILLS)
def test_fill_model(cell, tmp_path):
    source = MODELS / f"{cell}.v"
    text = source.read_text()
    assert re.search(rf"\bmodule\s+{cell}\s*(\(\s*\))?\s*;", text), "fill module must have no ports"
    result = compile_verilog([source], cell, tmp_path / f"{cell}.vvp")
    assert result.stderr == ""


def test_transparent_model_fails(tmp_path):
    text = (MODELS / "pc_ninv_1.v").read_text()
    planted, count = re.subn(
        r"else if \(CK & A\)\s*Y = ~A;",
        "else if (CK)\n      Y = ~A;",
        text,
    )
    assert count == 1, "evaluation branch of pc_ninv_1 not found"
    model = tmp_path / "pc_ninv_1.v"
    model.write_text("// deliberate test bug: Y follows !A while CK is high\n" + planted)

    # the latch keeps the returned value, so the gap after evaluation fails too
    outcomes = run_bench(model, "pc_ninv_1", tmp_path)
    failed = [name for name, outcome in outcomes.items() if outcome == "fail"]
    assert failed == ["one_way", "gap_after_evaluate"]


# static cells: the output after every input vector, against the characteriser's function

def static_bench(cell, folder):
    pins = ", ".join(f".{pin}(v[{len(cell.inputs) - 1 - position}])" for position, pin in enumerate(cell.inputs))
    text = f"""module tb_static;
  reg [{len(cell.inputs) - 1}:0] v;
  wire y;
  integer i;
  {cell.name} dut ({pins}, .{cell.output}(y));
  initial begin
    for (i = 0; i < {2 ** len(cell.inputs)}; i = i + 1) begin
      v = i;
      #5;
      $display("vector %0d y=%b", i, y);
    end
    $display("done");
  end
endmodule
"""
    path = folder / "tb_static.v"
    path.write_text(text)
    return path


def static_outputs(model, cell, folder):
    binary = folder / f"{cell.name}.vvp"
    compile_verilog([static_bench(cell, folder), model], "tb_static", binary)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.split()
    assert "done" in lines, result.stdout
    return re.findall(r"^vector (\d+) y=(\S)$", result.stdout, re.M)


def expected(cell):
    found = []
    for number, levels in enumerate(characterise.vectors(cell)):
        found.append((str(number), str(cell.value(dict(levels)))))
    return found


@pytest.mark.parametrize("cell", characterise.STATIC, ids=lambda cell: cell.name)
def test_static_model(cell, tmp_path):
    assert static_outputs(MODELS / f"{cell.name}.v", cell, tmp_path) == expected(cell)


def test_static_model_of_another_function_fails(tmp_path):
    cell = characterise.STATIC[1]
    text = (MODELS / "pc_a21oi_1.v").read_text()
    planted, count = re.subn(r"assign Y = ~\(A1 & A2 \| B1\);", "assign Y = ~(A1 | A2 | B1);", text)
    assert count == 1, "assignment of pc_a21oi_1 not found"
    model = tmp_path / "pc_a21oi_1.v"
    model.write_text(planted)
    found = static_outputs(model, cell, tmp_path)
    wrong = [number for (number, y), (_, wanted) in zip(found, expected(cell)) if y != wanted]
    assert wrong == ["2", "4"]          # A1 or A2 alone, B1 low
