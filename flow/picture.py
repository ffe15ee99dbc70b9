import os

import pya

# the power grid's two top metals and the density fill would cover the
# routing below them
HIDDEN = ("TopMetal1", "TopMetal2", "TopVia1", "TopVia2")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2", True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
for layer in view.each_layer():
    if layer.name.startswith(HIDDEN) or layer.name.endswith(".filler"):
        layer.visible = False
view.zoom_fit()
view.save_image(png, 800, 800)
