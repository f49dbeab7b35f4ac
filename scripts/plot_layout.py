#!/usr/bin/env python3
"""Draw a GDS cell with its hierarchy expanded as a PNG, coloured by the kit's layer properties."""
import argparse
import os
import pathlib
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout: KLayout's Python module is missing, run this script with $PYTHON_EXE")

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# The caption is drawn as shapes on a layer the kit does not use, in this layout only, never written back.
CAPTION_LAYER = db.LayerInfo(1000, 0, "caption")
CAPTION_COLOUR = 0xe0e0e0
BACKGROUND = "#000000"


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        return None
    path = pathlib.Path(kit) / LAYER_PROPERTIES
    return path if path.exists() else None


def top_cell(layout, path, wanted):
    if wanted:
        cell = layout.cell(wanted)
        if cell is None:
            sys.exit(f"plot_layout: {path} has no cell {wanted}")
        return cell
    tops = layout.top_cells()
    if not tops:
        sys.exit(f"plot_layout: {path} holds no cell")
    named = [cell for cell in tops if cell.name == path.stem]
    return named[0] if named else max(tops, key=lambda cell: cell.bbox().area())


def add_caption(layout, cell, text):
    """Write the caption below the cell and return the box that holds both."""
    box = cell.dbbox()
    generator = db.TextGenerator.default_generator()
    height = 0.025 * max(box.width(), 0.5 * box.height())
    shapes = generator.text(text, layout.dbu, height / generator.dheight())
    origin = db.DVector(box.left, box.bottom - 1.8 * height)
    shapes.transform(db.ICplxTrans(1.0, 0, False, origin / layout.dbu))
    cell.shapes(layout.layer(CAPTION_LAYER)).insert(shapes)
    margin = 1.5 * height
    return (box + shapes.bbox().to_dtype(layout.dbu)).enlarged(margin, margin)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/ring.gds", help="layout to draw (default %(default)s)")
    parser.add_argument("--cell", help="cell to draw (default: the top cell named after the file)")
    parser.add_argument("--out", default="doc/ring-layout.png", help="picture to write (default %(default)s)")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    options = parser.parse_args()

    gds = pathlib.Path(options.gds)
    if not gds.is_absolute():
        gds = ROOT / gds
    if not gds.is_file():
        sys.exit(f"plot_layout: {shown(gds)} does not exist; the layout must be written first (make layout)")
    out = pathlib.Path(options.out)
    if not out.is_absolute():
        out = ROOT / out

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    cellview = view.cellview(index)
    layout = cellview.layout()
    cell = top_cell(layout, gds, options.cell)
    cellview.cell = cell

    # kit colours, or KLayout's own when there is no kit
    properties = layer_properties()
    if properties:
        view.load_layer_props(str(properties), True)
    else:
        print("plot_layout: no kit layer properties under $PDK_ROOT, using KLayout's colours", file=sys.stderr)

    width, height = cell.dbbox().width(), cell.dbbox().height()
    caption = f"{cell.name} from {shown(gds)}, {width:.1f} x {height:.1f} um"
    target = add_caption(layout, cell, caption)
    label = lay.LayerProperties()
    label.source = f"{CAPTION_LAYER.layer}/{CAPTION_LAYER.datatype}@{index + 1}"
    label.fill_color = CAPTION_COLOUR
    label.frame_color = CAPTION_COLOUR
    label.dither_pattern = 0
    label.name = "caption"
    view.insert_layer(view.end_layers(), label)

    view.max_hier()
    pixels_high = max(1, round(options.width * target.height() / target.width()))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), options.width, pixels_high, 0, 2, 0, target, False)
    print(f"plot_layout: {shown(out)}, {options.width} x {pixels_high} px, {caption}")


if __name__ == "__main__":
    main()
