"""stack layout picture"""

# run as: klayout -zz -r layout/picture.py -rd gds=build/gds/stack.gds -rd png=doc/stack_layout.png
import os

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# wells, diffusion, poly, the upper metals and the MIM layer; the finger straps on li and
# metal 1 are too fine for the picture
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LYP)
view.max_hier()
for layer in view.each_layer():
    shown = (layer.source_layer, layer.source_datatype) in SHOWN
    layer.visible = shown
    if shown:
        layer.dither_pattern = 1 if layer.source_layer in (64, 65, 66) else 5
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 640)
