import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"layout_png: no file {args.gds}")
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"layout_png: no layer properties {colours}")

    layout = db.Layout()
    layout.read(str(args.gds))
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"layout_png: {args.gds} has no cell {args.cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"layout_png: {args.gds} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(args.gds), False)
    view.cellview(index).cell = cell
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    if box.empty():
        sys.exit(f"layout_png: cell {cell.name} is empty")
    height = max(1, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"{args.png}: {cell.name}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
