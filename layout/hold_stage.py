import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (  # noqa: E402
    HOLDB_Y, PITCH, RAIL, VDD_Y, box, chain, label, new_layout, poly_contact, square, stack)

WIDTH = 6.20
LEFT = 1.02  # first device column, so that the n-well keeps 0.7 um off the array

N_BOTTOM = 0.45  # NMOS band
P_BOTTOM = 2.08  # PMOS band, 0.6 um devices
P_SMALL = 2.38  # PMOS band, 0.15 um devices, tops aligned with the wide ones
PAD_Y = 3.15  # PMOS gate contacts
HIN_Y = 1.10
HOUT_Y = 1.80
HOLDB_VIA_Y = 1.90


def via1(cell, x, y, m2_pad=True):
    square(cell, "m1", x, y, 0.31)
    square(cell, "via1", x, y, 0.19)
    if m2_pad:
        square(cell, "m2", x, y, 0.31)


def column_wire(cell, x, y1, y2):
    box(cell, "m1", x - 0.08, y1, x + 0.08, y2)


def draw(layout):
    cell = layout.create_cell("hold_stage")

    # NMOS BAND
    # Each gate has its own active, drain on the left column and source on the right.
    row_n, row_n_gates = chain(cell, "nmos", 1.0, [0.13, 0.13], LEFT, N_BOTTOM)
    pre_n, pre_n_gates = chain(cell, "nmos", 0.15, [0.13], LEFT + 1.53, N_BOTTOM)
    in_n, in_n_gates = chain(cell, "nmos", 0.3, [0.13], LEFT + 2.62, N_BOTTOM)
    delay_n, delay_n_gates = chain(cell, "nmos", 0.15, [0.13, 0.13], LEFT + 3.70, N_BOTTOM)

    # PMOS BAND
    row_p, row_p_gates = chain(cell, "pmos", 0.6, [0.2], LEFT, P_BOTTOM)
    pre_p, pre_p_gates = chain(cell, "pmos", 0.6, [0.2], LEFT + 1.53, P_BOTTOM)
    in_p, in_p_gates = chain(cell, "pmos", 0.15, [0.13], LEFT + 2.62, P_SMALL)
    delay_p, delay_p_gates = chain(cell, "pmos", 0.15, [0.25], LEFT + 3.70, P_SMALL)

    # Wells and taps
    box(cell, "nwell", LEFT - 0.31, 1.76, LEFT + 5.15, 2.99)
    box(cell, "nwell", LEFT + 0.55, 2.9, LEFT + 1.75, 4.09)
    tap_x = LEFT + 1.15
    box(cell, "activ", tap_x - 0.2, 3.50, tap_x + 0.2, 3.84)
    square(cell, "cont", tap_x, 3.67, 0.16)
    via1(cell, tap_x, 3.67)
    box(cell, "m2", tap_x - 0.1, VDD_Y, tap_x + 0.1, 3.67)
    sub_x = LEFT + 3.05
    box(cell, "activ", sub_x - 0.2, 3.83, sub_x + 0.2, 4.17)
    box(cell, "psd", sub_x - 0.3, 3.73, sub_x + 0.3, 4.27)
    square(cell, "cont", sub_x, 4.0, 0.16)
    box(cell, "m1", sub_x - 0.15, 3.85, sub_x + 0.15, PITCH)

    # The tap sits under the top rail, which only the next stage ties to the bottom one, so a
    # Metal3 strap joins the two rails inside the stage.
    strap_x = LEFT + 2.0
    box(cell, "m3", strap_x - 0.1, -RAIL / 2, strap_x + 0.1, PITCH + RAIL / 2)
    for y in (0, PITCH):
        box(cell, "m2", strap_x - 0.25, y - RAIL / 2, strap_x + 0.25, y + RAIL / 2)
        square(cell, "via1", strap_x, y, 0.19)
        square(cell, "via2", strap_x, y, 0.19)
    box(cell, "psd", LEFT - 0.18, P_BOTTOM - 0.3, delay_p[1] + 0.26, P_SMALL + 0.6)

    # Supply rails
    box(cell, "m1", 0, -RAIL / 2, WIDTH, RAIL / 2)
    box(cell, "m1", 0, PITCH - RAIL / 2, WIDTH, PITCH + RAIL / 2)
    box(cell, "m2", 0, VDD_Y - 0.125, delay_p[1] + 0.145, VDD_Y + 0.125)
    for x in (row_n[2], pre_n[1], in_n[1], delay_n[2]):
        column_wire(cell, x, 0, N_BOTTOM + 0.2)
    for x in (row_p[1], pre_p[1], in_p[1], delay_p[1]):
        via1(cell, x, VDD_Y, m2_pad=False)
        column_wire(cell, x, P_BOTTOM + 0.3, VDD_Y)

    # Gate columns, each NMOS gate joined to the PMOS gate above it
    for n_gate, p_gate in ((row_n_gates[0], row_p_gates[0]), (pre_n_gates[0], pre_p_gates[0]),
                           (in_n_gates[0], in_p_gates[0]), (delay_n_gates[0], delay_p_gates[0])):
        box(cell, "poly", min(n_gate[0], p_gate[0]), n_gate[3] - 0.01,
            max(n_gate[1], p_gate[1]), p_gate[2] + 0.01)
    for gates in (row_n_gates, delay_n_gates):
        top = max(g[3] for g in gates)
        active_top = top - (0.18 if gates is row_n_gates else 0.105)
        box(cell, "poly", gates[0][0], active_top + 0.07, gates[1][1], active_top + 0.20)

    # Gate contacts above the PMOS band, shifted over the source column
    for gate, source in ((row_p_gates[0], row_p[1]), (pre_p_gates[0], pre_p[1]),
                         (delay_p_gates[0], delay_p[1])):
        box(cell, "poly", gate[0], gate[3] - 0.01, gate[1], PAD_Y + 0.15)
        box(cell, "poly", gate[0], PAD_Y - 0.15, source, PAD_Y + 0.15)
        poly_contact(cell, source, PAD_Y)

    # hin, contacted between the bands beside its gate
    in_gate = in_n_gates[0]
    box(cell, "poly", in_gate[0], HIN_Y - 0.15, in_n[1], HIN_Y + 0.15)
    poly_contact(cell, in_n[1], HIN_Y)

    # Drains
    column_wire(cell, row_n[0], N_BOTTOM, P_BOTTOM + 0.6)  # holdb
    column_wire(cell, pre_n[0], N_BOTTOM, PAD_Y + 0.08)  # drv
    column_wire(cell, in_n[0], N_BOTTOM, PAD_Y + 0.08)  # mid
    column_wire(cell, delay_n[0], N_BOTTOM, P_BOTTOM + 0.6)  # hout
    column_wire(cell, delay_n[1], N_BOTTOM, N_BOTTOM + 0.6)  # area of the stack node
    box(cell, "m1", row_p[1] - 0.15, PAD_Y - 0.08, pre_n[0], PAD_Y + 0.08)  # drv to the row gate
    box(cell, "m1", pre_p[1], PAD_Y - 0.08, delay_p[1] + 0.15, PAD_Y + 0.08)  # mid to both gates

    # HOLD CHAIN TRACK
    # hin comes up from the bottom edge and hout leaves at the top edge on the same x, so the
    # stages chain by abutment.
    track_x = in_n[1]
    box(cell, "m3", track_x - 0.1, 0, track_x + 0.1, HIN_Y + 0.145)
    stack(cell, track_x, HIN_Y, 1, 3)
    box(cell, "m3", track_x - 0.1, HOUT_Y - 0.145, track_x + 0.1, PITCH)
    box(cell, "m1", track_x - 0.145, HOUT_Y - 0.08, delay_n[0] + 0.08, HOUT_Y + 0.08)
    square(cell, "m1", track_x, HOUT_Y, 0.31)
    stack(cell, track_x, HOUT_Y, 1, 3)

    # holdb up to Metal4, below the vdd line, then out along the row
    square(cell, "m1", row_n[0], HOLDB_VIA_Y, 0.31)
    stack(cell, row_n[0], HOLDB_VIA_Y, 1, 4)
    box(cell, "m4", row_n[0] - 0.175, HOLDB_VIA_Y - 0.175, row_n[0] + 0.175, HOLDB_Y + 0.175)
    box(cell, "m4", 0, HOLDB_Y - 0.175, row_n[0] + 0.175, HOLDB_Y + 0.175)

    # PORT LABELS
    label(cell, "m3", "hin", track_x, 0.3)
    label(cell, "m3", "hout", track_x, PITCH - 0.3)
    label(cell, "m4", "holdb", 0.1, HOLDB_Y)
    label(cell, "m2", "vdd", 0.1, VDD_Y)
    label(cell, "m1", "vss", 0.1, 0)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    cell = draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/hold_stage.gds")
    print("hold_stage %.2f x %.2f um (rails stick out %.2f um)" % (WIDTH, PITCH, RAIL / 2))
