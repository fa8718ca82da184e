import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
width = int(globals().get("width", 2400))
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 0, 0, box, False)
