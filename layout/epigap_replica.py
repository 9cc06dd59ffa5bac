"""Layout of epigap_replica: writes build/gds/epigap_replica.gds (run from the project root with $PYTHON_EXE)."""

import os
import sys

import klayout.db as db

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

OUTPUT = "build/gds/epigap_replica.gds"
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
SCHEMATIC = "cells/epigap_replica.spice"

# GDS layers
ACTIV, GATPOLY, CONT, PSD, THICK_OXIDE, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (
    (1, 0), (5, 0), (6, 0), (14, 0), (44, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0))
LABEL = {M2: (10, 25), M3: (30, 25)}

# npn13G2 array, 16 by 6 units in clusters of 4 by 2, as in the core
NPN_PITCH_X, NPN_PITCH_Y = 6.7, 7.11
NPN_ORIGIN = (3.35, 3.33)
COLLECTOR_Y, BASE_Y = 1.13, -1.14
STUB_X = {"C": -1.6, "E": 0.0, "B": 1.6}
COLUMNS, ROWS = 16, 6

# Nets of collector, base and emitter
NETS = {"QA": ("XA", "XA", "VSS"), "QB": ("SENSE", "XA", "EB"), "QC": ("XC", "XA", "VSS"),
        "dummy": ("VSS", "VSS", "VSS")}

# Metal4 lines along each unit row, Metal3 trunks left of the array
LINE_Y = {"XA": -2.6, "VSS": -1.55, "SENSE": -0.5, "XC": 0.55, "EB": 1.6}
TRUNK_X = {"XA": -1.8, "SENSE": -3.3, "EB": -4.8, "VSS": -6.3, "XC": -7.8}
TRUNK_WIDTH, TRUNK_TOP = 0.8, 43.0

# Resistor row left of the trunks, over the cascodes
ROW_X, RESISTOR_Y, ROW_LENGTH, UNIT_GAP = -38.0, 16.42, 23.0, 0.85
UNIT_SIZE = {"rppd": (1.0, 23.0), "rhigh": (4.0, 5.35)}
PATTERN = ["dummy", "R", "R", "R", "rhigh dummy", "rhigh", "rhigh dummy", "R", "R", "R", "dummy"]
TOP_LANE_Y = {"EB": 41.0, "RB": 41.8, "RBM6": 42.6}
BOTTOM_LANE_Y, VSS_LANE_Y = 15.0, 14.2

# Cascodes under the row, tops aligned and gates strapped above, sources on buses to the trunks
CASCODE_TOP = 11.5
CASCODES = {"MNC": (-18.8, 0.8, "XC", "PC"), "MNA": (-15.8, 3.3, "XA", "NA"), "MNB": (-13.3, 3.3, "SENSE", "NB")}
BUS_Y = {"XA": 7.0, "SENSE": 6.2, "XC": 5.4}
NA_LINE_X = -20.0

RING = (-39.0, -0.7, 108.04, 43.5)
RING_WIDTH = 0.8
PORT_Y = RING[1] - RING_WIDTH - 0.7

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("epigap_replica")


def grid(value):
    return int(round(value / 0.005)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))


def via(layer, x, y, pad=None, size=0.19, margin=0.05):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if pad:
        half = size / 2 + margin
        box(pad, x - half, y - half, x + half, y + half)


def stack(x, y, upper=M2):
    """Via1, and Via2 too when upper is Metal3, with their pads"""
    via(VIA1, x, y, M1, margin=0.06)
    box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if upper == M3:
        via(VIA2, x, y)
        box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, grid(x), grid(y)))


def place(cell, x, y):
    return top.insert(db.CellInstArray(cell.cell_index(), db.Trans(grid(x), grid(y))))


def static_pcell(name, parameters):
    proxy = layout.create_cell(name, "SG13_dev", parameters)
    return layout.cell(layout.convert_cell_to_static(proxy.cell_index()))


def ptap(x1, y1, x2, y2, pitch=0.5):
    box(ACTIV, x1, y1, x2, y2)
    box(PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    box(M1, x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    length = x2 - x1 if horizontal else y2 - y1
    count = int((length - 0.6) / pitch) + 1
    start = (x1 if horizontal else y1) + (length - (count - 1) * pitch) / 2
    for k in range(count):
        along = start + k * pitch
        x, y = (along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, along)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# Bipolar array

def device(column, row):
    """QB takes the ten outer cluster places and QA the middle of the two centre places. The sink
    units QC sit beside QA, turned by 180 degrees about the array's centre into each other, and the
    rest of the centre places are dummies."""
    if row // 2 != 1 or column // 4 not in (1, 2):
        return "QB"
    if column in (6, 7, 8, 9):
        return "QA"
    if (column, row) in ((5, 2), (10, 3)):
        return "QC"
    return "dummy"


def unit_origin(column, row):
    return column * NPN_PITCH_X + NPN_ORIGIN[0], row * NPN_PITCH_Y + NPN_ORIGIN[1]


kit = db.Layout()
kit.read(KIT_CELLS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

instances = {"QA": [], "QB": [], "QC": [], "dummy": []}
line_vias = {}
for row in range(ROWS):
    for column in range(COLUMNS):
        name = device(column, row)
        x, y = unit_origin(column, row)
        instances[name].append(place(npn, x, y))

        # Collector bar out to the left, base bar to the right
        box(M1, x - 1.9, y + COLLECTOR_Y - 0.12, x - 0.9, y + COLLECTOR_Y + 0.12)
        box(M1, x + 0.9, y + BASE_Y - 0.12, x + 1.9, y + BASE_Y + 0.12)
        for terminal, bar_y in (("C", COLLECTOR_Y), ("B", BASE_Y)):
            via(VIA1, x + STUB_X[terminal], y + bar_y, M2, margin=0.105)
            via(VIA2, x + STUB_X[terminal], y + bar_y)
        for dy in (-0.3, 0.3):
            via(VIA2, x, y + dy)

        # Metal3 stubs, each dropped onto its net's Metal4 line
        for terminal, net in zip("CBE", NETS[name]):
            stub_x = x + STUB_X[terminal]
            half = 0.3 if terminal == "E" else 0.25
            box(M3, stub_x - half, y - 3.0, stub_x + half, y + 3.45)
            via(VIA3, stub_x, y + LINE_Y[net])
            line_vias.setdefault((row, net), []).append(stub_x)

for (row, net), xs in line_vias.items():
    y = unit_origin(0, row)[1] + LINE_Y[net]
    box(M4, TRUNK_X[net] - 0.25, y - 0.25, max(xs) + 0.3, y + 0.25)
    via(VIA3, TRUNK_X[net], y)

# Common centroid check
with open(SCHEMATIC) as deck:
    listed = [line.split() for line in deck if line.startswith("x")]
clusters = {name: sum(8 for words in listed if words[0].startswith(prefix) and words[-1] == "epigap_npn8")
            for name, prefix in (("QA", "xqa"), ("QB", "xqb"))}
clusters["QC"] = sum(1 for words in listed if words[0].startswith("xqc") and "npn13G2" in words)
counts = {name: len(placed) for name, placed in instances.items() if name != "dummy"}
if counts != clusters:
    sys.exit(f"epigap_replica: unit counts {counts} differ from the schematic's {clusters}")
centroids = {}
for name, placed in instances.items():
    centres = [instance.dbbox().center() for instance in placed]
    centroids[name] = (sum(p.x for p in centres) / len(centres), sum(p.y for p in centres) / len(centres))
for first in centroids:
    for second in centroids:
        dx, dy = (abs(centroids[first][k] - centroids[second][k]) for k in (0, 1))
        if dx > 0.05 * NPN_PITCH_X or dy > 0.05 * NPN_PITCH_Y:
            sys.exit(f"epigap_replica: the centroids of {first} {centroids[first]} and {second} "
                     f"{centroids[second]} differ by more than 0.05 of the unit pitch")


# Resistor row

def resistor(kind):
    return "rhigh" if kind.startswith("rhigh") else "rppd"


def slot_x(slot):
    return lefts[slot] + UNIT_SIZE[resistor(PATTERN[slot])][0] / 2


def head_y(slot, side):
    reach = UNIT_SIZE[resistor(PATTERN[slot])][1] / 2 + 0.28
    return RESISTOR_Y + ROW_LENGTH / 2 + (reach if side == "top" else -reach)


units = {"rppd": static_pcell("rppd", {"w": "1u", "l": "23u"}),
         "rhigh": static_pcell("rhigh", {"w": "4u", "l": "5.35u"})}
lefts, x = [], ROW_X
for kind in PATTERN:
    width, length = UNIT_SIZE[resistor(kind)]
    lefts.append(x)
    place(units[resistor(kind)], x, RESISTOR_Y + (ROW_LENGTH - length) / 2)
    x += width + UNIT_GAP

rppd_slots = [slot for slot, kind in enumerate(PATTERN) if kind == "R"]
rhigh_slots = [slot for slot, kind in enumerate(PATTERN) if kind == "rhigh"]
rppd_listed = sum(1 for words in listed if words[0].startswith("xrb") and words[-1] == "epigap_runit")
rhigh_listed = sum(1 for words in listed if words[0].startswith("xrb") and words[-1] == "epigap_hunit")
if (len(rppd_slots), len(rhigh_slots)) != (rppd_listed, rhigh_listed):
    sys.exit(f"epigap_replica: the row has {len(rppd_slots)} rppd and {len(rhigh_slots)} rhigh units, "
             f"{SCHEMATIC} {rppd_listed} and {rhigh_listed}")

# RB runs along the rppd units, then back to the rhigh unit at the centre. Unit k enters at its top
# when k is even, so node k is at the top when k is even.
chain = rppd_slots + rhigh_slots
ends = {}
for step, slot in enumerate(chain):
    ends.setdefault(step, []).append((slot, "top" if step % 2 == 0 else "bottom"))
    ends.setdefault(step + 1, []).append((slot, "bottom" if step % 2 == 0 else "top"))
last = len(chain)
for node, heads in ends.items():
    if node == 0:
        lane = TOP_LANE_Y["EB"]
    elif node == last - 1:
        lane = TOP_LANE_Y["RBM6"]
    elif node == last:
        lane = VSS_LANE_Y
    else:
        lane = TOP_LANE_Y["RB"] if heads[0][1] == "top" else BOTTOM_LANE_Y
    for slot, side in heads:
        start = head_y(slot, side)
        end = lane + 0.145 if side == "top" else lane - 0.145
        box(M1, slot_x(slot) - 0.15, min(start, end), slot_x(slot) + 0.15, max(start, end))
        via(VIA1, slot_x(slot), lane)
    if 0 < node < last:
        xs = [slot_x(slot) for slot, _ in heads]
        box(M2, min(xs) - 0.2, lane - 0.2, max(xs) + 0.2, lane + 0.2)

# Dummies: both heads strapped over the body and down to the VSS lane
for slot in [slot for slot, kind in enumerate(PATTERN) if "dummy" in kind]:
    box(M1, slot_x(slot) - 0.15, VSS_LANE_Y - 0.145, slot_x(slot) + 0.15, head_y(slot, "top") + 0.15)
    via(VIA1, slot_x(slot), VSS_LANE_Y)

# VSS and EB lanes to their trunks
box(M2, slot_x(0) - 0.2, VSS_LANE_Y - 0.2, TRUNK_X["VSS"] + 0.2, VSS_LANE_Y + 0.2)
via(VIA2, TRUNK_X["VSS"], VSS_LANE_Y)
box(M2, slot_x(chain[0]) - 0.2, TOP_LANE_Y["EB"] - 0.2, TRUNK_X["EB"] + 0.2, TOP_LANE_Y["EB"] + 0.2)
via(VIA2, TRUNK_X["EB"], TOP_LANE_Y["EB"])

# Collector cascodes and the sink

cascode_cells = {}
strap_y = CASCODE_TOP + 0.5
for name, (x, width, source, drain) in CASCODES.items():
    if width not in cascode_cells:
        cascode_cells[width] = static_pcell("nmosHV", {"w": f"{width}u", "l": "1u", "ng": 1})
    bottom = CASCODE_TOP - width
    place(cascode_cells[width], x, bottom)

    # Gate contact above the channel, on the NA strap
    box(GATPOLY, x + 0.34, CASCODE_TOP, x + 1.34, strap_y + 0.15)
    box(CONT, x + 0.76, strap_y - 0.08, x + 0.92, strap_y + 0.08)

    # Source down to its bus
    bus_y = BUS_Y[source]
    box(M1, x, bus_y, x + 0.3, bottom + 0.3)
    stack(x + 0.15, bus_y)
    box(M2, x - 0.05, bus_y - 0.2, TRUNK_X[source] + 0.2, bus_y + 0.2)
    via(VIA2, TRUNK_X[source], bus_y)

    # Drain up to the strap (MNA) or down to its port line
    drain_x = x + 1.53
    if drain == "NA":
        box(M1, drain_x - 0.08, CASCODE_TOP - 0.3, drain_x + 0.08, strap_y + 0.15)
        continue
    box(M1, drain_x - 0.15, bottom - 0.5, drain_x + 0.15, bottom + 0.3)
    stack(drain_x, bottom - 0.35, M3)
    box(M3, drain_x - 0.3, PORT_Y, drain_x + 0.3, bottom - 0.35)
    label(M3, drain, drain_x, PORT_Y + 0.5)

first_x = min(x for x, *_ in CASCODES.values())
last_x = max(x for x, *_ in CASCODES.values())
box(M1, NA_LINE_X - 0.2, strap_y - 0.15, last_x + 0.99, strap_y + 0.15)
stack(NA_LINE_X, strap_y, M3)
box(M3, NA_LINE_X - 0.3, PORT_Y, NA_LINE_X + 0.3, strap_y + 0.2)
label(M3, "NA", NA_LINE_X, PORT_Y + 0.5)
tallest = max(width for _, width, *_ in CASCODES.values())
box(THICK_OXIDE, first_x - 0.27, CASCODE_TOP - tallest - 0.52, last_x + 1.95, strap_y + 0.5)

# Trunks: SENSE and VSS run down to the ports, the others to the lowest array row
trunk_bottom = {"XA": 0.0, "XC": 0.0, "EB": 0.0, "SENSE": PORT_Y, "VSS": PORT_Y}
for net, x in TRUNK_X.items():
    box(M3, x - TRUNK_WIDTH / 2, trunk_bottom[net], x + TRUNK_WIDTH / 2, TRUNK_TOP)
for net in ("SENSE", "VSS"):
    label(M3, net, TRUNK_X[net], PORT_Y + 0.5)
for net in ("XA", "XC", "EB"):
    label(M3, net, TRUNK_X[net], TRUNK_TOP - 0.5)
for dx in (-0.25, 0.25):
    via(VIA1, TRUNK_X["VSS"] + dx, RING[1] - RING_WIDTH / 2)
    via(VIA2, TRUNK_X["VSS"] + dx, RING[1] - RING_WIDTH / 2)
box(M2, TRUNK_X["VSS"] - 0.4, RING[1] - RING_WIDTH + 0.1, TRUNK_X["VSS"] + 0.4, RING[1] - 0.1)

# Substrate ring
x1, y1, x2, y2 = RING
ptap(x1 - RING_WIDTH, y1 - RING_WIDTH, x2 + RING_WIDTH, y1)
ptap(x1 - RING_WIDTH, y2, x2 + RING_WIDTH, y2 + RING_WIDTH)
ptap(x1 - RING_WIDTH, y1, x1, y2)
ptap(x2, y1, x2 + RING_WIDTH, y2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.2f} by {top.dbbox().height():.2f} um; centroids "
      + ", ".join(f"{name} ({x:.3f}, {y:.3f})" for name, (x, y) in centroids.items()))
