import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (  # noqa: E402
    BL_X, BLB_X, CELL_WIDTH, SHIELD_X, STRIP_VDD_X, STRIP_VSS_X, STRIP_WIDTH, TRACK,
    box, device, label, new_layout, square)

# DEVICE CHAINS
# Kit PCells abut so that neighbours share a contacted head. A finger under 0.3 um is drawn
# as a dog bone with 0.3 um heads, a wider one as a plain rectangle with shorter heads. Only
# fingers under 0.3 um and of exactly 0.3 um put their contacts at the same height, so wider
# devices share heads only with devices of their own width.

def pitch(width, length):
    return (0.44 if width < 0.3 else 0.38) + length


def chain(cell, kind, x, y, parts):
    """Devices (width, length) in a row from x, sharing heads. Returns head and gate x."""
    heads, gates = [], []
    for width, length in parts:
        device(cell, kind, width, length, x, y)
        heads.append(x + 0.15)
        left = x + (0.37 if width < 0.3 else 0.34)
        gates.append((left, length, width))
        x += pitch(width, length)
    heads.append(x + 0.15)
    return heads, gates


def active_top(y, width):
    return y + max(width, 0.3)


def gate_pad(cell, gate, y):
    """Contact above a gate's device, with a Metal1 pad for one via."""
    left, length, width = gate
    centre = left + length / 2
    if width < 0.3:
        poly_top = y + 0.15 + width / 2 + 0.18
    else:
        poly_top = y + width + 0.18
    pad_y = active_top(y, width) + 0.33
    box(cell, "poly", left, poly_top - 0.01, left + length, pad_y)
    size = max(0.30, length)
    box(cell, "poly", centre - size / 2, pad_y - 0.15, centre + size / 2, pad_y + 0.15)
    square(cell, "cont", centre, pad_y, 0.16)
    box(cell, "m1", centre - 0.16, pad_y - 0.145, centre + 0.16, pad_y + 0.145)
    return centre, pad_y


# WIRES
# Metal1 runs from the devices to the tracks, Metal2 along them and Metal3 between them.

def m1(cell, x, y1, y2, width=0.16):
    box(cell, "m1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def snap(value):
    return round(value / 0.005) * 0.005


def via1(cell, x, y):
    square(cell, "via1", x, y, 0.19)
    box(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, "m2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.19)
    box(cell, "m2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)
    box(cell, "m3", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


def m2(cell, y, x1, x2, width=CELL_WIDTH):
    """Track piece between two via centres, at least long enough for the area rule."""
    x1, x2 = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    if x2 - x1 < 0.73:
        if x1 + x2 < width:
            x2 = x1 + 0.73
        else:
            x1 = x2 - 0.73
    box(cell, "m2", x1, y - 0.10, x2, y + 0.10)


def m3(cell, x, y1, y2):
    y1, y2 = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if y2 - y1 < 0.73:
        y1 = snap((y1 + y2) / 2 - 0.365)
        y2 = y1 + 0.73
    box(cell, "m3", x - 0.10, y1, x + 0.10, y2)


def rail(cell, y, width):
    box(cell, "m2", 0, y - 0.10, width, y + 0.10)


# ROWS AND CHANNELS
# A block is drawn from its tables: ROWS, TRACKS (channel: {net: y}), RISERS (net: x), the
# nets whose track crosses the whole width in a channel (None: in every channel), and its
# height. Both column circuits are drawn this way.

def terminals(rows):
    """Head and gate positions of every net, per channel."""
    found = {}
    for k, (kind, y, chains, taps) in enumerate(rows):
        for x, parts, heads, gates in chains:
            position = x
            for (width, length), net in zip(parts, gates):
                left = position + (0.37 if width < 0.3 else 0.34)
                if net:
                    found.setdefault((k + 1, net), set()).add(round(left + length / 2, 3))
                position += pitch(width, length)
            position = x
            for index, net in enumerate(heads):
                if net:
                    found.setdefault((k, net), set()).add(round(position + 0.15, 3))
                if index < len(parts):
                    position += pitch(*parts[index])
        for x, net, kind in taps:
            found.setdefault((k, net), set()).add(x)
    return found


def wells(cell, rows, width):
    """Full-width nwell over every PMOS row, merged across neighbouring PMOS rows."""
    for k, (kind, y, chains, taps) in enumerate(rows):
        if kind != "pmos":
            continue
        tallest = max([0.3] + [w for x, parts, heads, gates in chains for w, length in parts])
        high = y + tallest + 0.31
        if k + 1 < len(rows) and rows[k + 1][0] == "pmos":
            high = rows[k + 1][1] - 0.31
        box(cell, "nwell", 0, y - 0.31, width, high)


def draw_rows(cell, rows, tracks, risers, full_width, width=CELL_WIDTH, extra=None):
    """extra: {(channel, net): [x]} where a track must also reach, such as a pin or a cell edge."""
    vias = {}

    # DEVICES, HEADS AND GATES
    for k, (kind, y, chains, taps) in enumerate(rows):
        tallest = 0.3
        for x, parts, heads, gates in chains:
            head_x, gate_list = chain(cell, kind, x, y, parts)
            for hx, net in zip(head_x, heads):
                if net is None:
                    box(cell, "m1", hx - 0.15, y, hx + 0.15, y + 0.30)  # area of a bare shared head
                else:
                    m1(cell, hx, y + 0.15, tracks[k][net])
                    vias.setdefault((tracks[k][net], net), set()).add(hx)
            for gate, net in zip(gate_list, gates):
                if net is None:
                    continue  # joined in poly by the caller
                centre, pad_y = gate_pad(cell, gate, y)
                # A riser one pitch long is as wide as its pad, so no notch is left between
                # the pad and the via pad of a neighbouring head of the same net.
                rise = tracks[k + 1][net] - pad_y
                m1(cell, centre, pad_y, tracks[k + 1][net], 0.32 if 0 < rise < 0.6 else 0.21)
                vias.setdefault((tracks[k + 1][net], net), set()).add(centre)
            tallest = max([tallest] + [width for width, length in parts])

        # taps
        for x, net, tap in taps:
            box(cell, "activ", x - 0.18, y - 0.03, x + 0.18, y + 0.33)
            square(cell, "cont", x, y + 0.15, 0.16)
            box(cell, "m1", x - 0.08, y + 0.02, x + 0.08, y + 0.28)
            if tap == "p":
                box(cell, "psd", x - 0.28, y - 0.13, x + 0.28, y + 0.43)
            m1(cell, x, y + 0.15, tracks[k][net])
            vias.setdefault((tracks[k][net], net), set()).add(x)

        # implant, full width so that copies merge, with a hole at each well tap
        if kind == "pmos":
            edges = [0]
            for x, net, tap in taps:
                edges += [x - 0.36, x + 0.36]
            edges.append(width)
            for left, right in zip(edges[::2], edges[1::2]):
                if right - left >= 0.31:
                    box(cell, "psd", left, y - 0.30, right, y + tallest + 0.30)  # covers the PCells' own pSD
    wells(cell, rows, width)

    # VIAS TO THE TRACKS
    # Two heads of one net closer than the via pitch share one via.
    for (y, net), xs in vias.items():
        xs = sorted(xs)
        kept = [xs[0]]
        for x in xs[1:]:
            if x - kept[-1] < 0.41:
                box(cell, "m1", kept[-1], y - 0.145, x, y + 0.145)
            else:
                kept.append(x)
        for x in kept:
            via1(cell, x, y)

    # TRACKS
    found = terminals(rows)
    for channel, nets in tracks.items():
        for net, y in nets.items():
            if net in full_width and full_width[net] in (None, channel):
                rail(cell, y, width)
                continue
            xs = set(found.get((channel, net), ()))
            xs.update((extra or {}).get((channel, net), ()))
            if net in risers:
                xs.add(risers[net])
            m2(cell, y, min(xs), max(xs), width)

    # RISERS
    # bl and blb start at the array edge.
    for net, x in risers.items():
        ys = sorted(nets[net] for nets in tracks.values() if net in nets)
        for y in ys:
            via2(cell, x, y)
        low, high = ys[0], ys[-1]
        if net in ("bl", "blb"):
            low = 0.145
        m3(cell, x, low, high)


def shield(cell, rail_y):
    """The vss shield from the array edge down to a vss rail."""
    box(cell, "m3", SHIELD_X - TRACK / 2, 0, SHIELD_X + TRACK / 2, rail_y + 0.145)
    square(cell, "via2", SHIELD_X, rail_y, 0.19)
    box(cell, "m2", SHIELD_X - TRACK / 2, rail_y - 0.145, SHIELD_X + TRACK / 2, rail_y + 0.145)


def draw_gap(cell, rows, tracks, full_width, height):
    """Filler over a quad's strip: its supply tracks, the rails and the control lines."""
    for channel, nets in tracks.items():
        for net, y in nets.items():
            if net in full_width and full_width[net] in (None, channel):
                rail(cell, y, STRIP_WIDTH)
                if net == "vss":
                    via2(cell, STRIP_VSS_X, y)
                if net == "vdd":
                    via2(cell, STRIP_VDD_X, y)
    for x in (STRIP_VSS_X, STRIP_VDD_X):
        box(cell, "m3", x - TRACK / 2, 0, x + TRACK / 2, height)
    wells(cell, rows, STRIP_WIDTH)  # the columns' wells continue through


# COL_IO

LATCH_X = 0.6  # both latch rows, so that their gates line up

# PLACEMENT AND TRACKS
# Rows from the array edge up: (kind, y, chains, taps). A chain is (x, [(w, l)], head nets,
# gate nets); None marks a head shared inside a stack, or a gate joined in poly. Every head
# drops on Metal1 to its net's track in the channel below its row, and every other gate rises
# from a contact above its device to its net's track in the channel above. Channel k lies below
# row k. The nets that span channels climb on Metal3 at RISERS. The write driver sits at the
# array edge, the precharge devices above it and the data latch at the top, where d enters.
ROWS = [
    ('nmos', 2.000, [
        (0.400, [(0.5, 0.13), (0.5, 0.13)],
         ['bl', 'foot', 'blb'],
         ['dl_b', 'dl']),
        (1.930, [(0.5, 0.13)],
         ['foot', 'vss'],
         ['wen']),
    ], [(3.25, 'vss', 'p')]),
    ('pmos', 4.860, [
        (0.900, [(0.3, 0.13), (0.15, 0.13), (0.3, 0.13)],
         ['vdd', 'bl', 'blb', 'vdd'],
         ['pch_g', 'pch_g', 'pch_g']),
    ], [(3.6, 'vdd', 'n')]),
    ('pmos', 7.050, [
        (LATCH_X, [(0.15, 0.13), (0.15, 0.13), (0.15, 0.13), (0.15, 0.13), (0.3, 0.18)],
         ['vdd', None, None, None, 'vdd', None],
         [None, None, None, None, None]),
    ], []),
    ('nmos', 9.710, [
        (LATCH_X, [(0.15, 0.13), (0.15, 0.13), (0.15, 0.13), (0.15, 0.13), (0.15, 0.13)],
         ['vss', None, 'dl_b', None, 'vss', 'dl'],
         [None, None, 'pch_gb', 'd', None]),
    ], []),
]
TRACKS = {
    0: {'vss': 0.85, 'bl': 1.26, 'blb': 1.26, 'foot': 1.67},
    1: {'dl_b': 2.83, 'dl': 3.24, 'wen': 3.65, 'vdd': 4.12, 'bl': 4.53, 'blb': 4.53},
    2: {'pch_g': 5.49, 'vdd': 5.90},
    3: {'pch_gb': 7.68, 'dl_b': 8.15, 'dl': 8.63, 'vss': 9.38},
    4: {'d': 10.34, 'pch_gb': 10.75},
}
RISERS = {'bl': 0.55, 'blb': 3.7, 'd': 2.71, 'dl': 1.2, 'dl_b': 3.17, 'pch_gb': 0.66,
          'vdd': 2.71, 'vss': SHIELD_X}
HEIGHT = 11.51

# The latch's gate contacts in channel 3, drawn with its poly: (channel, net) to x. The
# contacts sit off the gates, so that dl and dl_b can run on Metal1 from the PMOS drains to the
# NMOS drains beside them.
LATCH_CONTACTS = {(3, "dl"): [1.035], (3, "pch_gb"): [1.44], (3, "dl_b"): [3.17]}

# The control lines and supplies cross every cell and filler, so the 16 columns and the
# generator beside column 0 join by abutment.
FULL_WIDTH = {"vss": None, "vdd": None, "wen": 1, "pch_g": 2, "pch_gb": 4}


def poly_contact(cell, x, y):
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    square(cell, "cont", x, y, 0.16)
    box(cell, "m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def latch_gates(cell):
    """Poly from the PMOS gates of the latch to the NMOS gates above them, with their contacts."""
    pmos_y, nmos_y = ROWS[2][1], ROWS[3][1]
    pmos_top, pmos_bottom = pmos_y + 0.405, pmos_y - 0.105  # ends of a 0.15 um finger's poly
    nmos_bottom = nmos_y - 0.095
    gates = [LATCH_X + 0.37 + index * 0.57 for index in range(5)]  # left edges, 0.13 um each
    heads = [LATCH_X + 0.15 + index * 0.57 for index in range(6)]
    heads[5] -= 0.005  # the 0.18 um device's drain

    # dl, d and dl_b go straight across
    for left in gates[0], gates[3], gates[4]:
        box(cell, "poly", left, pmos_top - 0.01, left + 0.13, nmos_bottom)

    # pch_gb's contact sits left of its gate
    pad_y = pmos_y + 0.63
    box(cell, "poly", gates[1], pmos_top - 0.01, gates[1] + 0.13, pad_y)

    # pch_g crosses over from the PMOS input gate to the NMOS keeper gate, above the pch_gb contact
    jog = pad_y + 0.33
    box(cell, "poly", gates[2], pmos_top - 0.01, gates[2] + 0.13, jog + 0.13)
    box(cell, "poly", gates[1], jog, gates[2] + 0.13, jog + 0.13)
    box(cell, "poly", gates[1], jog, gates[1] + 0.13, nmos_bottom)

    for (channel, net), (x,) in LATCH_CONTACTS.items():
        y = TRACKS[channel][net]
        poly_contact(cell, x, y)
        via1(cell, x, y)

    # dl_b and dl from the PMOS drains up to where the NMOS drains meet their tracks
    for head, net in ((heads[2], "dl_b"), (heads[5], "dl")):
        m1(cell, head, pmos_y + 0.15, TRACKS[3][net])

    # pch_g reaches its track from below the PMOS row on Metal1 and joins the precharge
    # gates' pads there, so that it needs no riser.
    centre = gates[2] + 0.065
    contact_y = pmos_y - 0.85
    box(cell, "poly", gates[2], contact_y, gates[2] + 0.13, pmos_bottom + 0.01)
    poly_contact(cell, centre, contact_y)
    rail_y = TRACKS[2]["pch_g"]
    m1(cell, centre, contact_y, rail_y, 0.21)
    precharge = [ROWS[1][2][0][0] + offset for offset in (0.405, 0.945, 1.485)]  # gate centres
    near = [x for x in precharge if abs(x - centre) < 0.41]
    box(cell, "m1", min(near + [centre]) - 0.105, rail_y - 0.145, max(near + [centre]) + 0.105,
        rail_y + 0.145)


def draw(layout):
    """col_io and col_io_gap, with the array edge at y = 0."""
    draw_gap(layout.create_cell("col_io_gap"), ROWS, TRACKS, FULL_WIDTH, HEIGHT)
    cell = layout.create_cell("col_io")
    draw_rows(cell, ROWS, TRACKS, RISERS, FULL_WIDTH, extra=LATCH_CONTACTS)
    shield(cell, TRACKS[0]["vss"])
    latch_gates(cell)
    m3(cell, RISERS["d"], TRACKS[len(ROWS)]["d"], HEIGHT - 0.145)

    # PORT LABELS
    label(cell, "m3", "bl", BL_X, 0.3)
    label(cell, "m3", "blb", BLB_X, 0.3)
    label(cell, "m3", "d", RISERS["d"], HEIGHT - 0.2)
    for net in ("wen", "pch_g", "pch_gb"):
        label(cell, "m2", net, 2.0, TRACKS[FULL_WIDTH[net]][net])
    label(cell, "m2", "vdd", 2.0, TRACKS[1]["vdd"])
    label(cell, "m2", "vss", 3.5, TRACKS[0]["vss"])
    return cell


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/col_io.gds")
    print("col_io %.2f x %.2f um" % (CELL_WIDTH, HEIGHT))
