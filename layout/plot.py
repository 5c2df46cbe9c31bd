"""Layout plot of a GDS file: the sensor core, the OTA, or the routed decimator."""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers of sky130 (GDS layer, datatype), bottom first, with fill colour and dither pattern
LAYERS = [
    ((64, 20), "nwell", 0xd8d8f0, 1),
    ((65, 20), "diff", 0x40b040, 1),
    ((65, 44), "tap", 0x208020, 1),
    ((66, 20), "poly", 0xd03030, 1),
    ((67, 20), "li1", 0x8080ff, 5),
    ((68, 20), "met1", 0x3050d0, 5),
    ((69, 20), "met2", 0xd040d0, 9),
    ((70, 20), "met3", 0x20a0a0, 9),
    ((89, 44), "capm", 0xc08020, 9),
    ((71, 20), "met4", 0x808000, 9),
]


def main(gds, png, width=1000, height=800):
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()

    # show only the drawn layers above, in their order
    view.clear_layers()
    for (layer, datatype), name, colour, pattern in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: plot.py LAYOUT.gds PLOT.png [WIDTH HEIGHT]")
    main(sys.argv[1], sys.argv[2], *(int(size) for size in sys.argv[3:]))
