# Layout pictures for the documentation

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a PNG of each GDS, with its size in the corner.")
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder for CELL.png")
    args = parser.parse_args(argv)

    for path in args.gds:
        if not path.is_file():
            print(f"picture: no such file {path}", file=sys.stderr)
            return 1

        # Read the top cell and its size
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        box = top.dbbox()
        height_px = max(200, round(WIDTH_PX * box.height() / box.width()))

        # Draw every level on white
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.load_layout(str(path))
        view.max_hier()
        view.zoom_fit()
        target = args.out / f"layout_{top.name}.png"
        view.save_image(str(target), WIDTH_PX, height_px)
        print(f"wrote {target}: {top.name}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
