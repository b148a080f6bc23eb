import pya

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2)}

# FLOORPLAN
# Every leaf is drawn to these numbers, so that the leaves abut without straps. Columns run
# along x and rows along y, row 0 and column 0 at the array's lower left corner.
PITCH = 4.5  # electrode plates, square
ROWS = 16
COLUMNS = 16
QUAD_WIDTH = 4 * PITCH
STRIP_WIDTH = 1.8  # shared Hold PMOS and taps, between the second and third cell of a quad
CELL_WIDTH = (QUAD_WIDTH - STRIP_WIDTH) / 4
CELL_X = (0.0, CELL_WIDTH, 2 * CELL_WIDTH + STRIP_WIDTH, 3 * CELL_WIDTH + STRIP_WIDTH)
ARRAY_WIDTH = COLUMNS // 4 * QUAD_WIDTH
ARRAY_HEIGHT = ROWS * PITCH
PLATE_GAP = 0.3

# Column tracks crossing the array's top and bottom edges, all Metal3 and 0.2 um wide.
# x is the track's centre from its cell's (or strip's) left edge.
TRACK = 0.2
BL_X = 0.55
BLB_X = CELL_WIDTH - 0.35
SHIELD_X = 0.10  # vss, between the blb of one column and the bl of the next
STRIP_VSS_X = 0.20
STRIP_VDD_X = 1.45  # 0.25 um from the next cell's shield

# Row tracks crossing the array's left and right edges. y is the centre from the row's
# bottom edge. vss is a 0.3 um Metal1 rail on each row boundary, shared by the two rows.
RAIL = 0.3
WL_Y = 0.45  # Metal2, 0.2 um
VDD_Y = 2.60  # Metal2, 0.25 um
HOLDB_Y = 2.60  # Metal4, 0.35 um


def column_left(column):
    """Left edge of a column's cell in array coordinates."""
    return column // 4 * QUAD_WIDTH + CELL_X[column % 4]


def strip_left(quad):
    return quad * QUAD_WIDTH + 2 * CELL_WIDTH


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top, pad=0.40):
    """Vias from metal bottom to metal top at (x, y), with pads on the metals between."""
    for level in range(bottom, top):
        square(cell, "via%d" % level, x, y, 0.19)
        if level > bottom:
            square(cell, "m%d" % level, x, y, pad)


_devices = {}


def device(cell, kind, width, length, x, y, mirror=False, fingers=1):
    """A kit MOS PCell whose active area starts at (x, y), optionally mirrored in x.

    Keep every finger width on the 10 nm grid. The PCell silently leaves the contacts out of a
    finger under 0.3 um that is off that grid.
    """
    layout = cell.layout()
    key = (id(layout), kind, width, length, fingers)
    if key not in _devices:
        _devices[key] = layout.create_cell(
            kind, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length, "ng": "%d" % fingers})
    variant = _devices[key]
    span = variant.dbbox_per_layer(layout.layer(*LAYERS["activ"])).right
    if mirror:
        trans = pya.DCplxTrans(1, 180, True, x + span, y)
    else:
        trans = pya.DCplxTrans(1, 0, False, x, y)
    cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
    return variant


def label(cell, metal, text, x, y):
    index = cell.layout().layer(*PIN_LAYERS[metal])
    cell.shapes(index).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    cell.shapes(index).insert(pya.DText(text, x, y))


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def place(parent, child, x, y, mirror_x=False, mirror_y=False):
    """An instance of child with its origin at (x, y), mirrored about its own axes if asked."""
    if mirror_x and mirror_y:
        trans = pya.DCplxTrans(1, 180, False, x, y)
    elif mirror_x:
        trans = pya.DCplxTrans(1, 180, True, x, y)
    elif mirror_y:
        trans = pya.DCplxTrans(1, 0, True, x, y)
    else:
        trans = pya.DCplxTrans(1, 0, False, x, y)
    parent.insert(pya.DCellInstArray(child.cell_index(), trans))


def geometry(variant, x, y):
    """Contact column centres and gate spans of a placed PCell, in the parent's coordinates."""
    layout = variant.layout()
    columns = sorted({round((s.dbbox().left + s.dbbox().right) / 2 + x, 3)
                      for s in variant.shapes(layout.layer(*LAYERS["cont"])).each()})
    gates = sorted({(round(s.dbbox().left + x, 3), round(s.dbbox().right + x, 3),
                    round(s.dbbox().bottom + y, 3), round(s.dbbox().top + y, 3))
                    for s in variant.shapes(layout.layer(*LAYERS["poly"])).each()})
    return columns, gates


def chain(cell, kind, width, lengths, x, y):
    """Single-finger devices in series, each sharing a contact column with the next."""
    columns, gates = [], []
    for length in lengths:
        variant = device(cell, kind, width, length, x, y)
        own_columns, own_gates = geometry(variant, x, y)
        columns += own_columns if not columns else own_columns[1:]
        gates += own_gates
        x = own_columns[1] - own_columns[0] + x
    return columns, gates


def poly_contact(cell, x, y):
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    square(cell, "cont", x, y, 0.16)
    box(cell, "m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
