"""Layout of the macro epigap from the drawn leaves: writes build/gds/epigap.gds and build/lef/epigap.lef."""

import os
import sys

import klayout.db as db

LEAF_GDS = "build/gds/epigap_{}.gds"
OUTPUT = "build/gds/epigap.gds"
LEF_OUTPUT = "build/lef/epigap.lef"

# GDS layers
ACTIV, PSD, CONT, M1, VIA1, M2, VIA2, M3, M4, M5, TOPMETAL1 = (
    (1, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (50, 0), (67, 0), (126, 0))
BOUNDARY = (189, 4)
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
LABEL = {M2: (10, 25), M3: (30, 25)}
LEF_NAME = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TOPMETAL1: "TopMetal1"}

# Floorplan: leaves 3.5 um inside the edge, substrate ring in the outer 1.5 um
EDGE = 3.5
RING = (0.5, 1.5)
WIDTH, PITCH = 0.5, 1.0
LANE_WIDTH = 0.4
PIN_DEPTH = 2.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("epigap")


def grid(value):
    return int(round(value / 0.005)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def hwire(layer, y, x1, x2, width=WIDTH):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIDTH):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(cut, below, above, x, y):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for layer in (below, above):
        box(layer, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via1(x, y):
    via(VIA1, M1, M2, x, y)


def via2(x, y):
    via(VIA2, M2, M3, x, y)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, grid(x), grid(y)))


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


# Leaves

class Port:
    def __init__(self, layer, x, y, shape):
        self.layer, self.x, self.y, self.box = layer, x, y, shape


class Leaf:
    """A leaf read from its own GDS, its bounding box's left edge at x and its bottom at y (or top at top_edge)."""

    def __init__(self, name, orientation, x, y=None, top_edge=None):
        path = LEAF_GDS.format(name)
        if not os.path.isfile(path):
            sys.exit(f"{path} is missing: run the leaf scripts first")
        source = db.Layout()
        source.read(path)
        source_top = source.cell(f"epigap_{name}")
        cell = layout.create_cell(source_top.name)
        cell.copy_tree(source_top)
        turned = cell.dbbox().transformed(db.DTrans(orientation))
        if y is None:
            y = top_edge - turned.height()
        self.trans = db.DTrans(orientation, db.DVector(x - turned.left, y - turned.bottom))
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = cell.dbbox().transformed(self.trans)
        self.ports = {}
        for metal, text_layer in LABEL.items():
            texts, metal_index = layout.find_layer(*text_layer), layout.find_layer(*metal)
            if texts is None:
                continue
            pieces = db.Region(cell.begin_shapes_rec(metal_index)).merged()
            for text in cell.shapes(texts).each(db.Shapes.STexts):
                point = db.Point(text.text.x, text.text.y)
                shape = next(piece for piece in pieces.each() if piece.bbox().contains(point))
                where = self.trans * text.dtext.position()
                self.ports[text.text.string] = Port(metal, where.x, where.y,
                                                    shape.bbox().to_dtype(layout.dbu).transformed(self.trans))

    def __getitem__(self, name):
        return self.ports[name]


# Floorplan, bottom up: core with the right-hand column beside it (level shifter at the bottom edge,
# the trim cell over it and the leak canceller on top), the lower channel, the mirror, the upper
# channel, then replica and start-up. Verticals run in SIDE, between the core and the column, in
# RISERS, right of the mirror, and in RIGHT, between the column and the macro's right edge.
# The core is mirrored so that its trunks and its S and F lanes face the right-hand column. Leak and
# replica are mirrored so that their ports face the channels, leak up and replica towards the mirror.
core = Leaf("core", db.DTrans.M90, EDGE, EDGE)
SIDE = {net: core.box.right + 1.5 + PITCH * k for k, net in enumerate(["S0", "S1", "S2", "F1", "F0", "B", "VDD"])}
column_left = SIDE["VDD"] + 2.0
shift = Leaf("shift", db.DTrans.R0, column_left, EDGE)
# A free track is kept between PG and PWRDNH
OVER_SHIFT = {net: shift.box.top + 1.25 + PITCH * k
              for k, net in enumerate(["PG", "", "PWRDNH", "FINE1", "FINE0", "TRIM2", "TRIM1", "TRIM0"]) if net}
trim = Leaf("trim", db.DTrans.R0, column_left, max(OVER_SHIFT.values()) + 1.5)
leak = Leaf("leak", db.DTrans.M0, column_left, top_edge=core.box.top)
OVER_TRIM = {net: trim.box.top + 1.25 + PITCH * k for k, net in enumerate(["B", "S0", "S1", "S2", "F0", "F1"])}
LOWER = {net: core.box.top + 1.25 + PITCH * k for k, net in enumerate(["B", "VSS", "VDD", "VREF", "A"])}
mirror = Leaf("mirror", db.DTrans.R0, EDGE + 1.0, LOWER["A"] + 1.5)
UPPER = {net: mirror.box.top + 1.25 + PITCH * k
         for k, net in enumerate(["VREF", "PWRDNH", "PC", "PG", "KICK", "SENSE", "VSS", "VDD"])}
replica = Leaf("replica", db.DTrans.M90, EDGE + 1.0, UPPER["VDD"] + 1.5)
startup = Leaf("startup", db.DTrans.R0, replica.box.right + 4.5, replica.box.bottom)

width = max(startup.box.right, shift.box.right, trim.box.right, leak.box.right) + 4.0
height = replica.box.top + EDGE
RISERS = {"VDD": mirror.box.right + 20.0, "VREF": mirror.box.right + 22.0}
RIGHT = {"PG": width - 5.5, "PWRDNH": width - 2.0}
PG_JOG = (mirror.box.right + 1.0, (LOWER["A"] + UPPER["VREF"]) / 2)


# Routing: Metal2 along x, Metal3 along y, a Via2 wherever they join

def reach(port, y):
    """Metal3 from a port to the Metal2 track at y. A Metal2 port gets a Via2 where its label is."""
    if port.layer == M2:
        start = port.y
        via2(port.x, start)
    else:
        start = port.box.top - 0.3 if y > port.y else port.box.bottom + 0.3
    vwire(M3, port.x, start, y)
    via2(port.x, y)
    return port.x


def track(y, xs):
    hwire(M2, y, min(xs), max(xs))


def riser(x, y1, y2):
    """Metal3 between two Metal2 tracks."""
    vwire(M3, x, y1, y2)
    via2(x, y1)
    via2(x, y2)


pins = {}


def pin(name, layer, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    pins[name] = (layer, (x1, y1, x2, y2))
    label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)


# Upper channel, between mirror and replica
track(UPPER["KICK"], [reach(replica["NA"], UPPER["KICK"]), reach(mirror["NA"], UPPER["KICK"]),
                      reach(startup["KICK"], UPPER["KICK"])])
track(UPPER["PG"], [reach(replica["NB"], UPPER["PG"]), reach(mirror["PD"], UPPER["PG"]),
                    reach(mirror["PG"], UPPER["PG"]), PG_JOG[0]])
track(UPPER["PC"], [reach(replica["PC"], UPPER["PC"]), reach(mirror["PC"], UPPER["PC"])])
track(UPPER["SENSE"], [reach(replica["SENSE"], UPPER["SENSE"]), reach(startup["SENSE"], UPPER["SENSE"])])

# PWRDNH: the shifter's output up the right edge to the mirror's port and the start-up's Metal2 port
track(OVER_SHIFT["PWRDNH"], [reach(shift["PWRDNH"], OVER_SHIFT["PWRDNH"]), RIGHT["PWRDNH"]])
riser(RIGHT["PWRDNH"], OVER_SHIFT["PWRDNH"], startup["PWRDN"].y)
via2(RIGHT["PWRDNH"], UPPER["PWRDNH"])
hwire(M2, startup["PWRDN"].y, startup["PWRDN"].x, RIGHT["PWRDNH"])
track(UPPER["PWRDNH"], [reach(mirror["PWRDN"], UPPER["PWRDNH"]), RIGHT["PWRDNH"]])

# PG: the mirror's gate line to the shifter's detector, up the right edge past the trim cell and the
# leak canceller. It turns in below the upper channel and joins its track just right of the mirror,
# because the channel's PWRDNH track runs on to the right edge and would lie beside it unshielded.
track(OVER_SHIFT["PG"], [reach(shift["PG"], OVER_SHIFT["PG"]), RIGHT["PG"]])
riser(RIGHT["PG"], OVER_SHIFT["PG"], PG_JOG[1])
track(PG_JOG[1], [RIGHT["PG"], PG_JOG[0]])
riser(PG_JOG[0], PG_JOG[1], UPPER["PG"])

# AVDD: pin on the top edge on the start-up's Metal3 strap, which runs on down into the upper channel,
# to the mirror's left end and down the right-hand verticals to the lower channel and the column
vdd_x = startup["VDD"].x
vwire(M3, vdd_x, startup["VDD"].box.top - 0.3, height - PIN_DEPTH)
pin("AVDD", M3, vdd_x - WIDTH / 2, height - PIN_DEPTH, vdd_x + WIDTH / 2, height)
reach(startup["VDD"], UPPER["VDD"])
mirror_vdd_x = mirror.box.left - 0.8
hwire(M2, mirror["VDD"].y, mirror["VDD"].x, mirror_vdd_x)
riser(mirror_vdd_x, mirror["VDD"].y, UPPER["VDD"])
riser(RISERS["VDD"], LOWER["VDD"], UPPER["VDD"])
track(UPPER["VDD"], [mirror_vdd_x, vdd_x, RISERS["VDD"]])
riser(SIDE["VDD"], trim["VDD"].y, LOWER["VDD"])
hwire(M2, trim["VDD"].y, trim["VDD"].x, SIDE["VDD"])
reach(shift["VDD"], trim["VDD"].y)
track(LOWER["VDD"], [SIDE["VDD"], reach(leak["VDD"], LOWER["VDD"]), RISERS["VDD"]])

# VSS: pin on the left edge, every leaf's VSS, and the substrate ring at the ends
ring_left, ring_right = sum(RING) / 2, width - sum(RING) / 2
track(LOWER["VSS"], [PIN_DEPTH, reach(core["VSS"], LOWER["VSS"]), reach(leak["VSS"], LOWER["VSS"])])
pin("VSS", M2, 0.0, LOWER["VSS"] - WIDTH / 2, PIN_DEPTH, LOWER["VSS"] + WIDTH / 2)
track(UPPER["VSS"], [ring_left, reach(replica["VSS"], UPPER["VSS"])])
hwire(M2, mirror["VSS"].y, mirror["VSS"].x, ring_left)
for leaf in (startup, trim):
    hwire(M2, leaf["VSS"].y, leaf["VSS"].box.right - 0.3, ring_right, width=0.6)
for x, y in ((ring_left, LOWER["VSS"]), (ring_left, UPPER["VSS"]), (ring_left, mirror["VSS"].y),
             (ring_right, startup["VSS"].y), (ring_right, trim["VSS"].y)):
    via1(x, y)

# The shifter's VSS drops into the ring below it. Its Metal2 landing is larger than a via pad, which
# is under Metal2's minimum area.
ring_bottom = sum(RING) / 2
vss_x = shift["VSS"].x
vwire(M3, vss_x, ring_bottom, shift["VSS"].box.bottom + 0.3)
via2(vss_x, ring_bottom)
via1(vss_x, ring_bottom)
box(M2, vss_x - WIDTH / 2, ring_bottom - WIDTH / 2, vss_x + WIDTH / 2, ring_bottom + WIDTH / 2)

# VREF: pin on the right edge, the core's collector trunk of Q3, the leakage dummies and the mirror's output
track(LOWER["VREF"], [reach(core["VREF"], LOWER["VREF"]), reach(leak["VREF"], LOWER["VREF"]), RISERS["VREF"],
                      width - PIN_DEPTH])
riser(RISERS["VREF"], LOWER["VREF"], UPPER["VREF"])
track(UPPER["VREF"], [reach(mirror["VREF"], UPPER["VREF"]), RISERS["VREF"]])
pin("VREF", M2, width - PIN_DEPTH, LOWER["VREF"] - WIDTH / 2, width, LOWER["VREF"] + WIDTH / 2)

# A: the start-up's Metal3 port drops past the mirror's right end into the lower channel
track(LOWER["A"], [reach(core["A"], LOWER["A"]), reach(startup["A"], LOWER["A"])])

# B: the core's B and Q3B trunks, the leakage dummies, and the trim's B bus through SIDE
track(LOWER["B"], [reach(core["B"], LOWER["B"]), reach(core["Q3B"], LOWER["B"]), reach(leak["B"], LOWER["B"]),
                   SIDE["B"]])
riser(SIDE["B"], OVER_TRIM["B"], LOWER["B"])
track(OVER_TRIM["B"], [SIDE["B"], reach(trim["B"], OVER_TRIM["B"])])

# S0 to S2, F0, F1: the core's lanes leave its right side into SIDE and meet the trim's buses above it
for net in ["S0", "S1", "S2", "F0", "F1"]:
    lane = core[net]
    hwire(M2, lane.y, lane.box.right - 0.3, SIDE[net], width=LANE_WIDTH)
    riser(SIDE[net], lane.y, OVER_TRIM[net])
    track(OVER_TRIM[net], [SIDE[net], reach(trim[net], OVER_TRIM[net])])

# Control pins on the bottom edge, on the shifter's inputs, and its outputs up to the trim's inputs
for name in ["TRIM0", "TRIM1", "TRIM2", "FINE0", "FINE1"]:
    track(OVER_SHIFT[name], [reach(shift[name + "H"], OVER_SHIFT[name]), reach(trim[name], OVER_SHIFT[name])])
for name in ["TRIM0", "TRIM1", "TRIM2", "PWRDN", "FINE0", "FINE1", "DVDD"]:
    port = shift[name]
    pin_width = WIDTH if name == "DVDD" else 0.3
    vwire(M3, port.x, PIN_DEPTH, port.box.bottom + 0.3, width=pin_width)
    pin(name, M3, port.x - pin_width / 2, 0.0, port.x + pin_width / 2, PIN_DEPTH)

# Substrate ring
inner, outer = RING[1], RING[0]
ptap(outer, outer, width - outer, inner)
ptap(outer, height - inner, width - outer, height - outer)
ptap(outer, inner, inner, height - inner)
ptap(width - inner, inner, width - outer, height - inner)
box(BOUNDARY, 0.0, 0.0, width, height)

# No chip fill inside the macro: the matched arrays and the extracted netlist stay as drawn
for layer in NOFILL:
    box(layer, 0.0, 0.0, width, height)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {width:.2f} by {height:.2f} um, {width * height:.0f} um2")


# LEF abstract: a rectangle for each pin, and obstructions over the rest of each metal
PORTS = ["AVDD", "DVDD", "VSS", "VREF", "TRIM0", "TRIM1", "TRIM2", "PWRDN", "FINE0", "FINE1"]
DIRECTION = {"AVDD": "INOUT", "DVDD": "INOUT", "VSS": "INOUT", "VREF": "OUTPUT"}
USE = {"AVDD": "POWER", "DVDD": "POWER", "VSS": "GROUND"}


def rect(x1, y1, x2, y2):
    return f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"


lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO epigap", "  CLASS BLOCK ;",
         "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
for name in PORTS:
    layer, corners = pins[name]
    lines += [f"  PIN {name}", f"    DIRECTION {DIRECTION.get(name, 'INPUT')} ;",
              f"    USE {USE.get(name, 'SIGNAL')} ;", "    PORT", f"      LAYER {LEF_NAME[layer]} ;",
              "        " + rect(*corners), "    END", f"  END {name}"]

# One obstruction a layer over everything deeper than the pins, and each piece nearer the edge
inset = PIN_DEPTH + 0.5
deep = db.Box(grid(inset), grid(inset), grid(width - inset), grid(height - inset))
lines.append("  OBS")
for layer, name in LEF_NAME.items():
    drawn = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    if drawn.is_empty():
        continue
    for pin_layer, corners in pins.values():
        if pin_layer == layer:
            drawn -= db.Region(db.Box(*(grid(value) for value in corners)))
    pieces = [deep] + [piece.bbox() for piece in (drawn - db.Region(deep)).merged().each()]
    lines.append(f"    LAYER {name} ;")
    for piece in (piece.to_dtype(layout.dbu) for piece in pieces):
        lines.append("      " + rect(piece.left, piece.bottom, piece.right, piece.top))
lines += ["  END", "END epigap", "", "END LIBRARY", ""]
os.makedirs(os.path.dirname(LEF_OUTPUT), exist_ok=True)
with open(LEF_OUTPUT, "w") as lef:
    lef.write("\n".join(lines))
print(f"{LEF_OUTPUT}: {len(pins)} pins")
