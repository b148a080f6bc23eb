import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pixel_tile import ports, strip_texts  # noqa: E402
from primitives import (  # noqa: E402
    ARRAY_HEIGHT, ARRAY_WIDTH, COLUMNS, LAYERS, PIN_LAYERS, PITCH, STRIP_VDD_X, STRIP_VSS_X, TRACK, VDD_Y, box, column_left, label, new_layout, place, square, stack, strip_left)

GDS = "build/gds"
BANKS = 4
ROWS = 16  # a bank
HALF = TRACK / 2
END = 0.145  # metal past a via centre
SPACE = 0.21
PAD = 0.38  # Metal3 and Metal4 pads of a via stack, at the area rule
PIN_DEPTH = 0.5

# FLOORPLAN
# From the bottom: the lower strip (sense_amp, then col_io mirrored), banks 3 to 0, each
# mirrored so that its row 0 is at its top, the upper strip (col_io, then sense_amp mirrored),
# bank_select and a channel of Metal4 rows. Columns: the left channel, the decoder column, the
# array, the Hold column and the right channel.
LEFT = 9.2  # left channel
DECODER = 10.72
COL_IO = 11.51
SENSE = 23.19
STRIP = COL_IO + SENSE
SELECT_GAP = 1.3  # between the upper sense_amp and bank_select's data rows, clear of its Metal2
SELECT_DATA_ROW = 5  # first of bank_select's rows over the array
SELECT_HEIGHT = 9 * PITCH

ARRAY_X = LEFT + DECODER
HOLD_X = ARRAY_X + ARRAY_WIDTH
UPPER = STRIP + BANKS * ARRAY_HEIGHT  # top of bank 0
UPPER_SENSE = UPPER + COL_IO  # array edge of the upper sense_amp
SELECT_Y = UPPER_SENSE + SENSE + SELECT_GAP - SELECT_DATA_ROW * PITCH
TOP_ROWS = SELECT_Y + SELECT_HEIGHT + 0.8  # first Metal4 row of the top channel
PITCH_ROUTE = 0.41

# Left channel: the two supply straps on Metal3, then Metal4 tracks, left to right. Each line
# that runs past bank 1 has a shorter line or none beside it there, to halve its coupling.
# The strip controls come from the top channel on rows in the order of their tracks, the first
# highest.
VSS_STRAP = 0.4
VDD_STRAP = 1.0
LEFT_TRACKS = ["pre_n_lower", "pre_n_upper", "we_lower", "a0_bank0", "a2_banks", "we_upper", "a3_banks",
               "a1_bank0", "a0_bank3", "a0_bank2", "a1_bank3", "a1_bank2", "wl_en_bank3", "wl_en_bank2",
               "wl_en_bank0", "a0_bank1", "a1_bank1", "wl_en_bank1"]
WEST = [net for net in LEFT_TRACKS if net.startswith(("pre_n", "we_"))]
DECODER_PINS = {"a0": 3.15, "a1": 7.65, "a2": 30.15, "a3": 34.65, "wl_en": 39.15}
CONTROL_PINS = {"pre_n": 8.43, "we": 7.98}

# bank_select's inputs in the decoder column leave west on Metal5. Ports at one height are
# staggered up (or down) by this many routing pitches first.
EDGE_PINS = ["a0", "a1", "a2", "a3", "a4", "a5", "wl_en", "pre_n", "we", "sae"]
STAGGER = {"wl_en_bank0": 1, "a0_bank2": 1, "a1_bank2": 2, "a1_bank1": 1, "a0_bank0": 2,
           "a1_bank0": 3, "a1": 1, "a2": 2, "a5": 1, "we": -1, "sae": 1}

# Data row: the upper strip's lines drop into the gap under bank_select, the lower strip's and
# the column's own pins climb to the top channel.
GAP_Q = UPPER_SENSE + SENSE + 0.4  # q_upper's Metal3 jog
GAP_D = UPPER_SENSE + SENSE + 1.0  # d_upper's Metal4 jog
D_X = 2.71  # col_io's d
Q_X = 1.205  # sense_amp's q
SAE_GAP_X = 0.825  # sae via stack inside a strip filler, between its supply tracks
LOW_Q_Y = 1.5  # q_lower stack on the lower sense_amp's q
BUS_Y = 2.2  # first lower bus row
SELECT_TRUNK_TOP = 30.69  # bank_select's select trunks over the q_upper and q_lower lanes

# Right channel: Metal5 tracks every second pitch from over the Hold column, and Metal3 tracks
# between them once clear of the hold stages' Metal3, so no two neighbours share a metal
EAST = ["d_lower%d" % bit for bit in range(COLUMNS)] + ["q_lower%d" % bit for bit in range(COLUMNS)]
EAST += ["sae_lower"]
RIGHT_X = HOLD_X + 0.5
RIGHT_TRACKS = sorted([("m5", RIGHT_X + 2 * PITCH_ROUTE * k) for k in range(19)]
                      + [("m3", RIGHT_X + PITCH_ROUTE * (2 * k + 1)) for k in range(5, 19)], key=lambda t: t[1])
WIDTH = round(RIGHT_TRACKS[-1][1] + 0.4, 2)
HEIGHT = round(TOP_ROWS + (len(EAST) + len(WEST) - 1) * PITCH_ROUTE + 0.5, 2)


def bank_top(bank):
    return STRIP + (BANKS - bank) * ARRAY_HEIGHT


def read_leaf(layout, name):
    """A leaf's cell tree from its GDS, copied into the column's layout."""
    source = pya.Layout()
    source.read(os.path.join(GDS, "%s.gds" % name.replace("_gap", "")))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def copy_shapes(source, target):
    """Every shape but the pin labels, which would sit off the metal of a shortened line."""
    layout = source.layout()
    pins = [layout.find_layer(*layer) for layer in PIN_LAYERS.values()]
    for index in layout.layer_indexes():
        if index not in pins:
            target.shapes(index).insert(source.shapes(index))


def variant(layout, cell, name, trims=(), children=None):
    """A copy of cell with some Metal3 boxes shortened and some child cells swapped."""
    copy = layout.create_cell(name)
    for inst in cell.each_inst():
        array = inst.cell_inst.dup()
        array.cell_index = (children or {}).get(array.cell_index, array.cell_index)
        copy.insert(array)
    copy_shapes(cell, copy)
    metal3 = copy.shapes(layout.layer(*LAYERS["m3"]))
    for old, new in trims:
        found = [shape for shape in metal3.each() if shape.is_box()
                 and shape.box == pya.DBox(*old).to_itype(layout.dbu)]
        if len(found) != 1:
            raise RuntimeError("%s: no Metal3 box %s to trim" % (name, old))
        found[0].box = pya.DBox(*new).to_itype(layout.dbu)
    return copy


class Column:
    def __init__(self):
        self.layout = new_layout()
        names = ["pixel_array", "row_decoder", "hold_stage", "col_ctrl", "col_io", "col_io_gap",
                 "sense_amp", "sense_amp_gap", "bank_select"]
        self.leaves = {name: read_leaf(self.layout, name) for name in names}
        self.select_ports = ports(self.leaves["bank_select"])
        self.top = self.layout.create_cell("pixel_column")
        self.escapes = {}

        # Cut variants. Bank 1's last row ends its bit lines 0.21 um short of bank 2, and the
        # last Hold stage of a bank ends its hout short of the next bank's first hin.
        layout = self.layout
        pixel = layout.cell(self.find("pixel9t"))
        pixel_cut = variant(layout, pixel, "pixel9t_cut", [((x, 0, x + 0.2, 4.5), (x, 0, x + 0.2, 4.29))
                                                          for x in (0.45, 3.6)])
        quad = layout.cell(self.find("pixel_quad"))
        quad_cut = variant(layout, quad, "pixel_quad_cut", children={pixel.cell_index(): pixel_cut.cell_index()})
        array = self.leaves["pixel_array"]
        self.array_cut = layout.create_cell("pixel_array_cut")
        for inst in array.each_inst():
            copy = inst.cell_inst.dup()
            if abs(inst.dcplx_trans.disp.y - (ROWS - 1) * PITCH) < 1e-3:
                copy.cell_index = quad_cut.cell_index()
            self.array_cut.insert(copy)
        copy_shapes(array, self.array_cut)
        self.hold_cut = variant(layout, self.leaves["hold_stage"], "hold_stage_cut",
                                [((4.2, 1.655, 4.4, 4.5), (4.2, 1.655, 4.4, 4.29))])

        select = self.leaves["bank_select"]
        self.select_m3 = pya.Region(select.begin_shapes_rec(layout.layer(*LAYERS["m3"]))).merged()
        self.select_m4 = pya.Region(select.begin_shapes_rec(layout.layer(*LAYERS["m4"]))).merged()

    def find(self, prefix):
        """The copied cell of a leaf's subcell, whatever suffix the copy gave it."""
        for cell in self.layout.each_cell():
            if cell.name.split("$")[0] == prefix:
                return cell.cell_index()
        raise RuntimeError("no cell %s" % prefix)

    # DRAWING
    def wire(self, metal, points):
        """A Manhattan wire 0.2 um wide through the points, END past both ends."""
        kept = [pya.DPoint(*points[0])]
        for point in points[1:]:
            if kept[-1].distance(pya.DPoint(*point)) > 1e-6:
                kept.append(pya.DPoint(*point))
        path = pya.DPath(kept, TRACK, END, END)
        self.top.shapes(self.layout.layer(*LAYERS[metal])).insert(path.polygon())

    def stack(self, x, y, bottom, top):
        stack(self.top, x, y, bottom, top, pad=PAD)

    def pin(self, name, metal, x1, y1, x2, y2):
        label(self.top, metal, name, (x1 + x2) / 2, (y1 + y2) / 2)

    def escape(self, net, highest=None, target=None):
        """A via3 place on a bank_select port's lane, in column coordinates, with the Metal4 pad
        clear of bank_select's trunks. The lane is stretched on Metal3 when it must be."""
        if net in self.escapes:
            return self.escapes[net]
        _, x, y = self.select_ports[net]
        dbu = self.layout.dbu
        point = pya.Region(pya.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(dbu))
        lane = self.select_m3.interacting(point)
        others = self.select_m3 - lane
        bounds = lane.bbox().to_dtype(dbu)
        target = target or (min(y, highest) if highest is not None else y)
        for step in sorted(range(-300, 301), key=abs):
            candidate = round(target + step * 0.005, 3)
            if highest is not None and candidate > highest:
                continue
            pad = pya.DBox(x - PAD / 2, candidate - PAD / 2, x + PAD / 2, candidate + PAD / 2)
            if self.select_m4.interacting(pya.Region(pad.enlarged(SPACE - 0.001, SPACE - 0.001).to_itype(dbu))):
                continue
            low, high = min(bounds.bottom, candidate - END), max(bounds.top, candidate + END)
            stretch = pya.DBox(x - HALF, low, x + HALF, high)
            if others.interacting(pya.Region(stretch.enlarged(SPACE - 0.001, SPACE - 0.001).to_itype(dbu))):
                continue
            if low < bounds.bottom or high > bounds.top:
                self.wire("m3", [(x + LEFT, low + SELECT_Y + END), (x + LEFT, high + SELECT_Y - END)])
            self.escapes[net] = (x + LEFT, candidate + SELECT_Y)
            return self.escapes[net]
        raise RuntimeError("no via place on %s" % net)

    # PLACEMENT
    def place_leaves(self):
        leaves = self.leaves
        for bank in range(BANKS):
            top = bank_top(bank)
            place(self.top, self.array_cut if bank == 1 else leaves["pixel_array"], ARRAY_X, top, mirror_y=True)
            place(self.top, leaves["row_decoder"], LEFT, top, mirror_y=True)
            for row in range(ROWS):
                stage = self.hold_cut if row == ROWS - 1 else leaves["hold_stage"]
                place(self.top, stage, HOLD_X, top - row * PITCH, mirror_y=True)

        # Both strips keep col_io next to the array, so the bit lines cross only col_io
        for column in range(COLUMNS):
            x = ARRAY_X + column_left(column)
            place(self.top, leaves["col_io"], x, UPPER)
            place(self.top, leaves["sense_amp"], x, UPPER_SENSE + SENSE, mirror_y=True)
            place(self.top, leaves["sense_amp"], x, 0)
            place(self.top, leaves["col_io"], x, STRIP, mirror_y=True)
        for quad in range(COLUMNS // 4):
            x = ARRAY_X + strip_left(quad)
            place(self.top, leaves["col_io_gap"], x, UPPER)
            place(self.top, leaves["sense_amp_gap"], x, UPPER_SENSE + SENSE, mirror_y=True)
            place(self.top, leaves["sense_amp_gap"], x, 0)
            place(self.top, leaves["col_io_gap"], x, STRIP, mirror_y=True)
        place(self.top, leaves["col_ctrl"], LEFT, UPPER)
        place(self.top, leaves["col_ctrl"], LEFT, STRIP, mirror_y=True)
        place(self.top, leaves["bank_select"], LEFT, SELECT_Y)

        # bank_select's wells in the decoder column end 0.55 um short of the upper sense_amp's,
        # a notch in NWell, so the two are joined where they face each other
        dbu = self.layout.dbu
        wells = pya.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS["nwell"])))
        near = wells & pya.Region(pya.DBox(ARRAY_X - 1, UPPER_SENSE, ARRAY_X + 1, UPPER_SENSE + SENSE).to_itype(dbu))
        for select_well in near.each():
            for sense_well in near.each():
                a, b = select_well.bbox().to_dtype(dbu), sense_well.bbox().to_dtype(dbu)
                low, high = max(a.bottom, b.bottom), min(a.top, b.top)
                if a.right < ARRAY_X <= b.left and high > low and b.left - a.right < 0.62:
                    box(self.top, "nwell", a.right, low, b.left, high)

    # STRIPS
    def bit_lines(self):
        for column in range(COLUMNS):
            for offset in (0.55, 3.70):
                x = ARRAY_X + column_left(column) + offset
                self.wire("m4", [(x, UPPER + 0.5), (x, UPPER_SENSE + 1.2)])
                self.stack(x, UPPER + 0.5, 3, 4)
                self.stack(x, UPPER_SENSE + 1.2, 3, 4)
                self.wire("m4", [(x, STRIP - 0.5), (x, SENSE - 1.2)])
                self.stack(x, STRIP - 0.5, 3, 4)
                self.stack(x, SENSE - 1.2, 3, 4)

    def jog(self, start, x):
        """Metal4 from a via3 place to x, up to Metal5 there. Returns the Metal5 point."""
        if abs(x - start[0]) > 1e-6:
            self.stack(start[0], start[1], 3, 4)
            self.wire("m4", [start, (x, start[1])])
            self.stack(x, start[1], 4, 5)
        else:
            self.stack(x, start[1], 3, 5)
        return x, start[1]

    def data_row(self):
        self.rows = {}  # net: Metal5 point that climbs to the top channel
        for bit in range(COLUMNS):
            left = ARRAY_X + column_left(bit)

            # column pins, straight up to the top edge
            for net in ("d%d" % bit, "q%d" % bit):
                x, y = self.escape(net)
                self.stack(x, y, 3, 5)
                self.wire("m5", [(x, y), (x, HEIGHT - END)])
                self.pin(net, "m5", x - HALF, HEIGHT - PIN_DEPTH, x + HALF, HEIGHT)
            d_x = self.escapes["d%d" % bit][0]

            # d_upper on Metal4, down past the gap to col_io's d
            x, y = self.escape("d_upper%d" % bit)
            self.stack(x, y, 3, 4)
            self.wire("m4", [(x, y), (x, GAP_D), (left + D_X, GAP_D), (left + D_X, UPPER + COL_IO - 0.5)])
            self.stack(left + D_X, UPPER + COL_IO - 0.5, 3, 4)

            # q_upper, its lane stretched below the select trunks, down on Metal5 to the gap and
            # across on Metal3 onto sense_amp's q
            x, y = self.escape("q_upper%d" % bit, SELECT_TRUNK_TOP - SPACE - PAD / 2)
            track = x if abs(x - d_x) >= PITCH_ROUTE - 1e-6 else x + 0.5
            self.jog((x, y), track)
            self.wire("m5", [(track, y), (track, GAP_Q)])
            self.stack(track, GAP_Q, 3, 5)
            self.wire("m3", [(track, GAP_Q), (left + Q_X, GAP_Q), (left + Q_X, UPPER_SENSE + SENSE - 0.3)])

            # lower strip lines, up to the top channel
            q_lower = self.escape("q_lower%d" % bit, SELECT_TRUNK_TOP - SPACE - PAD / 2)
            self.rows["q_lower%d" % bit] = self.jog(q_lower, q_lower[0])
            x, y = self.escape("d_lower%d" % bit)
            track = x if abs(x - q_lower[0]) >= PITCH_ROUTE - 1e-6 else x + 0.5
            self.rows["d_lower%d" % bit] = self.jog((x, y), track)

    def strip_controls(self):
        # sae_upper down to the upper sense_amp's sae line, inside the filler of quad 1
        x, y = self.escape("sae_upper")
        self.stack(x, y, 3, 5)
        filler = ARRAY_X + strip_left(1) + SAE_GAP_X
        sae_y = UPPER_SENSE + SENSE - 0.86
        self.wire("m5", [(x, y), (x, sae_y - 1.2), (filler, sae_y - 1.2), (filler, sae_y)])
        self.stack(filler, sae_y, 2, 5)

        # The rest climb to the top channel. pre_n_lower shares its lane's x with q2, so it
        # first steps west into the filler.
        for net in ("pre_n_upper", "we_lower", "sae_lower"):
            x, y = self.escape(net)
            self.rows[net] = self.jog((x, y), x)
        x, y = self.escape("we_upper", target=37.75)  # clear of pre_n_lower's step
        self.rows["we_upper"] = self.jog((x, y), x)
        x, y = self.escape("pre_n_lower")
        self.rows["pre_n_lower"] = self.jog((x, y), ARRAY_X + strip_left(0) + 1.1)

    # TOP CHANNEL AND RIGHT CHANNEL
    def channels(self):
        # east rows to the right channel, down it, and west along the lower bus
        for index, net in enumerate(EAST):
            x, y = self.rows[net]
            row = TOP_ROWS + index * PITCH_ROUTE
            metal, track = RIGHT_TRACKS[index]
            via = "via4" if metal == "m5" else "via3"
            self.wire("m5", [(x, y), (x, row)])
            self.wire("m4", [(x, row), (track, row)])
            square(self.top, "via4", x, row, 0.19)
            square(self.top, via, track, row, 0.19)
            if net == "sae_lower":
                bus = 0.86
                target = ARRAY_X + strip_left(3) + SAE_GAP_X
            else:
                bit = int(net[len(net.rstrip("0123456789")):])
                bus = BUS_Y + (2 * bit + net.startswith("d")) * PITCH_ROUTE
                target = ARRAY_X + column_left(bit) + (D_X if net.startswith("d") else Q_X)
            self.wire(metal, [(track, row), (track, bus)])
            square(self.top, via, track, bus, 0.19)
            self.wire("m4", [(track, bus), (target, bus)])
            if net == "sae_lower":
                self.stack(target, bus, 2, 4)
            elif net.startswith("d"):
                self.stack(target, bus, 4, 5)
                self.wire("m5", [(target, bus), (target, SENSE + 0.6)])
                self.stack(target, SENSE + 0.6, 3, 5)
            else:
                self.stack(target, bus, 4, 5)
                self.wire("m5", [(target, bus), (target, LOW_Q_Y)])
                self.stack(target, LOW_Q_Y, 3, 5)

        # west rows to the left channel, the first track highest
        self.west = {}
        for index, net in enumerate(WEST):
            x, y = self.rows[net]
            row = TOP_ROWS + (len(EAST) + len(WEST) - 1 - index) * PITCH_ROUTE
            self.wire("m5", [(x, y), (x, row)])
            square(self.top, "via4", x, row, 0.19)
            self.west[net] = (x, row)

    # LEFT CHANNEL
    def left_track(self, net):
        return 1.6 + LEFT_TRACKS.index(net) * PITCH_ROUTE

    def left_channel(self):
        # bank_select's inputs in the decoder column: pins at the left edge, bank lines onto
        # their tracks
        lows = {}
        for net in EDGE_PINS + [net for net in LEFT_TRACKS if net not in WEST]:
            x, y = self.escape(net)
            self.stack(x, y, 3, 5)
            row = self.select_ports[net][2] + SELECT_Y + STAGGER.get(net, 0) * PITCH_ROUTE
            if net in EDGE_PINS:
                self.wire("m5", [(x, y), (x, row), (END, row)])
                self.pin(net, "m5", 0, row - HALF, PIN_DEPTH, row + HALF)
            else:
                track = self.left_track(net)
                self.wire("m5", [(x, y), (x, row), (track, row)])
                square(self.top, "via4", track, row, 0.19)
                lows[net] = row

        # tracks down to the decoders and column controls, onto their pins on Metal2
        drops = {net: [] for net in LEFT_TRACKS}
        for bank in range(BANKS):
            top = bank_top(bank)
            for pin, y in DECODER_PINS.items():
                net = {"a2": "a2_banks", "a3": "a3_banks"}.get(pin, "%s_bank%d" % (pin, bank))
                drops[net].append(top - y)
        for pin, y in CONTROL_PINS.items():
            drops[pin + "_upper"].append(UPPER + y)
            drops[pin + "_lower"].append(STRIP - y)
        for net, ys in drops.items():
            track = self.left_track(net)
            if net in WEST:
                x, row = self.west[net]
                self.wire("m4", [(x, row), (track, row), (track, min(ys))])
            else:
                self.wire("m4", [(track, lows[net]), (track, min(ys))])
            for y in ys:
                self.stack(track, y, 2, 4)
                self.wire("m2", [(track, y), (LEFT + 0.3, y)])

        # supply straps from bank 0's top decoder row to bank_select's first row
        self.wire("m3", [(VSS_STRAP, UPPER), (VSS_STRAP, SELECT_Y)])
        self.wire("m3", [(VDD_STRAP, UPPER - VDD_Y), (VDD_STRAP, SELECT_Y + VDD_Y)])
        for y in (UPPER, SELECT_Y):
            box(self.top, "m1", VSS_STRAP - 0.15, y - 0.15, LEFT + 0.3, y + 0.15)
            self.stack(VSS_STRAP, y, 1, 3)
        for y in (UPPER - VDD_Y, SELECT_Y + VDD_Y):
            box(self.top, "m2", VDD_STRAP - 0.15, y - 0.125, LEFT + 0.3, y + 0.125)
            square(self.top, "via2", VDD_STRAP, y, 0.19)

    # PINS
    def edge_pins(self):
        for bank in range(BANKS):
            y = bank_top(bank) - 0.5
            x = HOLD_X + 4.3
            self.stack(x, y, 3, 4)
            box(self.top, "m4", x - END, y - HALF, WIDTH, y + HALF)
            self.pin("hold%d" % bank, "m4", WIDTH - PIN_DEPTH, y - HALF, WIDTH, y + HALF)
        for quad in range(COLUMNS // 4):
            for name, track in (("vdd", STRIP_VDD_X), ("vss", STRIP_VSS_X)):
                x = ARRAY_X + strip_left(quad) + track
                self.pin(name, "m3", x - HALF, 0, x + HALF, PIN_DEPTH)
        for bank in range(BANKS):
            for row in range(ROWS):
                for column in range(COLUMNS):
                    x = ARRAY_X + column * PITCH + PITCH / 2
                    y = bank_top(bank) - row * PITCH - PITCH / 2
                    label(self.top, "m5", "e%d_%d" % (bank * ROWS + row, column), x, y)

    def build(self, path):
        self.place_leaves()
        self.bit_lines()
        self.data_row()
        self.strip_controls()
        self.channels()
        self.left_channel()
        self.edge_pins()
        strip_texts(self.layout, self.top)
        options = pya.SaveLayoutOptions()
        options.select_cell(self.top.cell_index())
        self.layout.write(path, options)


if __name__ == "__main__":
    column = Column()
    column.build(os.environ.get("PIXEL_COLUMN_GDS", os.path.join(GDS, "pixel_column.gds")))
    print("pixel_column %.2f x %.2f um" % (WIDTH, HEIGHT))
