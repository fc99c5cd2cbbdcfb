# Core layout picture
import os
import sys

import pya

gds = os.environ.get("GDS", "build/layout/core.gds")
png = os.environ.get("PNG", "doc/img/core_layout.png")
tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech"

if not os.path.isfile(gds):
    sys.exit(f"render: no layout at {gds}")

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(tech + "/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Write a small picture
view.save_image(png, 720, 720)
print(f"render: wrote {png} from {gds}")
