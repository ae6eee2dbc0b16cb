# klayout -zz -rd gds=... -rd png=... -r layout/render.py
import os

import pya

GDS = globals().get("gds", "build/gds/qc_int1.gds")
PNG = globals().get("png", "doc/qc_int1_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(PNG, 660, 960)
