import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target):
    result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("target", ["frame", "leakage", "crossings", "column"])
def test_simulation_targets_draw_the_layout_first(target):
    commands = dry_run(target).splitlines()
    drawn = [n for n, line in enumerate(commands) if "layout/pixel_array.py" in line]
    simulated = [n for n, line in enumerate(commands) if "signoff" in line and " sim " in line]
    assert drawn and simulated, commands
    assert max(drawn) < min(simulated)

