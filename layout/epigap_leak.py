"""Layout of epigap_leak: writes build/gds/epigap_leak.gds (run from the project root with $PYTHON_EXE)."""

import os
import sys

import klayout.db as db

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

OUTPUT = "build/gds/epigap_leak.gds"
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# GDS layers
ACTIV, GATPOLY, CONT, PSD, NWELL, THICK_OXIDE, M1, VIA1, M2 = (
    (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0), (8, 0), (19, 0), (10, 0))
LABEL = {M2: (10, 25)}

# Dummy npn13G2 array, 5 by 4 units at the core's pitch, ring at the core's distance
NPN_PITCH_X, NPN_PITCH_Y = 6.7, 7.11
NPN_ORIGIN = (3.35, 3.33)
COLLECTOR_Y, BASE_Y = 1.13, -1.14
COLUMNS, ROWS = 5, 4
RING_GAP, RING_WIDTH = 0.84, 0.8
X_TRUNK = 36.2

# Cascode and PMOS mirror; the mirror is a column of long devices with dummies at both ends
CASCODE = (38.0, 1.0)
MIRROR = ["dummy", "Y>B", "Y>B", "Y>Y", "Y>B", "Y>B", "dummy"]
MIRROR_ORIGIN, MIRROR_PITCH = (44.0, 0.5), 2.6
MIRROR_LENGTH, MIRROR_WIDTH = 10.68, 1.0
GATE_X = 5.34
B_LINE_X = 12.0
PORT_Y = -2.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("epigap_leak")


def grid(value):
    return int(round(value / 0.005)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))


def via(layer, x, y, pad=None, size=0.19, margin=0.05):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if pad:
        half = size / 2 + margin
        box(pad, x - half, y - half, x + half, y + half)


def pin(x, y):
    """Via1 with Metal1 and Metal2 pads"""
    via(VIA1, x, y, M1, margin=0.06)
    box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def contact(x, y, layer):
    """One contact with its Metal1 pad, on Activ or GatPoly"""
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, grid(x), grid(y)))


def place(cell, x, y):
    return top.insert(db.CellInstArray(cell.cell_index(), db.Trans(grid(x), grid(y))))


def static_pcell(name, parameters):
    proxy = layout.create_cell(name, "SG13_dev", parameters)
    return layout.cell(layout.convert_cell_to_static(proxy.cell_index()))


def tap(x1, y1, x2, y2, implant=PSD, pitch=0.5):
    box(ACTIV, x1, y1, x2, y2)
    if implant:
        box(implant, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    box(M1, x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    length = x2 - x1 if horizontal else y2 - y1
    count = int((length - 0.6) / pitch) + 1
    start = (x1 if horizontal else y1) + (length - (count - 1) * pitch) / 2
    for k in range(count):
        along = start + k * pitch
        x, y = (along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, along)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# Leakage dummies

kit = db.Layout()
kit.read(KIT_CELLS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

units = 0
for row in range(ROWS):
    y = row * NPN_PITCH_Y + NPN_ORIGIN[1]
    for column in range(COLUMNS):
        x = column * NPN_PITCH_X + NPN_ORIGIN[0]
        place(npn, x, y)
        units += 1

        # Collector bar out to the left and base bar to the right, both on Metal2 into the emitter
        box(M1, x - 1.9, y + COLLECTOR_Y - 0.12, x - 0.9, y + COLLECTOR_Y + 0.12)
        box(M1, x + 0.9, y + BASE_Y - 0.12, x + 1.9, y + BASE_Y + 0.12)
        via(VIA1, x - 1.6, y + COLLECTOR_Y, M2, margin=0.105)
        via(VIA1, x + 1.6, y + BASE_Y, M2, margin=0.105)
        box(M2, x - 1.8, y - 0.2, x - 1.4, y + COLLECTOR_Y + 0.2)
        box(M2, x + 1.4, y + BASE_Y - 0.2, x + 1.8, y + 0.2)

    # X along the row, out over the ring to the trunk
    box(M2, NPN_ORIGIN[0] - 1.8, y - 0.2, X_TRUNK + 0.3, y + 0.2)

if units != 20:
    sys.exit(f"epigap_leak: {units} dummy units drawn, the schematic has 20")

width, height = COLUMNS * NPN_PITCH_X, ROWS * NPN_PITCH_Y
ring = (-RING_GAP, -RING_GAP, width + RING_GAP, height + RING_GAP)
x1, y1, x2, y2 = ring
tap(x1 - RING_WIDTH, y1 - RING_WIDTH, x2 + RING_WIDTH, y1)
tap(x1 - RING_WIDTH, y2, x2 + RING_WIDTH, y2 + RING_WIDTH)
tap(x1 - RING_WIDTH, y1, x1, y2)
tap(x2, y1, x2 + RING_WIDTH, y2)

# Cascode: source to X, gate to VREF, drain to Y

cascode = static_pcell("nmosHV", {"w": "1u", "l": "2u", "ng": 1})
cx, cy = CASCODE
place(cascode, cx, cy)
box(GATPOLY, cx + 0.84, cy - 0.7, cx + 1.84, cy - 0.18)
contact(cx + 1.34, cy - 0.5, GATPOLY)
box(THICK_OXIDE, cx - 0.27, cy - 1.0, cx + 2.95, cy + 1.52)
box(M1, X_TRUNK - 0.2, cy + 0.35, cx + 0.23, cy + 0.65)
pin(X_TRUNK, cy + 0.5)
first_row_y, last_row_y = NPN_ORIGIN[1], (ROWS - 1) * NPN_PITCH_Y + NPN_ORIGIN[1]
box(M2, X_TRUNK - 0.3, cy + 0.3, X_TRUNK + 0.3, last_row_y + 0.2)

pin(cx + 1.34, cy - 0.5)
box(M2, cx + 1.14, PORT_Y, cx + 1.54, cy - 0.5)
label(M2, "VREF", cx + 1.34, PORT_Y + 0.2)

# Mirror column

mx, my = MIRROR_ORIGIN
pmos = static_pcell("pmosHV", {"w": "1u", "l": "10u", "ng": 1})
rows_y = [my + k * MIRROR_PITCH for k in range(len(MIRROR))]
for k, (kind, y) in enumerate(zip(MIRROR, rows_y)):
    place(pmos, mx, y)

    # Gate contact above the channel, except below the bottom dummy so that its tie stays outside
    pad_y = y - 0.5 if k == 0 else y + MIRROR_WIDTH + 0.5
    box(GATPOLY, mx + GATE_X - 0.5, min(pad_y - 0.15, y), mx + GATE_X + 0.5, max(pad_y + 0.15, y + 1.0))
    contact(mx + GATE_X, pad_y, GATPOLY)

    drain_x = mx + MIRROR_LENGTH - 0.15
    if kind == "dummy":
        tie_y = pad_y
        box(M1, mx - 1.6, tie_y - 0.15, drain_x + 0.08, tie_y + 0.15)
        box(M1, drain_x - 0.08, min(tie_y, y), drain_x + 0.08, max(tie_y, y + 1.0))
        continue
    via(VIA1, mx + GATE_X, pad_y)
    if kind == "Y>B":
        box(M1, drain_x - 0.08, y + 0.35, mx + B_LINE_X + 0.2, y + 0.65)
        pin(mx + B_LINE_X, y + 0.5)
    else:
        box(M1, drain_x - 0.08, y + 0.35, mx + 11.35, y + 0.65)
        pin(mx + 11.2, y + 0.5)
        box(M2, mx + GATE_X - 0.2, y + 0.3, mx + 11.4, y + 0.7)

# Y: gate line down the column, and across from the cascode drain
gate_pads = [y + MIRROR_WIDTH + 0.5 for kind, y in zip(MIRROR, rows_y) if kind != "dummy"]
box(M2, mx + GATE_X - 0.2, cy + 0.3, mx + GATE_X + 0.2, max(gate_pads) + 0.2)
box(M1, cx + 2.45, cy + 0.35, cx + 3.2, cy + 0.65)
pin(cx + 3.0, cy + 0.5)
box(M2, cx + 2.8, cy + 0.3, mx + GATE_X + 0.2, cy + 0.7)

# B line to its port
b_rows = [y + 0.5 for kind, y in zip(MIRROR, rows_y) if kind == "Y>B"]
box(M2, mx + B_LINE_X - 0.2, PORT_Y, mx + B_LINE_X + 0.2, max(b_rows) + 0.2)
label(M2, "B", mx + B_LINE_X, PORT_Y + 0.2)

# VDD: source bar over the n-well tie, port below
top_y = rows_y[-1] + MIRROR_WIDTH + 0.65
tap(mx - 1.6, my, mx - 1.0, rows_y[-1] + MIRROR_WIDTH, implant=None)
box(M1, mx - 1.6, my - 0.65, mx + 0.23, top_y)
box(NWELL, mx - 2.3, my - 1.3, mx + MIRROR_LENGTH + 0.7, top_y + 0.7)
box(THICK_OXIDE, mx - 0.62, my - 1.0, mx + MIRROR_LENGTH + 0.62, top_y + 0.3)
pin(mx - 0.7, my - 0.5)
box(M2, mx - 0.9, PORT_Y, mx - 0.5, my - 0.5)
label(M2, "VDD", mx - 0.7, PORT_Y + 0.2)

# VSS port off the ring
for dx in (-0.25, 0.25):
    via(VIA1, 10.0 + dx, y1 - RING_WIDTH / 2)
box(M2, 9.55, PORT_Y, 10.45, y1 - RING_WIDTH / 2 + 0.2)
label(M2, "VSS", 10.0, PORT_Y + 0.2)

# Inner nets named for the benches
label(M2, "X", X_TRUNK, last_row_y)
label(M2, "Y", mx + GATE_X, cy + 0.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.2f} by {top.dbbox().height():.2f} um")
