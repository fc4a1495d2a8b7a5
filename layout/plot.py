import os

import pya

view = pya.LayoutView()
view.load_layout("build/gds/lilcap_core.gds", True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/lilcap_core.png", 1000, 900)
