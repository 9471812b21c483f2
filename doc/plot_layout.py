# Draws the coarse array's GDS into doc/igl_coarse_array.png
# usage: klayout -zz -r doc/plot_layout.py (from the project root, after make layout)

import os
import pya

gds = "build/layout/igl_coarse_array.gds"
png = "doc/igl_coarse_array.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# markers that only repeat the drawn layers would hide the devices
hidden = {(44, 0), (14, 0), (7, 21), (189, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 1400, 560)
