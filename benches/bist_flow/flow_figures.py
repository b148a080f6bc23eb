import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.")
SLACK = re.compile(r"^corner (\S+) (\S+) (\S+)$")


class FlowReportError(Exception):
    pass


def route_violations(log_text, report_text):
    counts = []
    done = False
    for line in log_text.splitlines():
        match = VIOLATIONS.match(line)
        if match and not done:
            counts.append(int(match.group(1)))
        if ROUTE_DONE.match(line):
            done = True
    if not done:
        raise FlowReportError("detailed routing did not complete")
    if not counts:
        raise FlowReportError("no violation count in the detailed-route log")

    # Each violation in the DRC report starts with its type
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if listed != counts[-1]:
        raise FlowReportError(f"the route log gives {counts[-1]} violations, the DRC report lists {listed}")
    return counts[-1]


def corner_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowReportError(f"unreadable slack line: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowReportError(f"unexpected corner or check: {line!r}")
        if (corner, check) in slacks:
            raise FlowReportError(f"{check} slack at {corner} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"unreadable slack value: {line!r}") from None
        # OpenSTA gives a huge slack when no path is constrained
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise FlowReportError(f"no constrained path behind {line!r}")
        slacks[(corner, check)] = slack

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError("slack missing: " + ", ".join(missing))
    return slacks


def figures(log_text, report_text, slack_text):
    slacks = corner_slacks(slack_text)
    return {
        "route_violations": route_violations(log_text, report_text),
        "setup_slack_ns": min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold")] for corner in CORNERS),
    }


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slack", required=True)
    args = parser.parse_args(argv)
    try:
        found = figures(read(args.route_log), read(args.drc), read(args.slack))
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
