import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_plots as plots  # noqa: E402


def test_wrdata_columns():
    time, waves = plots.read_wrdata(CASES / "plots_wrdata.txt", ["first", "second"])
    assert time == [0.0, 1e-9, 2e-9]
    assert waves["first"] == [0.1, 0.3, 0.5]
    assert waves["second"] == [2.0, 4.0, 8.0]


def test_wrdata_wrong_vector_count_fails():
    with pytest.raises(plots.RunDataError):
        plots.read_wrdata(CASES / "plots_wrdata.txt", ["only"])


def test_wrdata_garbled_and_missing_fail(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 nan 1e-9 3\n")
    with pytest.raises(plots.RunDataError):
        plots.read_wrdata(bad, ["a", "b"])
    shifted = tmp_path / "shifted.txt"
    shifted.write_text("0 1 0 2\n1e-9 1 2e-9 3\n")
    with pytest.raises(plots.RunDataError):
        plots.read_wrdata(shifted, ["a", "b"])
    with pytest.raises(plots.RunDataError):
        plots.read_wrdata(tmp_path / "absent.txt", ["a", "b"])


def test_samples_by_temperature():
    samples = plots.read_samples(CASES / "plots_values.csv", "write_margin")
    assert samples == {0.0: [385.6, 326.6], 85.0: [441.6]}
    assert plots.read_samples(CASES / "plots_values.csv", "read_snm") == {85.0: [133.6]}


def test_samples_missing_row_or_garbled_value_fails(tmp_path):
    with pytest.raises(plots.RunDataError):
        plots.read_samples(CASES / "plots_values.csv", "write_margin_1v0")
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nread_snm,tt temp=0 vdd=1.08 sample 1,,mV,schematic\n")
    with pytest.raises(plots.RunDataError):
        plots.read_samples(bad, "read_snm")


def test_model_frame_needs_its_columns(tmp_path):
    frame = tmp_path / "model_frame.csv"
    frame.write_text("time_ns,vcom_v\n0,2.4\n")
    with pytest.raises(plots.RunDataError):
        plots.read_model_frame(frame)


def test_every_plot_from_a_run_folder(tmp_path):
    run = tmp_path / "spec"
    (run / "hold" / "tt").mkdir(parents=True)
    (run / "peak" / "tt").mkdir(parents=True)
    (run / "model" / "tt").mkdir(parents=True)
    lines = []
    for step in range(50):
        time = step * 0.2e-9
        values = [1.2 * (time > 2e-9)] + [1.2 * (time < 2.2e-9 + r * 0.2e-9) for r in range(16)]
        values.append(1.2 * (1 - math.exp(-max(0.0, time - 5.5e-9) / 0.4e-9)))
        lines.append(" ".join(f"{time:e} {value:e}" for value in values))
    (run / "hold" / "tt" / "hold_rows.txt").write_text("\n".join(lines) + "\n")
    (run / "peak" / "tt" / "peak_currents.txt").write_text(
        "\n".join(f"{k * 1e-10:e} {-1e-4 * k:e} {k * 1e-10:e} {-4e-4 * k:e}" for k in range(80)) + "\n")
    (run / "model" / "tt" / "model_frame.csv").write_text(
        "time_ns,electrode_0_0_v,vcom_v\n0,0,2.4\n1000000,0,2.4\n1000500,1.2,-1.2\n2000000,1.2,-1.2\n")
    shutil.copy(CASES / "plots_values.csv", run / "values.csv")
    with open(run / "values.csv", "a") as stream:
        stream.write("read_snm,tt temp=0 vdd=1.08 sample 1,160.9,mV,schematic\n")
    for name, plot in plots.PLOTS.items():
        plot(run, tmp_path / name)
        assert (tmp_path / name).stat().st_size > 5000
