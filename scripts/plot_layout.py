import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour and whether the layer is drawn filled
LAYERS = [
    (64, 20, "#c8e6c9", False),   # nwell
    (65, 20, "#2e7d32", True),    # diff
    (65, 44, "#1b5e20", True),    # tap
    (66, 20, "#d32f2f", True),    # poly
    (66, 13, "#ff9800", True),    # poly resistor
    (67, 20, "#8e24aa", True),    # li
    (68, 20, "#1e88e5", True),    # met1
    (69, 20, "#e91e63", True),    # met2
    (70, 20, "#00897b", True),    # met3
    (89, 44, "#fdd835", True),    # capm
    (71, 20, "#6d4c41", True),    # met4
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None, help="top cell, default the GDS's only top cell")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    options = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(options.gds, True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if options.cell:
        top = layout.cell(options.cell)
        if top is None:
            print(f"plot_layout: no cell {options.cell} in {options.gds}", file=sys.stderr)
            return 1
    elif len(tops) == 1:
        top = tops[0]
    else:
        print(f"plot_layout: {options.gds} has {len(tops)} top cells, name one with --cell", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    view.clear_layers()
    for layer, datatype, colour, filled in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0 if filled else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    box = top.dbbox()
    height = int(options.width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(options.png, options.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
