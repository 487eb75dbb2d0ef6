# Layout pictures for the documentation

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900
NOTE_LAYER = (255, 0)
PIN_STAGGER = 16000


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

        # Write the block names and the top cell's own labels as shapes on a layer of their own, so that
        # they scale with the picture
        shown = view.cellview(0).layout()
        note = shown.layer(*NOTE_LAYER)
        shown_top = shown.top_cell()
        glyphs = db.TextGenerator.default_generator()
        names = [(instance.cell.name, instance.bbox().center(), max(4.0, instance.bbox().width() * shown.dbu / 14), True)
                 for instance in shown_top.each_inst()]
        # Name the pins, the top cell's own labels within 3 um of its edge
        edge = shown_top.bbox().enlarged(-3000, -3000)
        if names:
            for index in shown.layer_indexes():
                for shape in shown_top.shapes(index).each():
                    if shape.is_text() and not edge.contains(db.Point(shape.text.x, shape.text.y)):
                        names.append((shape.text.string, db.Point(shape.text.x, shape.text.y), 4.0, False))
        # Stagger the pin names, whose tracks may be closer than a line of text
        pins = 0
        for name, at, size, centred in names:
            region = glyphs.text(name, shown.dbu, size)
            extent = region.bbox()
            if centred:
                left = at.x - extent.width() // 2
            else:
                left = at.x + 500 + pins * PIN_STAGGER
                pins += 1
            shown_top.shapes(note).insert(region.moved(left - extent.left, at.y - extent.center().y))
        view.add_missing_layers()
        for layer in view.each_layer():
            if (layer.source_layer, layer.source_datatype) == NOTE_LAYER:
                layer.fill_color = layer.frame_color = 0x000000
                layer.dither_pattern = 0
        view.max_hier()
        view.zoom_fit()
        target = args.out / f"layout_{top.name}.png"
        view.save_image(str(target), WIDTH_PX, height_px)
        print(f"wrote {target}: {top.name}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
