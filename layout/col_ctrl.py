import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import col_io  # noqa: E402
import row_decoder  # noqa: E402
from col_io import draw_rows, m3, via2  # noqa: E402
from primitives import TRACK, box, label, new_layout  # noqa: E402

WIDTH = row_decoder.WIDTH
HEIGHT = col_io.HEIGHT

# PLACEMENT AND TRACKS
# Drawn with the column circuits' row drawer: one NMOS row and one PMOS row, each gate's NMOS
# below its PMOS, from the input pairs on the left to the precharge driver on the right.
ROWS = [
    ('nmos', 2.410, [
        (0.800, [(0.6, 0.13), (0.6, 0.13), (0.6, 0.13)],
         ['pre_b', 'vss', None, 'pre_t'],
         ['pre_n', 'pre_b', 'pre_b']),
        (2.900, [(0.3, 0.13), (0.3, 0.13), (0.3, 0.13)],
         ['we_b', None, 'vss', 'we_t'],
         ['we', 'we', 'we_b']),
        (5.000, [(0.6, 0.13), (0.6, 0.13), (0.6, 0.13), (0.6, 0.13)],
         ['wen_b', None, None, 'vss', 'wen'],
         ['pch_g', 'pre_t', 'we_t', 'wen_b']),
        (7.650, [(1.2, 0.13), (1.2, 0.13), (1.2, 0.13), (1.2, 0.13)],
         ['vss', 'pch_gb', 'vss', None, 'pch_g'],
         ['wen', 'pre_t', 'pch_gb', 'pch_gb']),
    ], [(0.34, 'vss', 'p')]),
    ('pmos', 7.350, [
        (0.950, [(0.6, 0.25), (0.6, 0.13)],
         ['pre_b', 'vdd', 'pre_t'],
         ['pre_n', 'pre_b']),
        (2.650, [(0.3, 0.13), (0.3, 0.25)],
         ['we_b', 'vdd', 'we_t'],
         ['we', 'we_b']),
        (4.350, [(1.2, 0.13), (1.2, 0.13), (1.2, 0.13)],
         ['wen_b', 'vdd', 'wen_b', 'vdd'],
         ['we_t', 'pre_t', 'pch_g']),
        (6.450, [(0.6, 0.18), (0.6, 0.18)],
         ['wen', 'vdd', 'wen'],
         ['wen_b', 'wen_b']),
        (8.150, [(1.2, 0.13), (1.2, 0.13), (1.2, 0.13), (1.2, 0.13)],
         ['vdd', 'pch_g', 'vdd', None, 'pch_gb'],
         ['pch_gb', 'pch_gb', 'pre_t', 'wen']),
    ], [(0.45, 'vdd', 'n')]),
]
TRACKS = {
    0: {'vss': 0.85, 'pch_gb': 1.26, 'pre_b': 1.26, 'we_b': 1.26, 'we_t': 1.26, 'wen': 1.26,
        'pch_g': 1.67, 'pre_t': 1.67, 'wen_b': 2.08},
    1: {'we': 3.04, 'pre_n': 3.49, 'we_b': 3.49, 'pre_b': 3.99, 'we_t': 3.99, 'pre_t': 4.49,
        'pch_gb': 4.54, 'pch_g': 5.04, 'wen_b': 5.54, 'wen': 6.04, 'vdd': 7.02},
    2: {'we': 7.98, 'we_b': 7.98, 'wen_b': 8.28, 'pre_n': 8.43, 'pre_b': 8.43, 'pch_g': 8.88,
        'we_t': 9.33, 'pre_t': 9.83, 'wen': 10.28, 'pch_gb': 10.75},
}
RISERS = {'we_b': 3.99, 'pch_gb': 9.73, 'pch_g': 9.32, 'we_t': 5.63, 'pre_n': 0.71, 'we': 0.3,
          'wen_b': 6.45, 'pre_t': 7.27, 'wen': 7.68, 'pre_b': 1.94}
FULL_WIDTH = {"vss": 0, "vdd": 1}

# The column row's tracks end at the right edge, where column 0's col_io abuts. pch_gb runs
# there on its own track, and the others reach it from their risers.
EDGE = {(2, 'pch_gb'): [WIDTH - 0.145], (2, 'pre_n'): [0.145], (2, 'we'): [0.145]}
VDD_X = 10.14
VSS_X = 8.91
SPURS = [('wen', RISERS['wen'], 3.65), ('pch_g', RISERS['pch_g'], 5.49), ('vdd', VDD_X, 4.12),
         ('vdd', VDD_X, 5.90), ('vss', VSS_X, 9.38)]


def draw(layout):
    """col_ctrl, with the array edge's height at y = 0."""
    cell = layout.create_cell("col_ctrl")
    draw_rows(cell, ROWS, TRACKS, RISERS, FULL_WIDTH, WIDTH, EDGE)

    # TRACKS TO THE RIGHT EDGE
    for net, x, y in SPURS:
        box(cell, "m2", x - 0.145, y - TRACK / 2, WIDTH, y + TRACK / 2)
        via2(cell, x, y)
    via2(cell, VDD_X, TRACKS[1]["vdd"])
    m3(cell, VDD_X, 4.12, TRACKS[1]["vdd"])
    via2(cell, VSS_X, TRACKS[0]["vss"])
    m3(cell, VSS_X, TRACKS[0]["vss"], 9.38)

    # PORT LABELS
    label(cell, "m2", "pre_n", 0.2, TRACKS[2]["pre_n"])
    label(cell, "m2", "we", 0.2, TRACKS[2]["we"])
    label(cell, "m2", "pch_g", WIDTH - 0.2, 5.49)
    label(cell, "m2", "pch_gb", WIDTH - 0.2, TRACKS[2]["pch_gb"])
    label(cell, "m2", "wen", WIDTH - 0.2, 3.65)
    label(cell, "m2", "vdd", WIDTH - 0.2, 4.12)
    label(cell, "m2", "vss", WIDTH - 0.2, TRACKS[0]["vss"])
    return cell


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/col_ctrl.gds")
    print("col_ctrl %.2f x %.2f um" % (WIDTH, HEIGHT))
