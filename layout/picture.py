# Generates doc/preamp_layout.png and doc/strongarm_layout.png from build/gds (make layout-png)
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = 800

for name in ("preamp", "strongarm"):
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", name + ".gds"), False)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(os.path.join(ROOT, "doc", name + "_layout.png"), WIDTH, height)
