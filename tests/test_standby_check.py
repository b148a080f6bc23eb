import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import standby_check  # noqa: E402
import tile_program as plan  # noqa: E402
from frame_check import BadSamples  # noqa: E402
from test_frame_check import VDD, write  # noqa: E402


def good_samples(currents=None):
    currents = currents or {"ones_low": 0.2e-6, "ones_high": 0.5e-6, "zeros_high": 0.3e-6, "zeros_low": 0.1e-6}
    samples = {("level_vdd", "0", 0, 0): VDD, ("level_vdrv", "0", 0, 0): VDD}
    for name, data, hold in plan.STANDBY_STATES:
        for row in range(16):
            for column in range(16):
                samples[("latch", name, row, column)] = [VDD * data, VDD * (1 - data)]
        for index in range(2):
            samples[("current", name, index, 0)] = -currents[name]
    return samples


def test_worst_state_in_microamps():
    found = standby_check.figures(good_samples())
    assert found["idd_ua"] == pytest.approx(0.5)
    assert found["idd_zeros_low_ua"] == pytest.approx(0.1)


@pytest.mark.parametrize("first, last", [(0.7e-6, 0.2e-6), (0.2e-6, 0.7e-6)])
def test_worst_is_found_in_either_order(first, last):
    found = standby_check.figures(good_samples({"ones_low": first, "ones_high": 0.1e-6, "zeros_high": 0.1e-6, "zeros_low": last}))
    assert found["idd_ua"] == pytest.approx(0.7)


def test_unsettled_state_fails():
    samples = good_samples()
    samples[("current", "ones_high", 0, 0)] = -0.8e-6
    with pytest.raises(BadSamples, match="not settled"):
        standby_check.figures(samples)


def test_wrong_data_fails():
    samples = good_samples()
    samples[("latch", "zeros_high", 3, 4)] = [VDD, 0.0]
    with pytest.raises(BadSamples):
        standby_check.figures(samples)


def test_metastable_latch_fails():
    samples = good_samples()
    samples[("latch", "ones_low", 0, 0)] = [0.65, 0.55]
    with pytest.raises(BadSamples):
        standby_check.figures(samples)


def test_missing_and_garbled_samples_fail(tmp_path):
    samples = good_samples()
    del samples[("current", "zeros_low", 1, 0)]
    write(tmp_path / "samples.txt", samples)
    assert standby_check.main(tmp_path) == 1
    write(tmp_path / "samples.txt", good_samples())
    with open(tmp_path / "samples.txt", "a") as handle:
        handle.write("current ones_low 1 0 nanx\n")
    assert standby_check.main(tmp_path) == 1


def test_nan_sample_fails(tmp_path):
    samples = good_samples()
    samples[("current", "ones_low", 1, 0)] = float("nan")
    write(tmp_path / "samples.txt", samples)
    assert standby_check.main(tmp_path) == 1


def test_failed_measure_fails(tmp_path):
    samples = good_samples()
    samples[("current", "zeros_high", 0, 0)] = plan.MISSING
    write(tmp_path / "samples.txt", samples)
    assert standby_check.main(tmp_path) == 1


def test_current_into_the_supply_fails():
    samples = good_samples()
    samples[("current", "ones_high", 0, 0)] = 0.5e-6
    samples[("current", "ones_high", 1, 0)] = 0.5e-6
    with pytest.raises(BadSamples, match="a measure failed"):
        standby_check.figures(samples)
