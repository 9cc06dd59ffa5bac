"""Layout of epigap_core: writes build/gds/epigap_core.gds (run from the project root with $PYTHON_EXE)."""

import os
import re
import sys

import klayout.db as db

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

OUTPUT = "build/gds/epigap_core.gds"
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# GDS layers
ACTIV, PSD, CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1 = (
    (1, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
    (66, 0), (67, 0), (125, 0), (126, 0))
LABEL = {M2: (10, 25), M3: (30, 25)}

# npn13G2 array, 16 by 6 units in clusters of 4 by 2
NPN_PITCH_X, NPN_PITCH_Y = 6.7, 7.11
NPN_ORIGIN = (3.35, 3.33)
COLLECTOR_Y, BASE_Y = 1.13, -1.14
STUB_X = {"C": -1.6, "E": 0.0, "B": 1.6}
COLUMNS, ROWS = 16, 6

# Nets of collector, base and emitter
NETS = {"Q1": ("A", "A", "VSS"), "Q2": ("B", "A", "E2"), "Q3": ("VREF", "Q3B", "VSS")}

# Metal4 lines along each unit row, Metal3 trunks left of the array
LINE_Y = {"A": -2.6, "VSS": -1.55, "B": -0.5, "VREF": 0.55, "E2": 1.6, "Q3B": 2.65}
TRUNK_X = {"A": -1.8, "B": -3.3, "E2": -4.8, "VSS": -6.3, "VREF": -7.8, "Q3B": -9.3}
TRUNK_WIDTH, TRUNK_SPAN = 0.8, (-6.5, 42.0)

# Resistor row and its Metal2 lanes
ROW_X, RESISTOR_Y, ROW_LENGTH, UNIT_GAP = -22.85, -34.05, 23.0, 0.85
UNIT_SIZE = {"rppd": (1.0, 23.0), "rhigh": (4.0, 5.35)}
# R3M12 has a lane of its own because R3's last rppd unit sits near the right end, and the link back
# to the rhigh pair at the centre would run over R3's other links
TOP_LANES = ["VSS", "VREF", "A", "E2", "B", "R1", "R2", "R3", "R3M12", "F0"]
BOTTOM_LANES = ["R1", "R2", "R3", "F1", "S2", "S1", "S0"]
TOP_LANE_Y = {net: -2.6 - 0.8 * k for k, net in enumerate(TOP_LANES)}
BOTTOM_LANE_Y = {net: RESISTOR_Y - 1.23 - 0.8 * k for k, net in enumerate(BOTTOM_LANES)}
PORTS = ["F0", "F1", "S0", "S1", "S2"]
# Each chain: its lane, its steps as unit kinds, and the net at node k (after step k)
PARALLEL = {"half": 2, "quarter": 4}
CHAINS = [("R1", ["R1"] * 4, {0: "VREF", 4: "A"}),
          ("R3", ["R3"] * 12, {0: "E2", 12: "R3M12"}),
          ("R3", ["rhigh"] * 2, {0: "R3M12", 2: "VSS"}),
          ("R2", ["R2"] * 35 + ["half", "quarter"] + ["R2"] * 7,
           {0: "VREF", 35: "F1", 36: "F0", 37: "S2", 41: "S1", 43: "S0", 44: "B"})]
# Instance names of each unit kind in the schematic
SCHEMATIC = "cells/epigap_core.spice"
KIND_NAMES = {"R1": r"xr1[a-z]", "R3": r"xr3[a-z]", "rhigh": r"xr3h\d+", "R2": r"xr2[ft]\w+",
              "half": r"xr2h\d+", "quarter": r"xr2q\d+"}

RING = (-24.2, -41.4, 119.15, 43.5)
STRIP_Y = (-1.5, -0.7)
CAP_CORNER = (-21.0, 10.52)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("epigap_core")


def grid(value):
    return int(round(value / 0.005)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))


def via(layer, x, y, pad=None, size=0.19, margin=0.05):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if pad:
        half = size / 2 + margin
        box(pad, x - half, y - half, x + half, y + half)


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
    """Q2 takes the ten outer cluster places. In the left centre place Q1 sits above Q3, and the
    right centre place is that one turned by 180 degrees about the array's centre."""
    if row // 2 != 1 or column // 4 not in (1, 2):
        return "Q2"
    if column // 4 == 2:
        column, row = COLUMNS - 1 - column, ROWS - 1 - row
    return "Q1" if row == 3 else "Q3"


def unit_origin(column, row):
    return column * NPN_PITCH_X + NPN_ORIGIN[0], row * NPN_PITCH_Y + NPN_ORIGIN[1]


kit = db.Layout()
kit.read(KIT_CELLS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

instances = {"Q1": [], "Q2": [], "Q3": []}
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

for net, x in TRUNK_X.items():
    box(M3, x - TRUNK_WIDTH / 2, TRUNK_SPAN[0], x + TRUNK_WIDTH / 2, TRUNK_SPAN[1])
    label(M3, net, x, TRUNK_SPAN[0] + 0.5)

# Common centroid check
counts = {name: len(placed) for name, placed in instances.items()}
if counts != {"Q1": 8, "Q2": 80, "Q3": 8}:
    sys.exit(f"epigap_core: unit counts {counts} differ from the schematic")
centroids = {}
for name, placed in instances.items():
    centres = [instance.dbbox().center() for instance in placed]
    centroids[name] = (sum(p.x for p in centres) / len(centres), sum(p.y for p in centres) / len(centres))
for first in centroids:
    for second in centroids:
        dx, dy = (abs(centroids[first][k] - centroids[second][k]) for k in (0, 1))
        if dx > 0.05 * NPN_PITCH_X or dy > 0.05 * NPN_PITCH_Y:
            sys.exit(f"epigap_core: the centroids of {first} {centroids[first]} and {second} "
                     f"{centroids[second]} differ by more than 0.05 of the unit pitch")


# Resistor row

def resistor_pattern():
    """R1, R3 and the fine units of R2 spread through R2, mirrored about the row's centre. The rhigh
    pair of R3 sits at the centre between rhigh dummies."""
    left = ["R2"] * 32
    for slot in (2, 7, 12, 17, 22, 27):
        left[slot] = "R3"
    for slot in (9, 20):
        left[slot] = "R1"
    for slot in (4, 25):
        left[slot] = "quarter"
    left[15] = "half"
    centre = ["rhigh dummy", "rhigh", "rhigh", "rhigh dummy"]
    return ["dummy"] + left + centre + left[::-1] + ["dummy"]


def resistor(kind):
    return "rhigh" if kind.startswith("rhigh") else "rppd"


def slot_x(slot):
    return lefts[slot] + UNIT_SIZE[resistor(pattern[slot])][0] / 2


def head_y(slot, side):
    reach = UNIT_SIZE[resistor(pattern[slot])][1] / 2 + 0.28
    return RESISTOR_Y + ROW_LENGTH / 2 + (reach if side == "top" else -reach)


units = {"rppd": static_pcell("rppd", {"w": "1u", "l": "23u"}),
         "rhigh": static_pcell("rhigh", {"w": "4u", "l": "5.35u"})}
pattern = resistor_pattern()
lefts, x = [], ROW_X
for kind in pattern:
    width, length = UNIT_SIZE[resistor(kind)]
    lefts.append(x)
    place(units[resistor(kind)], x, RESISTOR_Y + (ROW_LENGTH - length) / 2)
    x += width + UNIT_GAP

# Unit counts and centroids
with open(SCHEMATIC) as deck:
    names = [line.split()[0] for line in deck if line.startswith("x")]
row_centre = (lefts[0] + lefts[-1] + UNIT_SIZE["rppd"][0]) / 2
for kind, name_pattern in KIND_NAMES.items():
    drawn = [slot for slot, entry in enumerate(pattern) if entry == kind]
    chained = sum(PARALLEL.get(step, 1) for _, steps, _ in CHAINS for step in steps if step == kind)
    listed = sum(bool(re.fullmatch(name_pattern, name)) for name in names)
    if not len(drawn) == chained == listed:
        sys.exit(f"epigap_core: {kind} has {len(drawn)} units in the row, {chained} in the chains "
                 f"and {listed} in {SCHEMATIC}")
    centroid = sum(slot_x(slot) for slot in drawn) / len(drawn)
    if abs(centroid - row_centre) > 0.05:
        sys.exit(f"epigap_core: the {kind} units are centred at x = {centroid:.3f}, not {row_centre:.3f}")

# A unit of step k enters at its top when k is odd, so node k lies at the bottom when k is odd
queues = {kind: [slot for slot, entry in enumerate(pattern) if entry == kind] for kind in KIND_NAMES}
stubs, links, lane_ends = {}, [], {}
for lane, steps, taps in CHAINS:
    groups = []
    for kind in steps:
        count = PARALLEL.get(kind, 1)
        groups.append(queues[kind][:count])
        del queues[kind][:count]
    for node in range(len(steps) + 1):
        side = "bottom" if node % 2 else "top"
        lane_y = TOP_LANE_Y if side == "top" else BOTTOM_LANE_Y
        ends = (groups[node - 1] if node else []) + (groups[node] if node < len(groups) else [])
        if node in taps:
            y = lane_y[taps[node]]
            lane_ends.setdefault(taps[node], []).extend(slot_x(slot) for slot in ends)
        elif len(ends) == 2:
            y = lane_y[lane]
            links.append((y, slot_x(ends[0]), slot_x(ends[1])))
        else:
            continue
        for slot in ends:
            stubs.setdefault((slot, side), []).append(y)

# rhigh dummies: heads joined across the body, the top one to VSS
for slot in [slot for slot, kind in enumerate(pattern) if kind == "rhigh dummy"]:
    box(M1, slot_x(slot) - 0.15, head_y(slot, "bottom"), slot_x(slot) + 0.15, head_y(slot, "top"))
    stubs[(slot, "top")] = [TOP_LANE_Y["VSS"]]
    lane_ends["VSS"].append(slot_x(slot))

for (slot, side), lanes in stubs.items():
    x, start = slot_x(slot), head_y(slot, side)
    end = max(lanes) + 0.145 if side == "top" else min(lanes) - 0.145
    box(M1, x - 0.15, min(start, end), x + 0.15, max(start, end))
    for y in lanes:
        via(VIA1, x, y)
for y, x1, x2 in links:
    box(M2, x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)

# rppd dummies: both heads strapped together outside the row, the top one to VSS
for slot, strap_x in ((0, lefts[0] - 0.6), (len(pattern) - 1, lefts[-1] + 1.3)):
    left = lefts[slot]
    low, high = head_y(slot, "bottom"), head_y(slot, "top")
    box(M1, strap_x, low - 0.15, strap_x + 0.3, high + 0.15)
    for y in (low, high):
        box(M1, min(strap_x, left + 0.02), y - 0.15, max(strap_x + 0.3, left + 0.98), y + 0.15)
    box(M1, slot_x(slot) - 0.15, high, slot_x(slot) + 0.15, TOP_LANE_Y["VSS"] + 0.145)
    via(VIA1, slot_x(slot), TOP_LANE_Y["VSS"])
    lane_ends["VSS"].append(slot_x(slot))

# Lanes out of the row: trunk nets to their trunks, VSS on to the ring, ports to their labels
for net, xs in lane_ends.items():
    y = TOP_LANE_Y[net] if net in TOP_LANE_Y else BOTTOM_LANE_Y[net]
    if net == "VSS":
        xs = xs + [RING[0] - 0.6]
    if net in TRUNK_X:
        xs = xs + [TRUNK_X[net] - 0.05, TRUNK_X[net] + 0.05]
        via(VIA2, TRUNK_X[net], y)
    elif net in PORTS:
        xs = xs + [ROW_X - 0.6]
        label(M2, net, ROW_X - 0.5, y)
    box(M2, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
for dx in (-0.65, -0.15):
    via(VIA1, RING[0] + dx, TOP_LANE_Y["VSS"])

# Cc: bottom plate (Metal5) to B through a tab, top plate (TopMetal1) to VREF below it. Both Metal4
# straps cross the trunks in gaps between npn rows, one row pitch apart, to clear the rows' Metal4 lines.
cap = static_pcell("cmim", {"w": "7u", "l": "7u"})
cap_x, cap_y = CAP_CORNER
place(cap, cap_x, cap_y)
box(M5, cap_x + 7.6, cap_y + 3.0, cap_x + 9.4, cap_y + 4.0)
for dx in (0.0, 0.5):
    via(VIA4, cap_x + 8.5 + dx, cap_y + 3.5, M4)
box(M4, cap_x + 8.2, cap_y + 3.25, TRUNK_X["B"] + 0.25, cap_y + 3.75)
via(VIA3, TRUNK_X["B"], cap_y + 3.5)
vref_y = cap_y + 3.5 - NPN_PITCH_Y
box(TOPMETAL1, cap_x + 2.0, vref_y - 0.5, cap_x + 5.0, cap_y + 3.0)
box(M5, cap_x + 2.5, vref_y - 0.5, cap_x + 4.5, cap_y - 1.6)
via(TOPVIA1, cap_x + 3.5, cap_y - 2.6, size=0.42)
for dx in (-0.5, 0.5):
    via(VIA4, cap_x + 3.5 + dx, vref_y, M4)
box(M4, cap_x + 2.8, vref_y - 0.25, TRUNK_X["VREF"] + 0.25, vref_y + 0.25)
via(VIA3, TRUNK_X["VREF"], vref_y)

# Substrate ring and the strip between array and resistors
x1, y1, x2, y2 = RING
ptap(x1 - 0.8, y1 - 0.8, x2 + 0.8, y1)
ptap(x1 - 0.8, y2, x2 + 0.8, y2 + 0.8)
ptap(x1 - 0.8, y1, x1, y2)
ptap(x2, y1, x2 + 0.8, y2)
ptap(x1, STRIP_Y[0], x2, STRIP_Y[1])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.2f} by {top.dbbox().height():.2f} um; centroids "
      + ", ".join(f"{name} ({x:.3f}, {y:.3f})" for name, (x, y) in centroids.items()))
