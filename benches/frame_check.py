import math
import os
import sys
from pathlib import Path

import tile_program as plan

KINDS = {"level_vdd", "level_vdrv", "latch", "electrode", "read", "ramp_min", "ramp_max", "charge_vdd", "charge_vdrv", "current"}


class BadSamples(Exception):
    pass


def read_samples(path):
    samples = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] not in KINDS or len(words) != 5 + (words[0] == "latch"):
            raise BadSamples(f"line {number}: {line!r}")
        try:
            values = [float(word) for word in words[4:]]
            key = (words[0], words[1], int(words[2]), int(words[3]))
        except ValueError:
            raise BadSamples(f"line {number}: {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise BadSamples(f"line {number}: {line!r} is not a number")
        if plan.MISSING in values:
            raise BadSamples(f"line {number}: {line!r} holds a failed measure")
        if key in samples:
            raise BadSamples(f"line {number}: {key} sampled twice")
        samples[key] = values if len(values) > 1 else values[0]
    return samples


def expected_keys():
    keys = {("level_vdd", "0", 0, 0), ("level_vdrv", "0", 0, 0)}
    for subframe in "AB":
        for row in range(plan.ROWS):
            for column in range(plan.COLUMNS):
                keys |= {("latch", subframe, row, column), ("electrode", subframe, row, column),
                         ("ramp_min", subframe, row, column), ("ramp_max", subframe, row, column)}
        keys |= {("read", subframe, row, column) for row in plan.read_rows(subframe) for column in range(plan.COLUMNS)}
    for index in range(len(plan.energy_windows())):
        keys |= {("charge_vdd", str(index), 0, 0), ("charge_vdrv", str(index), 0, 0)}
    return keys


def figures(samples):
    """The printed figures, or BadSamples where the samples are incomplete or a latch never settled."""
    if missing := expected_keys() - samples.keys():
        raise BadSamples(f"{len(missing)} samples missing, for example {sorted(missing)[0]}")
    vdd = samples[("level_vdd", "0", 0, 0)]
    vdrv = samples[("level_vdrv", "0", 0, 0)]
    if vdd <= 0:
        raise BadSamples(f"supply sample {vdd} V")

    # LATCH STATE
    # A latch that never settled before Hold rose can pass an electrode check by chance.
    unsettled = [key for key, value in samples.items() if key[0] == "latch" and abs(value[0] - value[1]) <= 0.9 * vdd]
    if unsettled:
        raise BadSamples(f"{len(unsettled)} latches not settled before Hold rose, for example {unsettled[0][1:]}")

    # ELECTRODES AND READS
    electrode_errors = sum(abs(value - vdd * plan.bit(key[1], key[2], key[3])) > 0.1 * vdd
                           for key, value in samples.items() if key[0] == "electrode")
    read_errors = sum((value > vdd / 2) != bool(plan.bit(key[1], key[2], key[3]))
                      for key, value in samples.items() if key[0] == "read")

    # ENERGY
    # The source current is negative while the supply delivers charge.
    energy = -vdd * sum(value for key, value in samples.items() if key[0] == "charge_vdd")
    driver_energy = -vdrv * sum(value for key, value in samples.items() if key[0] == "charge_vdrv")
    ramp_low = min(value for key, value in samples.items() if key[0] == "ramp_min")
    ramp_high = max(value for key, value in samples.items() if key[0] == "ramp_max")
    return {
        "frame_errors": electrode_errors + read_errors,
        "read_errors": read_errors,
        "electrode_errors": electrode_errors,
        "energy_pj": energy * 1e12,
        "driver_energy_pj": driver_energy * 1e12,
        "ramp_electrode_min_v": ramp_low,
        "ramp_electrode_max_v": ramp_high,
    }


def report(folder, bench, measure):
    try:
        found = measure(read_samples(Path(folder) / "samples.txt"))
    except (OSError, BadSamples) as error:
        print(f"{bench} samples unusable: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(folder):
    return report(folder, "frame", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
