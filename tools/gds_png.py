import argparse
import sys

import klayout.lay as lay

# sky130 layer, datatype, colour and stipple, drawn bottom to top; via3 is left out
# because the cuts under every top plate hide the plate
LAYERS = {
    "mim": [
        ("met3", 70, 20, 0x3050c0, 0),
        ("capm", 89, 44, 0xe0b040, 0),
        ("met4", 71, 20, 0x208040, 5),
    ],
    # transistor cells; via and contact cuts are left out, they only darken the picture
    "all": [
        ("nwell", 64, 20, 0xd8d8f8, 0),
        ("diff", 65, 20, 0x40a040, 0),
        ("tap", 65, 44, 0x90c890, 0),
        ("poly", 66, 20, 0xc03030, 0),
        ("met1", 68, 20, 0x3060ff, 5),
        ("met2", 69, 20, 0xe08020, 9),
        ("met3", 70, 20, 0x20a0a0, 9),
        ("capm", 89, 44, 0xe0b040, 0),
        ("met4", 71, 20, 0x208040, 5),
    ],
}


def render(gds, png, size, layers="mim"):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS[layers]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    parser.add_argument("--layers", choices=sorted(LAYERS), default="mim")
    options = parser.parse_args(arguments)
    render(options.gds, options.png, options.size, options.layers)


if __name__ == "__main__":
    main(sys.argv[1:])
