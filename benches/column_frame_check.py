import os
import sys

import column_program as plan
from frame_check import BadSamples, report


def expected_keys():
    keys = {("level_vdd", "0", 0, 0), ("level_vdrv", "0", 0, 0)}
    for subframe in "AB":
        for row in range(plan.ROWS):
            for column in range(plan.COLUMNS):
                keys |= {(kind, subframe, row, column) for kind in ("latch", "electrode", "ramp_min", "ramp_max")}
        keys |= {("read", subframe, row, column) for row in plan.frame_reads(subframe) for column in range(plan.COLUMNS)}
    for name, start, end in plan.frame_windows():
        keys |= {("charge_vdd", name, 0, 0), ("charge_vdrv", name, 0, 0)}
    return keys


def figures(samples):
    """The printed figures, or BadSamples where the samples are incomplete or a latch never settled."""
    if missing := expected_keys() - samples.keys():
        raise BadSamples(f"{len(missing)} samples missing, for example {sorted(missing)[0]}")
    if extra := samples.keys() - expected_keys():
        raise BadSamples(f"{len(extra)} samples not expected, for example {sorted(extra)[0]}")
    vdd = samples[("level_vdd", "0", 0, 0)]
    vdrv = samples[("level_vdrv", "0", 0, 0)]
    if vdd <= 0 or vdrv <= 0:
        raise BadSamples(f"supply samples {vdd} V and {vdrv} V")

    # LATCH STATE
    # A latch that never settled before Hold rose can pass an electrode check by chance.
    unsettled = [key for key, value in samples.items() if key[0] == "latch" and abs(value[0] - value[1]) <= 0.9 * vdd]
    if unsettled:
        raise BadSamples(f"{len(unsettled)} latches not settled before Hold rose, for example {unsettled[0][1:]}")

    # ELECTRODES AND READS
    electrode_errors = sum(abs(value - vdd * plan.tile.bit(key[1], key[2], key[3])) > 0.1 * vdd
                           for key, value in samples.items() if key[0] == "electrode")
    read_errors = sum((value > vdd / 2) != bool(plan.tile.bit(key[1], key[2], key[3]))
                      for key, value in samples.items() if key[0] == "read")

    # ENERGY BY WINDOW AND SUPPLY
    # The source current is negative while the supply delivers charge.
    found = {"frame_errors": electrode_errors + read_errors, "read_errors": read_errors, "electrode_errors": electrode_errors}
    windows = [name for name, start, end in plan.frame_windows()]
    core = {name: -vdd * samples[("charge_vdd", name, 0, 0)] * 1e12 for name in windows}
    driver = {name: -vdrv * samples[("charge_vdrv", name, 0, 0)] * 1e12 for name in windows}
    found["energy_pj"] = sum(core.values())
    found["driver_energy_pj"] = sum(driver.values())
    found |= {f"energy_{name}_pj": value for name, value in core.items()}
    found |= {f"driver_energy_{name}_pj": value for name, value in driver.items()}
    found["ramp_electrode_min_v"] = min(value for key, value in samples.items() if key[0] == "ramp_min")
    found["ramp_electrode_max_v"] = max(value for key, value in samples.items() if key[0] == "ramp_max")
    return found


def main(folder):
    return report(folder, "column_frame", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
