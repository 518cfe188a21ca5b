"""Picture of the drawn int1 for the documents: python3 layout/plot.py build/layout/int1.gds doc/int1_layout.png"""

import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (65, 20): "#40a040", (66, 20): "#d02020", (67, 20): "#a080c0", (68, 20): "#2060c0",
    (69, 20): "#e06040", (70, 20): "#4090ff", (89, 44): "#ff9020", (71, 20): "#30b030",
    (72, 20): "#b020b0", (64, 20): "#c0c0a0",
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        colour = COLOURS.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour:
            properties.fill_color = properties.frame_color = int(colour[1:], 16)
            properties.dither_pattern = 5
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(png, 1200, 1000)


if __name__ == "__main__":
    main(*sys.argv[1:3])
