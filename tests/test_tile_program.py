import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tile_program as plan  # noqa: E402


def test_late_edges_keep_their_rise_time():
    line = plan.pwl("hold", plan.standby_cycles(), plan.standby_hold_edges())
    assert "120660n {1*vdd} 120660.1n {0*vdd}" in line
    assert "40340n {0*vdd} 40340.1n {1*vdd}" in line


def test_every_pwl_time_rises():
    for program, edges in ((plan.cycles(), plan.hold_edges()), (plan.standby_cycles(), plan.standby_hold_edges())):
        for pin in plan.INPUTS:
            words = plan.pwl(pin, program, edges).split("(")[1].rstrip(")").split()
            times = [float(word.rstrip("n")) for word in words[0::2]]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), pin
