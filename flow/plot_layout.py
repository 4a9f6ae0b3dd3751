# Sequencer layout plot

import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

# Show Metal1 to TopMetal1, the top first, because KLayout paints the first entry on top
colours = {
    (126, 0): 0x905030,
    (67, 0): 0x808080,
    (50, 0): 0xC08020,
    (30, 0): 0x20A0A0,
    (10, 0): 0xA060C0,
    (8, 0): 0x4060D0,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
layout = view.cellview(index).layout()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    if layout.find_layer(layer, datatype) is None:
        continue
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if (layer, datatype) == (126, 0) else 5
    properties.width = 2 if (layer, datatype) == (126, 0) else 1
    view.insert_layer(view.end_layers(), properties)

# Outline the block and its cells without a fill
if layout.find_layer(189, 4) is not None:
    outline = lay.LayerPropertiesNode()
    outline.source = "189/4@1"
    outline.frame_color = 0x303030
    outline.dither_pattern = 1
    outline.width = 2
    view.insert_layer(view.end_layers(), outline)

# Render the whole block
view.max_hier()
view.zoom_fit()
print(f"writing {target}")
view.save_image(target, 700, 700)
