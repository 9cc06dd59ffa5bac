"""Layout of epigap_shift: writes build/gds/epigap_shift.gds (run from the project root with $PYTHON_EXE)."""

import os
import sys

import klayout.db as db

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

OUTPUT = "build/gds/epigap_shift.gds"

# GDS layers
ACTIV, GATPOLY, PSD, CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1, NWELL, TGO = (
    (1, 0), (5, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
    (66, 0), (67, 0), (125, 0), (126, 0), (31, 0), (44, 0))
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# One column per shifter, with the state that the force device sets while DVDD is absent
SHIFTERS = [("TRIM0", 0), ("TRIM1", 0), ("TRIM2", 1), ("FINE0", 0), ("FINE1", 1), ("PWRDN", 0)]
FIRST_COLUMN, PITCH = 1.3, 7.0

# Device origins inside a column: the DVDD inverter (xi over xj), then xm, xf and xn in the NMOS
# row, the footer xs over xf, and the cross-coupled pair xq, xp in the VDD well above
INVERTER_X, COMPLEMENT_X, FORCE_X, INPUT_X = 0.0, 1.6, 3.2, 4.8
PAIR_LEFT_X, PAIR_RIGHT_X = 2.43, 5.61
INPUT_COLUMN_X = -0.4

# Rows, from the bottom edge
CELL_BOTTOM = 0.0
DVDD_RAIL = (0.6, 1.2)
DVDD_WELL = (0.05, 3.2)
INVERTER_PMOS_Y = 2.08
FORCE_Y = 2.65
GATE_Y = 3.39
NMOS_Y = 4.2
FOOTER_Y = 5.3
PINS_Y = 5.8
DETB_Y = 7.75
VSS_RAIL = (8.15, 8.75)
VDD_WELL_BOTTOM = 9.35
PAIR_Y = 10.05
PAIR_LOW_GATE_Y, PAIR_HIGH_GATE_Y = 9.6, 10.8
VDD_RAIL = (11.95, 12.55)
DETECTOR_PMOS_X, DETECTOR_PMOS_Y = 0.8, 13.45
PG_Y = 14.05
CELL_TOP = 14.75

# Detector and its capacitor right of the columns
DETECTOR_NMOS_X = 43.3
DVDD_X, VSS_X, PG_X, VDD_X = 46.9, 47.9, 48.8, 49.8
DET_X = DETECTOR_PMOS_X + 50.68 + 0.35
CAP_X, CAP_Y, CAP_SIZE = 46.5, 1.2, 5.0
CELL_RIGHT = 52.7

# DET buffers right of the columns: xdn under xgn above the detector NMOS, xgp under xdp at the
# right end of the pair row, with FORCE and DETB on Metal3 lanes between them
BUFFER_X, BUFFER_GATE_X = 45.4, 47.7
XDN_Y, XGN_Y = 5.6, 6.8
XGP_Y, XDP_Y = PAIR_Y, PAIR_Y + 0.9
FORCE_LANE_X, DETB_LANE_X = 50.55, 51.15
DET_WIRE_Y = XDN_Y - 0.4

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("epigap_shift")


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


def gate_contact(x, y):
    contact(x, y)
    box(M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def to_metal3(x, y):
    via(VIA1, x, y, M1)
    via(VIA2, x, y, M2, margin=0.105)
    box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, grid(x), grid(y)))


def static_pcell(name, parameters):
    proxy = layout.create_cell(name, "SG13_dev", parameters)
    return layout.cell(layout.convert_cell_to_static(proxy.cell_index()))


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(grid(x), grid(y))))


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


inverter_pmos = static_pcell("pmosHV", {"w": "0.5u", "l": "0.4u", "ng": 1})
small_nmos = static_pcell("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1})
input_nmos = static_pcell("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1})
footer_nmos = static_pcell("nmosHV", {"w": "2u", "l": "0.45u", "ng": 1})
pair_pmos = static_pcell("pmosHV", {"w": "0.3u", "l": "2u", "ng": 1})

# Shifter columns
# Each column's drains rise on Metal1 through gaps in the substrate-tie row: the output on the
# left at the xm and xq drains, its complement on the right at the xn drain.
risers = []
for index, (pin, default) in enumerate(SHIFTERS):
    x0 = FIRST_COLUMN + index * PITCH
    xi, xm, xf, xn = x0 + INVERTER_X, x0 + COMPLEMENT_X, x0 + FORCE_X, x0 + INPUT_X
    xq, xp = x0 + PAIR_LEFT_X, x0 + PAIR_RIGHT_X
    place(inverter_pmos, xi, INVERTER_PMOS_Y)
    place(small_nmos, xi, NMOS_Y)
    place(input_nmos, xm, NMOS_Y)
    place(small_nmos, xf, NMOS_Y)
    place(input_nmos, xn, NMOS_Y)
    place(footer_nmos, xf, FOOTER_Y)
    place(pair_pmos, xq, PAIR_Y)
    place(pair_pmos, xp, PAIR_Y)
    # One pSD over both devices, because the gap between their own is under pSD.b
    box(PSD, xq - 0.18, PAIR_Y - 0.4, xp + 2.86, PAIR_Y + 0.7)

    # Inverter: sources to DVDD and VSS, drains joined as the complement B
    box(M1, xi + 0.07, DVDD_RAIL[0], xi + 0.23, INVERTER_PMOS_Y)
    box(M1, xi + 0.07, NMOS_Y + 0.5, xi + 0.23, VSS_RAIL[0] + 0.1)
    box(M1, xi + 0.85, INVERTER_PMOS_Y, xi + 1.06, NMOS_Y + 0.5)
    label(M1, pin + "B", xi + 0.95, NMOS_Y - 0.4)

    # Input: inverter gate and xn gate, down to the bottom edge on Metal3
    box(GATPOLY, xi + 0.34, INVERTER_PMOS_Y + 0.6, xi + 0.74, NMOS_Y)
    contact(xi + 0.54, GATE_Y)
    box(M1, xi + INPUT_COLUMN_X - 0.2, GATE_Y - 0.15, xi + 0.62, GATE_Y + 0.15)
    input_x = xi + INPUT_COLUMN_X
    via(VIA1, input_x, GATE_Y)
    via(VIA2, input_x, GATE_Y, M2, margin=0.105)
    box(M3, input_x - 0.15, CELL_BOTTOM, input_x + 0.15, GATE_Y + 0.2)
    label(M3, pin, input_x, CELL_BOTTOM + 0.3)
    box(GATPOLY, xn + 0.34, GATE_Y - 0.15, xn + 0.79, NMOS_Y)
    gate_contact(xn + 0.565, GATE_Y)
    via(VIA1, xn + 0.565, GATE_Y)
    box(M2, input_x, GATE_Y - 0.15, xn + 0.715, GATE_Y + 0.15)

    # B to the xm gate
    box(GATPOLY, xm + 0.34, GATE_Y - 0.15, xm + 0.79, NMOS_Y)
    gate_contact(xm + 0.565, GATE_Y)
    box(M1, xi + 0.85, GATE_Y - 0.15, xm + 0.715, GATE_Y + 0.15)

    # Force device: gate down to the FORCE line
    box(GATPOLY, xf + 0.34, FORCE_Y - 0.15, xf + 0.79, NMOS_Y)
    gate_contact(xf + 0.565, FORCE_Y)
    via(VIA1, xf + 0.565, FORCE_Y)

    # NMOS row: the force drain on the side of its default-low node
    if default:
        force_source, force_drain = xf + 0.07, xf + 0.9
        complement_drain, input_source = xn + 0.07, xn + 0.9
        box(M1, force_drain, NMOS_Y + 0.1, complement_drain + 0.16, NMOS_Y + 0.4)
    else:
        force_drain, force_source = xf + 0.07, xf + 0.9
        input_source, complement_drain = xn + 0.07, xn + 0.9
        box(M1, xm + 0.9, NMOS_Y + 0.1, force_drain + 0.16, NMOS_Y + 0.4)
    box(M1, force_source, NMOS_Y + 0.5, force_source + 0.16, VSS_RAIL[0] + 0.1)

    # Footer: its source shares the force source's riser to VSS, its drain joins the input sources
    # on a Metal2 bar over the H riser, and its gate rises to the DETB line
    footer_drain = force_drain + 0.08
    box(M1, xm + 0.07, NMOS_Y + 1.0, xm + 0.23, PINS_Y)
    box(M1, input_source, NMOS_Y + 1.0, input_source + 0.16, PINS_Y)
    for x in (xm + 0.15, footer_drain, input_source + 0.08):
        via(VIA1, x, PINS_Y, M1)
    box(M2, xm + 0.005, PINS_Y - 0.15, input_source + 0.225, PINS_Y + 0.15)
    label(M2, pin + "S", footer_drain, PINS_Y)
    box(GATPOLY, xf + 0.34, FOOTER_Y + 2.0, xf + 0.79, DETB_Y + 0.15)
    gate_contact(xf + 0.565, DETB_Y)
    via(VIA1, xf + 0.565, DETB_Y)

    # Output H: xm drain straight up into the xq drain, over the pair to the xp gate, then to the top edge
    output_x = xm + 0.98
    box(M1, xm + 0.9, NMOS_Y, xm + 1.06, PAIR_HIGH_GATE_Y + 0.15)
    box(M1, output_x - 0.08, PAIR_HIGH_GATE_Y - 0.15, xp + 1.49, PAIR_HIGH_GATE_Y + 0.15)
    box(GATPOLY, xp + 1.14, PAIR_Y + 0.3, xp + 1.54, PAIR_HIGH_GATE_Y + 0.15)
    contact(xp + 1.34, PAIR_HIGH_GATE_Y)
    to_metal3(output_x, PAIR_HIGH_GATE_Y)
    box(M3, output_x - 0.15, PAIR_HIGH_GATE_Y, output_x + 0.15, CELL_TOP)
    label(M3, pin + "H", output_x, CELL_TOP - 0.3)

    # Complement HB: xn drain up to the xq gate, along under the pair to the xp drain
    box(M1, complement_drain, NMOS_Y, complement_drain + 0.16, PAIR_LOW_GATE_Y + 0.15)
    box(GATPOLY, xq + 1.14, PAIR_LOW_GATE_Y - 0.15, xq + 1.54, PAIR_Y)
    contact(xq + 1.34, PAIR_LOW_GATE_Y)
    box(M1, xq + 1.19, PAIR_LOW_GATE_Y - 0.15, xp + 2.61, PAIR_LOW_GATE_Y + 0.15)
    box(M1, xp + 2.45, PAIR_LOW_GATE_Y, xp + 2.61, PAIR_Y + 0.3)
    label(M1, pin + "HB", xp + 2.0, PAIR_LOW_GATE_Y)

    # Pair sources between the devices, up to the VDD rail on Metal2
    source_x = (xq + 2.68 + xp) / 2
    box(M1, xq + 2.45, PAIR_Y, xp + 0.23, PAIR_Y + 0.3)
    via(VIA1, source_x, PAIR_Y + 0.15)
    box(M2, source_x - 0.15, PAIR_Y, source_x + 0.15, VDD_RAIL[1])

    risers += [xm + 0.98, complement_drain + 0.08]

# DVDD detector
# The pull-up xdu runs along the top of the VDD well, its drain at the right end; xdd sits in
# the NMOS row right of the columns with its gate on the DVDD tie row.
long_pmos = static_pcell("pmosHV", {"w": "0.3u", "l": "50u", "ng": 1})
place(long_pmos, DETECTOR_PMOS_X, DETECTOR_PMOS_Y)
drain_x = DETECTOR_PMOS_X + 50.53
box(M1, DETECTOR_PMOS_X + 0.07, VDD_RAIL[0] + 0.1, DETECTOR_PMOS_X + 0.23, DETECTOR_PMOS_Y)
box(M1, drain_x - 0.08, DETECTOR_PMOS_Y, DET_X + 0.2, DETECTOR_PMOS_Y + 0.3)
to_metal3(DET_X, DETECTOR_PMOS_Y + 0.15)
box(GATPOLY, PG_X - 0.2, DETECTOR_PMOS_Y + 0.3, PG_X + 0.2, PG_Y + 0.15)
contact(PG_X, PG_Y)
box(M1, PG_X - 0.2, PG_Y - 0.15, PG_X + 0.2, PG_Y + 0.15)
to_metal3(PG_X, PG_Y)
box(M3, PG_X - 0.2, PG_Y, PG_X + 0.2, CELL_TOP)
label(M3, "PG", PG_X, CELL_TOP - 0.3)

detector_nmos = static_pcell("nmosHV", {"w": "0.5u", "l": "2u", "ng": 1})
xd = DETECTOR_NMOS_X
place(detector_nmos, xd, NMOS_Y)
box(M1, xd + 0.07, NMOS_Y + 0.5, xd + 0.23, VSS_RAIL[0] + 0.1)
box(GATPOLY, xd + 1.14, GATE_Y - 0.15, xd + 1.54, NMOS_Y)
gate_contact(xd + 1.34, GATE_Y)
box(M1, xd + 1.26, DVDD_RAIL[0] + 0.1, xd + 1.42, GATE_Y)
box(M1, xd + 2.45, NMOS_Y, xd + 2.61, DET_WIRE_Y + 0.15)

# DET column from the xdn gate up to the xdu drain
box(M3, DET_X - 0.2, DET_WIRE_Y - 0.2, DET_X + 0.2, DETECTOR_PMOS_Y + 0.35)

# DET buffers
# Sources share one riser to their rail on the left, drains face the lanes on the right.
buffer_nmos = static_pcell("nmosHV", {"w": "0.3u", "l": "4u", "ng": 1})
buffer_pmos = static_pcell("pmosHV", {"w": "0.3u", "l": "4u", "ng": 1})
for y in (XDN_Y, XGN_Y):
    place(buffer_nmos, BUFFER_X, y)
for y in (XGP_Y, XDP_Y):
    place(buffer_pmos, BUFFER_X, y)
box(PSD, BUFFER_X - 0.18, XGP_Y - 0.4, BUFFER_X + 4.86, XDP_Y + 0.7)
source_x, buffer_drain_x = BUFFER_X + 0.07, BUFFER_X + 4.45
box(M1, source_x, XDN_Y, source_x + 0.16, VSS_RAIL[0] + 0.1)
box(M1, source_x, XGP_Y, source_x + 0.16, VDD_RAIL[0] + 0.1)

# xdn: gate on the xdd drain and across to the DET column, drain up to the DETB line
box(GATPOLY, BUFFER_X + 0.45, DET_WIRE_Y - 0.15, BUFFER_X + 0.75, XDN_Y)
gate_contact(BUFFER_X + 0.6, DET_WIRE_Y)
box(M1, xd + 2.45, DET_WIRE_Y - 0.15, BUFFER_X + 0.6, DET_WIRE_Y + 0.15)
via(VIA1, BUFFER_X + 0.6, DET_WIRE_Y)
box(M2, BUFFER_X + 0.45, DET_WIRE_Y - 0.15, DET_X + 0.2, DET_WIRE_Y + 0.15)
via(VIA2, DET_X, DET_WIRE_Y, M2, margin=0.105)
label(M2, "DET", BUFFER_X + 1.5, DET_WIRE_Y)
detb_drain_x = buffer_drain_x + 0.08
via(VIA1, detb_drain_x, XDN_Y + 0.15)
box(M1, detb_drain_x - 0.145, XDN_Y - 0.15, detb_drain_x + 0.145, XDN_Y + 0.3)
box(M2, detb_drain_x - 0.15, XDN_Y + 0.005, detb_drain_x + 0.15, DETB_Y)

# xgn: gate up to the DETB line, drain out to the FORCE lane
box(GATPOLY, BUFFER_GATE_X - 0.2, XGN_Y + 0.3, BUFFER_GATE_X + 0.2, DETB_Y + 0.15)
gate_contact(BUFFER_GATE_X, DETB_Y)
via(VIA1, BUFFER_GATE_X, DETB_Y)
box(M1, buffer_drain_x, XGN_Y, FORCE_LANE_X, XGN_Y + 0.3)
to_metal3(FORCE_LANE_X, XGN_Y + 0.15)

# xgp: gate from the DETB lane, drain out to the FORCE lane
box(GATPOLY, BUFFER_GATE_X - 0.2, PAIR_LOW_GATE_Y - 0.15, BUFFER_GATE_X + 0.2, XGP_Y)
gate_contact(BUFFER_GATE_X, PAIR_LOW_GATE_Y)
via(VIA1, BUFFER_GATE_X, PAIR_LOW_GATE_Y)
box(M2, BUFFER_GATE_X - 0.15, PAIR_LOW_GATE_Y - 0.15, DETB_LANE_X + 0.2, PAIR_LOW_GATE_Y + 0.15)
via(VIA2, DETB_LANE_X, PAIR_LOW_GATE_Y, M2, margin=0.105)
box(M1, buffer_drain_x, XGP_Y, FORCE_LANE_X, XGP_Y + 0.3)
to_metal3(FORCE_LANE_X, XGP_Y + 0.15)

# xdp: gate across to the DET column, drain out to the DETB lane
xdp_gate_y = XDP_Y + 0.7
box(GATPOLY, BUFFER_GATE_X - 0.2, XDP_Y + 0.3, BUFFER_GATE_X + 0.2, xdp_gate_y + 0.15)
gate_contact(BUFFER_GATE_X, xdp_gate_y)
box(M1, BUFFER_GATE_X, xdp_gate_y - 0.15, DET_X + 0.145, xdp_gate_y + 0.15)
via(VIA1, DET_X, xdp_gate_y)
via(VIA2, DET_X, xdp_gate_y, M2, margin=0.105)
box(M1, buffer_drain_x, XDP_Y, DETB_LANE_X, XDP_Y + 0.3)
to_metal3(DETB_LANE_X, XDP_Y + 0.15)

# FORCE line under the columns and its lane; DETB line over the footers and its lane
box(M2, FIRST_COLUMN, FORCE_Y - 0.15, FORCE_LANE_X + 0.2, FORCE_Y + 0.15)
via(VIA2, FORCE_LANE_X, FORCE_Y, M2, margin=0.105)
box(M3, FORCE_LANE_X - 0.15, FORCE_Y - 0.2, FORCE_LANE_X + 0.15, XGP_Y + 0.35)
label(M2, "FORCE", FIRST_COLUMN + 0.3, FORCE_Y)
box(M2, FIRST_COLUMN, DETB_Y - 0.15, DETB_LANE_X + 0.2, DETB_Y + 0.15)
via(VIA2, DETB_LANE_X, DETB_Y, M2, margin=0.105)
box(M3, DETB_LANE_X - 0.15, DETB_Y - 0.2, DETB_LANE_X + 0.15, XDP_Y + 0.35)
label(M2, "DETB", FIRST_COLUMN + 0.3, DETB_Y)

# Capacitor VDD to DET: bottom plate out on a Metal5 tab to the DET column, top plate up on
# TopMetal1 to a Metal5 island over the VDD column
cap = static_pcell("cmim", {"w": f"{CAP_SIZE}u", "l": f"{CAP_SIZE}u"})
place(cap, CAP_X, CAP_Y)
tab_y = CAP_Y + CAP_SIZE + 1.2
box(M5, DET_X - 0.4, CAP_Y + CAP_SIZE, CAP_X + CAP_SIZE + 0.6, tab_y + 0.35)
via(VIA4, DET_X, tab_y, M4, margin=0.105)
via(VIA3, DET_X, tab_y)
island_y = VDD_RAIL[1] + 1.0
box(TOPMETAL1, VDD_X - 0.82, CAP_Y + CAP_SIZE, VDD_X + 0.82, island_y + 1.0)
box(M5, VDD_X - 0.6, island_y - 0.6, VDD_X + 0.6, island_y + 0.9)
via(TOPVIA1, VDD_X, island_y + 0.3, size=0.42)
via(VIA4, VDD_X, island_y - 0.3, M4, margin=0.105)
via(VIA3, VDD_X, island_y - 0.3)

# Substrate ties under the VSS rail, cut where the drains rise
tie_edges = [FIRST_COLUMN - 0.6]
for x in sorted(risers):
    tie_edges += [x - 0.38, x + 0.38]
tie_edges.append(VSS_X + 0.4)
for x1, x2 in zip(tie_edges[::2], tie_edges[1::2]):
    tap_row(x1, x2, VSS_RAIL[0] + 0.1, VSS_RAIL[1] - 0.1, PSD)
    via_row(x1, x2, sum(VSS_RAIL) / 2)

# Well ties under the DVDD and VDD rails, in their own wells
# Ties inside the thick oxide need 0.62 um of well round them (NW.e1).
for (y1, y2), x in ((DVDD_RAIL, DVDD_X), (VDD_RAIL, VDD_X)):
    tap_row(FIRST_COLUMN - 0.6, x + 0.4, y1 + 0.1, y2 - 0.1)
    via_row(FIRST_COLUMN - 0.6, x + 0.4, (y1 + y2) / 2)
well_left = FIRST_COLUMN - 1.25
box(NWELL, well_left, DVDD_WELL[0], DVDD_X + 1.05, DVDD_WELL[1])
box(NWELL, well_left, VDD_WELL_BOTTOM, DETECTOR_PMOS_X + 51.3, DETECTOR_PMOS_Y + 0.92)

# One thick-oxide region over the whole cell
box(TGO, 0.0, CELL_BOTTOM, CELL_RIGHT, CELL_TOP)

# Rails, each taken to its edge on Metal3
for net, (y1, y2), x in (("DVDD", DVDD_RAIL, DVDD_X), ("VSS", VSS_RAIL, VSS_X), ("VDD", VDD_RAIL, VDD_X)):
    box(M2, FIRST_COLUMN - 0.8, y1, x + 0.4, y2)
    via(VIA2, x, (y1 + y2) / 2)
    if net == "VDD":
        box(M3, x - 0.2, y1, x + 0.2, CELL_TOP)
        label(M3, net, x, CELL_TOP - 0.3)
    else:
        box(M3, x - 0.2, CELL_BOTTOM, x + 0.2, y2)
        label(M3, net, x, CELL_BOTTOM + 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.2f} by {top.dbbox().height():.2f} um")
