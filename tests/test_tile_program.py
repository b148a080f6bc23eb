import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tile_program as plan  # noqa: E402


def test_late_edges_keep_their_rise_time():
    line = plan.pwl("hold", [], [(120660.0, 1), (160660.0, 0)])
    assert "120660n {0*vdd} 120660.1n {1*vdd}" in line
    assert "160660n {1*vdd} 160660.1n {0*vdd}" in line
    assert "10000n {0*vdd} 10000.1n {1*vdd}" in plan.pwl("hold", [], plan.standby_hold_edges())


def test_every_pwl_time_rises():
    for program, edges in ((plan.cycles(), plan.hold_edges()), ([], plan.standby_hold_edges())):
        for pin in plan.INPUTS:
            words = plan.pwl(pin, program, edges).split("(")[1].rstrip(")").split()
            times = [float(word.rstrip("n")) for word in words[0::2]]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), pin


def test_every_read_expects_the_inverse_of_the_read_before():
    reads = [(row, kind) for start, kind, row, data in plan.cycles() if kind == "read"]
    words = [[plan.bit(subframe, row, column) for column in range(plan.COLUMNS)]
             for subframe, (row, kind) in zip("AABB", reads)]
    assert len(words) == 4
    for earlier, later in zip(words, words[1:]):
        assert all(a != b for a, b in zip(earlier, later))


def test_latches_start_from_the_inverse_of_the_first_load():
    lines = plan.latch_ic("xarray", lambda row, column: plan.bit("B", row, column))
    assert len(lines) == plan.ROWS * plan.COLUMNS
    first = {row: data for start, kind, row, data in reversed(plan.cycles()) if kind == "write" and start < plan.timeline()["hold_rise_A"]}
    for line in lines:
        row, quad, cell = map(int, re.match(r"\.ic v\(xarray\.xr(\d+)q(\d)_xc(\d)_q\)", line).groups())
        q_high = "_q)={vdd}" in line and "_qb)=0" in line
        q_low = "_q)=0" in line and "_qb)={vdd}" in line
        assert q_high != q_low
        assert q_high == (first[row][4 * quad + cell] == 0)


def test_parameter_sets_the_share_of_the_supply():
    line = plan.latch_ic("xarray", lambda row, column: "data")[0]
    assert line == ".ic v(xarray.xr0q0_xc0_q)={data*vdd} v(xarray.xr0q0_xc0_qb)={vdd-data*vdd}"


def test_macro_reads_alternate_and_cover_both_rows():
    reads = [(row, data) for start, kind, row, data in plan.macro_cycles() if kind == "read"]
    writes = {row: data for start, kind, row, data in plan.macro_cycles() if kind == "write"}
    assert [row for row, data in reads] == [0, 15, 0]
    assert all(data == writes[row] for row, data in reads)
    for (_, earlier), (_, later) in zip(reads, reads[1:]):
        assert all(a != b for a, b in zip(earlier, later))
    assert 0 < sum(plan.MACRO_WORD) < plan.COLUMNS


def test_macro_check_counts_the_wrong_level_of_each_bit():
    lines = plan.macro_samples()
    text = "\n".join(lines)
    start, kind, row, data = next(cycle for cycle in plan.macro_cycles() if cycle[1] == "read")
    one, zero = data.index(1), data.index(0)
    at = plan.ns(start + 19)
    for column, condition in ((one, "value > 1e+29 | value < 0.9 * level"), (zero, "value > 0.1 * level")):
        measure = f"meas tran value find v(q{column}) at={at}"
        assert measure in lines
        assert lines[lines.index(measure) + 1] == f"if {condition}"
    assert text.count("let errors = errors + 1") == 1 + 2 * plan.COLUMNS + 3 * plan.COLUMNS
    assert lines[-3] == "print errors"


def test_macro_latch_check_takes_the_sign_of_the_written_bit():
    lines = plan.macro_samples()
    for row, word in ((0, plan.MACRO_WORD), (15, [1 - value for value in plan.MACRO_WORD])):
        for column in (word.index(1), word.index(0)):
            cell = plan.macro_cell(row, column)
            position = next(n for n, line in enumerate(lines) if f"v({cell}.qb)" in line)
            sign = 1 if word[column] else -1
            assert lines[position + 1] == f"if vq > 1e+29 | vqb > 1e+29 | {sign} * (vq - vqb) < 0.9 * level"
