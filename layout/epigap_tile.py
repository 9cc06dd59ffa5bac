"""Density test tile: writes build/gds/epigap_tile.gds, the macro filled inside an 800 um seal ring (run from the project root with $PYTHON_EXE)."""

import os
import re
import subprocess
import sys

import klayout.db as db

PDK_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
PDK_PYTHON = os.path.join(PDK_TECH, "python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

MACRO = "build/gds/epigap.gds"
FRAME = "build/tmp/epigap_tile_frame.gds"
OUTPUT = "build/gds/epigap_tile.gds"
FILLER = os.path.join(PDK_TECH, "tech/scripts/filler.py")
FILLER_TIMEOUT = 600

SIZE = 800.0
FILL_LAYERS = [1, 5, 8, 10, 30, 50, 67, 126, 134]
FILL = 22

if not os.path.isfile(MACRO):
    sys.exit(f"{MACRO} is missing: build the macro first")
if not os.path.isfile(FILLER):
    sys.exit(f"the kit's filler {FILLER} is missing")

layout = db.Layout()
layout.dbu = 0.001
layout.read(MACRO)
macro = layout.cell("epigap")
top = layout.create_cell("epigap_tile")

# Seal ring
# The PCell's w and l are the ring's inside; the EdgeSeal boundary (39/4) lies edgeBox further out
# on each side, and the density deck takes that boundary as the chip area.
library = db.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration("sealring")
defaults = {spec.name: spec.default for spec in declaration.get_parameters()}
edge_box = float(re.sub("[a-zA-Z]+", "", defaults["edgeBox"]))
inside = f"{SIZE - 2 * edge_box:g}u"

# While it is drawn, the kit's seal ring asks git for the kit's version and frees some boxes twice.
# Both only print, so the output is muted for that call and the ring's extent is checked instead.
sys.stdout.flush()
saved = [os.dup(1), os.dup(2)]
with open(os.devnull, "w") as null:
    os.dup2(null.fileno(), 1)
    os.dup2(null.fileno(), 2)
    try:
        ring = layout.create_cell("sealring", "SG13_dev", {"l": inside, "w": inside})
    finally:
        sys.stdout.flush()
        sys.stderr.flush()
        for descriptor, copy in enumerate(saved, start=1):
            os.dup2(copy, descriptor)
            os.close(copy)
top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
if ring.dbbox() != db.DBox(0, 0, SIZE, SIZE):
    sys.exit(f"seal ring spans {ring.dbbox()}, not 0 to {SIZE:g} um")

# Macro in the middle, on the 5 nm grid
outline = macro.dbbox()
x = round((SIZE - outline.width()) / 2 / 0.005) * 0.005 - outline.left
y = round((SIZE - outline.height()) / 2 / 0.005) * 0.005 - outline.bottom
top.insert(db.DCellInstArray(macro.cell_index(), db.DTrans(x, y)))

os.makedirs(os.path.dirname(FRAME), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(FRAME, options)

# Kit's filler
# filler.py finds its fill macros through $PDK, which on this machine names another kit.
if os.path.exists(OUTPUT):
    os.remove(OUTPUT)
environment = dict(os.environ, PDK="ihp-sg13g2")
command = ["klayout", "-zz", "-r", FILLER, "-rd", f"output_file={OUTPUT}", FRAME]
try:
    run = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=FILLER_TIMEOUT)
except subprocess.TimeoutExpired:
    sys.exit(f"the kit's filler did not finish within {FILLER_TIMEOUT} s")
if run.returncode != 0 or not os.path.isfile(OUTPUT):
    sys.exit(f"the kit's filler failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")

filled = db.Layout()
filled.read(OUTPUT)
tile = filled.cell("epigap_tile")
counts = []
for number in FILL_LAYERS:
    index = filled.find_layer(number, FILL)
    counts.append(0 if index is None else db.Region(tile.begin_shapes_rec(index)).count())
if sum(counts) == 0:
    sys.exit(f"{OUTPUT}: the kit's filler placed nothing")
print(f"{OUTPUT}: {SIZE:g} by {SIZE:g} um, macro at ({x:.3f}, {y:.3f}) um, {sum(counts)} fill shapes")
