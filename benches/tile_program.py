import sys
from pathlib import Path

ROWS = COLUMNS = 16
CYCLE = 20.0  # ns, 50 MHz
START = 20.0  # power-up settling before the first write
DISPLAY = 1000.0
RAMP = 100.0
EDGE = 0.1  # ns, pin source edges ahead of the kit buffers
STATE = 10000.0  # ns, each standby state
WINDOWS = ((5000.0, 7500.0), (7500.0, 10000.0))  # ns into a standby state

INPUTS = [f"a{bit}" for bit in range(4)] + [f"d{column}" for column in range(COLUMNS)] + ["pre_n", "wl_en", "we", "sae", "hold"]


def ns(time):
    """Ten significant digits, so a 0.1 ns edge late in a long run keeps its width."""
    return f"{time:.10g}n"


def bit(subframe, row, column):
    """Checkerboard in sub-frame A, its inverse in sub-frame B."""
    value = (row + column) % 2
    return value if subframe == "A" else 1 - value


def read_rows(subframe):
    """Sub-frame B reads row 15 first, so every read expects the inverse of the word before it."""
    return (0, ROWS - 1) if subframe == "A" else (ROWS - 1, 0)


# FRAME PAIR
# Every latch starts from .ic with the inverse of sub-frame A, so that every cell flips in
# the first counted load. Each sub-frame: 16 write cycles, Hold high for the display, Hold
# low, two reads, then the VCOM ramp while every electrode is held at VSS.
def timeline(rows=ROWS, reads=2):
    events, time = {}, START
    for subframe in "AB":
        events[f"load_{subframe}"] = time
        time += rows * CYCLE
        events[f"hold_rise_{subframe}"] = time
        time += DISPLAY
        events[f"hold_fall_{subframe}"] = time
        time += CYCLE
        events[f"read_{subframe}"] = time
        time += reads * CYCLE
        events[f"ramp_{subframe}"] = time
        time += RAMP + CYCLE
    events["end"] = time
    return events


def cycles():
    """(start, kind, row, data) of every memory cycle of the frame pair."""
    events = timeline()
    found = []
    for subframe in "AB":
        for row in range(ROWS):
            found.append((events[f"load_{subframe}"] + row * CYCLE, "write", row, [bit(subframe, row, column) for column in range(COLUMNS)]))
        for index, row in enumerate(read_rows(subframe)):
            found.append((events[f"read_{subframe}"] + index * CYCLE, "read", row, None))
    return found


def hold_edges():
    events = timeline()
    return [(events[f"hold_{edge}_{subframe}"], int(edge == "rise")) for subframe in "AB" for edge in ("rise", "fall")]


def energy_windows():
    """Windows of the energy integral: the whole pair less the read cycles."""
    events = timeline()
    return [(events["load_A"], events["read_A"]), (events["read_A"] + 2 * CYCLE, events["read_B"]), (events["read_B"] + 2 * CYCLE, events["end"])]


def ramp_windows():
    events = timeline()
    return [(events[f"ramp_{subframe}"], events[f"ramp_{subframe}"] + RAMP + CYCLE) for subframe in "AB"]


# STANDBY
# Two runs, one for each data, with every latch set by .ic and the operating point.
# Hold is low for the first state and high for the second, and every pin rests.
STANDBY_STATES = (("ones_low", 1, 0), ("ones_high", 1, 1), ("zeros_low", 0, 0), ("zeros_high", 0, 1))
STANDBY_STEP = 1000.0  # ns, the solver strides through the settling windows


def standby_hold_edges():
    return [(STATE, 1)]


# PIN WAVEFORMS
def levels(pin, program_cycles, edges):
    """(time, level) steps of one pin at its source, level 0 or 1, with edges as the pin's own extra steps."""
    steps = [(0.0, 1 if pin == "pre_n" else 0)]
    if pin == "we":
        steps += [(start + CYCLE, 0) for start, kind, row, data in program_cycles]
    for start, kind, row, data in program_cycles:
        if pin.startswith("a"):
            steps.append((start, (row >> int(pin[1:])) & 1))
        elif pin.startswith("d"):
            steps.append((start, data[int(pin[1:])] if kind == "write" else 0))
        elif pin == "we":
            steps.append((start, int(kind == "write")))
        elif pin == "pre_n":
            steps += [(start, 0), (start + 5, 1)]
        elif pin == "wl_en":
            steps += [(start + 10, 1), (start + 15, 0)]
        elif pin == "sae" and kind == "read":
            steps += [(start + 15, 1), (start + 20, 0)]
    steps += edges
    # a later step at the same time wins, so a cycle start overrides the end of the one before
    return sorted(dict(steps).items())


def pwl(pin, program_cycles, edges):
    points, level = [], None
    for time, new in levels(pin, program_cycles, edges):
        if new == level:
            continue
        if level is None:
            points.append(f"0 {{{new}*vdd}}")
        else:
            points.append(f"{ns(time)} {{{level}*vdd}} {ns(time + EDGE)} {{{new}*vdd}}")
        level = new
    return f"vsource_{pin} source_{pin} 0 pwl(" + " ".join(points) + ")"


def vcom(ramps):
    """VCOM at vito, moved by 100 ns ramps only."""
    points, level = ["0 {vito}"], "{vito}"
    for start in ramps:
        other = "{vdd-vito}" if level == "{vito}" else "{vito}"
        points.append(f"{ns(start)} {level} {ns(start + RAMP)} {other}")
        level = other
    return "vsource_vcom source_vcom 0 pwl(" + " ".join(points) + ")"


# FIXTURES SHARED BY THE TILE BENCHES
def electrodes():
    return [f"e{row}_{column}" for row in range(ROWS) for column in range(COLUMNS)]


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def tile_fixture():
    pins = [f"a{bit}" for bit in range(4)] + [f"d{column}" for column in range(COLUMNS)]
    outputs = [f"q{column}" for column in range(COLUMNS)]
    lines = ["* LIQUID-CRYSTAL LOADS"] + wrap(electrodes() + ["vcom"], ".subckt lc_loads")
    lines += [f"c{name} {name} vcom 5f" for name in electrodes()] + [".ends lc_loads", ""]
    lines += ["* PINS AT REST", "* Every input is driven by a kit buffer from the driver supply, and every q output",
              "* sees one buffer input as its load."]
    lines += wrap(pins + ["pre_n", "wl_en", "we", "sae"] + outputs + ["drive", "vss"], ".subckt pins_at_rest")
    lines += [f"xbuf_{pin} {pin} vss drive vss sg13g2_buf_2" for pin in pins + ["wl_en", "we", "sae"]]
    lines += ["xbuf_pre_n pre_n drive drive vss sg13g2_buf_2"]
    lines += [f"xload_{pin} sink_{pin} {pin} drive vss sg13g2_buf_2" for pin in outputs]
    return lines + [".ends pins_at_rest"]


def pixel(array, row, column):
    """A pixel's name prefix in the extracted array, which is flat: xr0q0.xc0.q becomes xr0q0_xc0_q.
    signoff renames a probe only below a top-level instance of the drawn cell, and the tile's array
    sits inside xtile, so the benches name the flat nodes themselves."""
    return f"{array}.xr{row}q{column // 4}_xc{column % 4}"


def latch_ic(array, level=lambda row, column: 1):
    """.ic on every latch of the array at hierarchical path array. level gives q as 0, 1 or a
    parameter name, which sets q to that share of VDD."""
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = pixel(array, row, column)
            value = level(row, column)
            high, low = {1: ("{vdd}", "0"), 0: ("0", "{vdd}")}.get(value, (f"{{{value}*vdd}}", f"{{vdd-{value}*vdd}}"))
            lines.append(f".ic v({cell}_q)={high} v({cell}_qb)={low}")
    return lines


def output_loads():
    return [f"xload_q{column} open_q{column} q{column} vdrv 0 sg13g2_buf_2" for column in range(COLUMNS)]


def latch(row, column):
    cell = pixel("xtile.xcore.xarray", row, column)
    return f"{cell}_q", f"{cell}_qb"


def saves(nodes):
    lines = [".save i(vsource_vdd) i(vsource_vdrv)"]
    return lines + [".save " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]


def latch_nodes():
    return [node for row in range(ROWS) for column in range(COLUMNS) for node in latch(row, column)]


# SAMPLES
# Each line of samples.txt is: kind label row column value(s). Every measure starts from
# MISSING, so one that fails keeps a value that the checks refuse.
MISSING = 1e30
LOOP_PIXEL = "xtile.xcore.xarray.xr{$row}q{$quad}_xc{$cell}"  # pixel() inside grid()
ROW_NUMBERS = " ".join(str(row) for row in range(ROWS))
COLUMN_NUMBERS = " ".join(str(column) for column in range(COLUMNS))


def grid(body):
    """body inside a loop over every pixel, with $row, $quad, $cell and the vector column."""
    head = [f"foreach row {ROW_NUMBERS}", f"  foreach quad {' '.join(str(quad) for quad in range(COLUMNS // 4))}",
            "    foreach cell 0 1 2 3", "      let column = $quad * 4 + $cell"]
    return head + [f"      {line}" for line in body] + ["    end", "  end", "end"]


def measured(name, measure):
    return [f"let {name} = {MISSING:g}", f"meas tran {name} {measure}"]


def latch_samples(label, time):
    return grid(measured("vq", f"find v({LOOP_PIXEL}_q) at={ns(time)}") + measured("vqb", f"find v({LOOP_PIXEL}_qb) at={ns(time)}")
                + [f"echo \"latch {label} $row $&column $&vq $&vqb\" >> samples.txt"])


def electrode_samples(kind, label, measure):
    """measure uses {node} for the electrode."""
    body = measured("value", measure.format(node="e{$row}_{$column}")) + [f"echo \"{kind} {label} $row $column $&value\" >> samples.txt"]
    return [f"foreach row {ROW_NUMBERS}", f"  foreach column {COLUMN_NUMBERS}"] + [f"    {line}" for line in body] + ["  end", "end"]


def charge_between(name, supply, start, end, per=None):
    """Control lines setting name to the charge drawn from supply between start and end, over per
    seconds if given, or to MISSING if either end's measure failed."""
    change = "after - before" if per is None else f"(after - before) / {per:g}"
    lines = measured("before", f"find v(charge_{supply}) at={ns(start)}") + measured("after", f"find v(charge_{supply}) at={ns(end)}")
    return lines + [f"let {name} = {change}", f"if before = {MISSING:g} | after = {MISSING:g}", f"  let {name} = {MISSING:g}", "end"]


def supply_samples():
    lines = measured("value", f"find v(vdd) at={ns(START)}") + ["echo \"level_vdd 0 0 0 $&value\" > samples.txt"]
    return lines + measured("value", f"find v(vdrv) at={ns(START)}") + ["echo \"level_vdrv 0 0 0 $&value\" >> samples.txt"]


def frame_samples():
    events = timeline()
    lines = [".control"] + supply_samples()
    for subframe in "AB":
        lines += latch_samples(subframe, events[f"hold_rise_{subframe}"] - 1)
        lines += electrode_samples("electrode", subframe, f"find v({{node}}) at={ns(events[f'hold_fall_{subframe}'] - 1)}")
        for index, row in enumerate(read_rows(subframe)):
            when = events[f"read_{subframe}"] + index * CYCLE + 19
            lines += [f"foreach column {COLUMN_NUMBERS}"] + [f"  {line}" for line in measured("value", f"find v(q{{$column}}) at={ns(when)}")]
            lines += [f"  echo \"read {subframe} {row} $column $&value\" >> samples.txt", "end"]
    for subframe, (start, end) in zip("AB", ramp_windows()):
        for kind in ("min", "max"):
            lines += electrode_samples(f"ramp_{kind}", subframe, f"{kind} v({{node}}) from={ns(start)} to={ns(end)}")

    # Charge comes from an integrator in the deck, which shares the solver's own integration
    # of every device charge. Integrating the sampled supply current instead read 4 % low.
    for supply in ("vdd", "vdrv"):
        for index, (start, end) in enumerate(energy_windows()):
            lines += charge_between("value", supply, start, end) + [f"echo \"charge_{supply} {index} 0 0 $&value\" >> samples.txt"]
    return lines + ["rusage all", ".endc"]


def standby_control():
    """The standby runs as an ngspice control block that writes samples.txt."""
    lines = [".control", "save i(vsource_vdd) v(vdd) v(vdrv)"]
    lines += grid([f"save v({LOOP_PIXEL}_q) v({LOOP_PIXEL}_qb)"])
    for run, data in (("ones", 1), ("zeros", 0)):
        lines += ["", f"* ALL {run.upper()}"]
        if data != 1:
            lines += [f"alterparam data={data}", "reset"]
        lines += [f"tran {ns(CYCLE / 2)} {ns(2 * STATE)} 0 {ns(STANDBY_STEP)}"]
        if data == 1:
            lines += supply_samples()
        for name, state_data, hold in STANDBY_STATES:
            if state_data != data:
                continue
            offset = hold * STATE
            lines += latch_samples(name, offset + WINDOWS[0][0])
            for index, (begin, end) in enumerate(WINDOWS):
                lines += measured("value", f"avg i(vsource_vdd) from={ns(offset + begin)} to={ns(offset + end)}")
                lines += [f"echo \"current {name} {index} 0 $&value\" >> samples.txt"]
    return lines + ["rusage all", ".endc"]


# MACRO CHECK
# Rows 0 and 15 take opposite words, then three reads, each expecting the inverse of the word
# read before it, so a sense amplifier or output latch that never updates shows as errors.
MACRO_WORD = [(0xC3A5 >> column) & 1 for column in range(COLUMNS)]
MACRO_ROWS = (0, ROWS - 1)


def macro_cycles():
    words = {MACRO_ROWS[0]: MACRO_WORD, MACRO_ROWS[1]: [1 - value for value in MACRO_WORD]}
    program = [("write", row, words[row]) for row in MACRO_ROWS] + [("read", row, words[row]) for row in MACRO_ROWS + MACRO_ROWS[:1]]
    return [(START + index * CYCLE, kind, row, data) for index, (kind, row, data) in enumerate(program)]


def macro_cell(row, column):
    return f"xtile.xcore.xarray.xr{row}q{column // 4}.xc{column % 4}"


def counted(failed, total="errors"):
    """Control lines that add one to total when the condition failed holds."""
    return [f"if {failed}", f"  let {total} = {total} + 1", "end"]


def macro_samples():
    """Errors of the latches of both rows after the writes and of every bit read, printed as macro.errors.
    The pixel nodes are written as schematic paths, which signoff renames below the drawn tile."""
    program = macro_cycles()
    first_read = min(start for start, kind, row, data in program if kind == "read")
    lines = [".control", "let errors = 0"] + measured("level", f"find v(vdd) at={ns(START)}") + counted(f"level > {MISSING / 10:g}")
    for row in MACRO_ROWS:
        word = next(data for start, kind, found, data in program if kind == "write" and found == row)
        for column in range(COLUMNS):
            cell = macro_cell(row, column)
            lines += measured("vq", f"find v({cell}.q) at={ns(first_read - 1)}") + measured("vqb", f"find v({cell}.qb) at={ns(first_read - 1)}")
            sign = 1 if word[column] else -1
            lines += counted(f"vq > {MISSING / 10:g} | vqb > {MISSING / 10:g} | {sign} * (vq - vqb) < 0.9 * level")
    for start, kind, row, data in program:
        if kind != "read":
            continue
        lines += q_checks(start + 19, data)
    return lines + ["print errors", "rusage all", ".endc"]


def q_checks(time, data):
    """Control lines that count every q bit that is not at the level of data at the given time."""
    lines = []
    for column in range(COLUMNS):
        lines += measured("value", f"find v(q{column}) at={ns(time)}")
        if data[column]:
            lines += counted(f"value > {MISSING / 10:g} | value < 0.9 * level")
        else:
            lines += counted("value > 0.1 * level")
    return lines


def main(folder):
    folder = Path(folder)
    note = ["* Generated by benches/tile_program.py; edit that file and run it again."]
    files = {
        "tile_fixture.sp": tile_fixture(),
        "ones_xtile.sp": latch_ic("xtile.xcore.xarray"),
        "ones_xstar.sp": latch_ic("xstar.xcore.xarray"),
        "ones_xarray.sp": latch_ic("xarray"),
        "output_loads.inc": output_loads(),
        "frame_stimulus.inc": [pwl(pin, cycles(), hold_edges() if pin == "hold" else []) for pin in INPUTS]
        + [vcom(start for start, end in ramp_windows()), f".param frame_end={ns(timeline()['end'] + CYCLE)}"]
        + saves(["vdd", "vdrv"] + [f"q{column}" for column in range(COLUMNS)] + electrodes() + latch_nodes()),
        "frame_samples.inc": frame_samples(),
        "frame_start.inc": latch_ic("xtile.xcore.xarray", lambda row, column: bit("B", row, column)),
        "standby_stimulus.inc": [pwl(pin, [], standby_hold_edges() if pin == "hold" else []) for pin in INPUTS] + [vcom([])]
        + latch_ic("xtile.xcore.xarray", lambda row, column: "data"),
        "standby_control.inc": standby_control(),
        "macro_stimulus.inc": [pwl(pin, macro_cycles(), []) for pin in INPUTS] + [vcom([])]
        + [f".param macro_end={ns(macro_cycles()[-1][0] + CYCLE)}"]
        + saves(["vdd"] + [f"q{column}" for column in range(COLUMNS)] + [f"{macro_cell(row, column)}.{node}" for row in MACRO_ROWS for column in range(COLUMNS) for node in ("q", "qb")]),
        "macro_samples.inc": macro_samples(),
    }
    for name, lines in files.items():
        (folder / name).write_text("\n".join(note + lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "lib")
