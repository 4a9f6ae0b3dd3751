# ca_core layout plot

import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

# Show the drawn layers with a few clear colours
colours = {
    (1, 0): 0x40A040,
    (5, 0): 0xD04040,
    (8, 0): 0x4060D0,
    (10, 0): 0xA060C0,
    (30, 0): 0x20A0A0,
    (50, 0): 0xC08020,
    (67, 0): 0x808080,
    (36, 0): 0xE0C040,
    (126, 0): 0x905030,
    (134, 0): 0x303030,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
layout = view.cellview(index).layout()
for (layer, datatype), colour in colours.items():
    if layout.find_layer(layer, datatype) is None:
        continue
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)

# Render the whole cell
view.max_hier()
view.zoom_fit()
print(f"writing {target}")
view.save_image(target, 1400, 220)
