# Renders the top cell of a sky130 GDS into a PNG, one colour a layer
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, name, colour, dither pattern (KLayout's index: 0 solid, 1 hollow, 2 dotted,
# 5 and 9 hatched), drawn in this order
LAYERS = [
    ("64/20", "nwell", 0x8c8c8c, 1),
    ("65/20", "diff", 0x2e8b2e, 5),
    ("65/44", "tap", 0x8fbc3f, 9),
    ("66/20", "poly", 0xd62728, 5),
    ("79/20", "urpm (xhrpoly)", 0xff7f0e, 2),
    ("86/20", "rpm", 0xffb347, 2),
    ("66/13", "poly.res", 0xffd700, 0),
    ("66/44", "licon", 0x202020, 0),
    ("67/20", "li", 0x9467bd, 9),
    ("67/44", "mcon", 0x4b0082, 0),
    ("68/20", "met1", 0x1f77b4, 5),
    ("68/44", "via", 0x0b3c5d, 0),
    ("69/20", "met2", 0xe377c2, 9),
    ("69/44", "via2", 0x8b1a6b, 0),
    ("70/20", "met3", 0x17becf, 5),
    ("70/44", "via3", 0x0e6f78, 0),
    ("89/44", "capm (mim)", 0xbcbd22, 2),
    ("71/20", "met4", 0x7f7f7f, 9),
    ("71/44", "via4", 0x303030, 0),
]

# Port labels as Magic writes them, in black text
LABELS = ["67/5", "68/5", "69/5", "70/5", "71/5"]


def fail(message):
    print("render_layout: " + message, file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="Render a GDS's top cell into a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="pixels, 100 to 8000")
    parser.add_argument("--cell", help="the cell to draw, if the GDS has several top cells")
    args = parser.parse_args()
    if not 100 <= args.width <= 8000:
        fail(f"--width {args.width} is outside 100 to 8000 pixels")
    if not os.path.isfile(args.gds):
        fail(f"no GDS at {args.gds}")

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail(f"cannot read {args.gds}: {error}")
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            fail(f"{args.gds} holds no cell {args.cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(c.name for c in tops)
            fail(f"{args.gds} has {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]

    # Nothing of the layers drawn is no picture
    drawn = []
    for source, name, colour, pattern in LAYERS:
        number, datatype = (int(x) for x in source.split("/"))
        index = layout.find_layer(number, datatype)
        if index is not None and not cell.dbbox_per_layer(index).empty():
            drawn.append(name)
    if not drawn:
        fail(f"{cell.name} in {args.gds} holds none of the layers drawn")
    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.3")
    index = view.load_layout(args.gds, False)
    view.active_cellview().cell_name = cell.name
    view.clear_layers()
    for source, name, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    for source in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@{index + 1}"
        node.frame_color = 0x000000
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({cell.name}, {args.width} x {height} px; {', '.join(drawn)})")


if __name__ == "__main__":
    main()
