#!/usr/bin/env python3

import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# Drawn layers from the bottom up, with a fill colour and a stipple each.
LAYERS = [
    ("nwell", 64, 20, 0x9090b0, 2), ("diff", 65, 20, 0x40b040, 0), ("tap", 65, 44, 0x208020, 0),
    ("poly", 66, 20, 0xd03030, 0), ("rpm", 86, 20, 0xe0a000, 1), ("li", 67, 20, 0x8080ff, 3),
    ("met1", 68, 20, 0x3060e0, 5), ("met2", 69, 20, 0xe040e0, 7), ("met3", 70, 20, 0x40c0c0, 9),
    ("capm", 89, 44, 0xffffff, 1), ("met4", 71, 20, 0xe0e040, 11),
]


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS layout.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "qvco_core.gds"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"), help="window in um")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    # The image takes the window's aspect, so that a tall layout is not fitted into a square.
    if args.box:
        box = db.DBox(*args.box)
    else:
        box = view.cellview(0).cell.dbbox().enlarged(db.DVector(1.0, 1.0))
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.resize(args.width, height)
    view.zoom_box(box)
    out = args.out or str(Path(args.gds).with_suffix(".png"))
    view.save_image(out, args.width, height)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
