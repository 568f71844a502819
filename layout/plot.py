"""cml23's layout as a PNG (docs/plots/layout_cml23.png), drawn by KLayout in batch.

Usage: $PYTHON_EXE layout/plot.py build/layout/cml23.gds docs/plots/layout_cml23.png
The layers shown: well, diffusion, poly, the resistors' marker, local interconnect, metals 1-4
and the MIM, each in its own colour, from the kit's GDS numbers.
"""
import sys

import klayout.lay as lay

# (layer, datatype, fill colour, dither pattern)
LAYERS = [
    (64, 20, 0xa0a0ff, 1), (65, 20, 0x30c030, 0), (66, 20, 0xd03030, 0), (95, 20, 0x606060, 2),
    (67, 20, 0x8060c0, 1), (68, 20, 0x3060ff, 1), (69, 20, 0xd0a000, 1), (70, 20, 0x00c0c0, 1),
    (71, 20, 0xff60ff, 1), (89, 44, 0x404040, 3),
]


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, dtype, colour, dither in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{layer}/{dtype}@1"
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = dither
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    cv = view.cellview(view.active_cellview_index)
    box = cv.cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
