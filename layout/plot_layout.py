# Picture of the drawn array: klayout -zz -r layout/plot_layout.py [-rd gds=...] [-rd out=...]
import os

import pya

gds = globals().get("gds", "build/layout/dac_array.gds")
out = globals().get("out", "doc/plots/dac_array_layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# the layers that tell the floorplan; implants, cuts and fill marks only blur it at this scale
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (30, 0), (50, 0), (67, 0), (126, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image_with_options(out, 900, 1400, 0, 0, 0, pya.DBox(), False)
print(f"plot_layout: wrote {out}")
