import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import col_ctrl  # noqa: E402
import col_io  # noqa: E402
import hold_stage  # noqa: E402
import pixel_array  # noqa: E402
import row_decoder  # noqa: E402
import sense_amp  # noqa: E402
from primitives import (  # noqa: E402
    ARRAY_HEIGHT, ARRAY_WIDTH, COLUMNS, LAYERS, PIN_LAYERS, PITCH, PLATE_GAP, ROWS, STRIP_VDD_X, STRIP_VSS_X,
    TRACK, box, column_left, label, new_layout, place, strip_left)

METALS = ("m1", "m2", "m3", "m4", "m5")
LEF_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5"}
PIN_DEPTH = 0.5  # um, how far a pin reaches in from the edge
OBS_CLEARANCE = 0.3  # um, notch around a pin in the obstruction


def ports(cell):
    """{name: (metal, x, y)} from the text labels on the pin layers of one leaf's top cell."""
    found = {}
    for metal, (number, purpose) in PIN_LAYERS.items():
        index = cell.layout().find_layer(number, purpose)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (metal, shape.text_dpos.x, shape.text_dpos.y)
    return found


def strip_texts(layout, top):
    """Leaf labels would name nets twice in the flat macro, so only the macro's own stay."""
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for number, purpose in PIN_LAYERS.values():
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in list(cell.shapes(index).each()):
                if shape.is_text():
                    shape.delete()


class Macro:
    def __init__(self):
        self.layout = new_layout()
        self.leaves = {
            "pixel_array": pixel_array.draw(self.layout),
            "row_decoder": row_decoder.draw(self.layout),
            "hold_stage": hold_stage.draw(self.layout),
            "col_ctrl": col_ctrl.draw(self.layout),
            "col_io": col_io.draw(self.layout),
            "sense_amp": sense_amp.draw(self.layout),
        }
        self.gaps = {name: self.layout.cell(name + "_gap") for name in ("col_io", "sense_amp")}
        self.ports = {name: ports(cell) for name, cell in self.leaves.items()}
        self.top = self.layout.create_cell("pixel_tile")
        self.pins = []  # (name, metal, box)

        self.decoder_width = row_decoder.WIDTH
        self.hold_width = hold_stage.WIDTH
        self.sense_height = sense_amp.HEIGHT
        self.col_height = col_io.HEIGHT
        self.origin = (self.decoder_width, self.sense_height)
        self.width = self.decoder_width + ARRAY_WIDTH + self.hold_width
        self.height = self.sense_height + ARRAY_HEIGHT + self.col_height

    def at(self, x, y):
        """Array coordinates to macro coordinates."""
        return x + self.origin[0], y + self.origin[1]

    # PLACEMENT
    def place_leaves(self):
        x0, y0 = self.origin
        place(self.top, self.leaves["pixel_array"], x0, y0)
        place(self.top, self.leaves["row_decoder"], 0, y0)
        place(self.top, self.leaves["col_ctrl"], 0, y0 + ARRAY_HEIGHT)
        for row in range(ROWS):
            place(self.top, self.leaves["hold_stage"], x0 + ARRAY_WIDTH, y0 + row * PITCH)
        for column in range(COLUMNS):
            place(self.top, self.leaves["col_io"], x0 + column_left(column), y0 + ARRAY_HEIGHT)
            place(self.top, self.leaves["sense_amp"], x0 + column_left(column), 0)
        for quad in range(COLUMNS // 4):
            place(self.top, self.gaps["col_io"], x0 + strip_left(quad), y0 + ARRAY_HEIGHT)
            place(self.top, self.gaps["sense_amp"], x0 + strip_left(quad), 0)

    # PINS
    def pin(self, name, metal, x1, y1, x2, y2):
        bounds = pya.DBox(x1, y1, x2, y2)
        self.pins.append((name, metal, bounds))
        label(self.top, metal, name, bounds.center().x, bounds.center().y)

    def edge_pin(self, name, metal, x, y, edge):
        """A pin PIN_DEPTH deep at the macro's edge, over a strap from (x, y) to that edge, as wide
        as the leaves' own tracks."""
        half = TRACK / 2
        if edge == "left":
            box(self.top, metal, 0, y - half, x + half, y + half)
            self.pin(name, metal, 0, y - half, PIN_DEPTH, y + half)
        elif edge == "right":
            box(self.top, metal, x - half, y - half, self.width, y + half)
            self.pin(name, metal, self.width - PIN_DEPTH, y - half, self.width, y + half)
        elif edge == "bottom":
            box(self.top, metal, x - half, 0, x + half, y + half)
            self.pin(name, metal, x - half, 0, x + half, PIN_DEPTH)
        else:
            box(self.top, metal, x - half, y - half, x + half, self.height)
            self.pin(name, metal, x - half, self.height - PIN_DEPTH, x + half, self.height)

    def leaf_port(self, leaf, port, x_offset, y_offset):
        metal, x, y = self.ports[leaf][port]
        return metal, x + x_offset, y + y_offset

    def add_pins(self):
        x0, y0 = self.origin

        # address and word-line enable, on the decoder's left edge
        for name in ["a%d" % bit for bit in range(4)] + ["wl_en"]:
            metal, x, y = self.leaf_port("row_decoder", name, 0, y0)
            self.edge_pin(name, metal, x, y, "left")

        # data in at the top edge, read data out at the bottom edge
        for column in range(COLUMNS):
            metal, x, y = self.leaf_port("col_io", "d", x0 + column_left(column), y0 + ARRAY_HEIGHT)
            self.edge_pin("d%d" % column, metal, x, y, "top")
            metal, x, y = self.leaf_port("sense_amp", "q", x0 + column_left(column), 0)
            self.edge_pin("q%d" % column, metal, x, y, "bottom")

        # pre_n and we enter the column control generator at the left edge, and sae runs along
        # its strip, out to the left edge over the corner
        for name in ("pre_n", "we"):
            metal, x, y = self.leaf_port("col_ctrl", name, 0, y0 + ARRAY_HEIGHT)
            self.edge_pin(name, metal, x, y, "left")
        metal, x, y = self.leaf_port("sense_amp", "sae", x0, 0)
        self.edge_pin("sae", metal, x0, y, "left")

        # hold enters the chain's first stage at the bottom of the right column
        metal, x, y = self.leaf_port("hold_stage", "hin", x0 + ARRAY_WIDTH, y0)
        self.edge_pin("hold", metal, x, y, "bottom")

        # supplies on the strips' vertical tracks at the top and bottom edges
        half = TRACK / 2
        for quad in range(COLUMNS // 4):
            for name, track in (("vdd", STRIP_VDD_X), ("vss", STRIP_VSS_X)):
                x = x0 + strip_left(quad) + track
                self.pin(name, "m3", x - half, self.height - PIN_DEPTH, x + half, self.height)
                self.pin(name, "m3", x - half, 0, x + half, PIN_DEPTH)

        # electrode plates
        for row in range(ROWS):
            for column in range(COLUMNS):
                left, bottom = self.at(column * PITCH, row * PITCH)
                half = PLATE_GAP / 2
                self.pins.append(("e%d_%d" % (row, column), "m5",
                                  pya.DBox(left + half, bottom + half, left + PITCH - half, bottom + PITCH - half)))
                label(self.top, "m5", "e%d_%d" % (row, column), left + PITCH / 2, bottom + PITCH / 2)

    # LEF
    def metal_region(self, metal):
        index = self.layout.layer(*LAYERS[metal])
        region = pya.Region(self.top.begin_shapes_rec(index))
        pin_index = self.layout.find_layer(*PIN_LAYERS[metal])
        if pin_index is not None:
            region += pya.Region(self.top.begin_shapes_rec(pin_index))
        return region.merged()

    def lef(self, path):
        dbu = self.layout.dbu
        lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO pixel_tile",
                 "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN pixel_tile 0 0 ;",
                 "  SIZE %.3f BY %.3f ;" % (self.width, self.height), "  SYMMETRY X Y ;"]
        names = []
        for name, _, _ in self.pins:
            if name not in names:
                names.append(name)
        for name in names:
            direction = "OUTPUT" if name.startswith(("q", "e")) else "INOUT" if name in ("vdd", "vss") else "INPUT"
            use = {"vdd": "POWER", "vss": "GROUND"}.get(name, "SIGNAL")
            lines += ["  PIN %s" % name, "    DIRECTION %s ;" % direction, "    USE %s ;" % use]
            if use != "SIGNAL":
                lines.append("    SHAPE ABUTMENT ;")
            lines.append("    PORT")
            for pin_name, metal, bounds in self.pins:
                if pin_name == name:
                    lines += ["      LAYER %s ;" % LEF_NAMES[metal],
                              "        RECT %.3f %.3f %.3f %.3f ;" % (bounds.left, bounds.bottom, bounds.right, bounds.top)]
            lines += ["    END", "  END %s" % name]

        # Everything but the pins is covered. The notches let a router reach the edge pins.
        lines.append("  OBS")
        outline = pya.Region(pya.Box(0, 0, int(round(self.width / dbu)), int(round(self.height / dbu))))
        for metal in METALS:
            pins = pya.Region()
            for _, pin_metal, bounds in self.pins:
                if pin_metal == metal:
                    pins.insert(bounds.to_itype(dbu))
            metal_rest = self.metal_region(metal) - pins
            if metal == "m5":
                covered = metal_rest
            else:
                covered = (outline - pins.sized(int(round(OBS_CLEARANCE / dbu)))) + metal_rest
            lines.append("    LAYER %s ;" % LEF_NAMES[metal])
            for piece in covered.merged().decompose_trapezoids_to_region().each():
                bounds = piece.bbox()
                lines.append("      RECT %.3f %.3f %.3f %.3f ;" % (
                    bounds.left * dbu, bounds.bottom * dbu, bounds.right * dbu, bounds.top * dbu))
        lines += ["  END", "END pixel_tile", "", "END LIBRARY"]
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def build(self, gds, lef):
        self.place_leaves()
        self.add_pins()
        strip_texts(self.layout, self.top)
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.select_cell(self.top.cell_index())
        self.layout.write(gds, options)
        self.lef(lef)


if __name__ == "__main__":
    macro = Macro()
    macro.build(os.environ.get("PIXEL_TILE_GDS", "build/gds/pixel_tile.gds"),
                os.environ.get("PIXEL_TILE_LEF", "build/lef/pixel_tile.lef"))
    print("macro %.2f x %.2f um, array %.2f x %.2f um, pitch %.2f um" % (
        macro.width, macro.height, ARRAY_WIDTH, ARRAY_HEIGHT, PITCH))
