import os
import sys

import pya

gds, png = sys.argv[1:3]
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(properties):
    sys.exit(f"error: {properties}: no such file")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 660)
