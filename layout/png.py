# ==============================================================================
# png.py  small pictures of the drawn cells
# ==============================================================================

import sys

import klayout.lay as lay

# Routing layers filled, capacitor layers as outlines over the rows
HOLLOW = {(36, 0), (67, 0), (126, 0)}
SHOWN = {
    (1, 0): "#80a080", (5, 0): "#d04040", (8, 0): "#4060ff", (10, 0): "#e0a020",
    (30, 0): "#20b0b0", (50, 0): "#b040b0", (67, 0): "#909090", (36, 0): "#f08080",
    (126, 0): "#c0c040", (128, 0): "#ff8000", (14, 0): "#a0a0ff",
}

gds, png, size = sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, False)
view.clear_layers()
layout = view.active_cellview().layout()
for (layer, datatype), colour in SHOWN.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 1 if (layer, datatype) in HOLLOW else 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(size * box.height() / box.width())
view.save_image(png, size, height)
