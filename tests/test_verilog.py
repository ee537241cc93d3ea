import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
