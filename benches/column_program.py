import re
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


def cell(row, column, top="xcol"):
    """A latch's flat name prefix: each bank's array is extracted flat below xcol.xcore.xbankK."""
    if not (0 <= row < ROWS and 0 <= column < COLUMNS):
        raise ValueError(f"no latch at row {row}, column {column}")
    bank, local = divmod(row, BANK_ROWS)
    return f"{top}.xcore.xbank{bank}.xarray.xr{local}q{column // 4}_xc{column % 4}"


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


def latch_ic(level=lambda row, column: 1, top="xcol"):
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("{vdd}", "0") if level(row, column) else ("0", "{vdd}")
            prefix = cell(row, column, top)
            lines.append(f".ic v({prefix}_q)={high} v({prefix}_qb)={low}")
    return lines


def saves(nodes, tops=("xcol",)):
    """Control lines saving the nodes and every latch of each column named in tops."""
    lines = ["save " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    for top in tops:
        prefix = LOOP_CELL.replace("xcol.", f"{top}.", 1)
        lines += grid([f"save v({prefix}_q) v({prefix}_qb)"])
    return lines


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
# must agree. The column's operating point does not converge, so the run starts under uic with
# the latches set by .ic. Each half's bit lines are then precharged once (pre_n low with a5 low,
# then with a5 high), so they float from VDD as after a cycle. Set to VDD by .ic alone, the
# start kicked them to about 1.4 V at ff. The states are short, because the solver does not
# stride at rest (steps of 0.6 to 6 ns at ff, about 2.5 s of CPU a nanosecond).
STATE = 200.0  # ns, each state
WINDOWS = ((100.0, 150.0), (150.0, 200.0))  # ns into a state
STANDBY_STEP = 100.0  # ns
SETTLED = 0.05
PRECHARGES = ((0.0, 0), (10.0, 1))  # ns, pre_n falls, and the level of a5


def standby_pin(pin):
    """A pin's source at rest, after the precharge of each half."""
    if pin == "pre_n":
        edges = [(start + 5, 1) for start, half in PRECHARGES] + [(start, 0) for start, half in PRECHARGES]
    elif pin == "a5":
        edges = [(start - 2, half) for start, half in PRECHARGES[1:]] + [(PRECHARGES[-1][0] + 8, 0)]
    else:
        return tile.pwl(pin, [], [])
    return tile.pwl(pin, [], edges)


def standby_stimulus():
    lines = [standby_pin(pin) for pin in INPUTS if pin not in HOLDS]
    lines.append(f"vsource_hold source_hold 0 pwl(0 0 {tile.ns(STATE)} 0 {tile.ns(STATE + tile.EDGE)} {{vdd}})")
    lines += [f"vtie_{pin} source_{pin} source_hold 0" for pin in HOLDS]
    lines += ["vsource_vcom source_vcom 0 {vito}", ".ic v(source_vcom)={vito} v(vcom)={vito}", ".param data=1"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            prefix = cell(row, column)
            lines.append(f".ic v({prefix}_q)={{data*vdd}} v({prefix}_qb)={{vdd-data*vdd}}")
    return lines


def standby_samples():
    # Vectors made before the first tran live in the constant plot, so they are still there after
    # the reset. One first made after a tran belongs to that plot and is lost with it.
    figures = [f"standby_{name}_{state}_ua" for name in ("ones", "zeros") for state in ("low", "high")]
    lines = [".control"] + saves(["v(vdd)", "v(charge_vdd)"]) + ["let bad = 0", "let worst = 0"] + [f"let {name} = 0" for name in figures]
    for data, name in ((1, "ones"), (0, "zeros")):
        if data == 0:
            lines += ["alterparam data=0", "reset"]
        lines += [f"tran 0.1n {tile.ns(2 * STATE)} 0 {tile.ns(STANDBY_STEP)} uic"]
        lines += tile.measured("level", f"find v(vdd) at={tile.ns(WINDOWS[0][0])}") + tile.counted("level > 10 | level < 0.5", "bad")
        for hold, state in ((0, "low"), (1, "high")):
            offset = hold * STATE
            at = tile.ns(offset + WINDOWS[0][0])
            sign = 1 if data else -1
            lines += grid(latch_measures(LOOP_CELL, at) + tile.counted(latch_failed(sign), "bad"))
            for index, (begin, end) in enumerate(WINDOWS):
                lines += tile.charge_between(f"window{index}", "vdd", offset + begin, offset + end, (end - begin) * 1e-9)
            lines += tile.counted(f"window0 > {MISSING / 10:g} | window1 > {MISSING / 10:g}", "bad")
            lines += tile.counted(f"abs(window0 - window1) > {SETTLED} * abs(window1)", "bad")
            lines += [f"let standby_{name}_{state}_ua = -window1 * 1e6", f"if standby_{name}_{state}_ua > worst",
                      f"  let worst = standby_{name}_{state}_ua", "end"]
    lines += ["echo \"latches, levels or windows wrong, or a measure failed: $&bad\"", "if bad = 0"]
    lines += [f"  print standby_{name}_{state}_ua" for name in ("ones", "zeros") for state in ("low", "high")]
    lines += ["  let standby_worst_ua = worst", "  print standby_worst_ua", "end"]
    return lines + ["rusage all", ".endc"]


# FRAME PAIR
# The tile's frame pair on 64 rows: every latch starts from .ic with the inverse of sub-frame
# A, then each sub-frame loads 64 rows, raises the four Hold pins together for the display,
# lowers them, reads one row on each side of both bank boundaries of the cut, and ramps VCOM
# while every electrode is held at VSS.
FRAME_READS = (0, 31, 32, 63)


def frame_reads(subframe):
    """Sub-frame B reads in the opposite order, so every read expects the inverse of the one before."""
    return FRAME_READS if subframe == "A" else FRAME_READS[::-1]


def frame_timeline():
    return tile.timeline(ROWS, len(FRAME_READS))


def frame_cycles():
    events = frame_timeline()
    found = []
    for subframe in "AB":
        for row in range(ROWS):
            data = [tile.bit(subframe, row, column) for column in range(COLUMNS)]
            found.append((events[f"load_{subframe}"] + row * CYCLE, "write", row, data))
        for index, row in enumerate(frame_reads(subframe)):
            data = [tile.bit(subframe, row, column) for column in range(COLUMNS)]
            found.append((events[f"read_{subframe}"] + index * CYCLE, "read", row, data))
    return found


def frame_windows():
    """(name, start, end) of each energy window: the pair less its read cycles."""
    events = frame_timeline()
    windows = []
    for subframe, after in (("A", "load_B"), ("B", "end")):
        name = subframe.lower()
        windows += [(f"load_{name}", events[f"load_{subframe}"], events[f"hold_rise_{subframe}"]),
                    (f"display_{name}", events[f"hold_rise_{subframe}"], events[f"read_{subframe}"]),
                    (f"ramp_{name}", events[f"ramp_{subframe}"], events[after])]
    return windows


def frame_stimulus():
    events = frame_timeline()
    program = frame_cycles()
    edges = [(events[f"hold_{edge}_{subframe}"], int(edge == "rise")) for subframe in "AB" for edge in ("rise", "fall")]
    lines = [tile.pwl(pin, program, []) for pin in INPUTS if pin not in HOLDS]
    lines.append(tile.pwl("hold", [], edges))
    lines += [f"vtie_{pin} source_{pin} source_hold 0" for pin in HOLDS]
    lines += [tile.vcom(events[f"ramp_{subframe}"] for subframe in "AB"), ".ic v(source_vcom)={vito} v(vcom)={vito}"]
    lines += [f".param frame_end={tile.ns(events['end'] + CYCLE)}"]
    nodes = (["vdd", "vdrv", "charge_vdd", "charge_vdrv"] + [f"q{column}" for column in range(COLUMNS)]
             + [pin for pin in PINS if pin.startswith("e")]
             + [f"{cell(row, column)}_{node}" for row in range(ROWS) for column in range(COLUMNS) for node in ("q", "qb")])
    return lines + [".save i(vsource_vdd) i(vsource_vdrv)"] + [".save " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]


def electrode_loop(body):
    """body inside a loop over every electrode of the column, with $row and $column."""
    numbers = lambda count: " ".join(str(index) for index in range(count))
    return [f"foreach row {numbers(ROWS)}", f"  foreach column {numbers(COLUMNS)}"] + [f"    {line}" for line in body] + ["  end", "end"]


def frame_samples():
    """Control lines writing samples.txt in the tile frame's format, read by benches/column_frame_check.py."""
    events = frame_timeline()
    lines = [".control"] + tile.supply_samples()
    for subframe in "AB":
        at = tile.ns(events[f"hold_rise_{subframe}"] - 1)
        lines += grid(latch_measures(LOOP_CELL, at) + [f"echo \"latch {subframe} $&row $&column $&vq $&vqb\" >> samples.txt"])
        at = tile.ns(events[f"hold_fall_{subframe}"] - 1)
        lines += electrode_loop(tile.measured("value", f"find v(e{{$row}}_{{$column}}) at={at}")
                                + [f"echo \"electrode {subframe} $row $column $&value\" >> samples.txt"])
        for index, row in enumerate(frame_reads(subframe)):
            at = tile.ns(events[f"read_{subframe}"] + index * CYCLE + 19)
            lines += [f"foreach column {' '.join(str(column) for column in range(COLUMNS))}"]
            lines += [f"  {line}" for line in tile.measured("value", f"find v(q{{$column}}) at={at}")]
            lines += [f"  echo \"read {subframe} {row} $column $&value\" >> samples.txt", "end"]
        start = events[f"ramp_{subframe}"]
        for kind in ("min", "max"):
            measure = f"{kind} v(e{{$row}}_{{$column}}) from={tile.ns(start)} to={tile.ns(start + tile.RAMP + CYCLE)}"
            lines += electrode_loop(tile.measured("value", measure) + [f"echo \"ramp_{kind} {subframe} $row $column $&value\" >> samples.txt"])

    # charge of each supply in each window, from the deck's integrators
    for supply in ("vdd", "vdrv"):
        for name, start, end in frame_windows():
            lines += tile.charge_between("value", supply, start, end) + [f"echo \"charge_{supply} {name} 0 0 $&value\" >> samples.txt"]
    return lines + ["rusage all", ".endc"]


# ROLLING UPDATE
# Every latch starts from .ic with the checkerboard and the four Hold pins rise together. Bank 0
# is then blanked, rows 0 and 15 take the inverse, and bank 0 is shown again, while banks 1 to 3
# keep displaying. Row 15 is the row next to bank 1, and the writes swing the upper bit lines
# that bank 1 shares.
ROLL_EDGE = 2.0  # ns, the four Hold pins rise
ROLL_BLANK = 40.0  # ns, hold0 falls and the window opens
ROLL_ROWS = (0, 15)
ROLL_END = 140.0  # ns, the window closes


def roll_cycles():
    start = ROLL_BLANK + CYCLE
    return [(start + index * CYCLE, "write", row, [tile.bit("B", row, column) for column in range(COLUMNS)])
            for index, row in enumerate(ROLL_ROWS)]


def roll_show():
    """hold0 rises again one cycle after the last reload."""
    return roll_cycles()[-1][0] + 2 * CYCLE


def roll_expected(row, column):
    """The bit each latch holds after the reload."""
    return tile.bit("B" if row in ROLL_ROWS else "A", row, column)


def roll_stimulus():
    lines = [tile.pwl(pin, roll_cycles(), []) for pin in INPUTS if pin not in HOLDS]
    lines.append(tile.pwl("hold0", [], [(ROLL_EDGE, 1), (ROLL_BLANK, 0), (roll_show(), 1)]))
    lines += [tile.pwl(pin, [], [(ROLL_EDGE, 1)]) for pin in HOLDS[1:]]
    lines += ["vsource_vcom source_vcom 0 {vito}", ".ic v(source_vcom)={vito} v(vcom)={vito}"]
    return lines + latch_ic(lambda row, column: tile.bit("A", row, column))


def latch_check(row, column, at, bit, total):
    sign = 1 if bit else -1
    return latch_measures(cell(row, column), at) + tile.counted(latch_failed(sign), total)


def roll_samples():
    displayed = [(row, column) for row in range(BANK_ROWS, ROWS) for column in range(COLUMNS)]
    nodes = ["v(vdd)", "v(hold0)"] + [f"v(e{row}_{column})" for row in range(ROWS) for column in range(COLUMNS)]
    lines = [".control"] + saves(nodes) + [f"tran 0.1n {tile.ns(ROLL_END)} 0 0.2n uic", "let bad = 0", "let errors = 0", "let worst = 0"]
    lines += tile.measured("level", f"find v(vdd) at={tile.ns(ROLL_BLANK - 1)}") + tile.counted(f"level > {MISSING / 10:g} | level < 0.5", "bad")

    # every latch holds the checkerboard before bank 0 is blanked
    before = tile.ns(ROLL_BLANK - 1)
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines += latch_check(row, column, before, tile.bit("A", row, column), "bad")

    # displayed electrodes through the window, the worst deviation from the level in either direction
    window = f"from={tile.ns(ROLL_BLANK)} to={tile.ns(ROLL_END)}"
    for row, column in displayed:
        target = f"{tile.bit('A', row, column)} * level"
        lines += tile.measured("high", f"max v(e{row}_{column}) {window}") + tile.measured("low", f"min v(e{row}_{column}) {window}")
        lines += tile.counted(f"high > {MISSING / 10:g} | low > {MISSING / 10:g}", "bad")
        lines += ["let deviation = high - " + target, f"if {target} - low > deviation", f"  let deviation = {target} - low", "end"]
        lines += ["if deviation > worst", "  let worst = deviation", "end"] + tile.counted("deviation > 0.1 * level")

    # after the reload, every latch and every electrode of bank 0
    after = tile.ns(ROLL_END - 1)
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines += latch_check(row, column, after, roll_expected(row, column), "errors")
    for row in range(BANK_ROWS):
        for column in range(COLUMNS):
            lines += tile.measured("value", f"find v(e{row}_{column}) at={after}")
            lines += tile.counted(f"abs(value - {roll_expected(row, column)} * level) > 0.1 * level")

    lines += ["echo \"levels, latches before the reload, or a measure failed: $&bad\"", "if bad = 0",
              "  let rolling_worst_mv = worst * 1000", "  let rolling_worst_pct = 100 * worst / level", "  let rolling_errors = errors",
              "  print rolling_worst_mv", "  print rolling_worst_pct", "  print rolling_errors", "end"]
    return lines + ["rusage all", ".endc"]


# CHAINED AGAINST STAR
# The star column is the column netlist with every bank's chain replaced by 16 stages fed from
# the bank's Hold pin. Each stage output carries what a chained stage drives, as in the tile's
# star: the next stage's input inverter and one row pitch of wire.
STAR_NAMES = {"column_bank": "column_bank_star", "hold_chain": "hold_star", "column_core": "column_core_star",
              "pixel_column": "pixel_column_star"}
PEAK_END = 8.0  # ns


def star_column(netlist):
    """The star subcircuits, from the text of ip/pixel_column.sp."""
    blocks, current = [], None
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in STAR_NAMES:
            current = []
        if current is not None:
            current.append(line)
        if words[:1] == [".ends"] and current is not None:
            blocks.append(current)
            current = None
    if len(blocks) != 3:
        raise ValueError(f"expected column_bank, column_core and pixel_column in the netlist, found {len(blocks)} blocks")
    pattern = re.compile(r"\b(" + "|".join(STAR_NAMES) + r")\b")
    lines = hold_star() + [""]
    for block in blocks:
        lines += [pattern.sub(lambda found: STAR_NAMES[found.group(1)], line) for line in block] + [""]
    return lines[:-1]


def hold_star():
    lines = tile.wrap(["hold"] + [f"holdb{row}" for row in range(BANK_ROWS)] + ["vdd", "vss"], ".subckt hold_star")
    lines += ["", "* HOLD STAGES FROM THE PIN"]
    lines += [f"xs{row} hold out{row} holdb{row} vdd vss hold_stage" for row in range(BANK_ROWS)]
    lines += ["", "* CHAIN LOADS"]
    for row in range(BANK_ROWS):
        lines += [f"xpl{row} sink{row} out{row} vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input",
                  f"xnl{row} sink{row} out{row} vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input",
                  f"xwl{row} out{row} vss cparasitic c=0.8f"]
    return lines + [".ends hold_star"]


def peak_harness():
    """Both columns, each on its own VDD source, with its own pin buffers and loads."""
    lines = ["* SUPPLIES", "* Each column has its own VDD source, so that each current is read alone.",
             "vsource_vdd vdd 0 {vdd}", "vsource_star vdd_star 0 {vdd}", "vsource_vdrv vdrv 0 {vdd}", "", "* PIN DRIVERS"]
    for prefix in ("", "s_"):
        lines += [f"xdrive_{prefix}{pin} {prefix}{pin} source_{pin} vdrv 0 sg13g2_buf_2" for pin in INPUTS]
    lines += ["", "* COMMON ELECTRODES", "rsource_vcom source_vcom vcom 50", "rsource_s_vcom source_vcom s_vcom 50", "", "* COLUMNS"]
    lines += tile.wrap(["vdd", "0"] + PINS[2:] + ["pixel_column"], "xcol")
    lines += tile.wrap(["vdd_star", "0"] + [f"s_{pin}" for pin in PINS[2:]] + ["pixel_column_star"], "xstar")
    lines += ["", "* LIQUID-CRYSTAL LOADS AND OUTPUT LOADS"]
    for prefix in ("", "s_"):
        lines += [f"c{prefix}{pin} {prefix}{pin} {prefix}vcom 5f" for pin in PINS if pin.startswith("e")]
        lines += [f"xload_{prefix}q{column} open_{prefix}q{column} {prefix}q{column} vdrv 0 sg13g2_buf_2" for column in range(COLUMNS)]
    return lines


def peak_stimulus():
    return hold_stimulus() + [".ic v(s_vcom)={vito}"] + latch_ic() + latch_ic(top="xstar")


def peak_samples():
    before = HOLD_EDGE - 0.05
    nodes = ["v(vdd)", "v(hold0)", "v(s_hold0)", "i(vsource_vdd)", "i(vsource_star)"]
    lines = [".control"] + saves(nodes, ("xcol", "xstar")) + [f"tran 20p {tile.ns(PEAK_END)} 0 20p uic", "let bad = 0"]
    lines += tile.measured("level", f"find v(vdd) at={tile.ns(before)}") + tile.counted(f"level > {MISSING / 10:g} | level < 0.5", "bad")

    # every latch of both columns holds its one before the edge
    for top in ("xcol", "xstar"):
        prefix = LOOP_CELL.replace("xcol.", f"{top}.", 1)
        lines += grid(latch_measures(prefix, tile.ns(before)) + tile.counted(latch_failed(1), "bad"))

    # supply currents are negative while sourcing, so each peak is a minimum
    for name, source in (("chain", "vsource_vdd"), ("star", "vsource_star")):
        lines += tile.measured(f"peak_{name}", f"min i({source}) from={tile.ns(HOLD_EDGE)} to={tile.ns(PEAK_END)}")
        lines += tile.counted(f"peak_{name} > {MISSING / 10:g} | peak_{name} >= 0", "bad")
        lines += tile.measured(f"idle_{name}", f"avg i({source}) from={tile.ns(before - 0.45)} to={tile.ns(before)}")
        lines += tile.counted(f"idle_{name} > {MISSING / 10:g}", "bad")
    lines += ["echo \"latches, level or a measure failed: $&bad\"", "if bad = 0",
              "  let column_peak_ratio_pct = 100 * peak_chain / peak_star", "  let column_peak_chain_ua = -1e6 * peak_chain",
              "  let column_peak_star_ua = -1e6 * peak_star", "  let column_idle_chain_ua = -1e6 * idle_chain",
              "  let column_idle_star_ua = -1e6 * idle_star"]
    lines += [f"  print column_{name}" for name in ("peak_ratio_pct", "peak_chain_ua", "peak_star_ua", "idle_chain_ua", "idle_star_ua")]
    return lines + ["end", "rusage all", ".endc"]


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
        "column_frame_stimulus.inc": frame_stimulus(),
        "column_frame_start.inc": latch_ic(lambda row, column: tile.bit("B", row, column)),
        "column_frame_samples.inc": frame_samples(),
        "column_rolling_stimulus.inc": roll_stimulus(),
        "column_rolling_samples.inc": roll_samples(),
        "column_star.sp": star_column((Path(__file__).parents[1] / "ip" / "pixel_column.sp").read_text()),
        "column_peak_harness.inc": peak_harness(),
        "column_peak_stimulus.inc": peak_stimulus(),
        "column_peak_samples.inc": peak_samples(),
    }
    for name, lines in files.items():
        (folder / name).write_text("\n".join(note + lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "lib")
