import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (  # noqa: E402
    PITCH, RAIL, ROWS, VDD_Y, WL_Y, box, chain, label, new_layout, poly_contact, square, stack)

# ROW BANDS
# Every gate has its NMOS on one band and its PMOS on one band of the same row, and each
# gate's NMOS and PMOS share their poly columns.
N_BOTTOM = 0.45
P_TOP = 2.68
WELL = (1.37, 2.99)
JOIN_Y = 1.25  # Metal1 joining the drains between the bands, and the first output stub
SECOND_OUT_Y = 1.66  # second output stub in a slot
PAD_Y = 3.15  # gate contacts above the PMOS band
INPUT_Y = (3.15, 3.56, 3.97)  # Metal2 input stubs, one height for each gate input

# COLUMNS, in um from the left edge
GATES_X = 0.60  # predecoder gates
VSS_STRAP = 2.00  # Metal3 supply straps over the predecoder gates
VDD_STRAP = 2.50
LANES_X = 3.85  # Metal3 lanes between predecoder gates
TRACKS_X = 6.45  # Metal3 predecode lines pl0..pl3 and ph0..ph3, partly over the row gates
STEP = 0.41
TAP_X = 6.60  # well and substrate taps of each row, under the tracks
ROW_GATE_X = 7.25  # NAND2 of each row
DRIVER_X = ROW_GATE_X + 1.53
WIDTH = DRIVER_X + 1.94  # n-well and pSD keep 0.7 um off the array


def track(name):
    """x of a predecode line."""
    group, index = name[:2], int(name[2:])
    return TRACKS_X + STEP * (index + (4 if group == "ph" else 0))


def via1(cell, x, y):
    """Via onto a Metal2 stub 0.2 um tall, with its Metal1 enclosure."""
    box(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square(cell, "via1", x, y, 0.19)


def stub(cell, x1, x2, y):
    """Metal2 from a gate to a lane or track, at least 0.72 um long for the minimum area."""
    left, right = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    box(cell, "m2", left, y - 0.1, max(right, left + 0.72), y + 0.1)


def column_wire(cell, x, y1, y2):
    box(cell, "m1", x - 0.08, y1, x + 0.08, y2)


def gate(cell, x, y, n_device, p_device, n_roles, p_roles, join_y=JOIN_Y):
    """A static gate: NMOS chain below, PMOS chain above, one poly column for each input.

    Roles name each contact column: out, vss, vdd or local. Returns the x of each input's
    contact above the PMOS band, the x of the output column, and the right end of the gate.
    """
    n_width, n_lengths = n_device
    p_width, p_lengths = p_device
    n_columns, n_gates = chain(cell, "nmos", n_width, n_lengths, x, y + N_BOTTOM)
    p_columns, p_gates = chain(cell, "pmos", p_width, p_lengths, x, y + P_TOP - p_width)

    # Supplies
    for column, role in zip(n_columns, n_roles):
        if role == "vss":
            column_wire(cell, column, y, y + N_BOTTOM + 0.2)
    # Stack nodes get enough Metal1 for the minimum area
    for column, role in zip(n_columns, n_roles):
        if role == "local":
            box(cell, "m1", column - 0.12, y + 0.33, column + 0.12, y + N_BOTTOM + n_width)
    for column, role in zip(p_columns, p_roles):
        if role == "local":
            column_wire(cell, column, y + P_TOP - 0.6, y + P_TOP)
        if role == "vdd":
            box(cell, "m1", column - 0.155, y + VDD_Y - 0.155, column + 0.155, y + VDD_Y + 0.155)
            square(cell, "via1", column, y + VDD_Y, 0.19)

    # Drains joined between the bands
    outs = [c for c, r in zip(n_columns, n_roles) if r == "out"]
    p_outs = [c for c, r in zip(p_columns, p_roles) if r == "out"]
    for column in outs:
        column_wire(cell, column, y + N_BOTTOM, y + join_y + 0.08)
    for column in p_outs:
        column_wire(cell, column, y + join_y - 0.08, y + P_TOP - 0.1)
    every = outs + p_outs
    box(cell, "m1", min(every) - 0.08, y + join_y - 0.08, max(every) + 0.08, y + join_y + 0.08)
    if len(outs) == 1 and p_outs == outs:
        column_wire(cell, outs[0], y + N_BOTTOM, y + P_TOP - 0.1)

    # Poly columns and their contacts
    inputs = []
    for n_gate, p_gate in zip(n_gates, p_gates):
        box(cell, "poly", min(n_gate[0], p_gate[0]), n_gate[3] - 0.01,
            max(n_gate[1], p_gate[1]), p_gate[2] + 0.01)
        centre = round((p_gate[0] + p_gate[1]) / 2, 3)
        box(cell, "poly", p_gate[0], p_gate[3] - 0.01, p_gate[1], y + PAD_Y)
        poly_contact(cell, centre, y + PAD_Y)
        inputs.append(centre)
    return inputs, outs[0], max(n_columns[-1], p_columns[-1]) + 0.15


def gate_input(cell, x, y, level):
    """Metal1 up from a gate contact to its input stub height, and the via."""
    height = INPUT_Y[level]
    box(cell, "m1", x - 0.15, y + PAD_Y - 0.15, x + 0.15, y + max(PAD_Y + 0.15, height + 0.145))
    square(cell, "via1", x, y + height, 0.19)
    return y + height


def output(cell, x, y, height):
    via1(cell, x, y + height)
    return y + height


INV_LOW = ((0.15, [0.13]), (0.3, [0.25]), ["out", "vss"], ["out", "vdd"])
INV_ENABLE = ((0.3, [0.13]), (0.6, [0.18]), ["out", "vss"], ["out", "vdd"])
INV_PREDECODE = INV_ENABLE
NOR2 = ((0.15, [0.13, 0.13]), (0.3, [0.13, 0.13]), ["out", "vss", "out"],
        ["vdd", "local", "out"])
NAND3 = ((0.45, [0.13, 0.13, 0.13]), (0.3, [0.13, 0.13, 0.13]),
         ["out", "local", "local", "vss"], ["out", "vdd", "out", "vdd"])
NAND2 = ((0.3, [0.13, 0.13]), (0.3, [0.13, 0.13]), ["vss", "local", "out"],
         ["vdd", "out", "vdd"])


class Wiring:
    """Metal3 lanes and tracks, each collecting the heights where stubs meet it."""

    def __init__(self, cell):
        self.cell = cell
        self.points = {}

    def meet(self, x, y, key):
        self.points.setdefault((x, key), []).append(y)
        square(self.cell, "via2", x, y, 0.19)

    def draw(self):
        for (x, key), ys in self.points.items():
            box(self.cell, "m3", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)


def lane(index):
    return LANES_X + STEP * index


def input_pair(cell, wiring, y, pin, inverted, true, second=INV_LOW):
    first_in, first_out, right = gate(cell, GATES_X, y, *INV_LOW)
    second_in, second_out, _ = gate(cell, right + 0.21, y, *second)

    # pin from the left edge
    height = gate_input(cell, first_in[0], y, 0)
    box(cell, "m2", 0, height - 0.1, first_in[0] + 0.145, height + 0.1)
    label(cell, "m2", pin, 0.1, height)

    # inverted signal to its lane and back to the second inverter
    height = output(cell, first_out, y, JOIN_Y)
    stub(cell, first_out, lane(inverted), height)
    wiring.meet(lane(inverted), height, "group%d" % (y // 27))
    height = gate_input(cell, second_in[0], y, 0)
    stub(cell, second_in[0], lane(inverted), height)
    wiring.meet(lane(inverted), height, "group%d" % (y // 27))

    # true signal to its lane
    height = output(cell, second_out, y, SECOND_OUT_Y)
    stub(cell, second_out, lane(true), height)
    wiring.meet(lane(true), height, "group%d" % (y // 27))


def low_predecoder(cell, wiring, y, a_lane, b_lane, line):
    inputs, out, _ = gate(cell, GATES_X, y, *NOR2)
    for level, (x, source) in enumerate(zip(inputs, (a_lane, b_lane))):
        height = gate_input(cell, x, y, level)
        stub(cell, x, lane(source), height)
        wiring.meet(lane(source), height, "group0")
    height = output(cell, out, y, JOIN_Y)
    stub(cell, out, track(line), height)
    wiring.meet(track(line), height, "track")


def high_predecoder(cell, wiring, y, a_lane, b_lane, line):
    # The inverter sits left of its NAND3, so that the NAND3 inputs reach the lanes unobstructed.
    inverter_in, inverter_out, right = gate(cell, GATES_X, y, *INV_PREDECODE)
    inputs, nand_out, _ = gate(cell, right + 0.21, y, *NAND3)
    for level, (x, source) in enumerate(zip(inputs, (4, b_lane, a_lane))):
        height = gate_input(cell, x, y, level)
        stub(cell, x, lane(source), height)
        wiring.meet(lane(source), height, "group1")

    # NAND3 output to the inverter through a Metal3 jumper over the inverter's gate
    jumper = inverter_in[0]
    height = output(cell, nand_out, y, JOIN_Y)
    stub(cell, jumper, nand_out, height)
    square(cell, "via2", jumper, height, 0.19)
    box(cell, "m1", jumper - 0.15, y + PAD_Y - 0.15, jumper + 0.15, y + PAD_Y + 0.15)
    stack(cell, jumper, y + PAD_Y, 1, 3)
    box(cell, "m3", jumper - 0.1, height - 0.145, jumper + 0.1, y + PAD_Y + 0.2)

    height = output(cell, inverter_out, y, SECOND_OUT_Y)
    stub(cell, inverter_out, track(line), height)
    wiring.meet(track(line), height, "track")


def row_gate(cell, wiring, y, row):
    inputs, nand_out, _ = gate(cell, ROW_GATE_X, y, *NAND2)
    for level, (x, line) in enumerate(zip(inputs, ("pl%d" % (row % 4), "ph%d" % (row // 4)))):
        height = gate_input(cell, x, y, level)
        stub(cell, x, track(line), height)
        wiring.meet(track(line), height, "track")

    # WORD-LINE DRIVER
    n_columns, n_gates = chain(cell, "nmos", 0.45, [0.13], DRIVER_X, y + N_BOTTOM)
    p_columns, p_gates = chain(cell, "pmos", 1.0, [0.25], DRIVER_X, y + P_TOP - 1.0)
    n_gate, p_gate = n_gates[0], p_gates[0]
    box(cell, "poly", n_gate[0], n_gate[3] - 0.01, n_gate[1], p_gate[2] + 0.01)
    column_wire(cell, n_columns[0], y, y + N_BOTTOM + 0.2)
    box(cell, "m1", p_columns[0] - 0.155, y + VDD_Y - 0.155, p_columns[0] + 0.155, y + VDD_Y + 0.155)
    square(cell, "via1", p_columns[0], y + VDD_Y, 0.19)

    # Driver input contacted between the bands, beside its gate
    pad = n_columns[0]
    box(cell, "poly", pad - 0.15, y + JOIN_Y - 0.15, n_gate[1], y + JOIN_Y + 0.15)
    poly_contact(cell, pad, y + JOIN_Y)
    box(cell, "m1", nand_out - 0.08, y + JOIN_Y - 0.08, pad, y + JOIN_Y + 0.08)

    # Word line out along the row on Metal2
    box(cell, "m1", n_columns[1] - 0.08, y + N_BOTTOM, p_columns[1] + 0.08, y + P_TOP)
    wl_x = (n_columns[1] + p_columns[1]) / 2
    square(cell, "via1", wl_x, y + 0.6, 0.19)
    box(cell, "m2", wl_x - 0.145, y + WL_Y - 0.1, wl_x + 0.145, y + 0.745)
    box(cell, "m2", wl_x - 0.145, y + WL_Y - 0.1, WIDTH, y + WL_Y + 0.1)
    label(cell, "m2", "wl%d" % row, WIDTH - 0.1, y + WL_Y)


def taps(cell, y):
    box(cell, "activ", TAP_X - 0.2, y + 1.95, TAP_X + 0.2, y + 2.29)
    square(cell, "cont", TAP_X, y + 2.12, 0.16)
    box(cell, "m1", TAP_X - 0.155, y + 1.95, TAP_X + 0.155, y + VDD_Y + 0.155)
    square(cell, "via1", TAP_X, y + VDD_Y, 0.19)

    box(cell, "activ", TAP_X - 0.2, y + 0.30, TAP_X + 0.2, y + 0.64)
    box(cell, "psd", TAP_X - 0.3, y + 0.20, TAP_X + 0.3, y + 0.74)
    square(cell, "cont", TAP_X, y + 0.47, 0.16)
    box(cell, "m1", TAP_X - 0.15, y, TAP_X + 0.15, y + 0.64)


def draw(layout):
    cell = layout.create_cell("row_decoder")
    wiring = Wiring(cell)

    # PREDECODERS, one slot a row
    input_pair(cell, wiring, 0 * PITCH, "a0", 0, 1)
    input_pair(cell, wiring, 1 * PITCH, "a1", 2, 3)
    for index, (a_lane, b_lane) in enumerate(((1, 3), (0, 3), (1, 2), (0, 2))):
        low_predecoder(cell, wiring, (2 + index) * PITCH, a_lane, b_lane, "pl%d" % index)
    input_pair(cell, wiring, 6 * PITCH, "a2", 0, 1)
    input_pair(cell, wiring, 7 * PITCH, "a3", 2, 3)
    input_pair(cell, wiring, 8 * PITCH, "wl_en", 5, 4, second=INV_ENABLE)
    for index, (a_lane, b_lane) in enumerate(((0, 2), (1, 2), (0, 3), (1, 3))):
        high_predecoder(cell, wiring, (9 + index) * PITCH, a_lane, b_lane, "ph%d" % index)

    # ROW GATES AND DRIVERS
    for row in range(ROWS):
        row_gate(cell, wiring, row * PITCH, row)

    wiring.draw()

    # WELLS, TAPS AND SUPPLIES
    for row in range(ROWS):
        y = row * PITCH
        box(cell, "nwell", GATES_X - 0.31, y + WELL[0], DRIVER_X + 1.24, y + WELL[1])
        box(cell, "psd", GATES_X - 0.18, y + P_TOP - 0.9, LANES_X - 0.15, y + P_TOP + 0.3)
        box(cell, "psd", ROW_GATE_X - 0.18, y + P_TOP - 1.3, DRIVER_X + 1.11, y + P_TOP + 0.3)
        taps(cell, y)
        box(cell, "m2", 0, y + VDD_Y - 0.125, WIDTH, y + VDD_Y + 0.125)
        square(cell, "via2", VDD_STRAP, y + VDD_Y, 0.19)
    for boundary in range(ROWS + 1):
        y = boundary * PITCH
        box(cell, "m1", 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
        box(cell, "m2", VSS_STRAP - 0.25, y - RAIL / 2, VSS_STRAP + 0.25, y + RAIL / 2)
        square(cell, "via1", VSS_STRAP, y, 0.19)
        square(cell, "via2", VSS_STRAP, y, 0.19)
    box(cell, "m3", VSS_STRAP - 0.1, -RAIL / 2, VSS_STRAP + 0.1, ROWS * PITCH + RAIL / 2)
    box(cell, "m3", VDD_STRAP - 0.1, VDD_Y - 0.145, VDD_STRAP + 0.1,
        (ROWS - 1) * PITCH + VDD_Y + 0.145)

    label(cell, "m2", "vdd", WIDTH - 0.1, VDD_Y)
    label(cell, "m1", "vss", WIDTH - 0.1, 0)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    cell = draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/row_decoder.gds")
    print("row_decoder %.2f x %.2f um" % (WIDTH, ROWS * PITCH))
