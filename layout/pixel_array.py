import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (  # noqa: E402
    BL_X, BLB_X, CELL_WIDTH, CELL_X, COLUMNS, HOLDB_Y, PITCH, PLATE_GAP, QUAD_WIDTH, RAIL,
    ROWS, SHIELD_X, STRIP_VDD_X, STRIP_VSS_X, STRIP_WIDTH, TRACK, VDD_Y, WL_Y, box, device,
    label, new_layout, place, square, stack, strip_left, column_left)

AXIS = (BL_X + BLB_X) / 2  # latch halves mirror about this line
BAND_N = 0.75  # latch NMOS
BAND_P = 1.99  # latch PMOS and the shared Hold PMOS
BAND_E = 2.95  # electrode pull-up
BAND_D = 3.87  # electrode pull-downs
WELL = (1.68, 3.56)
VH_Y = 2.14  # local to the quad
VH_X = 3.24
QUADS = COLUMNS // 4

PLATE_VIA = (2.55, 3.97)  # electrode stack, under the plate in all four cell positions
HOLD_VIA = (2.05, 3.58)
SHIELD_VIA_Y = 4.05


def mirrored(x1, x2):
    return 2 * AXIS - x2, 2 * AXIS - x1


def draw_pixel(layout):
    pixel = layout.create_cell("pixel9t")

    # LATCH DEVICES
    # Both pull-downs share the vss contact on the axis and both pull-ups the vdd contact.
    device(pixel, "nmos", 0.15, 0.13, AXIS - 1.74, BAND_N)  # access to bl
    device(pixel, "nmos", 0.30, 0.13, AXIS - 0.66, BAND_N)  # pull-down of q
    device(pixel, "nmos", 0.30, 0.13, AXIS - 0.15, BAND_N, mirror=True)
    device(pixel, "nmos", 0.15, 0.13, AXIS + 0.87, BAND_N, mirror=True)
    device(pixel, "pmos", 0.15, 0.25, AXIS - 0.84, BAND_P)  # pull-up of q
    device(pixel, "pmos", 0.15, 0.25, AXIS - 0.15, BAND_P, mirror=True)

    # ELECTRODE DRIVER
    device(pixel, "pmos", 0.30, 0.25, 2.385, BAND_E)  # el on the left, vh on the right
    device(pixel, "nmos", 0.15, 0.13, 1.845, BAND_D)  # Hold pull-down
    device(pixel, "nmos", 0.15, 0.13, 2.415, BAND_D, mirror=True)  # data pull-down, shares el

    # WELL AND IMPLANT
    # One implant box over both PMOS bands, because the kit's boxes leave a gap under pSD.b.
    box(pixel, "nwell", 0, WELL[0], CELL_WIDTH, WELL[1])
    box(pixel, "psd", 1.105, 1.765, 3.495, 3.55)

    # LATCH HALVES, DRAWN AS MIRROR IMAGES
    for flip in (False, True):
        def span(layer, x1, x2, y1, y2):
            if flip:
                x1, x2 = mirrored(x1, x2)
            box(pixel, layer, x1, y1, x2, y2)

        def at(x):
            return 2 * AXIS - x if flip else x

        # word-line gate contact
        span("poly", 0.67, 0.97, 0.30, 0.60)
        span("poly", 0.755, 0.885, 0.55, 0.70)
        span("cont", 0.74, 0.90, 0.37, 0.53)
        span("m1", 0.60, 1.04, 0.345, 0.555)
        square(pixel, "via1", at(0.82), WL_Y, 0.19)

        # bit-line contact straight up to its metal 3 track
        span("m1", 0.445, 0.655, 0.75, 1.20)
        square(pixel, "via1", at(BL_X), 0.90, 0.19)
        span("m2", 0.39, 0.71, 0.76, 1.24)
        square(pixel, "via2", at(BL_X), 0.90, 0.19)
        span("m3", BL_X - TRACK / 2, BL_X + TRACK / 2, 0, PITCH)

        # storage node from the access and pull-down drains up to the pull-up
        span("m1", 1.025, 1.695, 0.75, 1.05)
        span("m1", 1.335, 1.515, 0.77, 2.27)

        # inverter gate, NMOS to PMOS
        span("poly", 1.655, 1.935, 1.12, 1.90)

    # Cross-coupling on two Metal1 tracks that pass between the vss and vdd contacts
    box(pixel, "poly", 2.21, 1.17, 2.51, 1.47)
    box(pixel, "cont", 2.28, 1.24, 2.44, 1.40)
    box(pixel, "m1", 1.335, 1.23, 2.49, 1.41)
    box(pixel, "poly", 1.74, 1.54, 2.04, 1.84)
    box(pixel, "cont", 1.81, 1.61, 1.97, 1.77)
    box(pixel, "m1", 1.76, 1.60, 2.95, 1.78)

    # SUPPLIES
    box(pixel, "m1", 2.045, 0, 2.205, 1.05)
    box(pixel, "m1", 2.02, 2.01, 2.23, 2.745)
    square(pixel, "via1", AXIS, VDD_Y, 0.19)
    for x in (1.915, 3.055):
        box(pixel, "m1", x, 3.89, x + 0.16, PITCH)

    # qb UP TO THE DRIVER GATES
    # One poly strip carries qb from a contact under the pull-up to the data pull-down.
    box(pixel, "m1", 2.735, 2.27, 2.95, 2.81)
    box(pixel, "poly", 2.72, 2.53, 3.02, 2.83)
    box(pixel, "cont", 2.79, 2.60, 2.95, 2.76)
    box(pixel, "poly", 2.785, 3.40, 2.915, 3.80)

    # vh FROM THE SHARED HOLD PMOS
    box(pixel, "m1", 3.15, 1.995, 3.33, 3.25)
    box(pixel, "m1", 3.085, 2.95, 3.33, 3.25)
    box(pixel, "m1", 3.135, 1.995, 3.345, 2.285)
    square(pixel, "via1", VH_X, VH_Y, 0.19)

    # HOLD GATE UP TO METAL 4
    box(pixel, "poly", 2.02, 3.43, 2.345, 3.78)
    box(pixel, "cont", 2.09, 3.50, 2.25, 3.66)
    box(pixel, "m1", 1.87, 3.45, 2.25, 3.71)
    x, y = HOLD_VIA
    square(pixel, "via1", x, y, 0.19)
    box(pixel, "m2", x - 0.20, y - 0.30, x + 0.10, y + 0.20)
    square(pixel, "via2", x, y, 0.19)
    box(pixel, "m3", x - 0.10, HOLDB_Y - 0.15, x + 0.10, y + 0.15)
    square(pixel, "via3", x, HOLDB_Y, 0.19)

    # ELECTRODE NODE UP TO ITS PLATE
    box(pixel, "m1", 2.455, 2.95, 2.615, 3.30)
    box(pixel, "m1", 2.445, 3.30, 2.655, 4.15)
    x, y = PLATE_VIA
    for level in (1, 2, 3, 4):
        square(pixel, "via%d" % level, x, y, 0.19)
    for metal in ("m2", "m3", "m4"):
        box(pixel, metal, x - 0.10, y - 0.25, x + 0.20, y + 0.25)
    return pixel


def draw_strip(layout):
    strip = layout.create_cell("hold_strip")

    device(strip, "pmos", 0.60, 0.13, 0.60, BAND_P)  # shared Hold PMOS
    box(strip, "nwell", 0, WELL[0], STRIP_WIDTH, 3.61)

    # Source to vdd and to the well tap above it, drain to vh
    box(strip, "m1", 0.645, 1.99, 0.855, 3.40)
    square(strip, "via1", 0.75, VDD_Y, 0.19)
    box(strip, "m1", 1.155, 1.99, 1.365, 2.59)
    square(strip, "via1", 1.26, VH_Y, 0.19)

    # Gate to holdb on metal 4
    box(strip, "poly", 0.855, 1.42, 1.155, 1.72)
    box(strip, "poly", 0.94, 1.70, 1.07, 1.85)
    box(strip, "cont", 0.925, 1.49, 1.085, 1.65)
    box(strip, "m1", 0.85, 1.37, 1.16, 1.675)
    stack(strip, 1.005, 1.57, 1, 3)
    box(strip, "m3", 0.905, 1.37, 1.105, 2.80)
    square(strip, "via3", 1.005, HOLDB_Y, 0.19)

    # Well tap
    box(strip, "activ", 0.55, 3.07, 1.00, 3.37)
    box(strip, "cont", 0.67, 3.14, 0.83, 3.30)

    # Substrate taps
    for bottom, rail in ((BAND_N, 0), (BAND_D + 0.03, PITCH)):
        box(strip, "activ", 0.60, bottom, 1.40, bottom + 0.30)
        box(strip, "psd", 0.50, bottom - 0.10, 1.50, bottom + 0.40)
        for left in (0.70, 1.14):
            box(strip, "cont", left, bottom + 0.07, left + 0.16, bottom + 0.23)
        box(strip, "m1", 0.63, min(rail, bottom + 0.02), 1.37, max(rail, bottom + 0.28))

    # Supply straps on metal 3, vss down to the rail of the row's top edge
    # The Metal1 strap joins the rails of both row edges, so that the bottom rail of row 0
    # reaches vss through metal and not only through the substrate.
    x = STRIP_VSS_X
    box(strip, "m3", x - TRACK / 2, 0, x + TRACK / 2, PITCH)
    box(strip, "m1", x - 0.105, 0, x + 0.105, PITCH)
    square(strip, "via1", x, 4.30, 0.19)
    box(strip, "m2", x - 0.20, 4.00, x + 0.20, 4.45)
    square(strip, "via2", x, 4.30, 0.19)
    x = STRIP_VDD_X
    box(strip, "m3", x - TRACK / 2, 0, x + TRACK / 2, PITCH)
    square(strip, "via2", x, VDD_Y, 0.19)
    return strip


def draw_quad(layout):
    pixel = draw_pixel(layout)
    strip = draw_strip(layout)
    quad = layout.create_cell("pixel_quad")
    for x in CELL_X:
        place(quad, pixel, x, 0)
    place(quad, strip, 2 * CELL_WIDTH, 0)

    # ROW LINES
    box(quad, "m1", 0, -RAIL / 2, QUAD_WIDTH, RAIL / 2)
    box(quad, "m1", 0, PITCH - RAIL / 2, QUAD_WIDTH, PITCH + RAIL / 2)
    box(quad, "m2", 0, WL_Y - 0.10, QUAD_WIDTH, WL_Y + 0.10)
    box(quad, "m2", 0, VDD_Y - 0.125, QUAD_WIDTH, VDD_Y + 0.125)
    box(quad, "m4", 0, HOLDB_Y - 0.175, QUAD_WIDTH, HOLDB_Y + 0.175)
    box(quad, "m2", CELL_X[0] + VH_X - 0.15, VH_Y - 0.10, CELL_X[3] + VH_X + 0.15, VH_Y + 0.10)

    # BIT-LINE SHIELDS
    # vss between the blb of one column and the bl of the next. The strip's own vss and vdd
    # straps shield the third cell, whose shield would sit 0.2 um from the strip's vdd.
    for x in (CELL_X[0], CELL_X[1], CELL_X[3]):
        box(quad, "m3", x + SHIELD_X - TRACK / 2, 0, x + SHIELD_X + TRACK / 2, PITCH)
        box(quad, "m1", x + 0.195, SHIELD_VIA_Y - 0.145, x + 0.405, PITCH)
        square(quad, "via1", x + 0.30, SHIELD_VIA_Y, 0.19)
        box(quad, "m2", x, SHIELD_VIA_Y - 0.20, x + 0.45, SHIELD_VIA_Y + 0.20)
        square(quad, "via2", x + SHIELD_X, SHIELD_VIA_Y, 0.19)

    # ELECTRODE PLATES ON THE SQUARE PITCH
    for k in range(4):
        box(quad, "m5", k * PITCH + PLATE_GAP / 2, PLATE_GAP / 2,
            (k + 1) * PITCH - PLATE_GAP / 2, PITCH - PLATE_GAP / 2)
    return quad


def draw(layout):
    quad = draw_quad(layout)
    array = layout.create_cell("pixel_array")
    for row in range(ROWS):
        for q in range(QUADS):
            place(array, quad, q * QUAD_WIDTH, row * PITCH)

    # PORT LABELS
    top = ROWS * PITCH
    for column in range(COLUMNS):
        label(array, "m3", "bl%d" % column, column_left(column) + BL_X, top - 0.1)
        label(array, "m3", "blb%d" % column, column_left(column) + BLB_X, top - 0.1)
    for row in range(ROWS):
        bottom = row * PITCH
        label(array, "m2", "wl%d" % row, 0.1, bottom + WL_Y)
        label(array, "m4", "holdb%d" % row, 0.1, bottom + HOLDB_Y)
        for column in range(COLUMNS):
            label(array, "m5", "e%d_%d" % (row, column), (column + 0.5) * PITCH,
                  bottom + PITCH / 2)
    label(array, "m3", "vss", strip_left(0) + STRIP_VSS_X, top - 0.1)
    label(array, "m3", "vdd", strip_left(0) + STRIP_VDD_X, top - 0.1)
    return array


if __name__ == "__main__":
    layout = new_layout()
    array = draw(layout)
    output = os.environ.get("PIXEL_ARRAY_GDS", "build/gds/pixel_array.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print("pixel pitch %.2f x %.2f um, quad %.2f x %.2f um, array %.2f x %.2f um" % (
        PITCH, PITCH, QUAD_WIDTH, PITCH, QUADS * QUAD_WIDTH, ROWS * PITCH))
