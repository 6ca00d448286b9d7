# ==============================================================================
# gds.py : EXTBlock for the drawn resistors, and the layout picture
# ==============================================================================

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

EXTBLOCK = (111, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)

# EXTBlock reaches 0.18 um past the resistor's poly, heads included
EXTBLOCK_MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    extblock = layout.layer(*EXTBLOCK)
    gatpoly = layout.find_layer(*GATPOLY)
    polyres = layout.find_layer(*POLYRES)
    if gatpoly is None or polyres is None:
        sys.exit(f"gds.py: {path} holds no resistor poly")
    margin = int(round(EXTBLOCK_MARGIN_UM / layout.dbu))

    # Magic writes rppd without EXTBlock, so each resistor cell gets it here.
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        poly = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(poly.merged().sized(margin).merged())
        count += 1
    if count == 0:
        sys.exit(f"gds.py: {path} holds no rppd cell")

    # Resistors side by side share one EXTBlock, closed over gaps below the
    # 0.31 um space rule as Magic's own output does.
    for top in layout.top_cells():
        blocks = db.Region(top.begin_shapes_rec(extblock)).merged()
        close = int(round(0.155 / layout.dbu))
        top.shapes(extblock).insert(blocks.sized(close).sized(-close).merged())
    layout.write(path)
    print(f"gds.py: EXTBlock added to {count} resistor cells of {path}")


def picture(path, top, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(path, True)
    view.max_hier()
    layout = view.cellview(0).layout()
    if not layout.has_cell(top):
        sys.exit(f"gds.py: {path} holds no cell {top}")
    view.select_cell(layout.cell(top).cell_index(), 0)
    view.zoom_fit()
    height = int(width * layout.cell(top).bbox().height() / max(layout.cell(top).bbox().width(), 1))
    view.save_image(png, width, max(height, 100))
    print(f"gds.py: wrote {png}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["extblock", "png"])
    parser.add_argument("gds")
    parser.add_argument("--top", default="talvo_bias")
    parser.add_argument("--png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if args.command == "extblock":
        add_extblock(args.gds)
    else:
        if not args.png:
            sys.exit("gds.py: png needs --png")
        picture(args.gds, args.top, args.png, args.width)


if __name__ == "__main__":
    main()
