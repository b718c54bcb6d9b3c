"""Image of the routed controller from the flow's GDS, through klayout's Python module."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

TITLE_LAYER = (1000, 0)
METALS = {20, 30, 40, 50, 60, 70}


def draw(gds, layers, target, title, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.25")
    view.set_config("text-font", "0")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    # M2 and up only: M1 and the base layers inside the cells hide the routing
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        node.visible = node.source_layer in METALS and node.source_datatype == 0
        entry.next()

    layout = view.cellview(index).layout()
    top = view.cellview(index).cell
    box = top.dbbox()

    # The title is a text shape above the die, on a layer of its own.
    layer = layout.layer(*TITLE_LAYER)
    top.shapes(layer).insert(db.DText(title, db.DTrans(box.left, box.top + 0.08 * box.height())))
    properties = lay.LayerPropertiesNode()
    properties.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@{index + 1}"
    properties.frame_color = properties.fill_color = 0xffffff
    view.insert_layer(view.end_layers(), properties)

    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top + 0.15 * box.height()).enlarged(0.02 * box.width()))
    view.save_image(str(target), size, int(size * 1.13))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("layers", type=Path, help="klayout layer properties (.lyp)")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", required=True)
    parser.add_argument("--size", type=int, default=600)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        raise SystemExit(f"no layout at {args.gds}")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    draw(args.gds, args.layers, args.png, args.title, args.size)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        raise SystemExit(f"klayout wrote no image to {args.png}")


if __name__ == "__main__":
    sys.exit(main())
