"""Picture of the drawn core for the README: doc/img/epigap_core.png from build/gds."""

import os
import sys

import klayout.lay as lay

GDS = "build/gds/epigap_core.gds"
PNG = "doc/img/epigap_core.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"{GDS} is missing: run make gds first")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 560)
print(f"wrote {PNG}")
