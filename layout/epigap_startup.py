"""Layout of epigap_startup: writes build/gds/epigap_startup.gds (run from the project root with $PYTHON_EXE)."""

import os
import sys

import klayout.db as db

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

OUTPUT = "build/gds/epigap_startup.gds"

# GDS layers
ACTIV, GATPOLY, PSD, CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1, NWELL, TGO = (
    (1, 0), (5, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
    (66, 0), (67, 0), (125, 0), (126, 0), (31, 0), (44, 0))
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# Pull-up chain: xmu1 on top, each row turned end for end against the one above
CHAIN_LENGTH = 50.68
ROW_PITCH = 1.2
ROWS = 5
GATE_TAPS_X = (10.0, 25.0, 40.0)
SERIES_X = 52.0

# Node columns in Metal3 beside the chain
LEFT_COLUMNS = {"U2": -2.0, "U4": -3.0}
RIGHT_COLUMNS = {"U1": 52.5, "U3": 53.5, "EN": 54.5}
VDD_X = -4.0

# NMOS row below the well
NMOS_TOP = -2.5
EN_BUS_Y = -1.6
KICK_X = 1.0
SENSE_X, SELECT_X = 46.5, 49.0
GATE_PAD_Y = -7.1
VSS_RAIL = (-9.0, -8.4)
TIE_Y = -8.7
CELL_BOTTOM = -9.2
CELL_RIGHT = 56.0

# Hold capacitors above the chain, bottom plates out on Metal5 tabs to Metal4 lines at three heights
CAP_Y, CAP_SIZE, CAP_PITCH = 11.0, 5.0, 10.0
CAP_NETS = ["U4", "U2", "EN", "U3", "U1"]
CAP_LEVEL = {"U4": 0, "U1": 0, "U2": 1, "U3": 1, "EN": 2}
PLATE_BAR = (17.8, 20.3)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("epigap_startup")


def grid(value):
    return int(round(value / 0.005)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                                   grid(max(x1, x2)), grid(max(y1, y2))))


def via(layer, x, y, pad=None, size=0.19, margin=0.05):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if pad:
        half = size / 2 + margin
        box(pad, x - half, y - half, x + half, y + half)


def contact(x, y):
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def to_metal3(x, y):
    via(VIA1, x, y, M1)
    via(VIA2, x, y, M2, margin=0.105)
    box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, grid(x), grid(y)))


def static_pcell(name, parameters):
    proxy = layout.create_cell(name, "SG13_dev", parameters)
    return layout.cell(layout.convert_cell_to_static(proxy.cell_index()))


def place(cell, x, y, mirror=False):
    rotation = db.Trans.M90 if mirror else db.Trans.R0
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, grid(x), grid(y))))


def tap_row(x1, x2, y1, y2, implant=None, pitch=0.36):
    box(ACTIV, x1, y1, x2, y2)
    if implant:
        box(implant, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    box(M1, x1, y1, x2, y2)
    count = int((x2 - x1 - 0.3) / pitch) + 1
    start = (x1 + x2 - (count - 1) * pitch) / 2
    for k in range(count):
        contact(start + k * pitch, (y1 + y2) / 2)


def row_y(row):
    return (ROWS - row) * ROW_PITCH


# Pull-up chain
long_pmos = static_pcell("pmosHV", {"w": "0.3u", "l": "50u", "ng": 1})
for row in range(1, ROWS + 1):
    place(long_pmos, CHAIN_LENGTH if row % 2 == 0 else 0.0, row_y(row), mirror=row % 2 == 0)

# Row links: U1 and U3 at the right end, U2 and U4 at the left
column_bottom = {"EN": EN_BUS_Y}
left_contact, right_contact = 0.15, CHAIN_LENGTH - 0.15
for upper, node in ((1, "U1"), (2, "U2"), (3, "U3"), (4, "U4")):
    x = right_contact if upper % 2 else left_contact
    y_low, y_high = row_y(upper + 1), row_y(upper) + 0.3
    box(M1, x - 0.13, y_low, x + 0.13, y_high)
    column = RIGHT_COLUMNS.get(node, LEFT_COLUMNS.get(node))
    link_y = (y_low + y_high) / 2
    box(M1, x, link_y - 0.15, column, link_y + 0.15)
    to_metal3(column, link_y)
    column_bottom[node] = link_y

# Gates of the chain joined by poly across the rows, tied to VSS below the bottom row
for x in GATE_TAPS_X:
    box(GATPOLY, x - 0.2, -1.1, x + 0.2, row_y(1) + 0.48)
gate_tie_x = GATE_TAPS_X[1]
contact(gate_tie_x, -0.9)
box(M1, gate_tie_x - 0.1, -0.77, gate_tie_x + 0.1, TIE_Y)

# Series device xmus beside xmu5, its gate shared with the clamp below it
short_pmos = static_pcell("pmosHV", {"w": "0.3u", "l": "1u", "ng": 1})
place(short_pmos, SERIES_X, row_y(5))
box(M1, right_contact, 0.0, SERIES_X + 0.23, 0.3)
clamp = static_pcell("nmosHV", {"w": "0.5u", "l": "1u", "ng": 1})
clamp_y = NMOS_TOP
place(clamp, SERIES_X, clamp_y)
box(GATPOLY, SERIES_X + 0.34, clamp_y + 0.5 + 0.1, SERIES_X + 1.34, -0.1)
contact(SERIES_X + 0.84, -1.0)
box(M1, SERIES_X + 0.7, -1.15, CELL_RIGHT, -0.85)
via(VIA1, CELL_RIGHT - 0.3, -1.0, M2, margin=0.105)
label(M2, "PWRDN", CELL_RIGHT - 0.3, -1.0)

# EN: drains of xmus and the clamp to the EN column, down to the EN bus
en_x = RIGHT_COLUMNS["EN"]
box(M1, SERIES_X + 1.45, 0.0, en_x, 0.3)
to_metal3(en_x, 0.15)
via(VIA2, en_x, EN_BUS_Y)
box(M2, KICK_X + 5.0, EN_BUS_Y - 0.2, en_x + 0.2, EN_BUS_Y + 0.2)
box(M1, SERIES_X + 1.45, clamp_y + 0.5, SERIES_X + 1.61, EN_BUS_Y)
via(VIA1, SERIES_X + 1.53, EN_BUS_Y, M1)

# Clamp source to VSS
box(M1, SERIES_X + 0.07, clamp_y, SERIES_X + 0.23, TIE_Y)

# Sense pair: xms2 (SENSE) then xms1 (A), joined at SM
sense = static_pcell("nmosHV", {"w": "4u", "l": "1u", "ng": 1})
sense_y = NMOS_TOP - 4.0
for x, pin in ((SENSE_X, "SENSE"), (SELECT_X, "A")):
    place(sense, x, sense_y)
    box(GATPOLY, x + 0.34, GATE_PAD_Y - 0.25, x + 1.34, sense_y)
    contact(x + 0.84, GATE_PAD_Y)
    box(M1, x + 0.64, GATE_PAD_Y - 0.15, x + 1.04, GATE_PAD_Y + 0.15)
    to_metal3(x + 0.84, GATE_PAD_Y)
    box(M3, x + 0.64, CELL_BOTTOM, x + 1.04, GATE_PAD_Y)
    label(M3, pin, x + 0.84, CELL_BOTTOM + 0.3)
box(M1, SENSE_X + 1.45, -4.7, SELECT_X + 0.23, -4.3)
box(M1, SENSE_X + 0.07, sense_y, SENSE_X + 0.23, TIE_Y)
box(M1, SELECT_X + 1.45, NMOS_TOP, SELECT_X + 1.61, EN_BUS_Y)
via(VIA1, SELECT_X + 1.53, EN_BUS_Y, M1)

# Kick follower, turned so that its drain faces the VDD column
follower = static_pcell("nmosHV", {"w": "0.5u", "l": "10u", "ng": 1})
follower_y = NMOS_TOP - 0.5
place(follower, KICK_X + 10.68, follower_y, mirror=True)
follower_gate = KICK_X + 5.2
box(GATPOLY, follower_gate - 0.2, follower_y + 0.5, follower_gate + 0.2, EN_BUS_Y - 0.15)
contact(follower_gate, EN_BUS_Y - 0.3)
box(M1, follower_gate - 0.15, EN_BUS_Y - 0.45, follower_gate + 0.15, EN_BUS_Y + 0.15)
via(VIA1, follower_gate, EN_BUS_Y)
box(M1, VDD_X, follower_y, KICK_X + 1.23, follower_y + 0.5)
to_metal3(VDD_X, follower_y + 0.25)
kick_x = KICK_X + 10.68 - 0.15
box(M1, kick_x - 0.15, follower_y - 0.8, kick_x + 0.15, follower_y)
to_metal3(kick_x, follower_y - 0.6)
box(M3, kick_x - 0.2, CELL_BOTTOM, kick_x + 0.2, follower_y - 0.6)
label(M3, "KICK", kick_x, CELL_BOTTOM + 0.3)

# Substrate ties under the VSS rail
tap_row(-1.0, CELL_RIGHT - 1.0, VSS_RAIL[0] + 0.1, VSS_RAIL[1] - 0.1, PSD)
box(M2, VDD_X - 0.5, VSS_RAIL[0], CELL_RIGHT, VSS_RAIL[1])
for k in range(int((CELL_RIGHT - 1.5) / 1.0)):
    via(VIA1, -0.6 + k * 1.0, TIE_Y)
label(M2, "VSS", VDD_X, sum(VSS_RAIL) / 2)

# Well tie above xmu1 and the well itself
top_row = row_y(1)
tap_row(0.0, CHAIN_LENGTH, top_row + 1.0, top_row + 1.4)
box(M1, -0.6, top_row, 0.2, top_row + 1.4)
box(M1, VDD_X, top_row, left_contact + 0.08, top_row + 0.3)
to_metal3(VDD_X, top_row + 0.15)
box(NWELL, -0.62, -0.62, SERIES_X + 2.3, top_row + 2.05)
box(PSD, -0.18, -0.4, CHAIN_LENGTH + 0.18, top_row + 0.7)

# One thick-oxide region over every device and gate tap
box(TGO, -1.2, GATE_PAD_Y - 0.6, CELL_RIGHT - 0.5, top_row + 2.4)

# Hold capacitors: top plates joined on TopMetal1 to VDD, bottom plates to their nodes
cap = static_pcell("cmim", {"w": "5u", "l": "5u"})
columns = {**LEFT_COLUMNS, **RIGHT_COLUMNS}
for index, net in enumerate(CAP_NETS):
    x = 1.0 + index * CAP_PITCH
    place(cap, x, CAP_Y)
    tab_x = x + CAP_SIZE / 2
    level_y = CAP_Y - 1.6 - CAP_LEVEL[net]
    box(M5, tab_x - 0.5, level_y - 0.3, tab_x + 0.5, CAP_Y - 0.5)
    via(VIA4, tab_x, level_y)
    box(M4, columns[net], level_y - 0.25, tab_x, level_y + 0.25)
    box(M4, tab_x - 0.25, level_y - 0.25, tab_x + 0.25, level_y + 0.25)
    via(VIA3, columns[net], level_y, M4, margin=0.105)
    box(TOPMETAL1, tab_x - 1.0, CAP_Y + CAP_SIZE, tab_x + 1.0, PLATE_BAR[1])

# Node columns from their row links up to their Metal4 lines
for net, x in columns.items():
    level_y = CAP_Y - 1.6 - CAP_LEVEL[net]
    box(M3, x - 0.2, column_bottom[net] - 0.2, x + 0.2, level_y + 0.25)

# VDD: TopMetal1 bar down through a Metal5 island to the VDD column
box(TOPMETAL1, VDD_X - 1.5, PLATE_BAR[0], 1.0 + (len(CAP_NETS) - 1) * CAP_PITCH + CAP_SIZE, PLATE_BAR[1])
box(M5, VDD_X - 0.6, PLATE_BAR[0] + 0.1, VDD_X + 0.6, PLATE_BAR[1] - 0.3)
via(TOPVIA1, VDD_X, PLATE_BAR[1] - 1.0, size=0.42)
via(VIA4, VDD_X, PLATE_BAR[0] + 0.5, M4, margin=0.105)
via(VIA3, VDD_X, PLATE_BAR[0] + 0.5)
box(M3, VDD_X - 0.2, follower_y, VDD_X + 0.2, PLATE_BAR[0] + 0.7)
label(M3, "VDD", VDD_X, PLATE_BAR[0] + 0.4)

# Inner nets named for the benches
for net, x in columns.items():
    label(M3, net, x, column_bottom[net])
label(M1, "U5", (right_contact + SERIES_X + 0.23) / 2, 0.15)
label(M1, "SM", (SENSE_X + 1.45 + SELECT_X + 0.23) / 2, -4.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.2f} by {top.dbbox().height():.2f} um")
