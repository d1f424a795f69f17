# makes doc/cdac2_layout.png from the built GDS:
#   klayout -zz -r layout/png.py -rd gds=build/layout/cdac2.gds -rd png=doc/cdac2_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 380)
