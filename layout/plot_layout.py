"""Draws a cell of a GDS file to a PNG: plot_layout.py GDS CELL PNG. Needs KLayout's Python module."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
LONG_ASPECT = 4.0
ZOOM_FRACTION = 0.1
MIM_CUT = (129, 0)


def render(view, box, height):
    return view.get_pixels_with_options(WIDTH, height, 1, 1, 0.0, box)


def main(gds, cell_name, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    # The MIM cuts are left out: drawn at this scale they are noise and double the file's size.
    layout = db.Layout()
    layout.read(gds)
    cuts = layout.find_layer(MIM_CUT[0], MIM_CUT[1])
    if cuts is not None:
        layout.delete_layer(cuts)
    index = view.show_layout(layout, True)
    cellview = view.cellview(index)
    cell = cellview.layout().cell(cell_name)
    if cell is None:
        sys.exit(f"plot_layout: no cell {cell_name} in {gds}")
    cellview.cell = cell
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()

    box = cell.dbbox()
    height = max(40, round(WIDTH * box.height() / box.width()))
    pixels = render(view, box, height)

    # A long cell is shown whole, with its left end enlarged below it.
    if box.width() > LONG_ASPECT * box.height():
        end = db.DBox(box.left, box.bottom, box.left + ZOOM_FRACTION * box.width(), box.top)
        zoom_height = round(WIDTH * end.height() / end.width())
        zoom = render(view, end, zoom_height)
        spacer = lay.PixelBuffer(WIDTH, 12)
        spacer.fill(0xffffffff)
        # raw buffers start with an 8-byte header of width and height
        total = height + 12 + zoom_height
        data = WIDTH.to_bytes(4, "little") + total.to_bytes(4, "little")
        for part in (pixels, spacer, zoom):
            data += part.to_bytes()[8:]
        pixels = lay.PixelBuffer.from_bytes(data)
    pixels.write_png(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS CELL PNG")
    main(*sys.argv[1:])
