"""A PNG of a drawn cell with the kit's layer colours: klayout -zz -rd gds=GDS -rd png=PNG -r layout/picture.py"""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
# layers left out of the picture: markers, texts and pins, which hide the wiring
HIDDEN = {(63, 0), (51, 0), (52, 0), (26, 0), (189, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype in (2, 25):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 560)
