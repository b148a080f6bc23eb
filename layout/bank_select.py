import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (  # noqa: E402
    PITCH, RAIL, VDD_Y, box, chain, column_left, label, new_layout, poly_contact, square)

# ROW BANDS
# The row decoder's rows: NMOS band at the bottom, PMOS band at the top, every gate's poly
# columns shared by its NMOS and PMOS and contacted above the PMOS band.
N_BOTTOM = 0.45
P_TOP = 2.68
WELL = (1.37, 2.99)
JOIN_Y = 1.31  # 0.18 um over the contacts of a 0.6 um NMOS
PAD_Y = 3.15
INPUT_HEIGHTS = (3.15, 3.56, 3.97)  # Metal2 stubs from gate inputs
N_OUTPUT_HEIGHTS = (0.84, JOIN_Y)  # Metal2 stubs from an output's NMOS drain column
P_OUTPUT_HEIGHTS = (1.72, 2.13)  # and from its PMOS drain column
GAP = 0.21  # between the active areas of neighbouring gates

# FLOORPLAN
# Nine rows in the decoder column. The top four rows continue over the data bits, whose three
# rows sit on the array's column pitch, with the latch and strip gates in the top row above them.
DECODER_WIDTH = 10.72
ROWS = 9
BIT_ROWS = (5, 6, 7)
BITS = 16
WIDTH = DECODER_WIDTH + BITS // 4 * 18.0
HEIGHT = ROWS * PITCH
TAP_SLOT = 1.3  # a tap column with its clearances
CONTROL_GROUP = 3.6  # x span of gates whose pins share a lane

# ROUTING GRID
# Metal3 lanes run up the rows at 0.41 um pitch, Metal4 trunks join a net's lanes along x.
LANE_PITCH = 0.41
LANE_ORIGIN = 0.2
VSS_STRAP = LANE_ORIGIN
VDD_STRAP = LANE_ORIGIN + LANE_PITCH
TRUNK_ORIGIN = 0.45
SPACE = 0.21  # Metal2, Metal3 and Metal4
END = 0.145  # metal past a via centre
MIN_LENGTH = 0.72  # 0.2 um wide metal at its minimum area
# The select lines switch in opposite directions along the whole data row, so their trunks keep
# a free track from any other to avoid doubling their coupling.
LONELY = ("select", "select_b")
LONELY_SPACE = SPACE + LANE_PITCH

# GATES
# Each entry: NMOS width, lengths and column roles, PMOS width, lengths and column roles, and
# the input on each poly column. Wide devices are parallel fingers and wide stacks parallel
# stacks, as ip/bank_select.sp repeats them.
GATES = {
    "inv_pin": (0.15, [0.13], ["out", "vss"], 0.3, [0.25], ["out", "vdd"], "a"),
    "inv_long": (0.3, [0.13], ["out", "vss"], 0.6, [0.25], ["out", "vdd"], "a"),
    "inv_strip": (0.3, [0.13], ["out", "vss"], 0.6, [0.18], ["out", "vdd"], "a"),
    "inv_bus": (0.3, [0.13] * 2, ["vss", "out", "vss"], 0.6, [0.18] * 2, ["vdd", "out", "vdd"],
                "aa"),
    "inv_wide": (0.3, [0.13] * 4, ["vss", "out"] * 2 + ["vss"], 0.6, [0.18] * 4,
                 ["vdd", "out"] * 2 + ["vdd"], "aaaa"),
    "inv_near": (0.3, [0.13] * 4, ["vss", "out"] * 2 + ["vss"], 1.0, [0.13] * 4,
                 ["vdd", "out"] * 2 + ["vdd"], "aaaa"),
    "inv_far": (0.3, [0.13] * 12, ["vss", "out"] * 6 + ["vss"], 1.0, [0.13] * 12,
                ["vdd", "out"] * 6 + ["vdd"], "a" * 12),
    "inv_d": (0.15, [0.13], ["out", "vss"], 0.15, [0.25], ["out", "vdd"], "a"),
    "nand2": (0.3, [0.13] * 2, ["vss", "local", "out"], 0.3, [0.13] * 2, ["vdd", "out", "vdd"],
              "ab"),
    "nand2_strip": (0.6, [0.13] * 2, ["vss", "local", "out"], 0.6, [0.13] * 2,
                    ["vdd", "out", "vdd"], "ab"),
    "nand2_near": (0.4, [0.13] * 4, ["out", "local", "vss", "local", "out"], 0.3, [0.13] * 4,
                   ["out", "vdd", "out", "vdd", "out"], "abba"),
    "nand2_far": (0.6, [0.13] * 6, ["out", "local", "vss", "local", "out", "local", "vss"],
                  0.35, [0.13] * 6, ["out", "vdd"] * 3 + ["out"], "abbaab"),
    "nor2_address": (0.3, [0.13] * 2, ["out", "vss", "out"], 0.6, [0.18] * 2,
                     ["vdd", "local", "out"], "ab"),
    "nor2_strip": (0.3, [0.13] * 4, ["out", "vss", "out", "vss", "out"], 0.75, [0.13] * 4,
                   ["vdd", "local", "out", "local", "vdd"], "abba"),
    "nor2_data": (0.15, [0.13] * 2, ["out", "vss", "out"], 0.8, [0.18] * 2,
                  ["vdd", "local", "out"], "ab"),
}

# CONTROL ROWS
# Gates as (kind, a, b, y), left to right from the tap at the row's start.
CONTROL = {
    0: [("inv_far", "en_b3", None, "wl_en_bank3"), ("nand2", "a5_t", "a4_t", "dec_b3"),
        ("inv_pin", "dec_b3", None, "dec_t3")],
    1: [("inv_far", "en_b2", None, "wl_en_bank2"), ("nand2", "a5_t", "a4_b", "dec_b2"),
        ("inv_pin", "dec_b2", None, "dec_t2")],
    2: [("nand2_far", "wl_en", "dec_t3", "en_b3"), ("nand2_far", "wl_en", "dec_t2", "en_b2"),
        ("nor2_address", "dec_b3", "a0_b", "a0_bank3")],
    3: [("inv_near", "en_b1", None, "wl_en_bank1"), ("inv_near", "en_b0", None, "wl_en_bank0"),
        ("nand2_near", "wl_en", "dec_t1", "en_b1"), ("inv_pin", "dec_b1", None, "dec_t1")],
    4: [("nand2_near", "wl_en", "dec_t0", "en_b0"), ("nor2_address", "dec_b3", "a1_b", "a1_bank3"),
        ("nor2_address", "dec_b2", "a0_b", "a0_bank2"),
        ("nor2_address", "dec_b2", "a1_b", "a1_bank2"), ("inv_pin", "dec_b0", None, "dec_t0")],
    5: [("nor2_address", "dec_b1", "a0_b", "a0_bank1"),
        ("nor2_address", "dec_b1", "a1_b", "a1_bank1"),
        ("nor2_address", "dec_b0", "a0_b", "a0_bank0"),
        ("nor2_address", "dec_b0", "a1_b", "a1_bank0"), ("nand2", "a5_b", "a4_t", "dec_b1"),
        ("inv_pin", "a4", None, "a4_b")],
    6: [("nand2", "a5_b", "a4_b", "dec_b0"), ("inv_pin", "a4_b", None, "a4_t"),
        ("inv_pin", "a0", None, "a0_b"), ("inv_pin", "a0_b", None, "a0_t"),
        ("inv_pin", "a1", None, "a1_b"), ("inv_pin", "a1_b", None, "a1_t"),
        ("inv_pin", "a2", None, "a2_b")],
    7: [("inv_long", "a2_b", None, "a2_banks"), ("inv_pin", "a3", None, "a3_b"),
        ("inv_long", "a3_b", None, "a3_banks"), ("inv_strip", "a5", None, "a5_n"),
        ("inv_bus", "a5_n", None, "a5_t"), ("inv_wide", "a5_t", None, "a5_b")],
    8: [("inv_strip", "pre_n", None, "pre_b"), ("inv_strip", "we", None, "we_b"),
        ("inv_strip", "sae", None, "sae_b"), ("inv_strip", "sae_b", None, "sae_t"),
        ("nand2", "a5_t", "sae_t", "sel_set_b"), ("nand2", "a5_n", "sae_t", "sel_reset_b"),
        ("nand2_strip", "sel_set_b", "held_b", "held"),
        ("nand2_strip", "sel_reset_b", "held", "held_b"),
        ("inv_wide", "held_b", None, "select"), ("inv_wide", "held", None, "select_b"),
        ("nand2_strip", "pre_b", "a5_b", "pre_n_upper"),
        ("nand2_strip", "pre_b", "a5_t", "pre_n_lower"),
        ("nor2_strip", "a5_t", "we_b", "we_upper"), ("nor2_strip", "a5_b", "we_b", "we_lower"),
        ("nor2_strip", "a5_t", "sae_b", "sae_upper"),
        ("nor2_strip", "a5_b", "sae_b", "sae_lower")],
}

# One data bit, a row of gates for each of BIT_ROWS; nets ending in a dot are the bit's own.
BIT = [
    [("inv_d", "d", None, "d_b."), ("inv_pin", "d_b.", None, "d_upper"),
     ("nor2_data", "a5_b", "d_b.", "d_lower")],
    [("nand2", "select_b", "q_upper", "q_upper_b."), ("nand2", "select", "q_lower", "q_lower_b.")],
    [("nand2", "q_upper_b.", "q_lower_b.", "q")],
]
BIT_PORTS = ("d", "d_upper", "d_lower", "q_upper", "q_lower", "q")

PORTS = ["a0", "a1", "a2", "a3", "a4", "a5", "wl_en", "pre_n", "we", "sae", "a2_banks", "a3_banks",
         "pre_n_upper", "we_upper", "sae_upper", "pre_n_lower", "we_lower", "sae_lower"]
PORTS += ["%s_bank%d" % (name, bank) for bank in range(4) for name in ("a0", "a1", "wl_en")]


def bit_left(bit):
    return DECODER_WIDTH + column_left(bit)


def strip_taps():
    """Tap centres in the strips between the second and third column of each quad."""
    return [DECODER_WIDTH + quad * 18.0 + 9.0 for quad in range(BITS // 4)]


def column_wire(cell, x, y1, y2):
    box(cell, "m1", x - 0.08, y1, x + 0.08, y2)


def via1(cell, x, y):
    box(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square(cell, "via1", x, y, 0.19)


class Pin:
    def __init__(self, net, row, candidates, group):
        self.net = net
        self.row = row
        self.candidates = candidates  # (x, height above the row) where a via1 can land
        self.group = group


def gate(cell, kind, x, row):
    """Draws one gate with its left active edge at x. Returns its pins and right active edge."""
    n_width, n_lengths, n_roles, p_width, p_lengths, p_roles, polys = GATES[kind]
    y = row * PITCH
    n_columns, n_gates = chain(cell, "nmos", n_width, n_lengths, x, y + N_BOTTOM)
    p_columns, p_gates = chain(cell, "pmos", p_width, p_lengths, x, y + P_TOP - max(p_width, 0.3))

    # Supplies
    for column, role in zip(n_columns, n_roles):
        if role == "vss":
            column_wire(cell, column, y, y + N_BOTTOM + 0.2)
        if role == "local" and n_width < 0.6:
            box(cell, "m1", column - 0.12, y + 0.33, column + 0.12, y + N_BOTTOM + max(n_width, 0.3))
    for column, role in zip(p_columns, p_roles):
        if role == "local":
            column_wire(cell, column, y + P_TOP - 0.6, y + P_TOP)
        if role == "vdd":
            box(cell, "m1", column - 0.155, y + VDD_Y - 0.155, column + 0.155, y + VDD_Y + 0.155)
            square(cell, "via1", column, y + VDD_Y, 0.19)

    # Drains joined between the bands
    n_outs = [c for c, r in zip(n_columns, n_roles) if r == "out"]
    p_outs = [c for c, r in zip(p_columns, p_roles) if r == "out"]
    for column in n_outs:
        column_wire(cell, column, y + N_BOTTOM, y + JOIN_Y + 0.08)
    for column in p_outs:
        column_wire(cell, column, y + JOIN_Y - 0.08, y + P_TOP - 0.1)
    every = n_outs + p_outs
    box(cell, "m1", min(every) - 0.08, y + JOIN_Y - 0.08, max(every) + 0.08, y + JOIN_Y + 0.08)
    output = [(c, h) for c in n_outs for h in N_OUTPUT_HEIGHTS]
    output += [(c, h) for c in p_outs for h in P_OUTPUT_HEIGHTS]

    # Poly columns, contacted above the PMOS band
    centres = []
    for n_gate, p_gate in zip(n_gates, p_gates):
        box(cell, "poly", min(n_gate[0], p_gate[0]), n_gate[3] - 0.01,
            max(n_gate[1], p_gate[1]), p_gate[2] + 0.01)
        centre = round((p_gate[0] + p_gate[1]) / 2, 3)
        box(cell, "poly", p_gate[0], p_gate[3] - 0.01, p_gate[1], y + PAD_Y)
        poly_contact(cell, centre, y + PAD_Y)
        centres.append(centre)

    # Neighbouring columns of one input share their contacts; apart, each is a pin of its own
    groups = []
    for centre, name in zip(centres, polys):
        if groups and groups[-1][0] == name:
            groups[-1][1].append(centre)
        else:
            groups.append((name, [centre]))
    inputs = []
    for name, members in groups:
        if len(members) > 1:
            box(cell, "m1", members[0] - 0.15, y + PAD_Y - 0.15, members[-1] + 0.15, y + PAD_Y + 0.15)
        inputs.append((name, [(c, h) for c in members for h in INPUT_HEIGHTS]))
    right = max(n_columns[-1], p_columns[-1]) + 0.15
    return inputs, output, right


def tap(cell, x, row):
    y = row * PITCH
    box(cell, "activ", x - 0.2, y + 1.95, x + 0.2, y + 2.29)
    square(cell, "cont", x, y + 2.12, 0.16)
    box(cell, "m1", x - 0.155, y + 1.95, x + 0.155, y + VDD_Y + 0.155)
    square(cell, "via1", x, y + VDD_Y, 0.19)

    box(cell, "activ", x - 0.2, y + 0.30, x + 0.2, y + 0.64)
    box(cell, "psd", x - 0.3, y + 0.20, x + 0.3, y + 0.74)
    square(cell, "cont", x, y + 0.47, 0.16)
    box(cell, "m1", x - 0.15, y, x + 0.15, y + 0.64)


class Floor:
    """Gates, taps and pins of every row, and each row's extent for wells and rails."""

    def __init__(self, cell):
        self.cell = cell
        self.pins = []
        self.extent = {}
        self.implant = {}  # pSD over each row's PMOS, merged where gates sit close

    def span(self, row, left, right):
        low, high = self.extent.get(row, (left, right))
        self.extent[row] = (min(low, left), max(high, right))

    def tap(self, x, row):
        tap(self.cell, x, row)
        self.span(row, x - 0.2, x + 0.2)

    def place(self, row, x, kind, a, b, out, group=None):
        inputs, output, right = gate(self.cell, kind, x, row)
        if group is None:
            group = int(x // CONTROL_GROUP)
        nets = {"a": a, "b": b}
        for name, candidates in inputs:
            self.pins.append(Pin(nets[name], row, candidates, group))
        self.pins.append(Pin(out, row, output, group))
        self.implant.setdefault(row, []).append((x - 0.18, right + 0.18))
        self.span(row, x, right)
        return right


def bit_net(net, bit):
    if net is None or not (net in BIT_PORTS or net.endswith(".")):
        return net
    return net + str(bit)


def width(kind):
    n_width, n_lengths, n_roles, p_width, p_lengths, p_roles, polys = GATES[kind]
    return max(pitch_sum(n_width, n_lengths), pitch_sum(p_width, p_lengths))


def pitch_sum(device_width, lengths):
    # contact column pitch of the kit PCells: 0.51 um at 0.13 um, plus the extra length
    step = 0.57 if device_width < 0.3 else 0.51
    return 0.3 + sum(step + length - 0.13 for length in lengths)


def place_row(floor, row, gates, x, taps):
    """Gates left to right from x, skipping the tap columns at the given centres."""
    for kind, a, b, out in gates:
        right = x + width(kind)
        for centre in taps:
            if x < centre + TAP_SLOT / 2 and right > centre - TAP_SLOT / 2:
                x = centre + TAP_SLOT / 2
                right = x + width(kind)
        x = floor.place(row, x, kind, a, b, out) + GAP


# ROUTING
# Every net is one Metal3 lane, or one lane for each place it is used, joined along x by a Metal4
# trunk. A pin reaches its lane by a Metal2 stub at one of its heights, and no two stubs of
# different nets share a height in a row unless they stay SPACE apart.

def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Router:
    def __init__(self, cell):
        self.cell = cell
        self.lanes = {}  # lane x: [(low, high)]
        self.trunks = {}  # trunk y: [(left, right)]
        self.stubs = {}  # (row, height): [(left, right, net)]
        self.failed = []
        self.ends = {}  # net: [(lane x, lane middle)]
        for x in (VSS_STRAP, VDD_STRAP):
            self.lanes[x] = [(-1.0, HEIGHT + 1.0)]

    def free(self, taken, low, high, space=SPACE):
        return all(high + space <= other_low or low >= other_high + space
                   for other_low, other_high in taken)

    def route(self, pins):
        nets = {}
        for pin in pins:
            nets.setdefault(pin.net, {}).setdefault(pin.group, []).append(pin)
        order = sorted(nets, key=lambda net: -sum(len(group) for group in nets[net].values()))
        for net in order:
            self.route_net(net, list(nets[net].values()))

    def extent(self, group):
        rows = [pin.row for pin in group]
        return min(rows) * PITCH + 0.6, max(rows) * PITCH + 4.2

    def route_net(self, net, groups):
        extents = [self.extent(group) for group in groups]
        trunk = None
        if len(groups) > 1:
            trunk = self.trunk(net, groups, extents)
            extents = [(min(low, trunk - 0.3), max(high, trunk + 0.3)) for low, high in extents]
        for group, (low, high) in zip(groups, extents):
            lane = self.lane(group, low, high)
            if lane is None:
                self.failed.append("%s: no lane" % net)
                continue
            ys = [trunk] if trunk is not None else []
            for pin in group:
                y = self.stub(pin, lane)
                if y is None:
                    self.failed.append("%s: no stub in row %d near x %.2f"
                                       % (net, pin.row, pin.candidates[0][0]))
                else:
                    ys.append(y)
            if not ys:
                continue
            low, high = min(ys) - END, max(ys) + END
            if high - low < MIN_LENGTH:
                high = low + MIN_LENGTH
            box(self.cell, "m3", lane - 0.1, low, lane + 0.1, high)
            if trunk is not None:
                square(self.cell, "via3", lane, trunk, 0.19)
            self.ends.setdefault(net, []).append((lane, (low + high) / 2))
        if trunk is not None:
            lanes = [x for x, _ in self.ends.get(net, [])]
            box(self.cell, "m4", min(lanes) - END, trunk - 0.1, max(lanes) + END, trunk + 0.1)

    def trunk(self, net, groups, extents):
        xs = [pin.candidates[0][0] for group in groups for pin in group]
        left, right = min(xs) - 5.2, max(xs) + 5.2  # the farthest lane a group may take
        middle = sum((low + high) / 2 for low, high in extents) / len(extents)
        heights = [snap(TRUNK_ORIGIN + LANE_PITCH * k) for k in range(int(HEIGHT / LANE_PITCH))]
        heights.sort(key=lambda y: sum(max(low - y, 0, y - high) for low, high in extents)
                     + 0.01 * abs(y - middle))
        space = LONELY_SPACE if net in LONELY else SPACE
        for y in heights:
            if self.free(self.trunks.get(y, []), left, right, space):
                self.trunks.setdefault(y, []).append((left, right))
                return y
        raise RuntimeError("no trunk height left")

    def lane(self, group, low, high):
        xs = sorted(pin.candidates[0][0] for pin in group)
        middle = xs[len(xs) // 2]
        limit = DECODER_WIDTH - 0.2 if low < BIT_ROWS[0] * PITCH else WIDTH - 0.2
        grid = [snap(LANE_ORIGIN + LANE_PITCH * k) for k in range(int(WIDTH / LANE_PITCH))]
        grid = [x for x in grid if x <= limit]
        grid.sort(key=lambda x: abs(x - middle))
        for x in grid[:24]:
            if self.free(self.lanes.get(x, []), low, high):
                self.lanes.setdefault(x, []).append((low, high))
                return x
        return None

    def stub(self, pin, lane):
        options = []
        for x, height in pin.candidates:
            left, right = min(x, lane) - END, max(x, lane) + END
            if right - left < MIN_LENGTH:
                options.append((right - left, x, height, left, left + MIN_LENGTH))
                options.append((right - left, x, height, right - MIN_LENGTH, right))
            else:
                options.append((right - left, x, height, left, right))
        options.sort()
        for length, x, height, left, right in options:
            key = (pin.row, height)
            # A stub of the same net may overlap its own kind, never leave a notch
            taken = [(a, b) for a, b, net in self.stubs.get(key, [])
                     if net != pin.net or not (left <= b and right >= a)]
            if self.free(taken, left, right):
                self.stubs.setdefault(key, []).append((snap(left), snap(right), pin.net))
                y = pin.row * PITCH + height
                box(self.cell, "m2", snap(left), y - 0.1, snap(right), y + 0.1)
                square(self.cell, "via2", lane, y, 0.19)
                if height >= PAD_Y:
                    base = pin.row * PITCH + PAD_Y
                    box(self.cell, "m1", x - 0.15, base - 0.15, x + 0.15, max(base + 0.15, y + END))
                    square(self.cell, "via1", x, y, 0.19)
                else:
                    via1(self.cell, x, y)
                return y
        return None


def draw(layout):
    cell = layout.create_cell("bank_select")
    floor = Floor(cell)

    # GATES
    for row in range(ROWS):
        taps = [0.65] + (strip_taps() if row >= BIT_ROWS[0] else [])
        for centre in taps:
            floor.tap(centre, row)
        place_row(floor, row, CONTROL[row], TAP_SLOT, taps)
    for bit in range(BITS):
        for row, gates in zip(BIT_ROWS, BIT):
            x = bit_left(bit) - 0.05  # so that the last bit's n-well ends inside the array's edge
            for kind, a, b, out in gates:
                a, b, out = (bit_net(net, bit) for net in (a, b, out))
                x = floor.place(row, x, kind, a, b, out, "bit%d" % bit) + GAP

    # WIRING
    router = Router(cell)
    router.route(floor.pins)
    if router.failed:
        raise RuntimeError("unrouted:\n  " + "\n  ".join(router.failed))

    # WELLS AND SUPPLIES
    for row, spans in floor.implant.items():
        y = row * PITCH
        merged = []
        for left, right in sorted(spans):
            if merged and left - merged[-1][1] < 0.5:
                merged[-1][1] = max(merged[-1][1], right)
            else:
                merged.append([left, right])
        for left, right in merged:
            box(cell, "psd", left, y + P_TOP - 1.3, right, y + P_TOP + 0.3)
    for row in range(ROWS):
        y = row * PITCH
        left, right = floor.extent[row]
        box(cell, "nwell", left - 0.31, y + WELL[0], right + 0.31, y + WELL[1])
        box(cell, "m2", 0, y + VDD_Y - 0.125, right + 0.31, y + VDD_Y + 0.125)
        square(cell, "via2", VDD_STRAP, y + VDD_Y, 0.19)
    for boundary in range(ROWS + 1):
        y = boundary * PITCH
        rows = [row for row in (boundary - 1, boundary) if 0 <= row < ROWS]
        right = max(floor.extent[row][1] for row in rows) + 0.31
        box(cell, "m1", 0, y - RAIL / 2, right, y + RAIL / 2)
        box(cell, "m2", VSS_STRAP - 0.2, y - RAIL / 2, VSS_STRAP + 0.3, y + RAIL / 2)
        square(cell, "via1", VSS_STRAP, y, 0.19)
        square(cell, "via2", VSS_STRAP, y, 0.19)
    box(cell, "m3", VSS_STRAP - 0.1, -RAIL / 2, VSS_STRAP + 0.1, HEIGHT + RAIL / 2)
    box(cell, "m3", VDD_STRAP - 0.1, VDD_Y - END, VDD_STRAP + 0.1, (ROWS - 1) * PITCH + VDD_Y + END)

    # PORT LABELS
    for net, ends in router.ends.items():
        if net in PORTS or net.rstrip("0123456789") in BIT_PORTS and net[-1].isdigit():
            x, y = ends[0]
            label(cell, "m3", net, x, y)
    label(cell, "m2", "vdd", 1.0, VDD_Y)
    label(cell, "m1", "vss", 1.0, 0)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    cell = draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/bank_select.gds")
    box_um = cell.dbbox()
    print("bank_select %.2f x %.2f um" % (box_um.width(), box_um.height()))
