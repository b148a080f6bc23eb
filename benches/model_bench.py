import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from tile_program import COLUMNS, EDGE, ROWS, electrodes, wrap  # noqa: E402

STAGE_ROWS = 3  # a pair of hold stages and the third stage that loads the second
QUAD_ROW = 1  # electrodes timed and probed on the second stage's row
PROBE_AMPS = 1e-6  # test current of the driver resistance probe
LEAK_STATE_ROWS = 8  # rows 0 to 7 driven high, rows 8 to 15 blanked
LEAK_WINDOWS = (("12u", "16u"), ("16u", "19.5u"))
LEAK_AGREEMENT = 0.05
READS = 2  # every q flips in both reads, so each column rises once and falls once
READ_CYCLE_NS = 10.0  # the tile's cycle from its precharge, cut short ahead of the split
SPLIT_NS = 2.0  # zero-side line pulled down
SAE_NS = 5.0  # sae rise, and the tile's wl_en fall
MODEL = ROOT / "model" / "pixel_tile.sv"
FRAME_BENCH = ROOT / "benches" / "model" / "frame_tb.sv"
FIXTURES = ROOT / "benches" / "lib"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

MEASURE = re.compile(r"^meas (\w+) = (\S+)$")
MODEL_LINE = re.compile(r"^model (\w+) (\S+)$")
PIXEL_LINE = re.compile(r"^model pixel (\d+) (\d+) mean_vlc_mv (\S+)$")
FAILURE = re.compile(r"error|timestep too small", re.I)
FALL_NAMES = ["t_pin_fall"] + [f"t_el{column}_fall" for column in range(COLUMNS)]
READ_NAMES = ["supply"] + [f"t_sae{read}" for read in range(READS)] + [
    f"{name}{column}_{read}" for name in ("t_q", "q_end") for column in range(COLUMNS) for read in range(READS)]


class BenchError(Exception):
    pass


# PARSING
def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name}: {text} is not finite")
    return value


def check_log(text, what):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{what}: {line.strip()}")


def measures(text, names, what):
    """Every `meas NAME = VALUE` line of a log, which must hold each name in names exactly once."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("meas "):
            continue
        match = MEASURE.match(line)
        if not match:
            raise BenchError(f"{what}: unreadable line '{line}'")
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{what}: {name} printed twice")
        found[name] = number(value, name)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what}: no value for {', '.join(missing)}")
    return found


def model_results(text, rows=ROWS):
    """Hold times, read errors and the mean LC voltage of every pixel from the Icarus run."""
    pixels, figures = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("model "):
            continue
        match = PIXEL_LINE.match(line)
        if match:
            row, column, value = match.groups()
            key = (int(row), int(column))
            if key in pixels:
                raise BenchError(f"model: pixel {key} printed twice")
            pixels[key] = number(value, "mean_vlc_mv")
            continue
        match = MODEL_LINE.match(line)
        if not match:
            raise BenchError(f"model: unreadable line '{line}'")
        figures[match.group(1)] = number(match.group(2), match.group(1))
    for name in ("hold_t90_ns", "fall_t10_ns", "sense_ns", "read_errors", "frame_ns"):
        if name not in figures:
            raise BenchError(f"model: no value for {name}")
    if len(pixels) != rows * COLUMNS:
        raise BenchError(f"model: {len(pixels)} of {rows * COLUMNS} pixels printed")
    if figures["read_errors"] != 0:
        raise BenchError(f"model: {figures['read_errors']:g} read errors")
    return figures, pixels


# FITS
def slowest(times, what):
    if not times:
        raise BenchError(f"{what}: no crossings")
    for time in times:
        if time <= 0:
            raise BenchError(f"{what}: a crossing was not found")
    return max(times)


def fit_blocks(found, vdd):
    """Model parameters from the stage pair, its quad and the probe currents (times in s)."""
    t_pin = found["t_pin"]
    t_row = [found[f"t_holdb{row}"] for row in range(2)]
    if not 0 < t_pin < t_row[0] < t_row[1]:
        raise BenchError(f"stage pair: edges out of order ({t_pin:g}, {t_row[0]:g}, {t_row[1]:g} s)")
    t90 = slowest([found[f"t_el{column}"] for column in range(COLUMNS)], "quad electrodes") - t_row[1]
    if t90 <= 0:
        raise BenchError("quad: an electrode crossed 0.9 VDD before its holdb")

    driven = found["v_up_ref"] - found["v_up_probe"]
    blanked = found["v_down_probe"] - found["v_down_ref"]
    if found["v_up_ref"] < 0.99 * vdd or found["v_down_ref"] > 0.01 * vdd:
        raise BenchError("quad: electrodes not settled at their rails before the probe")
    if driven <= 0 or blanked <= 0:
        raise BenchError("quad: the probe current did not move its electrodes away from their rails")

    return {
        "T_FIRST_NS": 1e9 * (t_row[0] - t_pin),
        "T_STAGE_NS": 1e9 * (t_row[1] - t_row[0]),
        "TAU_EL_NS": 1e9 * t90 / math.log(10.0),
        "R_UP_KOHM": 1e-3 * driven / PROBE_AMPS,
        "R_DOWN_KOHM": 1e-3 * blanked / PROBE_AMPS,
    }


def fit_fall(found):
    """Falling-edge fits from the same stage pair and quad: Hold pin fall to the holdb rises, and the
    slowest electrode from holdb1 down to 0.1 VDD (times in s)."""
    t_pin = found["t_pin_fall"]
    t_row = [found[f"t_holdb{row}_rise"] for row in range(2)]
    if not 0 < t_pin < t_row[0] < t_row[1]:
        raise BenchError(f"stage pair: falling edges out of order ({t_pin:g}, {t_row[0]:g}, {t_row[1]:g} s)")
    t10 = slowest([found[f"t_el{column}_fall"] for column in range(COLUMNS)], "quad electrodes falling") - t_row[1]
    if t10 <= 0:
        raise BenchError("quad: an electrode fell to 0.1 VDD before its holdb rose")
    return {
        "T_FIRST_FALL_NS": 1e9 * (t_row[0] - t_pin),
        "T_STAGE_FALL_NS": 1e9 * (t_row[1] - t_row[0]),
        "TAU_FALL_NS": 1e9 * t10 / math.log(10.0),
    }


def fit_leakage(found):
    """Largest current out of an electrode held at VDD and into one held at VSS, in pA.

    Each ammeter's current flows from the electrode into it, so an electrode held high shows
    its leakage as a negative current. Both windows must agree, or the array has not settled."""
    for row in range(ROWS):
        for column in range(COLUMNS):
            first, second = found[f"i_a_e{row}_{column}"], found[f"i_b_e{row}_{column}"]
            if max(abs(first), abs(second)) >= 1e-6:
                raise BenchError(f"leakage: no current measured for e{row}_{column}")
            if abs(first - second) > LEAK_AGREEMENT * max(abs(first), abs(second)):
                raise BenchError(f"leakage: e{row}_{column} moved from {first:g} to {second:g} A between windows")
    driven = [-found[f"i_b_e{row}_{column}"] for row in range(LEAK_STATE_ROWS) for column in range(COLUMNS)]
    blanked = [found[f"i_b_e{row}_{column}"] for row in range(LEAK_STATE_ROWS, ROWS) for column in range(COLUMNS)]
    return {"I_LEAK_HIGH_PA": 1e12 * max(driven), "I_LEAK_LOW_PA": 1e12 * max(blanked)}


def read_bit(column, read):
    """Word of each read: odd columns hold a one in read 0, even columns in read 1."""
    return (column + read) % 2 == 1


def sense_delay(found, vdd):
    """Slowest q at VDD/2 after the sae pin at VDD/2, over every column and read, in ns.

    Every q must end its cycle at its word's level and cross only after its sae edge."""
    worst = None
    for read in range(READS):
        t_sae = found[f"t_sae{read}"]
        if t_sae <= 0:
            raise BenchError(f"read {read}: the sae rise was not found")
        for column in range(COLUMNS):
            level = found[f"q_end{column}_{read}"]
            expected = vdd if read_bit(column, read) else 0.0
            if abs(level - expected) > 0.1 * vdd:
                raise BenchError(f"read {read}: q{column} ends at {level:g} V, its word wants {expected:g} V")
            t_q = found[f"t_q{column}_{read}"]
            if t_q <= 0:
                raise BenchError(f"read {read}: the q{column} crossing was not found")
            if t_q <= t_sae:
                raise BenchError(f"read {read}: q{column} crossed VDD/2 ahead of sae")
            worst = t_q - t_sae if worst is None else max(worst, t_q - t_sae)
    return 1e9 * worst


def sense_fit(circuit_ns):
    """The model's sae-to-q delay, rounded up to its 1 ps time step so that it is never sooner."""
    return math.ceil(round(1e3 * circuit_ns, 6)) / 1e3


def sense_lag_ps(model_ns, circuit_ns):
    """How much later the model shows the word than the transistors, negative where it is sooner."""
    if circuit_ns <= 0 or model_ns < 0:
        raise BenchError(f"sense delays must be positive ({model_ns:g}, {circuit_ns:g} ns)")
    return 1e3 * (model_ns - circuit_ns)


def worst_pixel(pixels):
    """(row, column, mean) of the pixel whose mean LC voltage is largest in magnitude."""
    if not pixels:
        raise BenchError("model: no pixels")
    key = max(sorted(pixels), key=lambda k: abs(pixels[k]))
    return key[0], key[1], pixels[key]


def hold_error_pct(t_model, t_tile):
    if t_tile <= 0 or t_model <= 0:
        raise BenchError(f"hold times must be positive ({t_model:g}, {t_tile:g} ns)")
    return 100.0 * abs(t_model - t_tile) / t_tile


# DECKS
def node_lines(prefix, nodes):
    return "\n".join(wrap(nodes, prefix))


def array_instance(holdb):
    nodes = ["bit"] * (2 * COLUMNS) + ["word"] * ROWS + holdb + electrodes() + ["vpwr", "0"]
    return node_lines("xarray", nodes) + " pixel_array"


def preamble(title, environment, extra=()):
    includes = [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], stdcells(environment)]
    includes += list(extra)
    return title + "\n\n" + "\n".join(f".include {path}" for path in includes) + "\n"


def stdcells(environment):
    return Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def latch_check(prefix, rows, at):
    """Counts latches of the given rows that do not hold a one at the given time."""
    return f"""let bad = 0
foreach r {' '.join(str(row) for row in rows)}
  foreach c 0 1 2 3
    foreach k 0 1 2 3
      let vq = 0
      let vqb = 0
      meas tran vq find v({prefix}xr{{$r}}q{{$c}}_xc{{$k}}_q) at={at}
      meas tran vqb find v({prefix}xr{{$r}}q{{$c}}_xc{{$k}}_qb) at={at}
      if vq - vqb <= 0.9 * supply
        let bad = bad + 1
      end
    end
  end
end
echo "meas latches_bad = $&bad"
"""


def latch_saves(prefix, rows):
    return f"""foreach r {' '.join(str(row) for row in rows)}
  foreach c 0 1 2 3
    foreach k 0 1 2 3
      save v({prefix}xr{{$r}}q{{$c}}_xc{{$k}}_q) v({prefix}xr{{$r}}q{{$c}}_xc{{$k}}_qb)
    end
  end
end
"""


def printed(name, measure):
    """A measure that starts at -1 and is echoed as `meas NAME = VALUE`, so one that fails reads as missing."""
    return [f"let {name} = -1", f"meas tran {name} {measure}", f'echo "meas {name} = $&{name}"']


def crossing(name, node, level, edge, start="1.95n"):
    return printed(name, f"when v({node})=$&{level} {edge}=1 from={start}")


def edge_times(pin, holdb, rows, electrode):
    """Hold pin rise, holdb falls of the given rows and electrode rises to 0.9 VDD."""
    lines = crossing("t_pin", pin, "half", "rise")
    for row in rows:
        lines += crossing(f"t_holdb{row}", holdb.format(row=row), "half", "fall")
    for column in range(COLUMNS):
        lines += crossing(f"t_el{column}", electrode.format(column=column), "high", "rise")
    return lines


def fall_times(pin, holdb, rows, electrode, start):
    """Hold pin fall, holdb rises of the given rows and electrode falls to 0.1 VDD, from start."""
    lines = crossing("t_pin_fall", pin, "half", "fall", start)
    for row in rows:
        lines += crossing(f"t_holdb{row}_rise", holdb.format(row=row), "half", "rise", start)
    for column in range(COLUMNS):
        lines += crossing(f"t_el{column}_fall", electrode.format(column=column), "low", "fall", start)
    return lines


def blocks_deck(environment):
    """Stage pair into rows 0 and 1 of the extracted array, then probe currents into a quad."""
    probe = [f"e{QUAD_ROW}_{column}" for column in range(4)]
    reference = f"e{QUAD_ROW}_4"
    holdb = [f"holdb{row}" for row in range(STAGE_ROWS)] + ["vpwr"] * (ROWS - STAGE_ROWS)
    up = f"{PROBE_AMPS:g}"
    down = f"{-PROBE_AMPS:g}"
    lines = [
        preamble("Hold stage pair and quad fits on the extracted array", environment,
                 [FIXTURES / "tile_fixture.sp", FIXTURES / "ones_xarray.sp"]),
        "* SUPPLIES",
        "vtile vpwr 0 {vdd}",
        "vdrive drive 0 {vdd}",
        "vcom vcom 0 {vito}",
        "vbit bit 0 {vdd}",
        "vword word 0 0",
        "",
        "* HOLD EDGES",
        "vhold_src hold_src 0 pwl(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0)",
        "xbuf_hold hold hold_src drive 0 sg13g2_buf_2",
        "",
        "* HOLD STAGES",
        "* The third stage loads the second as in the chain. Each drawn stage carries its own link wire.",
        "xs0 hold link0 holdb0 vpwr 0 hold_stage",
        "xs1 link0 link1 holdb1 vpwr 0 hold_stage",
        "xs2 link1 link2 holdb2 vpwr 0 hold_stage",
        "",
        "* ARRAY AND LC LOADS",
        array_instance(holdb),
        node_lines("xlc", electrodes() + ["vcom"]) + " lc_loads",
        "",
        "* DRIVER RESISTANCE PROBE",
        "* One quad carries the test current on all four electrodes, so its shared Hold PMOS carries",
        "* four times the current as under leakage. Its neighbour quad is the reference.",
    ]
    for index, node in enumerate(probe):
        lines.append(f"iprobe{index} {node} 0 pwl(0 0 8n 0 8.1n {up} 12n {up} 12.1n 0 22n 0 22.1n {down})")
    lines += [
        "",
        ".options klu noinit",
        ".ic v(vcom)={vito}",
        "",
        ".control",
        f"save v(hold) v(vpwr) v(holdb0) v(holdb1) v({reference})",
        "save " + " ".join(f"v(e{QUAD_ROW}_{column})" for column in range(COLUMNS)),
        latch_saves("xarray.", range(STAGE_ROWS)),
        "tran 50p 26n uic",
        "let supply = 0",
        "meas tran supply find v(vpwr) at=1.95n",
        latch_check("xarray.", range(STAGE_ROWS), "1.95n"),
        "let half = 0.5 * supply",
        "let high = 0.9 * supply",
        "let low = 0.1 * supply",
    ]
    lines += edge_times("hold", "holdb{row}", range(2), f"e{QUAD_ROW}_{{column}}")
    lines += fall_times("hold", "holdb{row}", range(2), f"e{QUAD_ROW}_{{column}}", "13.5n")
    for name, node, start, stop in (
            ("v_up_probe", probe[0], "11n", "12n"), ("v_up_ref", reference, "11n", "12n"),
            ("v_down_probe", probe[0], "25n", "26n"), ("v_down_ref", reference, "25n", "26n")):
        lines += printed(name, f"avg v({node}) from={start} to={stop}")
    lines += ['echo "meas supply = $&supply"', "rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


def leakage_deck(environment):
    """Every electrode held at its rail by an ammeter: rows 0 to 7 driven high, rows 8 to 15 blanked."""
    holdb = ["0"] * LEAK_STATE_ROWS + ["vpwr"] * (ROWS - LEAK_STATE_ROWS)
    lines = [
        preamble("Standby leakage of the electrodes on the extracted array", environment,
                 [FIXTURES / "ones_xarray.sp"]),
        "* SUPPLIES",
        "vtile vpwr 0 {vdd}",
        "vbit bit 0 {vdd}",
        "vword word 0 0",
        "",
        "* ARRAY",
        array_instance(holdb),
        "",
        "* AMMETERS AT THE RAILS",
        "* With the electrode exactly at its rail the driver's on device carries no current, so each",
        "* ammeter carries the leakage of the off devices alone. A blanked quad holding ones leaves",
        "* its vh between two off PMOS, which takes over 20 us to settle from 0 V. The run therefore",
        "* starts from the operating point with the latches held by .ic, not under uic, where the",
        "* extracted array at ss and sf needed about 47 Newton iterations a time point.",
    ]
    for row in range(ROWS):
        rail = "vpwr" if row < LEAK_STATE_ROWS else "0"
        for column in range(COLUMNS):
            lines.append(f"ve{row}_{column} e{row}_{column} {rail} 0")
    lines += [
        "",
        ".options klu noinit",
        "",
        ".control",
        "save v(vpwr) " + " ".join(f"ve{row}_{column}#branch" for row in range(ROWS) for column in range(COLUMNS)),
        latch_saves("xarray.", range(ROWS)),
        "tran 10n 20u 0 1u",
        "let supply = 0",
        "meas tran supply find v(vpwr) at=19u",
        latch_check("xarray.", range(ROWS), "19u"),
        "foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
        "  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
    ]
    for window, (start, stop) in zip("ab", LEAK_WINDOWS):
        lines += [
            "    let current = 1",
            f"    meas tran current avg i(ve{{$r}}_{{$c}}) from={start} to={stop}",
            f'    echo "meas i_{window}_e{{$r}}_{{$c}} = $&current"',
        ]
    lines += [
        "  end",
        "end",
        'echo "meas supply = $&supply"',
        "rusage all",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_deck(environment):
    """The tile's 16 sense amplifiers on one sae line, each q loaded by a kit buffer's input, reading
    two words that flip every q."""
    lines = [
        preamble("Sense amplifier reads on the extracted sense amplifiers", environment),
        "* SUPPLIES",
        "vtile vpwr 0 {vdd}",
        "vdrive drive 0 {vdd}",
        "",
        "* SAE",
        "vsae_src sae_src 0 pwl(0 0 " + " ".join(
            point for read in range(READS)
            for point in pulses(SAE_NS + READ_CYCLE_NS * read, READ_CYCLE_NS * (read + 1))) + ")",
        "xbuf_sae sae sae_src drive 0 sg13g2_buf_2",
        "",
        "* BIT LINES",
        "* Both lines of a column are high from the cycle start and the zero side is pulled down 3 ns",
        "* ahead of sae, so sae meets the tile's full split. One buffer drives each line of a word.",
    ]
    for parity in (0, 1):
        for line, low_when in (("bl", False), ("blb", True)):
            lows = [read for read in range(READS) if read_bit(parity, read) == low_when]
            points = []
            for read in lows:
                points += pulses(SPLIT_NS + READ_CYCLE_NS * read, READ_CYCLE_NS * (read + 1), high="0", low="{vdd}")
            lines.append(f"v{line}_src{parity} {line}_src{parity} 0 pwl(0 {{vdd}} " + " ".join(points) + ")")
            lines.append(f"xdrive_{line}{parity} {line}_{parity} {line}_src{parity} drive 0 sg13g2_buf_2")
    lines += ["", "* SENSE AMPLIFIERS AND Q LOADS"]
    for column in range(COLUMNS):
        lines.append(f"xsense{column} bl_{column % 2} blb_{column % 2} sae q{column} vpwr 0 sense_amp")
        lines.append(f"xload_q{column} open_q{column} q{column} drive 0 sg13g2_buf_2")
    lines += [
        "",
        "* The output latches start opposite to the first word, so the first read flips every q too.",
    ]
    for column in range(COLUMNS):
        start = "0" if read_bit(column, 0) else "{vdd}"
        other = "{vdd}" if read_bit(column, 0) else "0"
        lines.append(f".ic v(xsense{column}.latq)={start} v(xsense{column}.latqb)={other}")
    stop = READ_CYCLE_NS * READS
    lines += [
        "",
        ".options klu noinit",
        "",
        ".control",
        "save v(vpwr) v(sae) " + " ".join(f"v(q{column})" for column in range(COLUMNS)),
        f"tran 20p {stop:g}n 0 0.2n",
        "let supply = 0",
        "meas tran supply find v(vpwr) at=1n",
        "let half = 0.5 * supply",
        'echo "meas supply = $&supply"',
    ]
    for read in range(READS):
        start = READ_CYCLE_NS * read + SAE_NS - 1.0
        lines += crossing(f"t_sae{read}", "sae", "half", "rise", f"{start:g}n")
        for column in range(COLUMNS):
            edge = "rise" if read_bit(column, read) else "fall"
            lines += crossing(f"t_q{column}_{read}", f"q{column}", "half", edge, f"{start:g}n")
            lines += printed(f"q_end{column}_{read}", f"find v(q{column}) at={READ_CYCLE_NS * (read + 1) - 0.2:g}n")
    lines += ["rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


def pulses(rise_ns, fall_ns, high="{vdd}", low="0"):
    """PWL points of one pulse with the benches' source edges."""
    return [f"{rise_ns:g}n {low}", f"{rise_ns + EDGE:g}n {high}", f"{fall_ns:g}n {high}", f"{fall_ns + EDGE:g}n {low}"]


def tile_deck(environment):
    """Hold edge of the whole tile, all ones, as the hold bench runs it."""
    pins = ([f"a{bit}" for bit in range(4)] + [f"d{column}" for column in range(COLUMNS)]
            + [f"q{column}" for column in range(COLUMNS)] + ["pre_n", "wl_en", "we", "sae", "hold"])
    rest = ([f"a{bit}" for bit in range(4)] + [f"d{column}" for column in range(COLUMNS)]
            + ["pre_n", "wl_en", "we", "sae"] + [f"q{column}" for column in range(COLUMNS)] + ["drive", "0"])
    lines = [
        preamble("Hold edge of the tile against the model", environment,
                 [ROOT / "ip" / "pixel_tile.sp", FIXTURES / "tile_fixture.sp", FIXTURES / "ones_xtile.sp"]),
        "* SUPPLIES",
        "vtile vpwr 0 {vdd}",
        "vdrive drive 0 {vdd}",
        "vcom_dac vcom_dac 0 {vito}",
        "rcom vcom_dac vcom 50",
        "",
        "* HOLD EDGE",
        "vhold_src hold_src 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)",
        "xbuf_hold hold hold_src drive 0 sg13g2_buf_2",
        "",
        "* TILE",
        node_lines("xtile", ["vpwr", "0"] + pins + electrodes()) + " pixel_tile",
        node_lines("xrest", rest) + " pins_at_rest",
        node_lines("xlc", electrodes() + ["vcom"]) + " lc_loads",
        "",
        ".options klu noinit",
        "",
        "* The common electrode starts at its level, or it steps through the 50 ohm source at t = 0.",
        ".ic v(vcom_dac)={vito} v(vcom)={vito}",
        "",
        ".control",
        "save v(hold) v(vpwr) v(xtile.holdb0) v(xtile.holdb15)",
        "save " + " ".join(f"v(e15_{column})" for column in range(COLUMNS)),
        latch_saves("xtile.xcore.xarray.", range(ROWS)),
        "tran 50p 20n uic",
        "let supply = 0",
        "meas tran supply find v(vpwr) at=1.95n",
        latch_check("xtile.xcore.xarray.", range(ROWS), "1.95n"),
        "let low = 0.1 * supply",
        "let electrodes_high = 0",
        "foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
        "  let v_el = supply",
        "  meas tran v_el max v(e15_{$c}) from=1.5n to=1.95n",
        "  if v_el >= low",
        "    let electrodes_high = electrodes_high + 1",
        "  end",
        "end",
        'echo "meas electrodes_high = $&electrodes_high"',
        "let half = 0.5 * supply",
        "let high = 0.9 * supply",
    ]
    lines += edge_times("hold", "xtile.holdb{row}", (0, 15), "e15_{column}")
    lines.append("let low = 0.1 * supply")
    lines += fall_times("hold", "xtile.holdb{row}", (0, 15), "e15_{column}", "11.5n")
    lines += ['echo "meas supply = $&supply"', "rusage all", ".endc", "", ".end", ""]
    return "\n".join(lines)


COLUMN_LINE = re.compile(r"^(row\d+_t90_ns) = (\S+)$")
COLUMN_BAD = re.compile(r"^latches or electrodes wrong before the edge, or a measure failed: (\S+)$")


def column_deck(environment):
    """Hold edge of the 64-row column, the four Hold pins tied, all ones (benches/column_program.py)."""
    parts = ["column_harness.inc", "column_hold_stimulus.inc", "column_ones.inc"]
    lines = [preamble("Hold edge of the column against the model", environment,
                      [ROOT / "ip" / "pixel_column.sp"] + [FIXTURES / part for part in parts]),
             ".options klu noinit", f".include {FIXTURES / 'column_hold_samples.inc'}", ".end", ""]
    return "\n".join(lines)


def column_figures(text):
    """The slowest electrode of row 63 from the Hold pin in ns, from the column deck's log."""
    found, bad = {}, None
    for line in text.splitlines():
        line = line.strip()
        match = COLUMN_BAD.match(line)
        if match:
            bad = number(match.group(1), "column checks")
        match = COLUMN_LINE.match(line)
        if match:
            found[match.group(1)] = number(match.group(2), match.group(1))
    if bad is None:
        raise BenchError("column: no line of checks before the edge")
    if bad != 0:
        raise BenchError(f"column: {bad:g} latches, electrodes or measures wrong before the edge")
    if "row63_t90_ns" not in found:
        raise BenchError("column: no value for row63_t90_ns")
    if not 0 < found["row63_t90_ns"] < 1000:
        raise BenchError(f"column: row 63 did not reach 0.9 VDD ({found['row63_t90_ns']:g} ns)")
    return found["row63_t90_ns"]


def check_level(found, vdd, what):
    if abs(found["supply"] - vdd) > 0.01 * vdd:
        raise BenchError(f"{what}: supply at {found['supply']:g} V, expected {vdd:g} V")


def check_supply(found, vdd, what):
    check_level(found, vdd, what)
    if found["latches_bad"] != 0:
        raise BenchError(f"{what}: {found['latches_bad']:g} latches do not hold their ones")


def tile_figures(found):
    """Hold pin to row 0's holdb, the mean stage delay, and hold pin to the slowest row-15 electrode, in ns."""
    if found["electrodes_high"] != 0:
        raise BenchError(f"tile: {found['electrodes_high']:g} row-15 electrodes not at VSS before the edge")
    t_pin, t_first, t_last_row = found["t_pin"], found["t_holdb0"], found["t_holdb15"]
    # Rows that switch in the wrong order are the tile's own behaviour and still give the figure,
    # with a negative stage delay. Only an edge ahead of the hold pin voids the run.
    if not (0 < t_pin < t_first and t_pin < t_last_row):
        raise BenchError(f"tile: a holdb edge ahead of the hold pin ({t_pin:g}, {t_first:g}, {t_last_row:g} s)")
    t_last = slowest([found[f"t_el{column}"] for column in range(COLUMNS)], "tile row-15 electrodes")
    if t_last <= t_last_row:
        raise BenchError("tile: a row-15 electrode crossed 0.9 VDD before its holdb")
    return 1e9 * (t_first - t_pin), 1e9 * (t_last_row - t_first) / (ROWS - 1), 1e9 * (t_last - t_pin)


def tile_fall_figures(found):
    """The same three figures for Hold's falling edge, to the slowest row-15 electrode at 0.1 VDD, in ns."""
    t_pin, t_first, t_last_row = found["t_pin_fall"], found["t_holdb0_rise"], found["t_holdb15_rise"]
    if not (0 < t_pin < t_first and t_pin < t_last_row):
        raise BenchError(f"tile: a holdb rise ahead of the hold pin's fall ({t_pin:g}, {t_first:g}, {t_last_row:g} s)")
    if slowest([found[f"t_el{column}"] for column in range(COLUMNS)], "tile row-15 electrodes") >= t_pin:
        raise BenchError("tile: a row-15 electrode had not reached 0.9 VDD when Hold fell")
    t_last = slowest([found[f"t_el{column}_fall"] for column in range(COLUMNS)], "tile row-15 electrodes falling")
    if t_last <= t_last_row:
        raise BenchError("tile: a row-15 electrode fell to 0.1 VDD before its holdb rose")
    return 1e9 * (t_first - t_pin), 1e9 * (t_last_row - t_first) / (ROWS - 1), 1e9 * (t_last - t_pin)


# RUNS
def write_spiceinit(directory, environment):
    osdi = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(command, directory, log_name):
    log = directory / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return text


def spice(directory, name, deck):
    (directory / f"{name}.sp").write_text(deck)
    text = run(["ngspice", "-b", f"{name}.sp"], directory, f"{name}.log")
    check_log(text, name)
    return text


def run_model(directory, parameters, banks=1):
    """The frame bench on the model, the tile's (one bank) or the column's four banks in their order."""
    name = "model" if banks == 1 else f"model_banks{banks}"
    binary = directory / f"frame_tb_{name}.vvp"
    overrides = [f"-Pframe_tb.{key}={value:.9g}" for key, value in sorted(parameters.items())]
    overrides.append(f"-Pframe_tb.BANKS={banks}")
    text = run(["iverilog", "-g2012", *overrides, "-o", str(binary), str(FRAME_BENCH), str(MODEL)],
               directory, f"{name}_build.log")
    check_log(text, "model build")
    return run(["vvp", "-n", str(binary)], directory, f"{name}.log")


def main(column=False):
    environment = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VITO"):
        if not environment.get(name):
            raise BenchError(f"{name} is not set")
    directory = Path(environment["SIGNOFF_DIR"])
    vdd = number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
    vito = number(environment["SIGNOFF_VITO"], "SIGNOFF_VITO")
    write_spiceinit(directory, environment)

    # BLOCK FITS
    names = ["supply", "latches_bad", "t_pin", "t_holdb0", "t_holdb1", "v_up_probe", "v_up_ref",
             "v_down_probe", "v_down_ref"] + [f"t_el{column}" for column in range(COLUMNS)]
    names += FALL_NAMES + [f"t_holdb{row}_rise" for row in range(2)]
    found = measures(spice(directory, "blocks", blocks_deck(environment)), names, "blocks")
    check_supply(found, vdd, "blocks")
    parameters = fit_blocks(found, vdd)
    parameters.update(fit_fall(found))

    names = ["supply", "latches_bad"] + [f"i_{window}_e{row}_{column}" for window in "ab"
                                         for row in range(ROWS) for column in range(COLUMNS)]
    found = measures(spice(directory, "leakage", leakage_deck(environment)), names, "leakage")
    check_supply(found, vdd, "leakage")
    parameters.update(fit_leakage(found))

    if column:
        return column_main(directory, environment, parameters, vdd, vito)

    found = measures(spice(directory, "read", read_deck(environment)), READ_NAMES, "read")
    check_level(found, vdd, "read")
    sense_ns = sense_delay(found, vdd)
    parameters["T_SENSE_NS"] = sense_fit(sense_ns)

    # TILE
    names = ["supply", "latches_bad", "electrodes_high", "t_pin", "t_holdb0", "t_holdb15"]
    names += [f"t_el{column}" for column in range(COLUMNS)]
    names += FALL_NAMES + ["t_holdb0_rise", "t_holdb15_rise"]
    found = measures(spice(directory, "tile", tile_deck(environment)), names, "tile")
    check_supply(found, vdd, "tile")
    tile_first, tile_stage, t_tile = tile_figures(found)
    fall_first, fall_stage, t_tile_fall = tile_fall_figures(found)

    # MODEL
    parameters.update({"VDD_V": vdd, "VITO_V": vito})
    figures, pixels = model_results(run_model(directory, parameters))
    row, column, mean = worst_pixel(pixels)
    column_figures, column_pixels = model_results(run_model(directory, parameters, banks=4), rows=4 * ROWS)
    column_row, _, column_mean = worst_pixel(column_pixels)

    for name, value in sorted(parameters.items()):
        if name not in ("VDD_V", "VITO_V"):
            print(f"fit_{name.lower()} = {value:.6g}")
    print(f"tile_first_ns = {tile_first:.4f}")
    print(f"tile_stage_ns = {tile_stage:.4f}")
    print(f"tile_t90_ns = {t_tile:.4f}")
    print(f"model_t90_ns = {figures['hold_t90_ns']:.4f}")
    print(f"hold_error_pct = {hold_error_pct(figures['hold_t90_ns'], t_tile):.3f}")
    print(f"tile_fall_first_ns = {fall_first:.4f}")
    print(f"tile_fall_stage_ns = {fall_stage:.4f}")
    print(f"tile_fall_t10_ns = {t_tile_fall:.4f}")
    print(f"model_fall_t10_ns = {figures['fall_t10_ns']:.4f}")
    print(f"fall_error_pct = {hold_error_pct(figures['fall_t10_ns'], t_tile_fall):.3f}")
    print(f"sense_circuit_ns = {sense_ns:.4f}")
    print(f"model_sense_ns = {figures['sense_ns']:.4f}")
    print(f"sense_lag_ps = {sense_lag_ps(figures['sense_ns'], sense_ns):.2f}")
    print(f"worst_pixel_row = {row}")
    print(f"worst_pixel_column = {column}")
    print(f"mean_vlc_mv = {abs(mean):.4f}")
    print(f"column_worst_pixel_row = {column_row}")
    print(f"column_mean_vlc_mv = {abs(column_mean):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def column_main(directory, environment, parameters, vdd, vito):
    """Row 63 of the column with its four Hold pins tied, against the model with four banks."""
    t_column = column_figures(spice(directory, "column", column_deck(environment)))
    parameters.update({"VDD_V": vdd, "VITO_V": vito})
    figures, pixels = model_results(run_model(directory, parameters, banks=4), rows=4 * ROWS)
    print(f"column_t90_ns = {t_column:.4f}")
    print(f"model_column_t90_ns = {figures['hold_t90_ns']:.4f}")
    print(f"column_hold_error_pct = {hold_error_pct(figures['hold_t90_ns'], t_column):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["column"]):
            raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}; the only one is 'column'")
        main(column=sys.argv[1:] == ["column"])
    except BenchError as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
