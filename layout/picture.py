import os
import sys

import klayout.lay as lay

# GDS PNG WIDTH [HEIGHT]; without a height the cell keeps its own aspect
gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

if len(sys.argv) > 4:
    height = int(sys.argv[4])
else:
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(width * box.height() / box.width()))
view.save_image(png, width, height)
