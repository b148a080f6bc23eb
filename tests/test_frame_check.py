import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frame_check  # noqa: E402
import tile_program as plan  # noqa: E402

VDD = 1.2


def good_samples():
    samples = {("level_vdd", "0", 0, 0): VDD, ("level_vdrv", "0", 0, 0): VDD}
    for subframe in "AB":
        for row in range(16):
            for column in range(16):
                level = VDD * plan.bit(subframe, row, column)
                samples[("latch", subframe, row, column)] = [level, VDD - level]
                samples[("electrode", subframe, row, column)] = level
                samples[("ramp_min", subframe, row, column)] = -0.01
                samples[("ramp_max", subframe, row, column)] = 0.01
        for row in plan.read_rows(subframe):
            for column in range(16):
                samples[("read", subframe, row, column)] = VDD * plan.bit(subframe, row, column)
    for index in range(3):
        samples[("charge_vdd", str(index), 0, 0)] = -1e-12
        samples[("charge_vdrv", str(index), 0, 0)] = -2e-12
    return samples


def write(path, samples):
    lines = []
    for (kind, subframe, row, column), value in samples.items():
        values = value if isinstance(value, list) else [value]
        lines.append(" ".join([kind, subframe, str(row), str(column)] + [repr(v) for v in values]))
    path.write_text("\n".join(lines) + "\n")


def test_clean_pair_reads_zero_errors_and_known_energy():
    found = frame_check.figures(good_samples())
    assert found["frame_errors"] == 0 and found["read_errors"] == 0
    assert found["energy_pj"] == pytest.approx(3.6, rel=1e-9)
    assert found["driver_energy_pj"] == pytest.approx(7.2, rel=1e-9)


def test_one_bad_electrode_and_one_bad_read_are_counted():
    samples = good_samples()
    samples[("electrode", "B", 7, 3)] = VDD * plan.bit("B", 7, 3) + (0.15 if plan.bit("B", 7, 3) == 0 else -0.15)
    samples[("read", "A", 15, 2)] = VDD - samples[("read", "A", 15, 2)]
    found = frame_check.figures(samples)
    assert (found["electrode_errors"], found["read_errors"], found["frame_errors"]) == (1, 1, 2)


def test_electrode_just_inside_ten_percent_passes():
    samples = good_samples()
    samples[("electrode", "A", 0, 1)] = VDD * 0.91
    assert frame_check.figures(samples)["frame_errors"] == 0


def test_swapped_subframes_fail_every_electrode():
    samples = good_samples()
    for key, value in list(samples.items()):
        if key[0] == "electrode":
            samples[key] = VDD - value
    assert frame_check.figures(samples)["electrode_errors"] == 512


def test_supply_sinking_charge_gives_negative_energy():
    samples = good_samples()
    for index in range(3):
        samples[("charge_vdd", str(index), 0, 0)] = 1e-12
    assert frame_check.figures(samples)["energy_pj"] == pytest.approx(-3.6, rel=1e-9)


@pytest.mark.parametrize("first, second", [(-0.3, -0.05), (-0.05, -0.3)])
def test_ramp_extremes_pick_the_worst_in_either_order(first, second):
    samples = good_samples()
    samples[("ramp_min", "A", 0, 0)] = first
    samples[("ramp_min", "B", 9, 9)] = second
    samples[("ramp_max", "A", 3, 3)] = -first + 1.2
    samples[("ramp_max", "B", 4, 4)] = -second + 1.2
    found = frame_check.figures(samples)
    assert found["ramp_electrode_min_v"] == -0.3
    assert found["ramp_electrode_max_v"] == pytest.approx(1.5)


def test_unsettled_latch_prints_no_figure(tmp_path, capsys):
    samples = good_samples()
    samples[("latch", "A", 5, 5)] = [0.62, 0.58]
    write(tmp_path / "samples.txt", samples)
    assert frame_check.main(tmp_path) == 1
    assert "=" not in capsys.readouterr().out


def test_missing_sample_fails(tmp_path):
    samples = good_samples()
    del samples[("read", "B", 0, 4)]
    write(tmp_path / "samples.txt", samples)
    assert frame_check.main(tmp_path) == 1


def test_failed_measure_fails(tmp_path):
    samples = good_samples()
    samples[("read", "A", 0, 4)] = plan.MISSING
    write(tmp_path / "samples.txt", samples)
    assert frame_check.main(tmp_path) == 1


def test_generated_charge_refuses_a_failed_end(tmp_path):
    text = "\n".join(plan.frame_samples())
    assert text.count(f"if before = {plan.MISSING:g} | after = {plan.MISSING:g}") == 2 * len(plan.energy_windows())


def test_garbled_line_fails(tmp_path):
    write(tmp_path / "samples.txt", good_samples())
    with open(tmp_path / "samples.txt", "a") as handle:
        handle.write("electrode A 3 x 1.2\n")
    assert frame_check.main(tmp_path) == 1


def test_missing_file_fails(tmp_path):
    assert frame_check.main(tmp_path) == 1


def test_clean_file_prints_figures(tmp_path, capsys):
    write(tmp_path / "samples.txt", good_samples())
    assert frame_check.main(tmp_path) == 0
    printed = dict(re.findall(r"(\w+) = (\S+)", capsys.readouterr().out))
    assert float(printed["frame_errors"]) == 0 and float(printed["energy_pj"]) == pytest.approx(3.6, rel=1e-5)


# PIN PROGRAM
def test_every_pin_waveform_moves_forward_in_time():
    for pin in plan.INPUTS:
        times = [float(word[:-1]) for word in re.findall(r"(\d+(?:\.\d+)?n) ", plan.pwl(pin, plan.cycles(), plan.hold_edges()))]
        assert times == sorted(times) and len(set(times)) == len(times), pin


def level_at(pin, time):
    level = None
    for start, value in plan.levels(pin, plan.cycles(), plan.hold_edges()):
        if start <= time:
            level = value
    return level


def test_write_cycles_address_each_row_with_its_pattern():
    for start, kind, row, data in plan.cycles():
        middle = start + 12
        assert sum(level_at(f"a{bit}", middle) << bit for bit in range(4)) == row
        assert level_at("we", middle) == (kind == "write")
        assert level_at("wl_en", middle) == 1 and level_at("pre_n", middle) == 1 and level_at("pre_n", start + 2) == 0
        if kind == "write":
            events = plan.timeline()
            subframe = "A" if events["load_A"] <= start < events["hold_rise_A"] else "B"
            assert [level_at(f"d{column}", middle) for column in range(16)] == [plan.bit(subframe, row, column) for column in range(16)]
        else:
            assert level_at("sae", start + 17) == 1


def test_hold_is_high_only_in_the_displays():
    events = plan.timeline()
    for subframe in "AB":
        assert level_at("hold", events[f"hold_rise_{subframe}"] + 500) == 1
        assert level_at("hold", events[f"load_{subframe}"] + 100) == 0
        assert level_at("hold", events[f"ramp_{subframe}"] + 50) == 0


def test_generated_includes_are_current(tmp_path):
    plan.main(tmp_path)
    committed = Path(__file__).resolve().parents[1] / "benches" / "lib"
    for path in tmp_path.iterdir():
        assert path.read_text() == (committed / path.name).read_text(), path.name
