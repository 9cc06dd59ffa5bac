"""Pictures of the drawn core and the drawn macro for the README: doc/img/ from build/gds."""

import os
import sys

import klayout.lay as lay

PICTURES = [("build/gds/epigap_core.gds", "doc/img/epigap_core.png", 900, 560),
            ("build/gds/epigap.gds", "doc/img/epigap.png", 640, 530)]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for gds, png, width, height in PICTURES:
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing: run make gds first")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")
