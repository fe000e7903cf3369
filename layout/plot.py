# Generates doc/img/prescaler_layout.png from build/layout/prescaler.gds (run with $PYTHON_EXE).
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/layout/prescaler.gds")
PNG = Path("doc/img/prescaler_layout.png")
WIDTH = 1400
SCALE_UM = 5.0

# LAYERS
# GDS layer, datatype, name, colour, KLayout dither pattern (0 solid, 1 hollow, 5 and 9 hatched)
LAYERS = [
    (64, 20, "nwell", 0x8c8c8c, 1),
    (65, 44, "tap", 0x9fd39f, 0),
    (65, 20, "diff", 0x4caf50, 0),
    (66, 20, "poly", 0xd32f2f, 0),
    (67, 20, "li1", 0x8e63c7, 9),
    (68, 20, "met1", 0x1e64c8, 5),
    (68, 44, "via1", 0x0d2b5e, 0),
    (69, 20, "met2", 0xf08c00, 9),
]
LABELS = [(68, 5), (69, 5)]


def main():
    parser = argparse.ArgumentParser(description="plot of the prescaler's drawn layout")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=PNG)
    parser.add_argument("--label", help="the run's name for the caption, in place of the GDS path")
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"{args.gds} is missing, run make layout first")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.max_hier()
    view.clear_layers()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")

    for layer, datatype, name, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    for layer, datatype in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        view.insert_layer(view.end_layers(), node)

    # TITLE AND SCALE BAR
    cellview = view.active_cellview()
    box = cellview.cell.dbbox()
    title = cellview.layout().layer(1000, 0)
    source = args.label or f"from {args.gds}"
    caption = f"prescaler, drawn layout, {source}, {box.width():.2f} x {box.height():.2f} um"
    text = db.DText(caption, db.DTrans(box.right, box.bottom - 0.8))
    text.halign = db.HAlign.HAlignRight
    cellview.cell.shapes(title).insert(text)
    node = lay.LayerPropertiesNode()
    node.source = "1000/0@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 0.8)
    ruler.p2 = db.DPoint(box.left + SCALE_UM, box.bottom - 0.8)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{SCALE_UM:g} um"
    view.insert_annotation(ruler)

    frame = box.enlarged(0.6, 0.6)
    frame.bottom -= 1.1
    height = int(WIDTH * frame.height() / frame.width())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.out), WIDTH, height, 0, 0, 0, frame, False)
    print(f"wrote {args.out} ({args.out.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
