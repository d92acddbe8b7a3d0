#!/usr/bin/env python3
"""Generate the layout plot of the datasheet from a GDS file.

    python3 layout/png.py GDS PNG [--cell TOP] [--size 900]

Renders the top cell (the file's only top cell, or TOP), all levels of its
hierarchy, with KLayout's LayoutView from the klayout Python module (no
window, no X server), in the layer colours and stipples of the kit's KLayout
layer properties ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp)
on a white background. The long side of the plot is at most --size pixels;
the short side follows the cell's aspect ratio. Exit 2 when the plot cannot
be made (missing GDS or layer properties, no such cell, no klayout).
"""

import argparse
import os
import sys

LYP = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")
MARGIN = 0.03          # white border, a fraction of the long side


def plot(gds, png, cell_name, size):
    import klayout.lay as lay

    if not os.path.isfile(gds):
        raise RuntimeError(f"no such file: {gds}")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lyp = os.path.join(pdk, LYP)
    if not os.path.isfile(lyp):
        raise RuntimeError(f"no layer properties of the kit: {lyp}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("bitmap-oversampling", "1")
    view.set_config("default-font-size", "0")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise RuntimeError(f"{gds} has {len(tops)} top cells ({names}); "
                               "name one with --cell")
        cell = tops[0]
    else:
        if not layout.has_cell(cell_name):
            raise RuntimeError(f"no cell {cell_name} in {gds}")
        cell = layout.cell(cell_name)
    view.cellview(index).cell = cell
    view.load_layer_props(lyp)
    view.max_hier()

    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RuntimeError(f"cell {cell.name} is empty")
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    if box.width() >= box.height():
        width = size
        height = max(1, round(size * box.height() / box.width()))
    else:
        height = size
        width = max(1, round(size * box.width() / box.height()))
    view.zoom_box(box)
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    if not os.path.isfile(png):
        raise RuntimeError(f"LayoutView wrote no {png}")
    return cell.name, width, height, os.path.getsize(png)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Render a GDS top cell to a small PNG for the "
                    "datasheet.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--size", type=int, default=900,
                        help="long side in pixels (default 900)")
    args = parser.parse_args(argv)
    try:
        name, width, height, nbytes = plot(args.gds, args.png, args.cell,
                                           args.size)
    except Exception as err:  # no plot is never a pass
        print(f"png: cannot plot: {err}", file=sys.stderr)
        return 2
    print(f"{args.png}: {name}, {width} x {height} px, {nbytes} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
