import os
import sys

import tile_program as plan
from frame_check import BadSamples, report

SETTLED = 0.05  # the two windows of a state agree within this share


def figures(samples):
    states = {name: (data, hold) for name, data, hold in plan.STANDBY_STATES}
    keys = {("level_vdd", "0", 0, 0), ("level_vdrv", "0", 0, 0)}
    for name in states:
        keys |= {("latch", name, row, column) for row in range(plan.ROWS) for column in range(plan.COLUMNS)}
        keys |= {("current", name, index, 0) for index in range(len(plan.WINDOWS))}
    if missing := keys - samples.keys():
        raise BadSamples(f"{len(missing)} samples missing, for example {sorted(missing)[0]}")
    vdd = samples[("level_vdd", "0", 0, 0)]

    # LATCH STATE
    for key, (q, qb) in ((key, value) for key, value in samples.items() if key[0] == "latch"):
        if abs(q - qb) <= 0.9 * vdd or (q > qb) != bool(states[key[1]][0]):
            raise BadSamples(f"latch {key[1:]} holds q = {q:.3f} V, qb = {qb:.3f} V")

    # CURRENT
    # The source current is negative while the supply delivers charge.
    found = {}
    for name in states:
        early, late = (-samples[("current", name, index, 0)] for index in range(2))
        if min(early, late) <= 0:
            raise BadSamples(f"{name}: {early:.4g} A then {late:.4g} A drawn, so a measure failed")
        if abs(late - early) > SETTLED * abs(late):
            raise BadSamples(f"{name}: {early * 1e6:.4f} uA then {late * 1e6:.4f} uA, not settled")
        found[f"idd_{name}_ua"] = late * 1e6
    return {"idd_ua": max(found.values()), **found}


def main(folder):
    return report(folder, "standby", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
