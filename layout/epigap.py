"""Layout of the macro epigap from the drawn leaves: writes build/gds/epigap.gds and build/lef/epigap.lef."""

import os
import sys

import klayout.db as db

LEAF_GDS = "build/gds/epigap_{}.gds"
OUTPUT = "build/gds/epigap.gds"
LEF_OUTPUT = "build/lef/epigap.lef"

# GDS layers
ACTIV, GATPOLY, PSD, CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1 = (
    (1, 0), (5, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
    (125, 0), (126, 0))
POLYRES, RES, MIM = (128, 0), (24, 0), (36, 0)
BOUNDARY = (189, 4)
ACTIV_NOFILL = (1, 23)
NOFILL = [(5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
LABEL = {M2: (10, 25), M3: (30, 25)}
LEF_NAME = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TOPMETAL1: "TopMetal1"}

# Floorplan: leaves 3.5 um inside the edge, substrate ring in the outer 1.5 um
EDGE = 3.5
RING = (0.5, 1.5)
WIDTH, PITCH = 0.5, 1.0
LANE_WIDTH = 0.4
PIN_DEPTH = 2.0

# Supply straps on TopMetal1. A chip's TopMetal2 stripe crossing a strap needs 1.9 um of it for one
# TopVia2 (0.9 um cut, 0.5 um enclosure); 4.5 um takes two.
STRAP_WIDTH = 4.5
TOPMETAL1_SPACE = 1.64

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


def stack(x, y, bottom):
    """Vias from a Metal2, Metal3 or Metal4 wire up to a TopMetal1 strap. Pads that stand alone are
    drawn 0.6 um or more, over the minimum metal area."""
    if bottom == M2:
        via2(x, y)
        box(M3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    if bottom in (M2, M3):
        via(VIA3, M3, M4, x, y)
        box(M4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    via(VIA4, M4, M5, x, y)
    box(M5, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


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
        self.cell = cell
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

# Supply straps, right of the matched arrays. AVDD takes the shifter's MIM plate, which is on AVDD
# already, and runs up through the start-up's plate bar; DVDD and VSS follow towards the right edge.
plate = db.Region(shift.cell.begin_shapes_rec(layout.layer(*TOPMETAL1))).bbox().to_dtype(layout.dbu)
plate = plate.transformed(shift.trans)
STRAPS = {"AVDD": (plate.left, plate.right)}
for net in ["DVDD", "VSS"]:
    left = list(STRAPS.values())[-1][1] + TOPMETAL1_SPACE
    STRAPS[net] = (left, left + STRAP_WIDTH)
STRAP_X = {net: sum(ends) / 2 for net, ends in STRAPS.items()}
if STRAPS["AVDD"][0] < max(core.box.right, mirror.box.right, replica.box.right):
    sys.exit("the AVDD strap would cross a matched array")
if STRAPS["VSS"][1] > width - TOPMETAL1_SPACE / 2:
    sys.exit("the VSS strap does not fit inside the macro")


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
    pins.setdefault(name, []).append((layer, (x1, y1, x2, y2)))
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
track(UPPER["VDD"], [mirror_vdd_x, vdd_x, RISERS["VDD"], STRAP_X["AVDD"]])
stack(STRAP_X["AVDD"], UPPER["VDD"], M2)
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
for leaf in (startup, trim):
    stack((RIGHT["PG"] + RIGHT["PWRDNH"]) / 2, leaf["VSS"].y, M2)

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

# DVDD: Metal4 under the AVDD strap, from the pin's Metal3 between the ring and the shifter
jumper_y = (RING[1] + EDGE) / 2
via(VIA3, M3, M4, shift["DVDD"].x, jumper_y)
hwire(M4, jumper_y, shift["DVDD"].x, STRAP_X["DVDD"])
stack(STRAP_X["DVDD"], jumper_y, M4)

# Supply straps over the whole height, and clear of the leaves' own TopMetal1 but the two AVDD plates
plates = db.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL1))).merged()
for net, (left, right) in STRAPS.items():
    strap = db.Box(grid(left), 0, grid(right), grid(height))
    if net != "AVDD" and plates.interacting(db.Region(strap).sized(grid(TOPMETAL1_SPACE) - 1)).count():
        sys.exit(f"the {net} strap comes too near a leaf's TopMetal1")
    pins.setdefault(net, []).insert(0, (TOPMETAL1, (left, 0.0, right, height)))
    box(TOPMETAL1, left, 0.0, right, height)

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

# Magic reads the Activ marker as obstructed active wherever no Activ is drawn, which wipes out
# poly wires, resistor bodies and npn emitters in the extraction. The Activ marker therefore
# leaves holes over them, where the filler's spacing to GatPoly and Activ keeps fill out anyway.
devices = db.Region()
for layer in [(5, 0), (128, 0), (1, 20), (26, 0), (33, 0)]:
    devices += db.Region(top.begin_shapes_rec(layout.layer(*layer)))
outline = db.Region(db.Box(0, 0, grid(width), grid(height)))
top.shapes(layout.layer(*ACTIV_NOFILL)).insert(outline - devices.merged())

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {width:.2f} by {height:.2f} um, {width * height:.0f} um2")


# Antenna figures for the LEF, from the connectivity of the flattened macro. As in the kit's LVS,
# poly under a resistor marker is a resistor body and no wire, and a TopVia1 inside a MIM reaches
# the capacitor's top plate, not Metal5.
flat = layout.dup()
flat_top = flat.cell(top.name)
flat_top.flatten(-1, True)
netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))


def drawn_layer(spec):
    return netlist.make_layer(flat.layer(*spec), f"{spec[0]}_{spec[1]}")


activ, gatpoly, psd = drawn_layer(ACTIV), drawn_layer(GATPOLY), drawn_layer(PSD)
resistors = drawn_layer(POLYRES) + drawn_layer(RES)
gates = (gatpoly & activ) - resistors
diffusion = activ - gatpoly
conductors = {
    "poly": gatpoly - resistors,
    "nsd": (diffusion - psd).interacting(gates),
    "psd": (diffusion & psd).interacting(gates),
}
top_via = drawn_layer(TOPVIA1) - drawn_layer(MIM)
for name, region in [*conductors.items(), ("top_via", top_via)]:
    netlist.register(region, name)
wiring = {spec: drawn_layer(spec) for spec in (CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPMETAL1)}
wiring[TOPVIA1] = top_via
order = [CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1]
for region in [*conductors.values(), *wiring.values()]:
    netlist.connect(region)
for region in conductors.values():
    netlist.connect(region, wiring[CONT])
for lower, upper in zip(order, order[1:]):
    netlist.connect(wiring[lower], wiring[upper])
netlist.extract_netlist()

activ_flat = db.Region(flat_top.begin_shapes_rec(flat.layer(*ACTIV)))


def net_of(name):
    layer, (x1, y1, x2, y2) = pins[name][-1]
    return netlist.probe_net(wiring[layer], db.DPoint((x1 + x2) / 2, (y1 + y2) / 2))


ANTENNA = {}
for name in ["TRIM0", "TRIM1", "TRIM2", "FINE0", "FINE1", "PWRDN"]:
    area = (netlist.shapes_of_net(net_of(name), conductors["poly"], True) & activ_flat).area() * layout.dbu ** 2
    ANTENNA[name] = ("ANTENNAGATEAREA", area)
net = net_of("VREF")
area = sum(netlist.shapes_of_net(net, conductors[kind], True).area() for kind in ("nsd", "psd")) * layout.dbu ** 2
ANTENNA["VREF"] = ("ANTENNADIFFAREA", area)
for name, (kind, area) in ANTENNA.items():
    if area <= 0:
        sys.exit(f"{name}: no {kind} found")
    print(f"{name}: {kind} {area:.4f} um2")


# LEF abstract: the supply straps and the edge tabs as pins, a rectangle for each signal pin, and
# obstructions over the rest of each metal. TopMetal2 is left free for a chip's grid.
PORTS = ["AVDD", "DVDD", "VSS", "VREF", "TRIM0", "TRIM1", "TRIM2", "PWRDN", "FINE0", "FINE1"]
DIRECTION = {"AVDD": "INOUT", "DVDD": "INOUT", "VSS": "INOUT", "VREF": "OUTPUT"}
USE = {"AVDD": "POWER", "DVDD": "POWER", "VSS": "GROUND"}


def rect(x1, y1, x2, y2):
    return f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"


lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO epigap", "  CLASS BLOCK ;",
         "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
for name in PORTS:
    lines += [f"  PIN {name}", f"    DIRECTION {DIRECTION.get(name, 'INPUT')} ;",
              f"    USE {USE.get(name, 'SIGNAL')} ;"]
    if name in ANTENNA:
        lines.append(f"    {ANTENNA[name][0]} {ANTENNA[name][1]:.4f} ;")
    for layer, corners in pins[name]:
        lines += ["    PORT", f"      LAYER {LEF_NAME[layer]} ;", "        " + rect(*corners), "    END"]
    lines.append(f"  END {name}")

# One obstruction a layer over everything deeper than the pins, less the straps, and each piece
# nearer the edge
inset = PIN_DEPTH + 0.5
deep = db.Region(db.Box(grid(inset), grid(inset), grid(width - inset), grid(height - inset)))
lines.append("  OBS")
for layer, name in LEF_NAME.items():
    drawn = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    if drawn.is_empty():
        continue
    ports = db.Region([db.Box(*(grid(value) for value in corners))
                       for shapes in pins.values() for pin_layer, corners in shapes if pin_layer == layer])
    inner = (deep - ports).merged().decompose_trapezoids_to_region()
    outer = ((drawn - ports) - deep).merged()
    pieces = [piece.bbox() for piece in inner.each()] + [piece.bbox() for piece in outer.each()]
    if not all(piece.is_box() for piece in inner.each()):
        sys.exit(f"the {name} obstruction is no set of rectangles")
    lines.append(f"    LAYER {name} ;")
    for piece in (piece.to_dtype(layout.dbu) for piece in pieces):
        lines.append("      " + rect(piece.left, piece.bottom, piece.right, piece.top))
lines += ["  END", "END epigap", "", "END LIBRARY", ""]
os.makedirs(os.path.dirname(LEF_OUTPUT), exist_ok=True)
with open(LEF_OUTPUT, "w") as lef:
    lef.write("\n".join(lines))
print(f"{LEF_OUTPUT}: {len(pins)} pins")
