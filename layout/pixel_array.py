import os

import pya

ROWS = 16
QUADS = 4

PIXEL_WIDTH = 4.44
PIXEL_HEIGHT = 4.02
STRIP_WIDTH = 2.40
QUAD_WIDTH = 4 * PIXEL_WIDTH + STRIP_WIDTH

MIRROR_X = 1.995  # axis of the latch halves
BAND_N = 0.75  # latch NMOS
BAND_P = 1.99  # PMOS
BAND_D = 3.41  # electrode driver NMOS

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
}
PIN_LAYERS = {"m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
devices = {}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top, pad=0.40):
    """Vias from metal bottom to metal top at (x, y), with pads on the metals between."""
    for level in range(bottom, top):
        square(cell, "via%d" % level, x, y, 0.19)
        if level > bottom:
            square(cell, "m%d" % level, x, y, pad)


def device(cell, kind, width, length, x, y, mirror=False):
    """A kit MOS PCell whose active area starts at (x, y), optionally mirrored in x.

    Keep every width on the 10 nm grid. The PCell silently leaves the contacts out of a finger
    under 0.3 um that is off that grid.
    """
    key = (kind, width, length)
    if key not in devices:
        devices[key] = layout.create_cell(
            kind, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length, "ng": "1"})
    variant = devices[key]
    span = variant.dbbox_per_layer(layout.layer(*LAYERS["activ"])).right
    if mirror:
        trans = pya.DCplxTrans(1, 180, True, x + span, y)
    else:
        trans = pya.DCplxTrans(1, 0, False, x, y)
    cell.insert(pya.DCellInstArray(variant.cell_index(), trans))


def span(cell, layer, xs, y1, y2):
    box(cell, layer, xs[0], y1, xs[1], y2)


def mirrored(x1, x2):
    return 2 * MIRROR_X - x2, 2 * MIRROR_X - x1


def label(cell, metal, text, x, y):
    index = layout.layer(*PIN_LAYERS[metal])
    cell.shapes(index).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    cell.shapes(index).insert(pya.DText(text, x, y))


# PIXEL
pixel = layout.create_cell("pixel9t")

device(pixel, "nmos", 0.15, 0.13, 0.00, BAND_N)  # access to bl
device(pixel, "nmos", 0.30, 0.13, 1.08, BAND_N)  # pull-down of q
device(pixel, "nmos", 0.30, 0.13, 2.10, BAND_N, mirror=True)
device(pixel, "nmos", 0.15, 0.13, 3.12, BAND_N, mirror=True)
device(pixel, "pmos", 0.15, 0.25, 0.90, BAND_P)  # pull-up of q
device(pixel, "pmos", 0.15, 0.25, 2.10, BAND_P, mirror=True)
device(pixel, "pmos", 0.30, 0.25, 3.30, BAND_P)  # electrode pull-up
device(pixel, "nmos", 0.15, 0.13, 2.25, BAND_D)  # Hold pull-down
device(pixel, "nmos", 0.15, 0.13, 3.33, BAND_D)  # data pull-down

# Wells and implant
box(pixel, "nwell", 0, 1.68, PIXEL_WIDTH, 2.60)
box(pixel, "psd", 0.72, 1.69, 4.41, 2.59)

# Supply rails
box(pixel, "m1", 0, -0.15, PIXEL_WIDTH, 0.15)
box(pixel, "m1", 0, PIXEL_HEIGHT - 0.15, PIXEL_WIDTH, PIXEL_HEIGHT + 0.15)
box(pixel, "m1", 1.66, 0, 2.33, 1.05)
box(pixel, "m1", 1.66, 2.01, 2.33, 2.75)
stack(pixel, MIRROR_X, 2.585, 1, 2)
box(pixel, "m1", 2.32, 3.43, 2.48, PIXEL_HEIGHT)
box(pixel, "m1", 3.97, 3.43, 4.13, PIXEL_HEIGHT)

# Latch halves, drawn as mirror images
for flip in (False, True):
    def x(x1, x2):
        return mirrored(x1, x2) if flip else (x1, x2)

    # word-line gate contact
    span(pixel, "poly", x(0.285, 0.585), 0.30, 0.60)
    span(pixel, "poly", x(0.37, 0.50), 0.55, 0.70)
    span(pixel, "cont", x(0.355, 0.515), 0.37, 0.53)
    span(pixel, "m1", x(0.19, 0.58), 0.33, 0.57)
    x1, x2 = x(0.34, 0.53)
    square(pixel, "via1", (x1 + x2) / 2, 0.45, 0.19)

    # bit-line riser up to metal 3
    span(pixel, "m1", x(0.045, 0.255), 0.77, 1.43)
    x1, x2 = x(0.055, 0.245)
    square(pixel, "via1", (x1 + x2) / 2, 1.285, 0.19)
    span(pixel, "m2", x(-0.11, 0.29), 1.085, 1.485)
    x1, x2 = x(-0.055, 0.135)
    square(pixel, "via2", (x1 + x2) / 2, 1.285, 0.19)
    span(pixel, "m3", x(-0.06, 0.14), 0, PIXEL_HEIGHT)

    # storage node: access, pull-down and pull-up drains
    span(pixel, "m1", x(0.64, 1.31), 0.77, 1.03)
    span(pixel, "m1", x(0.97, 1.31), BAND_N, 2.27)

    # inverter gate
    span(pixel, "poly", x(1.27, 1.55), 1.12, 1.92)

# Cross-coupled gates on two tracks
box(pixel, "poly", 2.22, 1.18, 2.52, 1.48)
box(pixel, "cont", 2.29, 1.25, 2.45, 1.41)
box(pixel, "m1", 0.97, 1.23, 2.50, 1.43)
box(pixel, "poly", 1.47, 1.56, 1.77, 1.86)
box(pixel, "cont", 1.54, 1.63, 1.70, 1.79)
box(pixel, "m1", 1.49, 1.61, 3.91, 1.81)

# Electrode driver gates on qb
box(pixel, "poly", 3.63, 1.56, 3.93, 1.86)
box(pixel, "cont", 3.70, 1.63, 3.86, 1.79)
box(pixel, "poly", 3.70, 2.40, 3.83, 3.35)

# Shared Hold source
box(pixel, "m1", 3.975, 1.99, 4.185, 2.45)
square(pixel, "via1", 4.08, 2.14, 0.19)

# Hold gate up to metal 4
box(pixel, "poly", 2.535, 2.97, 2.835, 3.27)
box(pixel, "poly", 2.62, 3.20, 2.75, 3.35)
box(pixel, "cont", 2.605, 3.04, 2.765, 3.20)
box(pixel, "m1", 2.535, 2.90, 2.835, 3.225)
stack(pixel, 2.685, 3.12, 1, 3)
box(pixel, "m3", 2.535, 2.40, 2.835, 3.32)
square(pixel, "via3", 2.685, 2.595, 0.19)

# Electrode node up to its metal 5 plate
box(pixel, "m1", 3.37, 1.99, 3.56, 3.69)
box(pixel, "m1", 2.89, 3.43, 3.58, 3.69)
stack(pixel, 3.42, 3.56, 1, 5)

# HOLD STRIP
strip = layout.create_cell("hold_strip")

device(strip, "pmos", 0.60, 0.13, 0.60, BAND_P)  # shared Hold PMOS

box(strip, "nwell", 0, 1.68, STRIP_WIDTH, 2.60)
box(strip, "nwell", 0.29, 1.68, 2.45, 2.90)
box(strip, "m1", 0, -0.15, STRIP_WIDTH, 0.15)
box(strip, "m1", 0, PIXEL_HEIGHT - 0.15, STRIP_WIDTH, PIXEL_HEIGHT + 0.15)

# Source to vdd, drain to vh
box(strip, "m1", 0.645, 1.99, 0.855, 2.73)
square(strip, "via1", 0.75, 2.585, 0.19)
box(strip, "m1", 1.155, 1.99, 1.365, 2.59)
square(strip, "via1", 1.26, 2.14, 0.19)

# Gate to holdb on metal 4
box(strip, "poly", 0.855, 1.42, 1.155, 1.72)
box(strip, "poly", 0.94, 1.70, 1.07, 1.85)
box(strip, "cont", 0.925, 1.49, 1.085, 1.65)
box(strip, "m1", 0.85, 1.37, 1.16, 1.675)
stack(strip, 1.005, 1.57, 1, 3)
box(strip, "m3", 0.905, 1.37, 1.105, 2.80)
square(strip, "via3", 1.005, 2.595, 0.19)

# Well tap
box(strip, "activ", 1.84, 2.07, 2.14, 2.52)
box(strip, "cont", 1.91, 2.21, 2.07, 2.37)
box(strip, "m1", 1.875, 2.16, 2.105, 2.73)
square(strip, "via1", 1.99, 2.585, 0.19)

# Substrate taps
for bottom, rail in ((BAND_N, 0), (BAND_D, PIXEL_HEIGHT)):
    box(strip, "activ", 0.60, bottom, 1.40, bottom + 0.30)
    box(strip, "psd", 0.50, bottom - 0.10, 1.50, bottom + 0.40)
    for left in (0.70, 1.14):
        box(strip, "cont", left, bottom + 0.07, left + 0.16, bottom + 0.23)
    box(strip, "m1", 0.63, min(rail, bottom + 0.02), 1.37, max(rail, bottom + 0.28))

# Vertical supplies on metal 3
box(strip, "m3", 0.10, -0.15, 0.30, PIXEL_HEIGHT + 0.15)
for rail in (0, PIXEL_HEIGHT):
    square(strip, "via1", 0.20, rail, 0.19)
    box(strip, "m2", -0.075, rail - 0.135, 0.475, rail + 0.135)
    square(strip, "via2", 0.20, rail, 0.19)
box(strip, "m3", 1.40, 0, 1.60, PIXEL_HEIGHT)
square(strip, "via2", 1.50, 2.585, 0.19)

# QUAD
quad = layout.create_cell("pixel_quad")
pixel_x = [0, PIXEL_WIDTH, 2 * PIXEL_WIDTH + STRIP_WIDTH, 3 * PIXEL_WIDTH + STRIP_WIDTH]
for x in pixel_x:
    quad.insert(pya.DCellInstArray(pixel.cell_index(), pya.DTrans(x, 0)))
quad.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(2 * PIXEL_WIDTH, 0)))

# Row lines
box(quad, "m2", 0, 0.35, QUAD_WIDTH, 0.55)  # wl
box(quad, "m2", 0.20, 2.04, QUAD_WIDTH - 0.05, 2.24)  # vh, local to the quad
box(quad, "m2", 0, 2.46, QUAD_WIDTH, 2.71)  # vdd
box(quad, "m4", 0, 2.42, QUAD_WIDTH, 2.77)  # holdb

# Electrode plates on an even pitch over the pixels and the strip
plate = QUAD_WIDTH / 4
for k in range(4):
    box(quad, "m5", k * plate + 0.15, 0.15, (k + 1) * plate - 0.15, PIXEL_HEIGHT - 0.15)

# ARRAY
array = layout.create_cell("pixel_array")
array.insert(pya.DCellInstArray(
    quad.cell_index(), pya.DTrans(0, 0),
    pya.DVector(QUAD_WIDTH, 0), pya.DVector(0, PIXEL_HEIGHT), QUADS, ROWS))

# PORT LABELS
top = ROWS * PIXEL_HEIGHT
for q in range(QUADS):
    for k in range(4):
        column = 4 * q + k
        left = q * QUAD_WIDTH + pixel_x[k]
        label(array, "m3", "bl%d" % column, left + 0.04, top - 0.2)
        label(array, "m3", "blb%d" % column, left + 3.95, top - 0.2)
for row in range(ROWS):
    bottom = row * PIXEL_HEIGHT
    label(array, "m2", "wl%d" % row, 0.1, bottom + 0.45)
    label(array, "m4", "holdb%d" % row, 0.1, bottom + 2.595)
    for column in range(16):
        x = (column + 0.5) * plate
        label(array, "m5", "e%d_%d" % (row, column), x, bottom + PIXEL_HEIGHT / 2)
label(array, "m3", "vss", 2 * PIXEL_WIDTH + 0.20, top - 0.2)
label(array, "m3", "vdd", 2 * PIXEL_WIDTH + 1.50, top - 0.2)

output = os.environ.get("PIXEL_ARRAY_GDS", "build/gds/pixel_array.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print("pixel pitch %.2f x %.2f um, quad %.2f x %.2f um, array %.2f x %.2f um" % (
    plate, PIXEL_HEIGHT, QUAD_WIDTH, PIXEL_HEIGHT, QUADS * QUAD_WIDTH, top))
