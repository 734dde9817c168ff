"""Draw PNGs of the drawn blocks' GDS with the kit's layer colours (run with the PDK's Python, which has klayout)."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# block, picture, width and height in pixels; no height follows the layout's aspect ratio
LAYOUTS = [
    ("build/layout/moolo_core.gds", "doc/moolo_core_layout.png", 1400, 1400),
    ("build/layout/moolo_lobuf.gds", "doc/moolo_lobuf_layout.png", 1400, None),
]


def plot(gds, png, width, height=None):
    if height is None:
        layout = db.Layout()
        layout.read(gds)
        box = layout.top_cell().dbbox()
        height = max(200, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", help="one GDS instead of every drawn block")
    parser.add_argument("png", nargs="?")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, help="default: from the layout's aspect ratio")
    args = parser.parse_args()

    if args.gds:
        plot(args.gds, args.png, args.width, args.height)
        return
    for gds, png, width, height in LAYOUTS:
        plot(gds, png, width, height)


if __name__ == "__main__":
    main()
