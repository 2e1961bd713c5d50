# ----------------------------------------------------------------------
# layout_plot.py   PNG plot of a layout for the datasheets
# ----------------------------------------------------------------------
#
# Usage: $PYTHON_EXE doc/layout_plot.py LAYOUT.gds OUT.png [WIDTH]

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype: fill colour, stipple
LAYERS = {
    (64, 20): (0x9bd49b, 5),   # nwell
    (65, 20): (0x2e9e2e, 5),   # diff
    (66, 20): (0xd42a2a, 5),   # poly
    (67, 20): (0x8a4fd4, 5),   # li1
    (68, 20): (0x2a4fd4, 5),   # met1
    (69, 20): (0xd42ad4, 5),   # met2
    (70, 20): (0x2ab8b8, 5),   # met3
    (71, 20): (0xc88a1e, 5),   # met4
    (72, 20): (0x8c8c8c, 5),   # met5
    (64, 18): (0xb8b82a, 1),   # dnwell
    (89, 44): (0x6e3a2a, 1),   # capm
}


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_plot.py LAYOUT.gds OUT.png [WIDTH]")
    source, out = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1200

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()

    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        key = (info.layer, info.datatype)
        if key not in LAYERS:
            continue
        colour, stipple = LAYERS[key]
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(out, width, height)


if __name__ == "__main__":
    main()
