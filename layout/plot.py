# generates doc/BLOCK_layout.png from build/gds/BLOCK.gds: klayout -zz -r layout/plot.py [-rd block=integrator2]
import os

import pya

block = globals().get("block", "integrator1")

view = pya.LayoutView()
view.load_layout(f"build/gds/{block}.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# cuts and implants only blur the picture at this scale
shown = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_layer_properties(layers, node)
    layers.next()

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(f"doc/{block}_layout.png", 960, 600)
