# Layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

LIMIT_BYTES = 200_000
LONG_SIDES = (1600, 1200, 800)

# sky130A layer, fill colour, KLayout stipple (0 solid, 1 hollow, 5 and 9 light hatches, 13 light cross)
LAYERS = [
    ("dnwell", 64, 18, "#c8c8f0", 1),
    ("nwell", 64, 20, "#9fb4e8", 13),
    ("diff", 65, 20, "#3fa34d", 0),
    ("tap", 65, 44, "#8fce5a", 0),
    ("poly", 66, 20, "#d62f2f", 0),
    ("licon", 66, 44, "#3a1f0a", 0),
    ("li", 67, 20, "#a46cd6", 9),
    ("mcon", 67, 44, "#202020", 0),
    ("met1", 68, 20, "#2f6fd6", 5),
    ("via", 68, 44, "#1b2a6b", 0),
    ("met2", 69, 20, "#e08a1e", 9),
    ("via2", 69, 44, "#7a4200", 0),
    ("met3", 70, 20, "#19a6a6", 5),
    ("via3", 70, 44, "#0d5656", 0),
    ("met4", 71, 20, "#c23fa0", 9),
    ("capm", 89, 44, "#e0c020", 13),
]


def fail(message):
    print(f"Error: {message}", file=sys.stderr)
    sys.exit(1)


def check_layout(path):
    # read the stream
    if not os.path.isfile(path):
        fail(f"{path} is missing or not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} could not be read as a layout ({error})")

    # find the one top cell
    tops = layout.top_cells()
    if not tops:
        fail(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        fail(f"{path} has more than one top cell ({names})")
    top = tops[0]
    if top.bbox().empty():
        fail(f"{path} is empty (top cell {top.name} has no shapes)")

    # look for shapes on the layers drawn
    indexes = [layout.find_layer(layer, datatype) for _, layer, datatype, _, _ in LAYERS]
    if all(index is None or top.begin_shapes_rec(index).at_end() for index in indexes):
        fail(f"{path} has no shapes on the sky130A layers that the picture shows")
    return top.name, top.dbbox()


def make_view(path):
    # hide text, grid and markers on a white background
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("markers-visible", "false")
    view.set_config("guiding-shape-visible", "false")
    view.load_layout(path, False)

    # Replace the layer list that loading made, so only the layers above are drawn in their colours
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    # show every level of the hierarchy
    view.max_hier()
    view.zoom_fit()
    return view


def main():
    if len(sys.argv) != 3:
        fail("usage: picture.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1], sys.argv[2]

    # read and check the layout
    name, box = check_layout(gds)
    print(f"read {gds}: top cell {name}, {box.width():.2f} x {box.height():.2f} um")

    # Render without oversampling, because its blended edges take the PNG of a dense layout
    # over the size limit. Step down in width if the file is still too large.
    view = make_view(gds)
    frame = box.enlarged(0.02 * max(box.width(), box.height()))
    folder = os.path.dirname(png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    for long_side in LONG_SIDES:
        scale = long_side / max(frame.width(), frame.height())
        width = max(1, round(scale * frame.width()))
        height = max(1, round(scale * frame.height()))
        view.save_image_with_options(png, width, height, 1, 1, 1, frame, False)
        size = os.path.getsize(png)
        print(f"rendered {width} x {height} px, {size} bytes")
        if size <= LIMIT_BYTES:
            print(f"wrote {png}")
            return
    os.remove(png)
    fail(f"the picture stays over {LIMIT_BYTES} bytes even at {width} x {height} px, so none was written")


if __name__ == "__main__":
    main()
