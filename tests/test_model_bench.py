import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
READ_LOG_SENSE_NS = 6.52635 - 5.19093  # q1 rising in the first read

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BLOCK_NAMES = ["supply", "latches_bad", "t_pin", "t_holdb0", "t_holdb1", "v_up_probe", "v_up_ref",
               "v_down_probe", "v_down_ref"] + [f"t_el{column}" for column in range(16)]
TILE_NAMES = ["supply", "latches_bad", "electrodes_high", "t_pin", "t_holdb0", "t_holdb15"] + [
    f"t_el{column}" for column in range(16)]


def block_measures(slow_column=5):
    found = {"supply": 1.2, "latches_bad": 0, "t_pin": 2.1e-9, "t_holdb0": 2.35e-9, "t_holdb1": 2.55e-9,
             "v_up_probe": 1.177, "v_up_ref": 1.2, "v_down_probe": 0.0029, "v_down_ref": 0.0}
    for column in range(16):
        found[f"t_el{column}"] = 2.55e-9 + (0.9e-9 if column == slow_column else 0.8e-9)
    return found


def leakage_measures(high_worst=(2, 3), low_worst=(9, 4)):
    found = {}
    for row in range(16):
        for column in range(16):
            if row < 8:
                current = -30e-12 if (row, column) == high_worst else -10e-12
            else:
                current = 20e-12 if (row, column) == low_worst else 6e-12
            found[f"i_a_e{row}_{column}"] = current * 1.01
            found[f"i_b_e{row}_{column}"] = current
    return found


# LOG PARSING
def test_block_log_known_answer():
    found = bench.measures((CASES / "model_blocks.log").read_text(), BLOCK_NAMES, "blocks")
    assert found["t_holdb1"] == pytest.approx(2.53859e-9)
    assert found["v_down_probe"] == pytest.approx(0.00290846)
    parameters = bench.fit_blocks(found, 1.2)
    assert parameters["T_FIRST_NS"] == pytest.approx(0.23742, abs=1e-4)
    assert parameters["T_STAGE_NS"] == pytest.approx(0.18661, abs=1e-4)
    assert parameters["R_UP_KOHM"] == pytest.approx(23.16, abs=0.01)


def test_missing_duplicate_and_garbled_measures_fail():
    text = (CASES / "model_blocks.log").read_text()
    with pytest.raises(bench.BenchError, match="no value for t_holdb1"):
        bench.measures(text.replace("meas t_holdb1 =", "meas t_holdbx ="), BLOCK_NAMES, "blocks")
    with pytest.raises(bench.BenchError, match="twice"):
        bench.measures(text + "meas t_pin = 1e-9\n", BLOCK_NAMES, "blocks")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.measures(text.replace("meas t_pin = 2.11456E-09", "meas t_pin = 2.11456E-0#"), BLOCK_NAMES, "b")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.measures(text + "meas t_pin 1e-9\n", BLOCK_NAMES, "blocks")
    with pytest.raises(bench.BenchError, match="no value"):
        bench.measures("", BLOCK_NAMES, "blocks")


def test_simulator_failures_are_caught():
    bench.check_log((CASES / "model_blocks.log").read_text(), "blocks")
    for line in ("Error: no such vector t_pin", "doAnalyses: TRAN:  Timestep too small; time = 2e-09",
                 "error: circuit not parsed"):
        with pytest.raises(bench.BenchError):
            bench.check_log("Circuit: x\n" + line + "\n", "blocks")


# FITS
@pytest.mark.parametrize("slow_column", [0, 15])
def test_block_fit_known_answer_takes_the_slowest_electrode(slow_column):
    parameters = bench.fit_blocks(block_measures(slow_column), 1.2)
    assert parameters["T_FIRST_NS"] == pytest.approx(0.25)
    assert parameters["T_STAGE_NS"] == pytest.approx(0.20)
    assert parameters["TAU_EL_NS"] == pytest.approx(0.9 / math.log(10.0))
    assert parameters["R_UP_KOHM"] == pytest.approx(23.0)
    assert parameters["R_DOWN_KOHM"] == pytest.approx(2.9)


def test_block_fit_rejects_swapped_edges_missing_crossings_and_reversed_probes():
    found = block_measures()
    found["t_holdb0"], found["t_holdb1"] = found["t_holdb1"], found["t_holdb0"]
    with pytest.raises(bench.BenchError, match="out of order"):
        bench.fit_blocks(found, 1.2)
    found = block_measures()
    found["t_el7"] = -1
    with pytest.raises(bench.BenchError, match="not found"):
        bench.fit_blocks(found, 1.2)
    found = block_measures()
    found["v_up_probe"], found["v_up_ref"] = 1.2, 1.199
    with pytest.raises(bench.BenchError, match="probe current"):
        bench.fit_blocks(found, 1.2)
    found = block_measures()
    found["v_down_ref"] = 0.1
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.fit_blocks(found, 1.2)


@pytest.mark.parametrize("high_worst, low_worst", [((0, 0), (15, 15)), ((7, 15), (8, 0))])
def test_leakage_takes_the_worst_electrode_of_each_state(high_worst, low_worst):
    parameters = bench.fit_leakage(leakage_measures(high_worst, low_worst))
    assert parameters["I_LEAK_HIGH_PA"] == pytest.approx(30.0)
    assert parameters["I_LEAK_LOW_PA"] == pytest.approx(20.0)


def test_leakage_rejects_unsettled_and_failed_measures():
    found = leakage_measures()
    found["i_a_e9_9"] = 12e-12
    with pytest.raises(bench.BenchError, match="moved"):
        bench.fit_leakage(found)
    found = leakage_measures()
    found["i_a_e3_3"] = found["i_b_e3_3"] = 1.0
    with pytest.raises(bench.BenchError, match="no current"):
        bench.fit_leakage(found)


# TILE AND MODEL
def test_tile_hold_time_known_answer():
    found = bench.measures((CASES / "model_tile.log").read_text(), TILE_NAMES, "tile")
    first, stage, t90 = bench.tile_figures(found)
    assert first == pytest.approx(1e9 * (2.35177e-9 - 2.11433e-9))
    assert stage == pytest.approx(1e9 * (5.18374e-9 - 2.35177e-9) / 15)
    assert t90 == pytest.approx(6.03996 - 2.11433, abs=1e-4)


def test_tile_failures():
    text = (CASES / "model_tile.log").read_text()
    found = bench.measures(text, TILE_NAMES, "tile")
    found["t_el9"] = -1
    with pytest.raises(bench.BenchError, match="not found"):
        bench.tile_figures(found)
    found = bench.measures(text, TILE_NAMES, "tile")
    found["electrodes_high"] = 1
    with pytest.raises(bench.BenchError, match="not at VSS"):
        bench.tile_figures(found)
    found = bench.measures(text, TILE_NAMES, "tile")
    found["t_holdb0"] = 0.5 * found["t_pin"]
    with pytest.raises(bench.BenchError, match="ahead of the hold pin"):
        bench.tile_figures(found)


def test_tile_rows_in_reverse_order_still_give_the_figure():
    text = (CASES / "model_tile.log").read_text()
    found = bench.measures(text, TILE_NAMES, "tile")
    found["t_holdb0"], found["t_holdb15"] = found["t_holdb15"], found["t_holdb0"]
    first, stage, t90 = bench.tile_figures(found)
    assert first == pytest.approx(1e9 * (5.18374e-9 - 2.11433e-9))
    assert stage == pytest.approx(-1e9 * (5.18374e-9 - 2.35177e-9) / 15)
    assert t90 == pytest.approx(6.03996 - 2.11433, abs=1e-4)


def test_hold_error_is_relative_to_the_tile():
    assert bench.hold_error_pct(4.0, 5.0) == pytest.approx(20.0)
    assert bench.hold_error_pct(5.0, 4.0) == pytest.approx(25.0)
    with pytest.raises(bench.BenchError):
        bench.hold_error_pct(4.0, 0.0)


def test_model_log_known_answer():
    figures, pixels = bench.model_results((CASES / "model_frame.log").read_text())
    assert figures["hold_t90_ns"] == pytest.approx(3.946)
    assert figures["fall_t10_ns"] == pytest.approx(3.506)
    assert len(pixels) == 256
    row, column, mean = bench.worst_pixel(pixels)
    assert mean == pytest.approx(-0.300, abs=0.002)


def test_model_log_failures():
    text = (CASES / "model_frame.log").read_text()
    with pytest.raises(bench.BenchError, match="255 of 256"):
        bench.model_results(text.replace("model pixel 7 7 mean_vlc_mv", "dropped"))
    with pytest.raises(bench.BenchError, match="read errors"):
        bench.model_results(text.replace("model read_errors 0", "model read_errors 2"))
    with pytest.raises(bench.BenchError, match="no value for hold_t90_ns"):
        bench.model_results(text.replace("model hold_t90_ns", "model hold_t50_ns"))
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.model_results(text + "model pixel 1 x mean_vlc_mv 0.3\n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pixel_by_magnitude_in_both_orders(order):
    values = [((0, 0), 0.25), ((3, 4), -0.41), ((15, 15), 0.40)]
    pixels = dict(values[::order])
    assert bench.worst_pixel(pixels) == (3, 4, -0.41)
    with pytest.raises(bench.BenchError):
        bench.worst_pixel({})


# DECKS
def test_block_decks_stay_off_the_tile_and_chain_netlists():
    environment = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    for deck in (bench.blocks_deck(environment), bench.leakage_deck(environment)):
        assert "pixel_tile.sp" not in deck and "hold_chain" not in deck
        assert deck.index("/run/header.spice") < deck.index("/run/cells.spice")
    tile = bench.tile_deck(environment)
    assert tile.index("/run/cells.spice") < tile.index("ip/pixel_tile.sp")
    assert "\nvdd" not in tile and " vdd " not in tile


# FALLING EDGE
def fall_measures(slow_column=5):
    found = {"t_pin_fall": 14.1e-9, "t_holdb0_rise": 14.3e-9, "t_holdb1_rise": 14.45e-9}
    for column in range(16):
        found[f"t_el{column}_fall"] = 14.45e-9 + (0.3e-9 if column == slow_column else 0.2e-9)
    return found


@pytest.mark.parametrize("slow_column", [0, 15])
def test_fall_fit_known_answer_takes_the_slowest_electrode(slow_column):
    parameters = bench.fit_fall(fall_measures(slow_column))
    assert parameters["T_FIRST_FALL_NS"] == pytest.approx(0.20)
    assert parameters["T_STAGE_FALL_NS"] == pytest.approx(0.15)
    assert parameters["TAU_FALL_NS"] == pytest.approx(0.3 / math.log(10.0))


def test_fall_fit_rejects_swapped_edges_and_missing_crossings():
    found = fall_measures()
    found["t_holdb0_rise"], found["t_holdb1_rise"] = found["t_holdb1_rise"], found["t_holdb0_rise"]
    with pytest.raises(bench.BenchError, match="out of order"):
        bench.fit_fall(found)
    found = fall_measures()
    found["t_el3_fall"] = -1
    with pytest.raises(bench.BenchError, match="not found"):
        bench.fit_fall(found)
    found = fall_measures()
    for column in range(16):
        found[f"t_el{column}_fall"] = 14.4e-9
    with pytest.raises(bench.BenchError, match="before its holdb"):
        bench.fit_fall(found)


def tile_edge_measures(slow_column=9):
    found = {"t_pin": 2.1e-9, "t_holdb0": 2.35e-9, "t_holdb15": 5.35e-9,
             "t_pin_fall": 12.1e-9, "t_holdb0_rise": 12.3e-9, "t_holdb15_rise": 14.55e-9}
    for column in range(16):
        found[f"t_el{column}"] = 6.0e-9
        found[f"t_el{column}_fall"] = 14.55e-9 + (0.35e-9 if column == slow_column else 0.25e-9)
    return found


@pytest.mark.parametrize("slow_column", [0, 15])
def test_tile_fall_known_answer(slow_column):
    first, stage, t10 = bench.tile_fall_figures(tile_edge_measures(slow_column))
    assert first == pytest.approx(0.20)
    assert stage == pytest.approx(0.15)
    assert t10 == pytest.approx(2.80)


def test_tile_fall_failures():
    found = tile_edge_measures()
    found["t_el4"] = 12.5e-9
    with pytest.raises(bench.BenchError, match="had not reached"):
        bench.tile_fall_figures(found)
    found = tile_edge_measures()
    found["t_holdb0_rise"] = 11.0e-9
    with pytest.raises(bench.BenchError, match="ahead of the hold pin"):
        bench.tile_fall_figures(found)
    found = tile_edge_measures()
    found["t_el2_fall"] = -1
    with pytest.raises(bench.BenchError, match="not found"):
        bench.tile_fall_figures(found)


def test_fall_error_is_relative_to_the_tile():
    assert bench.hold_error_pct(3.9, 2.74) == pytest.approx(100.0 * 1.16 / 2.74)
    assert bench.hold_error_pct(2.74, 3.9) == pytest.approx(100.0 * 1.16 / 3.9)


# COLUMN MODEL
def column_log(rows=64, worst=(50, 3)):
    lines = ["model hold_t90_ns 3.98", "model fall_t10_ns 2.70", "model frame_ns 2002920.0",
             "model sense_ns 1.5", "model read_errors 0"]
    for row in range(rows):
        for column in range(16):
            value = -0.87 if (row, column) == worst else -0.30
            lines.append(f"model pixel {row} {column} mean_vlc_mv {value}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("worst", [(0, 0), (63, 15)])
def test_column_log_takes_every_bank(worst):
    figures, pixels = bench.model_results(column_log(worst=worst), rows=64)
    assert len(pixels) == 1024
    assert figures["fall_t10_ns"] == pytest.approx(2.70)
    assert bench.worst_pixel(pixels) == (worst[0], worst[1], -0.87)


def test_column_log_failures():
    with pytest.raises(bench.BenchError, match="1008 of 1024"):
        bench.model_results(column_log(rows=63), rows=64)
    with pytest.raises(bench.BenchError, match="no value for fall_t10_ns"):
        bench.model_results(column_log().replace("model fall_t10_ns", "model fall_t90_ns"), rows=64)
    with pytest.raises(bench.BenchError, match="256 of 1024"):
        bench.model_results((CASES / "model_frame.log").read_text().replace("model hold_t90_ns",
                            "model fall_t10_ns 2.7\nmodel hold_t90_ns"), rows=64)


def test_fall_logs_known_answer():
    names = BLOCK_NAMES + bench.FALL_NAMES + ["t_holdb0_rise", "t_holdb1_rise"]
    found = bench.measures((CASES / "model_blocks_fall.log").read_text(), names, "blocks")
    parameters = bench.fit_fall(found)
    assert parameters["T_FIRST_FALL_NS"] == pytest.approx(1e9 * (1.45771e-8 - 1.41217e-8))
    assert parameters["T_STAGE_FALL_NS"] == pytest.approx(1e9 * (1.47538e-8 - 1.45771e-8))
    names = TILE_NAMES + bench.FALL_NAMES + ["t_holdb0_rise", "t_holdb15_rise"]
    found = bench.measures((CASES / "model_tile_fall.log").read_text(), names, "tile")
    first, stage, t10 = bench.tile_fall_figures(found)
    assert first == pytest.approx(1e9 * (1.25782e-8 - 1.21216e-8))
    assert stage == pytest.approx(1e9 * (1.52996e-8 - 1.25782e-8) / 15)
    assert t10 == pytest.approx(3.5731, abs=1e-3)


def test_column_frame_log_known_answer():
    figures, pixels = bench.model_results((CASES / "model_column_frame.log").read_text(), rows=64)
    row, column, mean = bench.worst_pixel(pixels)
    assert row // 16 == 3
    assert mean == pytest.approx(-0.875, abs=0.002)


COLUMN_LOG = """latches or electrodes wrong before the edge, or a measure failed: 0
row15_t90_ns = 6.6708220000e+00
row31_t90_ns = 6.6708220000e+00
row47_t90_ns = 6.6708220000e+00
row63_t90_ns = 6.7708220000e+00
"""


def test_column_row63_is_read_from_its_own_line():
    assert bench.column_figures(COLUMN_LOG) == pytest.approx(6.770822)


def test_column_checks_that_failed_give_no_figure():
    with pytest.raises(bench.BenchError, match="wrong before the edge"):
        bench.column_figures(COLUMN_LOG.replace("failed: 0", "failed: 3"))


def test_column_without_row63_or_checks_fails():
    with pytest.raises(bench.BenchError, match="row63_t90_ns"):
        bench.column_figures(COLUMN_LOG.replace("row63_t90_ns = 6.7708220000e+00\n", ""))
    with pytest.raises(bench.BenchError, match="no line of checks"):
        bench.column_figures(COLUMN_LOG.splitlines(True)[1:] and "".join(COLUMN_LOG.splitlines(True)[1:]))


def test_column_garbled_or_unreached_value_fails():
    with pytest.raises(bench.BenchError):
        bench.column_figures(COLUMN_LOG.replace("6.7708220000e+00", "6.77.08"))
    with pytest.raises(bench.BenchError, match="did not reach"):
        bench.column_figures(COLUMN_LOG.replace("6.7708220000e+00", "1.0e+21"))


# SENSE AMPLIFIER READ
def read_measures(slow=(5, 1), vdd=1.2):
    found = {"supply": vdd}
    for read in range(bench.READS):
        t_sae = (5.1 + 10.0 * read) * 1e-9
        found[f"t_sae{read}"] = t_sae
        for column in range(16):
            found[f"t_q{column}_{read}"] = t_sae + (1.5e-9 if (column, read) == slow else 1.3e-9)
            found[f"q_end{column}_{read}"] = vdd if bench.read_bit(column, read) else 0.0
    return found


@pytest.mark.parametrize("slow", [(0, 0), (15, 1)])
def test_sense_delay_takes_the_slowest_q_of_every_read(slow):
    assert bench.sense_delay(read_measures(slow), 1.2) == pytest.approx(1.5)


def test_read_words_flip_every_q():
    for read in range(1, bench.READS):
        assert all(bench.read_bit(column, read) != bench.read_bit(column, read - 1) for column in range(16))
    assert bench.read_bit(1, 0) and not bench.read_bit(0, 0)


@pytest.mark.parametrize("name, value, message", [
    ("q_end3_1", lambda found: 1.2 - found["q_end3_1"], "q3 ends"),
    ("t_q7_1", lambda found: found["t_sae1"] - 0.1e-9, "ahead of sae"),
    ("t_q9_0", lambda found: -1, "q9 crossing was not found"),
    ("t_sae1", lambda found: -1, "sae rise was not found"),
])
def test_sense_delay_rejects_wrong_words_early_q_and_missing_edges(name, value, message):
    found = read_measures()
    found[name] = value(found)
    with pytest.raises(bench.BenchError, match=message):
        bench.sense_delay(found, 1.2)


def test_sense_lag_sign():
    assert bench.sense_lag_ps(1.0, 1.37) == pytest.approx(-370.0)
    assert bench.sense_lag_ps(1.37, 1.0) == pytest.approx(370.0)
    with pytest.raises(bench.BenchError):
        bench.sense_lag_ps(1.0, 0.0)


def test_read_log_known_answer():
    found = bench.measures((CASES / "model_read.log").read_text(), bench.READ_NAMES, "read")
    bench.check_level(found, 1.2, "read")
    assert bench.sense_delay(found, 1.2) == pytest.approx(READ_LOG_SENSE_NS, abs=1e-4)


def test_read_log_garbled_or_short_fails():
    text = (CASES / "model_read.log").read_text()
    with pytest.raises(bench.BenchError, match="no value for t_q4_1"):
        bench.measures(text.replace("meas t_q4_1 =", "meas t_qx_1 ="), bench.READ_NAMES, "read")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.measures(text.replace("meas t_sae1 = 1.51902E-08", "meas t_sae1 = 1.5e-0#"), bench.READ_NAMES, "read")


def test_model_log_without_sense_delay_fails():
    text = (CASES / "model_frame.log").read_text()
    with pytest.raises(bench.BenchError, match="no value for sense_ns"):
        bench.model_results(text.replace("model sense_ns", "model sense_ps"))


def test_read_deck_stays_on_the_sense_amplifiers():
    environment = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    deck = bench.read_deck(environment)
    assert "pixel_tile.sp" not in deck and "pixel_array" not in deck
    assert deck.count(" sense_amp\n") == 16 and deck.count(" sg13g2_buf_2\n") == 1 + 4 + 16
    assert "xbuf_sae sae sae_src drive 0 sg13g2_buf_2" in deck


@pytest.mark.parametrize("circuit, fit", [(1.3354, 1.336), (1.336, 1.336), (2.1681, 2.169), (0.9999, 1.0)])
def test_sense_fit_rounds_up_to_the_model_step(circuit, fit):
    assert bench.sense_fit(circuit) == pytest.approx(fit, abs=1e-12)
    assert bench.sense_fit(circuit) >= circuit
