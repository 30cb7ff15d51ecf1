"""PNG of a drawn cell, rendered by KLayout with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

# solid fills keep the file small; the implant and marker layers only hide the devices
hidden = {"pSD", "nSD", "EXTBlock", "HeatTrans", "HeatRes", "Substrate", "TEXT", "nBuLay", "Vmim"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.dither_pattern = 0
    properties.visible = properties.name.split(".")[0] not in hidden
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(target, 1400, 860)
