import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/cosim/column_march_tester.sv", "rtl/pixel_tile_bist.sv", "rtl/march_c_bist.sv",
           "rtl/test_mux.sv", "tests/cases/column_march_tester_tb.sv"]


def run_tester(tmp_path, stuck_row=-1):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    binary = tmp_path / "tester.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pcolumn_march_tester_tb.STUCK_ROW={stuck_row}", "-o", str(binary)]
                   + [str(ROOT / source) for source in SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    summary = re.search(r"^checks (\d+) failures (\d+)$", result.stdout, re.M)
    flag = re.search(r"^word lines (\d+) bist_fail (\S)$", result.stdout, re.M)
    assert summary and flag, result.stdout
    return int(summary.group(1)), int(summary.group(2)), int(flag.group(1)), flag.group(2), result.stdout


def test_four_words_land_on_rows_30_to_33(tmp_path):
    checks, failures, pulses, fail, output = run_tester(tmp_path)
    assert pulses == 200, output
    assert checks > pulses
    assert failures == 0, output
    assert fail == "0", output


@pytest.mark.parametrize("row", [31, 32])
def test_stuck_bit_on_either_side_of_the_cut_fails(tmp_path, row):
    checks, failures, pulses, fail, output = run_tester(tmp_path, row)
    assert failures == 0, output
    assert fail == "1", output
