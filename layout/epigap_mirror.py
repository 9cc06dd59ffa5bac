"""Layout of epigap_mirror: writes build/gds/epigap_mirror.gds (run from the project root with $PYTHON_EXE)."""

import os
import re
import sys

import klayout.db as db

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

OUTPUT = "build/gds/epigap_mirror.gds"
SCHEMATIC = "cells/epigap_mirror.spice"

# GDS layers
ACTIV, GATPOLY, PSD, CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1 = (
    (1, 0), (5, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
    (66, 0), (67, 0), (125, 0), (126, 0))
NWELL, THICK_OXIDE = (31, 0), (44, 0)
LABEL = {M2: (10, 25), M3: (30, 25)}

# Mirror array: two rows of 17 half units, 6.4/5.6 um each, so every 12.8/5.6 unit of the
# schematic is drawn as two halves in parallel, one in each row
HALF_W, HALF_L = 6.4, 5.6
PITCH = 7.0
ROW_EDGE = 1.0
SLOTS = 17
GROUP_NAMES = {"D": r"xmd", "A": r"xma", "O": r"xmo\d+"}
DRAIN = {"D": "PD", "A": "NAC", "O": "VOC", "dummy": "VDD"}

# Metal2 buses above the top row, mirrored below the bottom row
BUS_Y = {"VDD": 8.2, "VOC": 9.0, "PD": 9.8, "NAC": 10.6}

# Metal3 trunks; the port trunks run up to the top edge
TRUNK_X = {"VOC": 120.2, "PD": 121.4, "NAC": 122.6, "NA": 126.8, "RUN": 129.0, "PG": 130.4,
           "PWRDN": 147.4, "VREF": 148.6, "PC": 149.8}

# Metal2 lanes of the small devices: gate lanes between the halves, drain lanes reuse the bus
# heights right of the trunks
GATE_Y = {"PC": 0.8, "PG": 0.0, "RUN": -0.8, "PWRDN": -1.6}
LANE_Y = {"VDD": 8.2, "VOC": 9.0, "NA": 9.8, "NAC": 10.6, "VREF_TOP": 8.2,
          "VDD_LOW": -8.2, "PG_LOW": -9.0, "RUN_LOW": -9.8, "VREF_LOW": -10.6}

WELL_RING = (-1.2, -11.2, 139.6, 11.2)
WELL = (-2.3, -12.3, 140.7, 12.3)
SUBSTRATE_RING = (-2.8, -12.8, 156.0, 12.8)
TOP_EDGE = SUBSTRATE_RING[3] + 0.8
CAP_CORNER = (128.0, -5.0)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("epigap_mirror")


def grid(value):
    return int(round(value / 0.005)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def via(layer, x, y, pad=None, size=0.19, margin=0.05):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if pad:
        half = size / 2 + margin
        box(pad, x - half, y - half, x + half, y + half)


def contact(x, y):
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, grid(x), grid(y)))


def place(cell, x, y, mirror=False):
    transform = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, grid(x), grid(y))
    return top.insert(db.CellInstArray(cell.cell_index(), transform))


def static_pcell(name, parameters):
    proxy = layout.create_cell(name, "SG13_dev", parameters)
    return layout.cell(layout.convert_cell_to_static(proxy.cell_index()))


def tap_bar(x1, y1, x2, y2, p_type, pitch=0.5):
    box(ACTIV, x1, y1, x2, y2)
    if p_type:
        box(PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    box(M1, x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    length = x2 - x1 if horizontal else y2 - y1
    count = int((length - 0.6) / pitch) + 1
    start = (x1 if horizontal else y1) + (length - (count - 1) * pitch) / 2
    for k in range(count):
        along = start + k * pitch
        contact(*((along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, along)))


def tap_ring(ring, p_type):
    x1, y1, x2, y2 = ring
    tap_bar(x1 - 0.8, y1 - 0.8, x2 + 0.8, y1, p_type)
    tap_bar(x1 - 0.8, y2, x2 + 0.8, y2 + 0.8, p_type)
    tap_bar(x1 - 0.8, y1, x1, y2, p_type)
    tap_bar(x2, y1, x2 + 0.8, y2, p_type)


def stub(x, y_from, y_to, width=0.3):
    """Metal1 from a device terminal to a Metal2 lane, with the via at the lane"""
    end = y_to + 0.145 if y_to > y_from else y_to - 0.145
    box(M1, x - width / 2, y_from, x + width / 2, end)
    via(VIA1, x, y_to)


def lane(y, x1, x2):
    box(M2, x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)


def trunk(net, y1, y2):
    x = TRUNK_X[net]
    box(M3, x - 0.3, y1 - 0.3, x + 0.3, y2 + 0.3)


def gate_head(x, y):
    """Poly contact on a gate extension, with its Metal1 pad and the via to a Metal2 lane"""
    box(GATPOLY, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    contact(x, y)
    box(M1, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    via(VIA1, x, y)


# Mirror array

def row_pattern():
    """Top row left to right. The bottom row holds the same units turned by 180 degrees about the
    array's centre, so each group puts one half in each row at mirrored slots."""
    inner = ["O"] * 15
    inner[6], inner[8] = "D", "A"
    return ["dummy"] + inner + ["dummy"]


pattern = {"top": row_pattern()}
pattern["bottom"] = ["dummy"] + pattern["top"][1:-1][::-1] + ["dummy"]

half = static_pcell("pmosHV", {"w": f"{HALF_W}u", "l": f"{HALF_L}u", "ng": 1})
groups = {"D": [], "A": [], "O": []}
gate_x = (0.34, 0.34 + HALF_L)
strip_x = {"left": 0.15, "right": HALF_L + 0.53}
for row, sign in (("top", 1), ("bottom", -1)):
    edge, far = sign * ROW_EDGE, sign * (ROW_EDGE + HALF_W)
    for slot, group in enumerate(pattern[row]):
        x = slot * PITCH
        instance = place(half, x, edge, mirror=sign < 0)
        if group != "dummy":
            groups[group].append(instance)

        # Source on the left strip, drain on the right, both up or down to their buses
        for side, net in (("left", "VDD"), ("right", DRAIN[group])):
            stub(x + strip_x[side], far - sign * 0.3, sign * BUS_Y[net])

# Gates of both rows joined by poly across the channel, contacted to the PG line
for slot, group in enumerate(pattern["top"]):
    x = slot * PITCH
    box(GATPOLY, x + gate_x[0], -ROW_EDGE, x + gate_x[1], ROW_EDGE)
    for k in range(11):
        contact(x + 0.62 + 0.5 * k, 0.0)
    if group == "dummy":
        box(M1, x, -0.2, x + gate_x[1], 0.2)
        box(M1, x, -ROW_EDGE - 0.3, x + 0.3, ROW_EDGE + 0.3)
    else:
        via(VIA1, x + PITCH / 2 - 0.5, 0.0)
box(M1, PITCH + gate_x[0], -0.2, (SLOTS - 2) * PITCH + gate_x[1], 0.2)

# Common centroid check
with open(SCHEMATIC) as deck:
    names = [line.split()[0] for line in deck if line.startswith("x")]
for group, name_pattern in GROUP_NAMES.items():
    listed = sum(bool(re.fullmatch(name_pattern, name)) for name in names)
    if len(groups[group]) != 2 * listed:
        sys.exit(f"epigap_mirror: {group} has {len(groups[group])} halves drawn and {listed} units "
                 f"in {SCHEMATIC}")
centroids = {}
for group, placed in groups.items():
    centres = [instance.dbbox().center() for instance in placed]
    centroids[group] = (sum(p.x for p in centres) / len(centres), sum(p.y for p in centres) / len(centres))
for first in centroids:
    for second in centroids:
        dx, dy = (abs(centroids[first][k] - centroids[second][k]) for k in (0, 1))
        if dx > 0.05 * PITCH or dy > 0.05 * (2 * ROW_EDGE + HALF_W):
            sys.exit(f"epigap_mirror: the centroids of {first} {centroids[first]} and {second} "
                     f"{centroids[second]} differ by more than 0.05 of the unit pitch")

# Buses, with the drain buses joined to their trunks right of the array
for sign in (1, -1):
    lane(sign * BUS_Y["VDD"], WELL_RING[0] - 0.8, WELL_RING[2] + 0.4)
    for dx in (-0.65, -0.15):
        via(VIA1, WELL_RING[0] + dx, sign * BUS_Y["VDD"])
    via(VIA1, WELL_RING[2] + 0.4, sign * BUS_Y["VDD"])
    for net in ("VOC", "PD", "NAC"):
        lane(sign * BUS_Y[net], strip_x["left"] + PITCH, TRUNK_X[net])
        via(VIA2, TRUNK_X[net], sign * BUS_Y[net])
trunk("VOC", -BUS_Y["VOC"], BUS_Y["VOC"])
trunk("PD", -BUS_Y["PD"], TOP_EDGE - 0.3)
trunk("NAC", -BUS_Y["NAC"], BUS_Y["NAC"])

# PG line along the channel to its trunk
lane(0.0, PITCH + 0.5, TRUNK_X["PG"])
via(VIA2, TRUNK_X["PG"], 0.0)


# Small devices: each entry is the PCell, its parameters, the origin, and the lanes of the left
# strip, the gate and the right strip

SMALL = {
    "xmac": ("pmosHV", {"w": "5.7u", "l": "0.5u"}, (125.0, 1.7), ("NAC", "PC", "NA")),
    "xmpc": ("pmosHV", {"w": "0.5u", "l": "10u"}, (127.5, 1.4), ("VDD", "PC", None)),
    "xmpg": ("pmosHV", {"w": "1u", "l": "0.4u"}, (125.0, -2.3), ("VDD_LOW", "RUN", "PG_LOW")),
    "xinp": ("pmosHV", {"w": "0.5u", "l": "0.4u"}, (127.0, -2.6), ("VDD_LOW", "PWRDN", "RUN_LOW")),
    "xinn": ("nmosHV", {"w": "0.5u", "l": "0.45u"}, (142.0, -2.6), ("VSS", "PWRDN", "RUN_LOW")),
    "xmdown": ("nmosHV", {"w": "0.5u", "l": "2u"}, (144.0, -2.6), ("VSS", "PWRDN", "VREF_LOW")),
}
taps = {}
for kind, parameters, (x, y), (left_net, gate_net, right_net) in SMALL.values():
    cell = static_pcell(kind, dict(parameters, ng=1))
    place(cell, x, y)
    width = float(parameters["w"][:-1])
    length = float(parameters["l"][:-1])
    above = y > 0
    near, far = (y, y + width) if above else (y + width, y)
    right_x = x + length + 0.53
    inside = far - 0.2 if above else far + 0.2

    # Gate contacted towards the channel, a long one at its drain end
    head_x = x + 0.34 + (length - 0.3 if length > 1 else length / 2)
    head_y = GATE_Y[gate_net]
    box(GATPOLY, head_x - 0.2, head_y, head_x + 0.2, near)
    gate_head(head_x, head_y)
    taps.setdefault(gate_net, []).append(head_x)

    for strip, net in ((x + 0.15, left_net), (right_x, right_net)):
        if net == "VSS":
            box(M1, strip - 0.15, inside, strip + 0.15, SUBSTRATE_RING[1] - 0.4)
        elif net:
            stub(strip, inside, LANE_Y[net])
            taps.setdefault(net, []).append(strip)

# xmpc is a diode: drain strip down to the gate head
right_x = 127.5 + 10 + 0.53
box(M1, right_x - 0.15, GATE_Y["PC"] - 0.2, right_x + 0.15, 1.6)
box(M1, right_x - 0.6, GATE_Y["PC"] - 0.2, right_x + 0.15, GATE_Y["PC"] + 0.2)

# Output cascode in its own well at VOC: drain in the middle, gates joined below
CASCODE = (151.5, -2.6)
x, y = CASCODE
place(static_pcell("pmosHV", {"w": "20u", "l": "0.5u", "ng": 2}), x, y)
for dx, net in ((0.15, "VOC"), (1.03, "VREF_TOP"), (1.91, "VOC")):
    stub(x + dx, y + 9.8, LANE_Y[net])
    taps.setdefault(net, []).append(x + dx)
cascode_gate_y = y - 0.6
box(GATPOLY, x + 0.34, cascode_gate_y - 0.2, x + 1.72, y - 0.3)
for finger in (0.34, 1.22):
    box(GATPOLY, x + finger, y - 0.3, x + finger + 0.5, y)
gate_head(x + 1.03, cascode_gate_y)
tap_bar(x + 3.0, y, x + 3.8, y + 10, p_type=False)
stub(x + 3.4, y + 9.8, LANE_Y["VOC"])
taps["VOC"].append(x + 3.4)
box(NWELL, x - 0.62, y - 0.62, x + 3.8 + 0.3, y + 10.62)
box(THICK_OXIDE, x - 0.62, cascode_gate_y - 0.7, x + 2.68, y + 10.62)
lane(cascode_gate_y, TRUNK_X["PC"], x + 1.03)

# Lanes of the small devices and the trunks that join them
lane(GATE_Y["PC"], min(taps["PC"]), TRUNK_X["PC"])
lane(GATE_Y["RUN"], min(taps["RUN"]), TRUNK_X["RUN"])
lane(GATE_Y["PWRDN"], min(taps["PWRDN"]), TRUNK_X["PWRDN"])
lane(LANE_Y["NA"], min(taps["NA"]), TRUNK_X["NA"])
lane(LANE_Y["NAC"], TRUNK_X["NAC"], max(taps["NAC"]))
lane(LANE_Y["VOC"], TRUNK_X["VOC"], max(taps["VOC"]))
lane(LANE_Y["VREF_TOP"], TRUNK_X["VREF"], max(taps["VREF_TOP"]))
lane(LANE_Y["PG_LOW"], min(taps["PG_LOW"]), TRUNK_X["PG"])
lane(LANE_Y["RUN_LOW"], min(taps["RUN_LOW"]), max(taps["RUN_LOW"]))
lane(LANE_Y["VREF_LOW"], min(taps["VREF_LOW"]), TRUNK_X["VREF"])
for net, ys in (("NA", [LANE_Y["NA"]]), ("PG", [GATE_Y["PG"], LANE_Y["PG_LOW"]]),
                ("PWRDN", [GATE_Y["PWRDN"]]), ("VREF", [LANE_Y["VREF_TOP"], LANE_Y["VREF_LOW"]]),
                ("PC", [GATE_Y["PC"], cascode_gate_y]), ("RUN", [GATE_Y["RUN"], LANE_Y["RUN_LOW"]])):
    for y in ys:
        via(VIA2, TRUNK_X[net], y)
    trunk(net, min(ys), max(ys) if net == "RUN" else TOP_EDGE - 0.3)

# Thick oxide over the PMOS of the main well and over the NMOS
box(THICK_OXIDE, -0.62, -ROW_EDGE - HALF_W - 0.62, 138.8, ROW_EDGE + HALF_W + 0.62)
box(THICK_OXIDE, 141.5, -3.2, 147.0, -1.1)

# Hold capacitor over the small PMOS: bottom plate (Metal5) down to the PG trunk, top plate
# (TopMetal1) out above the plate and down to the VDD bus
cap_x, cap_y = CAP_CORNER
place(static_pcell("cmim", {"w": "10u", "l": "10u"}), cap_x, cap_y)
pg_x = TRUNK_X["PG"]
via(VIA3, pg_x, 3.0, M4, margin=0.1)
via(VIA4, pg_x, 3.0)
tie_x, tie_y = 133.0, BUS_Y["VDD"]
box(TOPMETAL1, tie_x - 1.5, cap_y + 9.0, tie_x + 1.5, tie_y + 1.2)
box(M5, tie_x - 1.0, tie_y - 1.0, tie_x + 1.0, tie_y + 1.0)
via(TOPVIA1, tie_x, tie_y, size=0.42)
via(VIA4, tie_x, tie_y, M4, margin=0.1)
via(VIA3, tie_x, tie_y, M3, margin=0.1)
via(VIA2, tie_x, tie_y)

# Wells and ties
box(NWELL, *WELL)
tap_ring(WELL_RING, p_type=False)
tap_ring(SUBSTRATE_RING, p_type=True)

# Ports: supplies at the left edge, the rest at the top edge
left_edge = SUBSTRATE_RING[0] - 0.8
lane(BUS_Y["VDD"], left_edge + 0.2, WELL_RING[0])
label(M2, "VDD", left_edge + 0.3, BUS_Y["VDD"])
lane(0.0, left_edge + 0.2, SUBSTRATE_RING[0] - 0.2)
for dx in (-0.65, -0.15):
    via(VIA1, SUBSTRATE_RING[0] + dx, 0.0)
label(M2, "VSS", left_edge + 0.3, 0.0)
for net in ("PD", "NA", "PG", "PWRDN", "VREF", "PC"):
    label(M3, net, TRUNK_X[net], TOP_EDGE - 0.3)
for net, y in (("VOC", BUS_Y["VOC"]), ("NAC", BUS_Y["NAC"]), ("RUN", LANE_Y["RUN_LOW"])):
    label(M2, net, TRUNK_X[net], y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.2f} by {top.dbbox().height():.2f} um; centroids "
      + ", ".join(f"{name} ({x:.3f}, {y:.3f})" for name, (x, y) in centroids.items()))
