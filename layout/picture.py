# ------------------------------------------------------------------------------
# picture.py       PNG view of the drawn vco_core
# ------------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers only, so that implants and markers do not hide the devices
LAYERS = {
    (64, 20): "#80a0ff",   # nwell
    (65, 20): "#40c040",   # diffusion
    (66, 20): "#ff4040",   # poly
    (67, 20): "#a060ff",   # li1
    (68, 20): "#4080ff",   # met1
    (69, 20): "#ff80c0",   # met2
    (70, 20): "#40e0e0",   # met3
    (71, 20): "#e0c040",   # met4
    (89, 44): "#808080",   # capm
}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
for (layer, datatype), colour in LAYERS.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)
# image in the layout's own proportions, 800 pixels on the long side
box = view.active_cellview().cell.dbbox()
scale = 800 / max(box.width(), box.height())
view.zoom_fit()
view.save_image(png, int(box.width() * scale) + 40, int(box.height() * scale) + 40)
