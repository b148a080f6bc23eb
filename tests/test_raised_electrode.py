from pathlib import Path

import pytest

from test_unset_latch import HOLD, intact, patched_copy, printed, simulate  # noqa: F401 (intact is a fixture)

PATCH = Path(__file__).resolve().parent / "faults" / "raised_electrode.patch"


@pytest.fixture
def raised(tmp_path):
    return patched_copy(tmp_path, PATCH)


def test_intact_hold_bench_proves_its_electrodes(intact):
    summary, log = simulate(intact, "hold")
    assert printed(HOLD, log, summary) == list(HOLD), summary
    assert "row-15 electrodes not at VSS: 0" in log
    assert "vcom away from its source: 0" in log


def test_raised_electrode_stops_the_hold_bench(raised):
    summary, log = simulate(raised, "hold")
    assert printed(HOLD, log, summary) == [], summary
    assert "latches not holding ones: 0" in log
    assert "row-15 electrodes not at VSS: 0" not in log
    assert "row-15 electrodes not at VSS:" in log
