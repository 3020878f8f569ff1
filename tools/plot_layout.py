# usage: klayout -zz -r tools/plot_layout.py -rd gds=build/gds/replica.gds -rd png=doc/layout_replica.png
# (make layout-png does this for every drawn block; needs $PDK_ROOT for the kit's colours)
import os
import sys

import pya

WIDTH = 900

# text, heat, substrate, extraction and resistor markers, which would hide the devices
HIDDEN = {63, 51, 52, 40, 111, 24}

try:
    source, target = gds, png
except NameError:
    sys.exit("usage: klayout -zz -r tools/plot_layout.py -rd gds=BLOCK.gds -rd png=OUT.png")

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer in HIDDEN:
        properties = node.dup()
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

view.zoom_fit()
box = view.box()
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image_with_options(target, WIDTH, height, 0, 0, 0, pya.DBox(), False)
print(f"wrote {target} ({os.path.getsize(target)} bytes)")
