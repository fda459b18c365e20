"""Layout picture"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour and stipple index, drawn in this order
LAYERS = [
    ((31, 0), 0xdddddd, 0),   # NWell
    ((1, 0), 0x33aa33, 0),    # Activ
    ((5, 0), 0xcc3333, 0),    # GatPoly
    ((8, 0), 0x3355cc, 1),    # Metal1
    ((10, 0), 0x7755cc, 1),   # Metal2
    ((30, 0), 0x22aaaa, 1),   # Metal3
    ((50, 0), 0xaa8822, 1),   # Metal4
    ((67, 0), 0x888888, 1),   # Metal5
    ((36, 0), 0xee9933, 0),   # MIM
    ((126, 0), 0x666666, 2),  # TopMetal1
]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py LAYOUT.gds CELL OUT.png")
    gds, cell, png = sys.argv[1:]

    # load the layout and check that the cell is in it
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        sys.exit(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)

    # show only the main layers, filled
    view.clear_layers()
    for (number, datatype), colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # keep the picture small enough to commit
    box = layout.cell(cell).dbbox()
    width = 1000
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), True)
    print(f"layout_png: {cell} ({box.width():.1f} x {box.height():.1f} um) drawn in {png}")


if __name__ == "__main__":
    main()
