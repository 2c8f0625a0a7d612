# klayout -zz -r layout/render.py -rd gds=build/layout/bias.gds -rd png=doc/layout_bias.png
import os

import pya

props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 1000
view.save_image(png, int(height * box.width() / box.height()) + 20, height)
