import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import BL_X, BLB_X, CELL_WIDTH, STRIP_WIDTH, label, new_layout, place  # noqa: E402
from col_io import draw_gap, draw_rows, m3, shield  # noqa: E402

# PLACEMENT AND TRACKS
# Drawn as col_io is, with the array edge at y = 0 of the core, and the core then mirrored so
# that the array edge is the leaf's top edge. The input pair, the tail, the cross-coupled pairs
# and the reset devices are mirror images about the centre line x = CELL_WIDTH / 2, and so are
# the risers of x1 and x2 and of outn and outp. The tail is split into halves A B B A (xtail on
# the outside, xtail2 beside the centre), so both of its devices share the input pair's centroid.
ROWS = [
    ('nmos', 1.590, [
        (1.365, [(0.8, 0.13), (0.8, 0.13)],
         ['x1', 'tail', 'x2'],
         ['bl', 'blb']),
    ], []),
    ('nmos', 4.340, [
        (0.855, [(0.4, 0.13), (0.4, 0.13), (0.4, 0.13), (0.4, 0.13)],
         ['tail', 'tail_s', 'vss', 'tail_s', 'tail'],
         ['sae_t', 'sae_t', 'sae_t', 'sae_t']),
    ], []),
    ('nmos', 6.280, [
        (0.855, [(0.4, 0.13)],
         ['outn', 'x1'],
         ['outp']),
        (2.385, [(0.4, 0.13)],
         ['x2', 'outp'],
         ['outn']),
    ], []),
    ('nmos', 8.570, [
        (0.400, [(0.3, 0.13), (0.3, 0.13), (0.3, 0.13), (0.3, 0.13)],
         ['latq', None, 'vss', None, 'latqb'],
         ['outn', 'latqb', 'latq', 'outp']),
    ], [(3.3, 'vss', 'p')]),
    ('pmos', 11.290, [
        (0.345, [(0.3, 0.13), (0.3, 0.13), (0.3, 0.13), (0.3, 0.13), (0.3, 0.13), (0.3, 0.13)],
         ['x1', 'vdd', 'outn', 'vdd', 'outp', 'vdd', 'x2'],
         ['sae_t', 'sae_t', 'outp', 'outn', 'sae_t', 'sae_t']),
    ], []),
    ('pmos', 14.360, [
        (0.400, [(0.3, 0.35), (0.3, 0.35), (0.3, 0.35), (0.3, 0.35)],
         ['vdd', 'latq', 'vdd', 'latqb', 'vdd'],
         ['outn', 'latqb', 'latq', 'outp']),
    ], []),
    ('pmos', 17.840, [
        (0.310, [(0.3, 0.13), (0.3, 0.25)],
         ['sae_b', 'vdd', 'q'],
         ['sae', 'latqb']),
        (1.960, [(1.0, 0.18)],
         ['vdd', 'sae_t'],
         ['sae_b']),
    ], [(3.38, 'vdd', 'n')]),
    ('nmos', 21.550, [
        (0.200, [(0.3, 0.13), (0.3, 0.13), (0.15, 0.13)],
         ['sae_b', None, 'vss', 'q'],
         ['sae', 'sae', 'latqb']),
        (2.300, [(0.45, 0.13)],
         ['sae_t', 'vss'],
         ['sae_b']),
    ], [(3.6, 'vss', 'p')]),
]
TRACKS = {
    0: {'tail': 1.26, 'x1': 0.85, 'x2': 0.85},
    1: {'bl': 2.72, 'blb': 2.72, 'tail': 3.6, 'tail_s': 4.01, 'vss': 3.19},
    2: {'outn': 5.54, 'outp': 5.95, 'sae_t': 5.07, 'x1': 5.95, 'x2': 5.54},
    3: {'latq': 7.42, 'latqb': 8.24, 'outn': 7.42, 'outp': 7.01, 'vss': 7.83},
    4: {'latq': 9.2, 'latqb': 9.61, 'outn': 10.08, 'outp': 9.61, 'vdd': 10.55, 'x1': 10.96, 'x2': 9.2},
    5: {'latq': 13.62, 'latqb': 14.03, 'outn': 12.33, 'outp': 12.74, 'sae_t': 11.92, 'vdd': 13.21},
    6: {'latq': 14.99, 'latqb': 15.4, 'outn': 15.81, 'outp': 15.4, 'q': 17.1, 'sae_b': 16.69, 'sae_t': 17.51, 'vdd': 16.28},
    7: {'latqb': 19.58, 'q': 20.81, 'sae': 19.17, 'sae_b': 19.99, 'sae_t': 21.22, 'vss': 20.4},
    8: {'latqb': 22.74, 'sae': 22.33, 'sae_b': 22.74},
}
RISERS = {'bl': 0.55, 'blb': 3.7, 'latq': 0.385, 'latqb': 0.795, 'outn': 1.615, 'outp': 2.435, 'q': 1.205, 'sae': 0.385, 'sae_b': 2.845, 'sae_t': 2.025, 'tail': 2.025, 'vdd': 3.665, 'vss': 3.255, 'x1': 1.205, 'x2': 2.845}
HEIGHT = 23.19

FULL_WIDTH = {"vss": None, "vdd": None, "sae": 8}


def draw(layout):
    """sense_amp and sense_amp_gap, with the array edge on their top edge."""
    core = layout.create_cell("sense_amp_core")
    draw_rows(core, ROWS, TRACKS, RISERS, FULL_WIDTH)
    shield(core, TRACKS[1]["vss"])
    m3(core, RISERS["q"], max(nets["q"] for nets in TRACKS.values() if "q" in nets), HEIGHT - 0.145)
    gap_core = layout.create_cell("sense_amp_gap_core")
    draw_gap(gap_core, ROWS, TRACKS, FULL_WIDTH, HEIGHT)

    gap = layout.create_cell("sense_amp_gap")
    place(gap, gap_core, 0, HEIGHT, mirror_y=True)
    cell = layout.create_cell("sense_amp")
    place(cell, core, 0, HEIGHT, mirror_y=True)

    # PORT LABELS
    label(cell, "m3", "bl", BL_X, HEIGHT - 0.3)
    label(cell, "m3", "blb", BLB_X, HEIGHT - 0.3)
    label(cell, "m3", "q", RISERS["q"], 0.2)
    label(cell, "m2", "sae", 2.0, HEIGHT - TRACKS[FULL_WIDTH["sae"]]["sae"])
    label(cell, "m2", "vdd", 2.0, HEIGHT - TRACKS[4]["vdd"])
    label(cell, "m2", "vss", 3.5, HEIGHT - TRACKS[1]["vss"])
    return cell


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/sense_amp.gds")
    print("sense_amp %.2f x %.2f um, gap %.2f um wide" % (CELL_WIDTH, HEIGHT, STRIP_WIDTH))
