import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import column_program as plan  # noqa: E402


def test_latch_names_follow_bank_and_quad():
    assert plan.cell(0, 0) == "xcol.xcore.xbank0.xarray.xr0q0_xc0"
    assert plan.cell(40, 5) == "xcol.xcore.xbank2.xarray.xr8q1_xc1"
    assert plan.cell(63, 15) == "xcol.xcore.xbank3.xarray.xr15q3_xc3"


def test_latch_outside_the_column_is_refused():
    with pytest.raises(ValueError):
        plan.cell(64, 0)
    with pytest.raises(ValueError):
        plan.cell(0, 16)


def level_at(pin, program, time):
    level = None
    for when, value in plan.tile.levels(pin, program, []):
        if when <= time:
            level = value
    return level


def test_address_pins_select_the_bank_and_the_half():
    program = plan.rw_cycles()
    for start, kind, row, data in program:
        assert level_at("a5", program, start + 1) == row // 32
        assert level_at("a4", program, start + 1) == (row // 16) % 2
        assert level_at("a0", program, start + 1) == row % 2


def test_halves_alternate_so_both_strips_are_used():
    rows = [row for start, kind, row, data in plan.rw_cycles()]
    assert rows == [0, 31, 32, 63, 0, 31, 40, 32, 63]
    halves = [row // 32 for row in rows]
    assert 0 in halves and 1 in halves


def test_every_read_expects_the_inverse_of_the_read_before():
    reads = [data for start, kind, row, data in plan.rw_cycles() if kind == "read"]
    assert len(reads) == 4
    for earlier, later in zip(reads, reads[1:]):
        assert all(a != b for a, b in zip(earlier, later))


def test_expected_words_follow_the_writes():
    expected = plan.rw_expected()
    assert [expected(0, column) for column in range(16)] == plan.WORD
    assert [expected(31, column) for column in range(16)] == plan.INVERSE
    assert [expected(40, column) for column in range(16)] == plan.WORD
    assert all(expected(5, column) == 1 for column in range(16))
    assert 0 < sum(plan.WORD) < 16


def test_q_is_checked_ten_ns_into_the_write_after_the_row_31_read():
    lines = plan.rw_samples()
    start = plan.START + 6 * plan.CYCLE
    assert plan.rw_cycles()[6][1:3] == ("write", 40)
    held = [index for index, line in enumerate(lines) if f"at={start + 10:g}n" in line]
    assert len(held) == 16
    for column, index in enumerate(held):
        assert f"v(q{column})" in lines[index]
        check = lines[index + 1]
        if plan.INVERSE[column]:
            assert "value < 0.9 * level" in check
        else:
            assert check == "if value > 0.1 * level"


def test_written_latches_are_checked_with_their_sign():
    lines = "\n".join(plan.rw_samples())
    for row in (0, 31):
        for column in (0, 1):
            prefix = re.escape(plan.cell(row, column))
            sign = 1 if plan.rw_expected()(row, column) else -1
            pattern = rf"meas tran vqb find v\({prefix}_qb\) at=199n\nif vq > 1e\+29 \| vqb > 1e\+29 \| {sign} \* \(vq - vqb\)"
            assert re.search(pattern, lines), (row, column)
    assert "if row <> 0 & row <> 31 & row <> 32 & row <> 40 & row <> 63" in lines


def test_hold_pins_are_tied_to_one_edge():
    lines = plan.hold_stimulus()
    assert sum(line.startswith("vtie_hold") for line in lines) == 4
    edge = next(line for line in lines if line.startswith("vsource_hold "))
    assert "2n 0 2.1n {vdd}" in edge
    assert not any(line.startswith("vsource_hold0") for line in lines)


def test_hold_times_are_printed_only_when_nothing_failed():
    lines = plan.hold_samples()
    gate = lines.index("if bad = 0")
    assert lines[gate + 1:gate + 5] == [f"  print row{row}_t90_ns" for row in (15, 31, 47, 63)]
    assert any("let t_pin = 1e+30" == line for line in lines)
    assert "counted" not in "\n".join(lines)


def test_generated_files_match_the_generator(tmp_path):
    plan.main(tmp_path)
    committed = Path(__file__).resolve().parents[1] / "benches" / "lib"
    for path in sorted(tmp_path.iterdir()):
        assert path.read_text() == (committed / path.name).read_text(), path.name


def test_standby_reads_both_states_of_both_data_and_checks_settling():
    lines = plan.standby_samples()
    text = "\n".join(lines)
    assert text.count("find v(charge_vdd)") == 16
    assert text.count("let window1 = (after - before) / 5e-08") == 4
    assert "find v(charge_vdd) at=300n" in text and "find v(charge_vdd) at=400n" in text
    assert text.count("abs(window0 - window1) > 0.05 * abs(window1)") == 4
    assert lines.index("alterparam data=0") > lines.index("let standby_ones_high_ua = -window1 * 1e6")


def test_standby_latches_are_checked_with_the_sign_of_the_data():
    text = "\n".join(plan.standby_samples())
    ones, zeros = text.split("alterparam data=0")
    assert "1 * (vq - vqb) < 0.9 * level" in ones and "-1 * (vq - vqb)" not in ones
    assert "-1 * (vq - vqb) < 0.9 * level" in zeros


def test_standby_figures_only_when_nothing_failed():
    lines = plan.standby_samples()
    gate = lines.index("if bad = 0")
    assert "  print standby_worst_ua" in lines[gate:]
    assert not any(line.strip().startswith("print") for line in lines[:gate])


def test_standby_hold_pins_rise_at_the_second_state():
    lines = plan.standby_stimulus()
    edge = next(line for line in lines if line.startswith("vsource_hold "))
    assert "200n 0 200.1n {vdd}" in edge
    assert not any("bl_upper" in line for line in lines)


def test_standby_precharges_each_half_once_then_rests():
    lines = plan.standby_stimulus()
    sources = {line.split()[0]: line for line in lines if line.startswith("vsource_")}
    assert sources["vsource_pre_n"].endswith("pwl(0 {0*vdd} 5n {0*vdd} 5.1n {1*vdd} 10n {1*vdd} 10.1n {0*vdd} 15n {0*vdd} 15.1n {1*vdd})")
    assert sources["vsource_a5"].endswith("pwl(0 {0*vdd} 8n {0*vdd} 8.1n {1*vdd} 18n {1*vdd} 18.1n {0*vdd})")
    assert sources["vsource_we"].endswith("pwl(0 {0*vdd})") and sources["vsource_wl_en"].endswith("pwl(0 {0*vdd})")
    assert sum(line.startswith("vtie_hold") for line in lines) == 4
    assert ".ic v(xcol.xcore.xbank3.xarray.xr15q3_xc3_q)={data*vdd} v(xcol.xcore.xbank3.xarray.xr15q3_xc3_qb)={vdd-data*vdd}" in lines


# FRAME PAIR
def test_frame_loads_every_row_of_both_subframes_before_its_display():
    events = plan.frame_timeline()
    for subframe in "AB":
        writes = [(start, row, data) for start, kind, row, data in plan.frame_cycles()
                  if kind == "write" and events[f"load_{subframe}"] <= start < events[f"hold_rise_{subframe}"]]
        assert [row for start, row, data in writes] == list(range(64))
        assert all(data == [plan.tile.bit(subframe, row, column) for column in range(16)] for start, row, data in writes)
    assert events["end"] == 5020.0


def test_frame_pins_address_each_row():
    program = plan.frame_cycles()
    for start, kind, row, data in program:
        assert sum(level_at(f"a{bit}", program, start + 12) << bit for bit in range(6)) == row
        assert level_at("we", program, start + 12) == (kind == "write")


def test_frame_reads_alternate_and_cross_the_cut():
    reads = [(row, data) for start, kind, row, data in plan.frame_cycles() if kind == "read"]
    assert [row for row, data in reads] == [0, 31, 32, 63, 63, 32, 31, 0]
    for (_, earlier), (_, later) in zip(reads, reads[1:]):
        assert all(a != b for a, b in zip(earlier, later))


def test_frame_windows_leave_out_the_reads_only():
    events = plan.frame_timeline()
    windows = plan.frame_windows()
    assert [name for name, start, end in windows] == ["load_a", "display_a", "ramp_a", "load_b", "display_b", "ramp_b"]
    covered = sum(end - start for name, start, end in windows)
    assert covered == events["end"] - events["load_A"] - 2 * len(plan.FRAME_READS) * plan.CYCLE
    for (_, _, end), (_, start, _) in zip(windows, windows[1:]):
        assert start >= end


def test_frame_hold_pins_rise_together_and_vcom_ramps():
    lines = plan.frame_stimulus()
    hold = next(line for line in lines if line.startswith("vsource_hold "))
    assert "1300n {0*vdd} 1300.1n {1*vdd} 2300n {1*vdd} 2300.1n {0*vdd} 3800n" in hold
    assert sum(line.startswith("vtie_hold") for line in lines) == 4
    vcom = next(line for line in lines if line.startswith("vsource_vcom"))
    assert "2400n {vito} 2500n {vdd-vito}" in vcom and "4900n {vdd-vito} 5000n {vito}" in vcom


def test_frame_charge_refuses_a_failed_end():
    text = "\n".join(plan.frame_samples())
    assert text.count("if before = 1e+30 | after = 1e+30") == 2 * len(plan.frame_windows())


# ROLLING UPDATE
def test_rolling_reloads_two_rows_of_bank_0_with_the_inverse_while_blanked():
    program = plan.roll_cycles()
    assert [(kind, row) for start, kind, row, data in program] == [("write", 0), ("write", 15)]
    for start, kind, row, data in program:
        assert plan.ROLL_BLANK < start and start + plan.CYCLE < plan.roll_show() < plan.ROLL_END
        assert data == [1 - plan.tile.bit("A", row, column) for column in range(16)]
        assert level_at("a4", program, start + 12) == 0 and level_at("a5", program, start + 12) == 0
    assert plan.roll_expected(15, 3) != plan.tile.bit("A", 15, 3)
    assert plan.roll_expected(16, 3) == plan.tile.bit("A", 16, 3)


def test_rolling_blanks_bank_0_only():
    lines = plan.roll_stimulus()
    sources = {line.split()[0]: line for line in lines if line.startswith("vsource_hold")}
    assert "40n {1*vdd} 40.1n {0*vdd} 120n {0*vdd} 120.1n {1*vdd}" in sources["vsource_hold0"]
    for bank in (1, 2, 3):
        assert sources[f"vsource_hold{bank}"].endswith("pwl(0 {0*vdd} 2n {0*vdd} 2.1n {1*vdd})")
    assert not any(line.startswith("vtie_") for line in lines)


def test_rolling_deviation_is_taken_both_ways_on_displayed_rows_only():
    text = "\n".join(plan.roll_samples())
    assert "max v(e16_0) from=40n to=140n" in text and "min v(e63_15) from=40n to=140n" in text
    assert "max v(e15_0) from=" not in text
    high_level = "let deviation = high - 1 * level\nif 1 * level - low > deviation"
    low_level = "let deviation = high - 0 * level\nif 0 * level - low > deviation"
    assert high_level in text and low_level in text


def test_rolling_figures_only_when_nothing_failed():
    lines = plan.roll_samples()
    gate = lines.index("if bad = 0")
    assert {"  print rolling_worst_mv", "  print rolling_worst_pct", "  print rolling_errors"} <= set(lines[gate:])
    assert not any(line.strip().startswith("print") for line in lines[:gate])


# CHAINED AGAINST STAR
NETLIST = (Path(__file__).resolve().parents[1] / "ip" / "pixel_column.sp").read_text()


def test_star_column_feeds_every_stage_from_its_bank_pin():
    lines = plan.star_column(NETLIST)
    text = "\n".join(lines)
    assert all(f"xs{row} hold out{row} holdb{row} vdd vss hold_stage" in lines for row in range(16))
    assert "hold_chain" not in text and "column_strip" in text and ".subckt column_strip" not in text
    assert text.count("column_bank_star") == 6 and ".subckt pixel_column_star" in text
    assert text.count("cparasitic c=0.8f") == 16


def test_star_column_refuses_a_netlist_without_the_column():
    with pytest.raises(ValueError):
        plan.star_column(NETLIST.replace(".subckt column_core", ".subckt renamed_core"))


def test_peak_sets_both_columns_and_gates_its_figures():
    stimulus = plan.peak_stimulus()
    assert ".ic v(xstar.xcore.xbank3.xarray.xr15q3_xc3_q)={vdd} v(xstar.xcore.xbank3.xarray.xr15q3_xc3_qb)=0" in stimulus
    assert ".ic v(xcol.xcore.xbank0.xarray.xr0q0_xc0_q)={vdd} v(xcol.xcore.xbank0.xarray.xr0q0_xc0_qb)=0" in stimulus
    lines = plan.peak_samples()
    gate = lines.index("if bad = 0")
    assert "  let column_peak_ratio_pct = 100 * peak_chain / peak_star" in lines[gate:]
    assert "meas tran peak_star min i(vsource_star) from=2n to=8n" in lines
    assert sum("xstar.xcore.xbank{$bank}" in line for line in lines) == 3


def test_standby_figures_exist_before_the_first_run():
    lines = plan.standby_samples()
    first = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    for name in ("ones_low", "ones_high", "zeros_low", "zeros_high"):
        assert f"let standby_{name}_ua = 0" in lines[:first]
