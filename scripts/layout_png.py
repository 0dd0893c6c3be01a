import sys

import klayout.lay as lay

# layer, datatype, colour, stipple
LAYERS = [
    (64, 20, 0xa0a0ff, 1),
    (65, 20, 0x30b030, 2),
    (65, 44, 0x90d090, 2),
    (66, 20, 0xe03030, 5),
    (67, 20, 0xa060ff, 9),
    (68, 20, 0x4080ff, 9),
    (69, 20, 0xff60b0, 10),
    (70, 20, 0x20c0c0, 11),
    (71, 20, 0xe0a020, 12),
    (89, 44, 0x806040, 13),
]


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    view.save_image_with_options(png, width, int(width * box.height() / box.width()),
                                 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
