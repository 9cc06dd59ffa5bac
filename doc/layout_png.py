"""Pictures of the drawn core, the drawn macro and the macro in the filled test tile for the README: doc/img/ from build/gds."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# The tile's picture shows the macro (at 288.25, 307.70 um) with 60 um of the chip's fill around it
PICTURES = [("build/gds/epigap_core.gds", "doc/img/epigap_core.png", 900, 560, None),
            ("build/gds/epigap.gds", "doc/img/epigap.png", 640, 530, None),
            ("build/gds/epigap_tile.gds", "doc/img/epigap_fill.png", 520, 460,
             db.DBox(228.25, 247.70, 571.75, 552.30))]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for gds, png, width, height, window in PICTURES:
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing: run make gds first")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    if window is None:
        view.zoom_fit()
    else:
        view.zoom_box(window)
    view.save_image(png, width, height)
    print(f"wrote {png}")
