"""Layout of epigap_trim: writes build/gds/epigap_trim.gds (run from the project root with $PYTHON_EXE)."""

import os
import sys

import klayout.db as db

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

OUTPUT = "build/gds/epigap_trim.gds"

# GDS layers
ACTIV, GATPOLY, PSD, CONT, M1, VIA1, M2, VIA2, M3, NWELL, TGO = (
    (1, 0), (5, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (44, 0))
LABEL = {M2: (10, 25), M3: (30, 25)}

# Switch chain from B to F1: each switch sits between two vertical Metal2 buses, drain on the left
BUSES = ["B", "S0", "S1", "S2", "F0", "F1"]
SWITCHES = [("XSW0", "TRIM0", 4), ("XSW1", "TRIM1", 4), ("XSW2", "TRIM2", 4), ("XSWF0", "FINE0", 1),
            ("XSWF1", "FINE1", 1)]
FINGER_WIDTH, SWITCH_LENGTH = 9.0, 0.45
FINGER_PITCH = 0.83
BUS_WIDTH, BUS_GAP = 1.2, 0.5
PITCH = FINGER_WIDTH + BUS_WIDTH + 2 * BUS_GAP
STRAP_WIDTH = 0.4
CELL_TOP = 4.6
GATE_CONTACT_Y = -0.8

# Inverter row: NMOS under the VSS rail, PMOS over the VDD rail, one column below each gate contact
VSS_RAIL = (-2.1, -1.5)
NMOS_Y = -3.4
PMOS_Y = -5.52
VDD_RAIL = (-7.0, -6.4)
NWELL_BOTTOM = -7.45
CELL_BOTTOM = -7.6
CELL_LEFT = -2.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("epigap_trim")


def grid(value):
    return int(round(value / 0.005)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))


def via(layer, x, y, pad=None, size=0.19, margin=0.05):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if pad:
        half = size / 2 + margin
        box(pad, x - half, y - half, x + half, y + half)


def contact(x, y):
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, grid(x), grid(y)))


def static_pcell(name, parameters):
    proxy = layout.create_cell(name, "SG13_dev", parameters)
    return layout.cell(layout.convert_cell_to_static(proxy.cell_index()))


def place(cell, x, y, rotation=db.Trans.R0):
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


def via_row(x1, x2, y):
    count = int((x2 - x1 - 0.3) / 0.42) + 1
    start = (x1 + x2 - (count - 1) * 0.42) / 2
    for k in range(count):
        via(VIA1, start + k * 0.42, y)


# Segment switches
# The PCell is turned by 90 degrees, so its source and drain strips run along x. Every strip gets a
# Metal1 and Metal2 strap with a via row, drains combed into the left bus and sources into the right.
switch_cells = {1: static_pcell("nmosHV", {"w": "9u", "l": "0.45u", "ng": 1}),
                4: static_pcell("nmosHV", {"w": "36u", "l": "0.45u", "ng": 4})}
gate_x = {}
for index, (name, pin, fingers) in enumerate(SWITCHES):
    x0 = index * PITCH + BUS_WIDTH / 2 + BUS_GAP
    place(switch_cells[fingers], x0 + FINGER_WIDTH, 0.0, db.Trans.R90)
    left_bus = index * PITCH
    right_bus = left_bus + PITCH
    for strip in range(fingers + 1):
        y = 0.15 + FINGER_PITCH * strip
        box(M1, x0, y - STRAP_WIDTH / 2, x0 + FINGER_WIDTH, y + STRAP_WIDTH / 2)
        if strip % 2:
            box(M2, left_bus, y - STRAP_WIDTH / 2, x0 + FINGER_WIDTH, y + STRAP_WIDTH / 2)
        else:
            box(M2, x0, y - STRAP_WIDTH / 2, right_bus, y + STRAP_WIDTH / 2)
        via_row(x0, x0 + FINGER_WIDTH, y)

    # Gate fingers joined by a poly bar at the right end, contacted below the device
    bar_x = x0 + FINGER_WIDTH + 0.18
    last_finger_top = 0.34 + FINGER_PITCH * (fingers - 1) + SWITCH_LENGTH
    box(GATPOLY, bar_x, GATE_CONTACT_Y - 0.2, bar_x + 0.3, last_finger_top)
    contact(bar_x + 0.15, GATE_CONTACT_Y)
    gate_x[name] = bar_x + 0.15

# One thick-oxide region over the row, which also takes in the gate bars and their contacts
box(TGO, BUS_WIDTH / 2 + BUS_GAP - 0.52, GATE_CONTACT_Y - 0.5, len(SWITCHES) * PITCH - BUS_WIDTH / 2 - 0.2, 4.0)

# Buses, each labelled at the top edge
for index, net in enumerate(BUSES):
    x = index * PITCH
    box(M2, x - BUS_WIDTH / 2, -0.3, x + BUS_WIDTH / 2, CELL_TOP)
    label(M2, net, x, CELL_TOP - 0.3)

# Bit inverters
# The drain column lies straight under the switch's gate contact, so the gate net is one Metal1 line.
nmos = static_pcell("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1})
pmos = static_pcell("pmosHV", {"w": "0.5u", "l": "0.4u", "ng": 1})
row_right = 0.0
for name, pin, fingers in SWITCHES:
    xi = gate_x[name] - 0.98
    place(nmos, xi, NMOS_Y)
    place(pmos, xi, PMOS_Y)
    box(TGO, xi - 0.7, PMOS_Y - 0.7, xi + 1.8, NMOS_Y + 0.8)

    # Output: both drains and the switch gate
    box(M1, xi + 0.85, PMOS_Y, xi + 1.06, NMOS_Y + 0.5)
    box(M1, xi + 0.88, NMOS_Y + 0.5, xi + 1.08, GATE_CONTACT_Y + 0.13)

    # Sources to the rails
    box(M1, xi + 0.07, NMOS_Y + 0.5, xi + 0.23, VSS_RAIL[1])
    box(M1, xi - 0.1, VSS_RAIL[0], xi + 0.4, VSS_RAIL[1])
    via(VIA1, xi + 0.15, sum(VSS_RAIL) / 2)
    box(M1, xi + 0.07, VDD_RAIL[0], xi + 0.23, PMOS_Y)

    # Input: shared poly gate, contacted between the devices and taken down to the bottom edge on Metal3
    input_y = (PMOS_Y + 0.5 + NMOS_Y) / 2
    box(GATPOLY, xi + 0.34, PMOS_Y + 0.6, xi + 0.74, NMOS_Y)
    contact(xi + 0.54, input_y)
    box(M1, xi - 0.6, input_y - 0.15, xi + 0.62, input_y + 0.15)
    via(VIA1, xi - 0.4, input_y)
    via(VIA2, xi - 0.4, input_y, M2, margin=0.105)
    box(M3, xi - 0.55, CELL_BOTTOM, xi - 0.25, input_y + 0.15)
    label(M3, pin, xi - 0.4, CELL_BOTTOM + 0.3)
    row_right = xi + 1.8

# Substrate ties under the VSS rail, between the gate lines
tie_edges = [CELL_LEFT + 0.4] + [x for name in gate_x for x in (gate_x[name] - 1.4, gate_x[name] + 0.5)]
tie_edges.append(row_right + 0.3)
for x1, x2 in zip(tie_edges[::2], tie_edges[1::2]):
    if x2 - x1 > 1.0:
        tap_row(x1, x2, VSS_RAIL[0] + 0.1, VSS_RAIL[1] - 0.1, PSD)
        via_row(x1, x2, sum(VSS_RAIL) / 2)

# Well ties under the VDD rail, in one well with the PMOS row
tap_row(CELL_LEFT + 0.8, row_right - 0.4, VDD_RAIL[0] + 0.1, VDD_RAIL[1] - 0.1)
via_row(CELL_LEFT + 0.8, row_right - 0.4, sum(VDD_RAIL) / 2)
box(NWELL, CELL_LEFT + 0.3, NWELL_BOTTOM, row_right + 0.2, PMOS_Y + 1.12)

# Rails, labelled at the left edge
for net, (y1, y2) in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
    box(M2, CELL_LEFT, y1, row_right + 0.3, y2)
    label(M2, net, CELL_LEFT + 0.3, (y1 + y2) / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.2f} by {top.dbbox().height():.2f} um")
