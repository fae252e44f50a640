# run as: klayout -zz -r layout/png.py -rd gds=build/layout/CELL.gds -rd png=doc/layout_CELL.png
import os

import pya

width = int(globals().get("width", 900))
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width()) + 40
view.zoom_box(box.enlarged(0.5, 0.5))
view.save_image(png, width, height)
print(f"made {png} ({width} x {height} pixels) from {gds}")
