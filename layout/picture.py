# P-channel driver picture
# Run with klayout -zz -r layout/picture.py from the project's root after layout/pdrv.py.

import os

import pya

GDS = "build/gds/pdrv.gds"
PNG = "doc/pdrv_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Open the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide the PCells' text and thermal marker layers
hidden = {(63, 0), (51, 0), (52, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

# Write a small picture of the whole cell
view.zoom_fit()
view.save_image(PNG, 1400, 560)
print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")
