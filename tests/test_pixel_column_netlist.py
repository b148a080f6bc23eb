import re
import sys
from pathlib import Path

IP = Path(__file__).resolve().parents[1] / "ip"
sys.path.insert(0, str(IP))
import write_pixel_column as writer  # noqa: E402

LEAVES = ["pixel_array.sp", "pixel_quad.sp", "pixel9t.sp", "row_decoder.sp", "col_io.sp", "sense_amp.sp",
          "hold_chain.sp", "hold_stage.sp", "bank_select.sp"]


def joined(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def test_committed_netlist_is_the_generators(tmp_path):
    writer.main(tmp_path / "pixel_column.sp")
    assert (tmp_path / "pixel_column.sp").read_text() == (IP / "pixel_column.sp").read_text()


def test_every_instance_has_its_subcircuits_ports():
    lines = []
    for name in ["pixel_column.sp"] + LEAVES:
        lines += joined((IP / name).read_text())
    ports = {line.split()[1]: len(line.split()) - 2 for line in lines if line.startswith(".subckt")}
    checked = 0
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].startswith("x") and words[-1] in ports:
            assert len(words) - 2 == ports[words[-1]], words[0]
            checked += 1
    assert checked > 100


def test_halves_share_bit_lines_by_bank():
    lines = joined((IP / "pixel_column.sp").read_text())
    banks = {line.split()[0]: line.split() for line in lines if line.startswith("xbank")}
    assert "bl_upper0" in banks["xbank0"] and "bl_upper0" in banks["xbank1"]
    assert "bl_lower0" in banks["xbank2"] and "bl_lower0" in banks["xbank3"]
    assert "e63_15" in banks["xbank3"] and "e15_15" in banks["xbank0"]
