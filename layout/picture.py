"""Layout picture of rx_path."""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers, bottom first, with their fill colours
LAYERS = [
    ((64, 20), 0x9ec5e8, "nwell"),
    ((65, 20), 0x2ca02c, "diff"),
    ((65, 44), 0x98df8a, "tap"),
    ((66, 20), 0xd62728, "poly"),
    ((67, 20), 0x9467bd, "li"),
    ((68, 20), 0x1f77b4, "met1"),
    ((69, 20), 0xe377c2, "met2"),
    ((70, 20), 0x17becf, "met3"),
    ((89, 44), 0xbcbd22, "capm"),
    ((71, 20), 0xff7f0e, "met4"),
]


def main(gds, png, width=900):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"picture: no top cell with shapes in {gds}")

    # set up an off-screen view with every hierarchy level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().top_cell().cell_index(), index)
    view.max_hier()

    # show only the listed layers
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    # keep the aspect ratio of the cell
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)
    print(f"picture: {png}, {width} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
