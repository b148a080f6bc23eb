import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, model):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    binary = tmp_path / "cycles.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(model),
         str(ROOT / "tests/cases/model_cycles_tb.sv")],
        check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return result.stdout


def test_cycle_table(tmp_path):
    output = run_bench(tmp_path, ROOT / "model/pixel_tile.sv")
    summary = re.search(r"^checks (\d+) failures (\d+)$", output, re.M)
    assert summary, output
    assert int(summary.group(1)) >= 20
    assert int(summary.group(2)) == 0, output
    assert "FAIL" not in output


def test_bench_catches_a_read_without_timing_check(tmp_path):
    source = (ROOT / "model/pixel_tile.sv").read_text()
    broken = source.replace("word_read = 'x;", "word_read = store[row_open];")
    assert broken != source
    model = tmp_path / "pixel_tile.sv"
    model.write_text(broken)
    output = run_bench(tmp_path, model)
    assert "FAIL sae 1 ns late" in output


def run_banks(tmp_path, model):
    binary = tmp_path / "banks.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model),
                    str(ROOT / "tests/cases/model_banks_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    summary = re.search(r"^checks (\d+) failures (\d+)$", result.stdout, re.M)
    assert summary, result.stdout
    return int(summary.group(1)), int(summary.group(2)), result.stdout


def test_banks_follow_their_own_pins(tmp_path):
    checks, failures, output = run_banks(tmp_path, ROOT / "model/pixel_tile.sv")
    assert checks >= 10
    assert failures == 0, output


@pytest.mark.parametrize("old, new, message", [
    ("always @(hold[BANK])", "always @(hold[0])", "FAIL row 40 driven"),
    ("row_on <= #(T_FALL_NS) hold[BANK];", "row_on <= #(T_RISE_NS) hold[BANK];", "FAIL row 40 late on the fall"),
])
def test_bank_bench_catches_a_shared_pin_and_a_shared_fit(tmp_path, old, new, message):
    source = (ROOT / "model/pixel_tile.sv").read_text()
    broken = source.replace(old, new)
    assert broken != source
    model = tmp_path / "pixel_tile.sv"
    model.write_text(broken)
    checks, failures, output = run_banks(tmp_path, model)
    assert failures > 0 and message in output
