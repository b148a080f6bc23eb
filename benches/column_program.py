import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import tile_program as tile  # noqa: E402

BANKS = 4
BANK_ROWS = 16
ROWS = BANKS * BANK_ROWS
COLUMNS = 16
CYCLE = tile.CYCLE
START = tile.START
MISSING = tile.MISSING

HOLDS = [f"hold{bank}" for bank in range(BANKS)]
INPUTS = ([f"a{bit}" for bit in range(6)] + [f"d{column}" for column in range(COLUMNS)]
          + ["pre_n", "wl_en", "we", "sae"] + HOLDS)
PINS = (["vdd", "vss"] + [f"a{bit}" for bit in range(6)] + [f"d{column}" for column in range(COLUMNS)]
        + [f"q{column}" for column in range(COLUMNS)] + ["pre_n", "wl_en", "we", "sae"] + HOLDS
        + [f"e{row}_{column}" for row in range(ROWS) for column in range(COLUMNS)])

WORD = tile.MACRO_WORD
INVERSE = [1 - value for value in WORD]


def cell(row, column):
    """A latch's flat name prefix: each bank's array is extracted flat below xcol.xcore.xbankK."""
    if not (0 <= row < ROWS and 0 <= column < COLUMNS):
        raise ValueError(f"no latch at row {row}, column {column}")
    bank, local = divmod(row, BANK_ROWS)
    return f"xcol.xcore.xbank{bank}.xarray.xr{local}q{column // 4}_xc{column % 4}"


# HARNESS
def harness():
    lines = ["* SUPPLIES", "vsource_vdd vdd 0 {vdd}", "vsource_vdrv vdrv 0 {vdd}", "", "* PIN DRIVERS"]
    lines += [f"xdrive_{pin} {pin} source_{pin} vdrv 0 sg13g2_buf_2" for pin in INPUTS]
    lines += ["", "* COMMON ELECTRODE", "rsource_vcom source_vcom vcom 50", "", "* COLUMN"]
    lines += tile.wrap(["vdd", "0"] + PINS[2:] + ["pixel_column"], "xcol")
    lines += ["", "* LIQUID-CRYSTAL LOADS AND OUTPUT LOADS"]
    lines += [f"c{pin} {pin} vcom 5f" for pin in PINS if pin.startswith("e")]
    lines += [f"xload_q{column} open_q{column} q{column} vdrv 0 sg13g2_buf_2" for column in range(COLUMNS)]
    return lines


def latch_ic(level=lambda row, column: 1):
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("{vdd}", "0") if level(row, column) else ("0", "{vdd}")
            lines.append(f".ic v({cell(row, column)}_q)={high} v({cell(row, column)}_qb)={low}")
    return lines


def saves(nodes):
    """Control lines saving the nodes and every latch of the column."""
    lines = ["save " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    return lines + grid([f"save v({LOOP_CELL}_q) v({LOOP_CELL}_qb)"])


LOOP_CELL = "xcol.xcore.xbank{$bank}.xarray.xr{$local}q{$quad}_xc{$cell}"


def grid(body, skip_rows=()):
    """body inside a loop over every latch of the column, with $bank, $local, $quad, $cell and the
    vectors row and column. Rows in skip_rows are left out."""
    numbers = lambda count: " ".join(str(index) for index in range(count))
    head = [f"foreach bank {numbers(BANKS)}", f"  foreach local {numbers(BANK_ROWS)}",
            "    let row = $bank * 16 + $local", f"    foreach quad {numbers(COLUMNS // 4)}",
            "      foreach cell 0 1 2 3", "        let column = $quad * 4 + $cell"]
    kept = " & ".join(f"row <> {row}" for row in skip_rows)
    if kept:
        head += [f"        if {kept}"]
        body = ["  " + line for line in body] + ["end"]
    return head + [f"        {line}" for line in body] + ["      end", "    end", "  end", "end"]


def latch_measures(prefix, at):
    """vq and vqb of the latch at prefix at the given time, each from a failing sentinel."""
    return tile.measured("vq", f"find v({prefix}_q) at={at}") + tile.measured("vqb", f"find v({prefix}_qb) at={at}")


def latch_failed(sign):
    return f"vq > {MISSING / 10:g} | vqb > {MISSING / 10:g} | {sign} * (vq - vqb) < 0.9 * level"


# WRITE AND READ
# Rows 0 and 32 take the word, rows 31 and 63 its inverse, so both halves and every bank edge
# are written. The reads alternate between the two words, so a stale sense amplifier or output
# shows. The read of row 31 is followed by a write to row 40 in the lower half, during which q
# must still hold row 31's word: the output select is latched at the sae rise (design review R27).
RW_PROGRAM = [("write", 0, WORD), ("write", 31, INVERSE), ("write", 32, WORD), ("write", 63, INVERSE),
              ("read", 0, WORD), ("read", 31, INVERSE), ("write", 40, WORD), ("read", 32, WORD),
              ("read", 63, INVERSE)]
HELD_AT = 10.0  # ns into the cycle after the read of row 31


def rw_cycles():
    return [(START + index * CYCLE, kind, row, data) for index, (kind, row, data) in enumerate(RW_PROGRAM)]


def rw_expected():
    """The word each latch holds at the end: written rows their last word, every other row ones."""
    words = {row: data for kind, row, data in RW_PROGRAM if kind == "write"}
    return lambda row, column: words[row][column] if row in words else 1


def rw_samples():
    program = rw_cycles()
    end = program[-1][0] + CYCLE
    expected = rw_expected()
    lines = [".control"] + saves(["v(vdd)"] + [f"v(q{column})" for column in range(COLUMNS)])
    lines += [f"tran 0.1n {tile.ns(end)} 0 1n uic", "let errors = 0"] + tile.measured("level", f"find v(vdd) at={tile.ns(START)}")
    lines += tile.counted(f"level > {MISSING / 10:g}")

    # every latch of the column after the last cycle, written rows one by one
    at = tile.ns(end - 1)
    written = sorted({row for kind, row, data in RW_PROGRAM if kind == "write"})
    lines += grid(latch_measures(LOOP_CELL, at) + tile.counted(latch_failed(1)), written)
    for row in written:
        for column in range(COLUMNS):
            lines += latch_measures(cell(row, column), at)
            lines += tile.counted(latch_failed(1 if expected(row, column) else -1))

    # q at the end of each read, and row 31's word still on q into the next cycle
    checks = [(start + 19, data) for start, kind, row, data in program if kind == "read"]
    after = next(index for index, (start, kind, row, data) in enumerate(program) if kind == "read" and row == 31)
    checks.append((program[after + 1][0] + HELD_AT, program[after][3]))
    for when, data in checks:
        lines += tile.q_checks(when, data)
    return lines + ["print errors", "rusage all", ".endc"]


def rw_stimulus():
    program = rw_cycles()
    lines = [tile.pwl(pin, program, []) for pin in INPUTS]
    return lines + ["vsource_vcom source_vcom 0 {vito}", ".ic v(source_vcom)={vito} v(vcom)={vito}"]


# HOLD EDGE
# The four Hold pins rise together from one source, every latch at one. The last row of each
# bank is timed from the pin to its slowest electrode at 0.9 VDD.
HOLD_EDGE = 2.0  # ns
HOLD_END = 12.5  # ns, the limit is 10 ns from the pin at 2 ns
LAST_ROWS = [bank * BANK_ROWS + BANK_ROWS - 1 for bank in range(BANKS)]


def hold_stimulus():
    lines = [tile.pwl(pin, [], []) for pin in INPUTS if pin not in HOLDS]
    lines.append(f"vsource_hold source_hold 0 pwl(0 0 {tile.ns(HOLD_EDGE)} 0 {tile.ns(HOLD_EDGE + tile.EDGE)} {{vdd}})")
    lines += [f"vtie_{pin} source_{pin} source_hold 0" for pin in HOLDS]
    return lines + ["vsource_vcom source_vcom 0 {vito}", ".ic v(source_vcom)={vito} v(vcom)={vito}"]


def hold_samples():
    before = HOLD_EDGE - 0.05
    nodes = ["v(vdd)", "v(vcom)", "v(hold0)"] + [f"v(e{row}_{column})" for row in LAST_ROWS for column in range(COLUMNS)]
    lines = [".control"] + saves(nodes) + [f"tran 50p {tile.ns(HOLD_END)} 0 0.25n uic", "let bad = 0"]
    lines += tile.measured("level", f"find v(vdd) at={tile.ns(before)}")
    lines += [f"if level > {MISSING / 10:g}", "  let level = 0", "end", "let half = 0.5 * level", "let high = 0.9 * level"]
    lines += tile.counted("level < 0.5", "bad")

    # every latch holds its one, and the last rows sit at VSS, before the edge
    at = tile.ns(before)
    lines += grid(latch_measures(LOOP_CELL, at) + tile.counted(latch_failed(1), "bad"))
    for row in LAST_ROWS:
        for column in range(COLUMNS):
            lines += tile.measured("value", f"max v(e{row}_{column}) from={tile.ns(before - 0.45)} to={tile.ns(before)}")
            lines += tile.counted("value > 0.1 * level", "bad")

    # pin and electrode times
    lines += tile.measured("t_pin", f"when v(hold0)=$&half rise=1 from={tile.ns(before)}") + tile.counted("t_pin > 1", "bad")
    for row in LAST_ROWS:
        lines += ["let slowest = 0"]
        for column in range(COLUMNS):
            lines += tile.measured("t_el", f"when v(e{row}_{column})=$&high rise=1 from={tile.ns(before)}")
            lines += ["if t_el > slowest", "  let slowest = t_el", "end"]
        lines += [f"let row{row}_t90_ns = (slowest - t_pin) * 1e9"]
    lines += ["echo \"latches or electrodes wrong before the edge, or a measure failed: $&bad\"", "if bad = 0"]
    lines += [f"  print row{row}_t90_ns" for row in LAST_ROWS]
    return lines + ["end", "rusage all", ".endc"]



# STANDBY
# Every pin at rest, all ones and then all zeros, with the four Hold pins low for the first state
# and high for the second. The supply current is read in two windows late in each state, which
# must agree, because the bit lines and vh settle slowly under uic.
STATE = tile.STATE
WINDOWS = tile.WINDOWS
SETTLED = 0.05


def standby_stimulus():
    lines = [tile.pwl(pin, [], []) for pin in INPUTS if pin not in HOLDS]
    lines.append(f"vsource_hold source_hold 0 pwl(0 0 {tile.ns(STATE)} 0 {tile.ns(STATE + tile.EDGE)} {{vdd}})")
    lines += [f"vtie_{pin} source_{pin} source_hold 0" for pin in HOLDS]
    lines += ["vsource_vcom source_vcom 0 {vito}", ".ic v(source_vcom)={vito} v(vcom)={vito}", ".param data=1"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            prefix = cell(row, column)
            lines.append(f".ic v({prefix}_q)={{data*vdd}} v({prefix}_qb)={{vdd-data*vdd}}")
    return lines


def standby_samples():
    lines = [".control"] + saves(["v(vdd)", "i(vsource_vdd)"]) + ["let bad = 0", "let worst = 0"]
    for data, name in ((1, "ones"), (0, "zeros")):
        if data == 0:
            lines += ["alterparam data=0", "reset"]
        lines += [f"tran 0.1n {tile.ns(2 * STATE)} 0 {tile.ns(tile.STANDBY_STEP)} uic"]
        lines += tile.measured("level", f"find v(vdd) at={tile.ns(WINDOWS[0][0])}") + tile.counted("level > 10 | level < 0.5", "bad")
        for hold, state in ((0, "low"), (1, "high")):
            offset = hold * STATE
            at = tile.ns(offset + WINDOWS[0][0])
            sign = 1 if data else -1
            lines += grid(latch_measures(LOOP_CELL, at) + tile.counted(latch_failed(sign), "bad"))
            for index, (begin, end) in enumerate(WINDOWS):
                lines += tile.measured(f"window{index}", f"avg i(vsource_vdd) from={tile.ns(offset + begin)} to={tile.ns(offset + end)}")
            lines += tile.counted(f"window0 > {MISSING / 10:g} | window1 > {MISSING / 10:g}", "bad")
            lines += tile.counted(f"abs(window0 - window1) > {SETTLED} * abs(window1)", "bad")
            lines += [f"let standby_{name}_{state}_ua = -window1 * 1e6", f"if standby_{name}_{state}_ua > worst",
                      f"  let worst = standby_{name}_{state}_ua", "end"]
    lines += ["echo \"latches, levels or windows wrong, or a measure failed: $&bad\"", "if bad = 0"]
    lines += [f"  print standby_{name}_{state}_ua" for name in ("ones", "zeros") for state in ("low", "high")]
    lines += ["  let standby_worst_ua = worst", "  print standby_worst_ua", "end"]
    return lines + ["rusage all", ".endc"]


def main(folder):
    folder = Path(folder)
    note = ["* Generated by benches/column_program.py; edit that file and run it again."]
    files = {
        "column_harness.inc": harness(),
        "column_ones.inc": latch_ic(),
        "column_rw_stimulus.inc": rw_stimulus(),
        "column_rw_samples.inc": rw_samples(),
        "column_hold_stimulus.inc": hold_stimulus(),
        "column_hold_samples.inc": hold_samples(),
        "column_standby_stimulus.inc": standby_stimulus(),
        "column_standby_samples.inc": standby_samples(),
    }
    for name, lines in files.items():
        (folder / name).write_text("\n".join(note + lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "lib")
