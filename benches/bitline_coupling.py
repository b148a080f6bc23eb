import os
import re
import sys
from collections import defaultdict

BIT_LINE = re.compile(r"blb?(\d+)$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BadNetlist(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise BadNetlist(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def capacitors(lines):
    # Continuation lines are joined first, so a value on a '+' line is not lost
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())

    found = []
    for line in joined:
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise BadNetlist(f"capacitor line {line!r} is incomplete")
        found.append((fields[1], fields[2], farads(fields[3])))
    return found


def coupling(caps):
    """Worst capacitance from a bit line to one of another column, in % of its total."""
    total = defaultdict(float)
    between = defaultdict(float)
    for first, second, value in caps:
        if value < 0:
            raise BadNetlist(f"negative capacitor between {first} and {second}")
        total[first] += value
        total[second] += value
        if first != second:
            between[frozenset((first, second))] += value

    lines = {net: int(match.group(1)) for net in total if (match := BIT_LINE.match(net))}
    if len({*lines.values()}) < 2:
        raise BadNetlist("fewer than two columns of bit lines carry capacitors")

    worst = (-1.0, None, None)
    for pair, value in between.items():
        if not pair <= lines.keys():
            continue
        first, second = sorted(pair)
        if lines[first] == lines[second]:
            continue
        for net, other in ((first, second), (second, first)):
            share = 100 * value / total[net]
            if share > worst[0]:
                worst = (share, net, other)
    if worst[1] is None:
        worst = (0.0, None, None)
    return worst, total


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not path:
            raise BadNetlist("SIGNOFF_NETLIST is not set")
        with open(path) as netlist:
            caps = capacitors(netlist.readlines())
        if not caps:
            raise BadNetlist(f"{path} holds no capacitors")
        (share, net, other), total = coupling(caps)
    except (OSError, BadNetlist) as error:
        print(f"bitline_coupling: {error}", file=sys.stderr)
        return 1

    if net is not None:
        print(f"worst pair: {net} to {other}, {total[net] * 1e15:.2f} fF in all on {net}")
    print(f"bitline_coupling_pct = {share:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
