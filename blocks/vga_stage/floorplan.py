"""Floorplan picture of a layout"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

WIDTH = 900
HEIGHT = 700
MARGIN = 0.02
MOST_BYTES = 150_000

# Drawn from the bottom of the list up, so the first entry is on top: (kit layer, fill, dither pattern).
# Dither 0 is solid and 1 is hollow; outlines keep the picture small and the layers below visible.
LAYERS = (
    ("Metal2", "#984ea3", 1),
    ("Metal1", "#377eb8", 1),
    ("EmWind", "#000000", 0),
    ("GatPoly", "#e41a1c", 0),
    ("PolyRes", "#c51b7d", 0),
    ("MIM", "#8c510a", 0),
    ("Activ", "#a6d96a", 0),
    ("NWell", "#fee08b", 0),
)
RING_COLOUR = "#f46d43"
LABEL_COLOUR = "#000000"
UPPER_METALS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
UPPER_COLOUR = "#7f7f7f"
LABEL_METALS = ("Metal1", "Metal2") + UPPER_METALS
DEVICE_LAYERS = ("EmWind", "GatPoly", "PolyRes", "MIM")


class FloorplanError(RuntimeError):
    pass


def read(path, cell_name=None):
    import klayout.db as db

    if not os.path.isfile(path):
        raise FloorplanError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FloorplanError(f"{path} cannot be read as GDS ({str(error).splitlines()[0]})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise FloorplanError(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise FloorplanError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise FloorplanError(f"the cell {cell.name} of {path} is empty")
    return layout, cell


def add_view_layers(layout, cell, kit):
    """Add the guard rings and the top cell's pin labels on two new layers; returns their (layer, datatype).

    A ring is p+ diffusion outside the n-well with a hole in it, drawn outside the
    devices' own cells, so that the npn13G2 PCell's own ring is not shown as one.
    The labels are copied before the cell is flattened, so that the pins of the
    blocks and the kit's terminal texts stay out of the picture.
    """
    import klayout.db as db

    def index(name, purpose="drawing"):
        return layout.layer(*kit.layer(name, purpose))

    devices = [child for child in cell.called_cells()
               if any(not layout.cell(child).shapes(index(name)).is_empty() for name in DEVICE_LAYERS)]
    outside = {}
    for name in ("Activ", "pSD", "NWell"):
        shapes = db.RecursiveShapeIterator(layout, cell, index(name))
        if devices:
            shapes.unselect_cells(devices)
        outside[name] = db.Region()
        outside[name].insert(shapes)
    plus = ((outside["Activ"] & outside["pSD"]) - outside["NWell"]).merged()

    free = max([info.layer for info in layout.layer_infos()] + [0]) + 1
    rings, labels = (free, 0), (free + 1, 0)
    ring_layer = layout.layer(*rings)
    for polygon in plus.each():
        if polygon.holes():
            cell.shapes(ring_layer).insert(polygon)

    label_layer = layout.layer(*labels)
    for metal in LABEL_METALS:
        for shape in cell.shapes(index(metal, "text")).each():
            if shape.is_text():
                cell.shapes(label_layer).insert(shape.text)
    return rings, labels


def properties(source, colour, dither):
    import klayout.lay as lay

    node = lay.LayerPropertiesNode()
    node.source = f"{source[0]}/{source[1]}@1"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = dither
    node.width = 1
    return node


def render(gds, png, cell_name=None, width=WIDTH, height=HEIGHT):
    """Write a PNG of the cell's floorplan at most width by height pixels; returns (width, height, bytes)."""
    import klayout.lay as lay

    from lewtile.kit import Kit

    kit = Kit()
    layout, cell = read(gds, cell_name)
    rings, labels = add_view_layers(layout, cell, kit)
    cell.flatten(True)

    # fit the cell into the picture with a small margin
    box = cell.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    scale = min(width / box.width(), height / box.height())
    pixels = (max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("grid-show-ruler", "false"),
                       ("text-visible", "true"), ("text-color", LABEL_COLOUR), ("cell-box-visible", "false"),
                       ("bitmap-oversampling", "1")):
        view.set_config(key, value)
    view.show_layout(layout, False)
    view.select_cell(cell.cell_index(), 0)
    view.clear_layers()
    entries = [(labels, LABEL_COLOUR, 1), (rings, RING_COLOUR, 0)]
    entries += [(kit.layer(name), colour, dither) for name, colour, dither in LAYERS[:2]]
    entries += [(kit.layer(name), UPPER_COLOUR, 1) for name in UPPER_METALS]
    entries += [(kit.layer(name), colour, dither) for name, colour, dither in LAYERS[2:]]
    for source, colour, dither in reversed(entries):
        view.insert_layer(view.end_layers(), properties(source, colour, dither))
    view.max_hier()
    view.timer()
    view.save_image_with_options(png, pixels[0], pixels[1], 0, 1, 0, box, False)
    return pixels[0], pixels[1], os.path.getsize(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a small PNG of a GDS cell's floorplan.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="the cell to draw; the single top cell when left out")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"greatest width in pixels (default {WIDTH})")
    arguments = parser.parse_args(argv)
    if not 16 <= arguments.width <= WIDTH:
        print(f"floorplan: FAIL --width {arguments.width} must lie between 16 and {WIDTH}")
        return 1
    try:
        width, height, size = render(arguments.gds, arguments.png, arguments.cell, arguments.width)
    except FloorplanError as error:
        print(f"floorplan: FAIL {error}")
        return 1
    print(f"floorplan: wrote {arguments.png}, {width} x {height} px, {size / 1000:.1f} kB")
    if size > MOST_BYTES:
        print(f"floorplan: FAIL {arguments.png} is over {MOST_BYTES / 1000:.0f} kB; draw it narrower with --width")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
