import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import column_frame_check  # noqa: E402
import column_program as plan  # noqa: E402
from frame_check import BadSamples  # noqa: E402
from test_frame_check import VDD, write  # noqa: E402

WINDOWS = [name for name, start, end in plan.frame_windows()]


def good_samples():
    samples = {("level_vdd", "0", 0, 0): VDD, ("level_vdrv", "0", 0, 0): VDD}
    for subframe in "AB":
        for row in range(64):
            for column in range(16):
                level = VDD * plan.tile.bit(subframe, row, column)
                samples[("latch", subframe, row, column)] = [level, VDD - level]
                samples[("electrode", subframe, row, column)] = level
                samples[("ramp_min", subframe, row, column)] = -0.01
                samples[("ramp_max", subframe, row, column)] = 0.01
        for row in plan.frame_reads(subframe):
            for column in range(16):
                samples[("read", subframe, row, column)] = VDD * plan.tile.bit(subframe, row, column)
    for index, name in enumerate(WINDOWS):
        samples[("charge_vdd", name, 0, 0)] = -(index + 1) * 1e-12
        samples[("charge_vdrv", name, 0, 0)] = -2e-12
    return samples


def test_clean_pair_reads_zero_errors_and_known_energy():
    found = column_frame_check.figures(good_samples())
    assert found["frame_errors"] == 0 and found["read_errors"] == 0
    assert found["energy_pj"] == pytest.approx(1.2 * 21, rel=1e-9)
    assert found["driver_energy_pj"] == pytest.approx(1.2 * 12, rel=1e-9)
    assert found["energy_load_a_pj"] == pytest.approx(1.2, rel=1e-9)
    assert found["energy_ramp_b_pj"] == pytest.approx(7.2, rel=1e-9)
    assert found["driver_energy_display_b_pj"] == pytest.approx(2.4, rel=1e-9)


def test_supply_sinking_charge_gives_negative_energy():
    samples = good_samples()
    samples[("charge_vdd", "display_a", 0, 0)] = 2e-12
    assert column_frame_check.figures(samples)["energy_display_a_pj"] == pytest.approx(-2.4, rel=1e-9)


def test_bad_electrode_and_bad_read_are_counted():
    samples = good_samples()
    samples[("electrode", "B", 47, 3)] = VDD * 0.5
    samples[("read", "A", 32, 2)] = VDD - samples[("read", "A", 32, 2)]
    found = column_frame_check.figures(samples)
    assert (found["electrode_errors"], found["read_errors"], found["frame_errors"]) == (1, 1, 2)


def test_swapped_subframes_fail_every_electrode():
    samples = good_samples()
    for key, value in list(samples.items()):
        if key[0] == "electrode":
            samples[key] = VDD - value
    assert column_frame_check.figures(samples)["electrode_errors"] == 2048


@pytest.mark.parametrize("first, second", [(-0.3, -0.05), (-0.05, -0.3)])
def test_ramp_extremes_pick_the_worst_in_either_order(first, second):
    samples = good_samples()
    samples[("ramp_min", "A", 0, 0)] = first
    samples[("ramp_min", "B", 63, 9)] = second
    samples[("ramp_max", "A", 3, 3)] = 1.2 - first
    samples[("ramp_max", "B", 40, 4)] = 1.2 - second
    found = column_frame_check.figures(samples)
    assert found["ramp_electrode_min_v"] == -0.3
    assert found["ramp_electrode_max_v"] == pytest.approx(1.5)


def test_unsettled_latch_fails():
    samples = good_samples()
    samples[("latch", "B", 50, 5)] = [0.62, 0.58]
    with pytest.raises(BadSamples, match="not settled"):
        column_frame_check.figures(samples)


def test_tile_sized_samples_fail():
    samples = {key: value for key, value in good_samples().items() if key[0] not in ("latch", "electrode") or key[2] < 16}
    with pytest.raises(BadSamples, match="missing"):
        column_frame_check.figures(samples)


def test_missing_garbled_and_failed_samples_fail(tmp_path):
    samples = good_samples()
    del samples[("charge_vdrv", "ramp_a", 0, 0)]
    write(tmp_path / "samples.txt", samples)
    assert column_frame_check.main(tmp_path) == 1
    samples = good_samples()
    samples[("read", "B", 63, 4)] = plan.MISSING
    write(tmp_path / "samples.txt", samples)
    assert column_frame_check.main(tmp_path) == 1
    write(tmp_path / "samples.txt", good_samples())
    with open(tmp_path / "samples.txt", "a") as handle:
        handle.write("electrode A 3 x 1.2\n")
    assert column_frame_check.main(tmp_path) == 1
    (tmp_path / "samples.txt").unlink()
    assert column_frame_check.main(tmp_path) == 1


def test_clean_file_prints_figures(tmp_path, capsys):
    write(tmp_path / "samples.txt", good_samples())
    assert column_frame_check.main(tmp_path) == 0
    printed = dict(re.findall(r"(\w+) = (\S+)", capsys.readouterr().out))
    assert float(printed["frame_errors"]) == 0 and float(printed["energy_pj"]) == pytest.approx(25.2, rel=1e-5)
