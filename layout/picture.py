"""PNG of a layout in the kit's layer colours (python3 picture.py IN.gds OUT.png)."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1400

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.save_image_with_options(sys.argv[2], WIDTH, round(WIDTH * box.height() / box.width()), 0, 0, 0, box, False)
