import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "bist_flow"))
import flow_figures  # noqa: E402
from flow_figures import FlowReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bist_flow"


def case(name):
    return (CASES / name).read_text()


def slack_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"corner slow setup {slow_setup}\ncorner slow hold {slow_hold}\n"
            f"corner fast setup {fast_setup}\ncorner fast hold {fast_hold}\n")


def test_known_answer():
    found = flow_figures.figures(case("route.log"), case("route_drc.rpt"), case("corner_slack.rpt"))
    assert found == {"route_violations": 2, "setup_slack_ns": pytest.approx(1.7188),
                     "hold_slack_ns": pytest.approx(0.0756)}


def test_last_iteration_counts():
    log = case("route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow_figures.route_violations(log, "") == 0


@pytest.mark.parametrize("slow, fast, worst", [(0.40, 0.90, 0.40), (0.90, 0.40, 0.40), (-0.25, 0.10, -0.25)])
def test_worst_setup_in_either_order(slow, fast, worst):
    found = flow_figures.figures(case("route.log"), case("route_drc.rpt"), slack_report(slow, fast, 0.3, 0.2))
    assert found["setup_slack_ns"] == pytest.approx(worst)
    assert found["hold_slack_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("slow, fast, worst", [(0.31, 0.07, 0.07), (0.07, 0.31, 0.07), (0.05, -0.02, -0.02)])
def test_worst_hold_in_either_order(slow, fast, worst):
    found = flow_figures.figures(case("route.log"), case("route_drc.rpt"), slack_report(1.0, 2.0, slow, fast))
    assert found["hold_slack_ns"] == pytest.approx(worst)
    assert found["setup_slack_ns"] == pytest.approx(1.0)


def test_setup_and_hold_not_swapped():
    slacks = flow_figures.corner_slacks(slack_report(1.5, 2.5, 0.1, 0.2))
    assert slacks[("slow", "setup")] == pytest.approx(1.5)
    assert slacks[("fast", "hold")] == pytest.approx(0.2)


def test_missing_corner_fails():
    text = "\n".join(line for line in case("corner_slack.rpt").splitlines() if "fast hold" not in line)
    with pytest.raises(FlowReportError, match="hold at fast"):
        flow_figures.corner_slacks(text)


@pytest.mark.parametrize("line", ["corner slow setup", "corner slow setup abc", "corner typ setup 1.0",
                                  "corner slow setup 1e30", "corner slow hold 0.2 extra"])
def test_garbled_slack_fails(line):
    with pytest.raises(FlowReportError):
        flow_figures.corner_slacks(case("corner_slack.rpt") + line + "\n")


def test_unfinished_route_fails():
    log = case("route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(FlowReportError, match="did not complete"):
        flow_figures.route_violations(log, case("route_drc.rpt"))


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowReportError, match="no violation count"):
        flow_figures.route_violations(log, case("route_drc.rpt"))


def test_report_disagreeing_with_log_fails():
    with pytest.raises(FlowReportError, match="lists 0"):
        flow_figures.route_violations(case("route.log"), "")


def test_missing_file_exits_non_zero(tmp_path, capsys):
    status = flow_figures.main(["--route-log", str(CASES / "route.log"), "--drc", str(tmp_path / "none.rpt"),
                                "--slack", str(CASES / "corner_slack.rpt")])
    assert status == 1
    assert "route_violations" not in capsys.readouterr().out


def test_printed_figures(capsys):
    status = flow_figures.main(["--route-log", str(CASES / "route.log"), "--drc", str(CASES / "route_drc.rpt"),
                                "--slack", str(CASES / "corner_slack.rpt")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2", "setup_slack_ns = 1.7188", "hold_slack_ns = 0.0756"]
