"""Layout picture of a GDS."""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype, fill colour, name; drawn bottom to top
LAYERS = [
    ((64, 20), 0xd9d9a0, "nwell"),
    ((65, 20), 0x3cb44b, "diff"),
    ((65, 44), 0x3cb44b, "tap"),
    ((66, 20), 0xe6194b, "poly"),
    ((67, 20), 0xb080ff, "li1"),
    ((68, 20), 0x4363d8, "met1"),
    ((69, 20), 0xf58231, "met2"),
    ((70, 20), 0x42d4f4, "met3"),
    ((89, 44), 0x911eb4, "capm"),
    ((71, 20), 0xf032e6, "met4"),
]


def main(gds, png, width=1400):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise SystemExit(f"{gds}: expected one non-empty top cell, found {len(tops)}")
    top = tops[0]
    # the core is tall and narrow: turn it so that its height runs across the picture
    view_cell = layout.create_cell("view")
    view_cell.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view_cell.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        # solid device layers, hatched wells and metals (KLayout's stipples 0 solid, 2 and 5 hatches)
        props.dither_pattern = 0 if name in ("diff", "tap", "poly", "capm") else 5 if name == "nwell" else 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view_cell.dbbox()
    height = max(80, int(width * box.height() / box.width()) + 20)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px of {top.name} ({top.dbbox().width():.2f} x {top.dbbox().height():.2f} um)")


# needs a Python with the klayout module ($PYTHON_EXE); a missing or empty GDS fails
USAGE = "usage: layout_png.py LAYOUT.gds PICTURE.png  (the top cell, turned on its side, main layers only)"

if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(USAGE)
    main(sys.argv[1], sys.argv[2])
