# Layout pictures for the documents

import sys

import klayout.lay as lay

# Drawn layers and colours of each picture; KLayout paints the first entry on top
STYLES = {
    "core": {
        "layers": [(1, 0, 0x40A040), (5, 0, 0xD04040), (8, 0, 0x4060D0), (10, 0, 0xA060C0),
                   (30, 0, 0x20A0A0), (50, 0, 0xC08020), (67, 0, 0x808080), (36, 0, 0xE0C040),
                   (126, 0, 0x905030), (134, 0, 0x303030)],
        "size": (1400, 220),
        "only_listed": False,
        "outline": False,
    },
    "block": {
        "layers": [(126, 0, 0x905030), (67, 0, 0x808080), (50, 0, 0xC08020), (30, 0, 0x20A0A0),
                   (10, 0, 0xA060C0), (8, 0, 0x4060D0)],
        "size": (700, 700),
        "only_listed": True,
        "outline": True,
    },
}


def main(argv):
    if len(argv) != 4 or argv[1] not in STYLES:
        print(f"usage: plot_layout.py {'|'.join(STYLES)} SOURCE_GDS TARGET_PNG", file=sys.stderr)
        return 2
    style, source, target = STYLES[argv[1]], argv[2], argv[3]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    if style["only_listed"]:
        view.clear_layers()

    # add each drawn layer the layout has; TopMetal1 solid and wider on a routed block
    for layer, datatype, colour in style["layers"]:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        top_metal = style["outline"] and (layer, datatype) == (126, 0)
        properties.dither_pattern = 1 if top_metal else 5
        if style["outline"]:
            properties.width = 2 if top_metal else 1
        view.insert_layer(view.end_layers(), properties)

    # outline the block and its cells without a fill
    if style["outline"] and layout.find_layer(189, 4) is not None:
        outline = lay.LayerPropertiesNode()
        outline.source = "189/4@1"
        outline.frame_color = 0x303030
        outline.dither_pattern = 1
        outline.width = 2
        view.insert_layer(view.end_layers(), outline)

    # render the whole cell
    view.max_hier()
    view.zoom_fit()
    print(f"writing {target}")
    view.save_image(target, *style["size"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
