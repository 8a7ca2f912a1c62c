# ----------------------------------------------------------------------------
# render.py    PNG picture of a drawn cell
# ----------------------------------------------------------------------------
#
# Runs under the kit's KLayout Python ($PYTHON_EXE), with the kit's layer
# colours.

import argparse
import os

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "sg13g2.lyp")


def render(gds, png, width, box=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    if box:
        view.zoom_box(lay.DBox(*box) if hasattr(lay, "DBox") else __import__("klayout.db").db.DBox(*box))
    else:
        view.zoom_fit()
    bbox = view.box()
    height = int(width * bbox.height() / bbox.width())
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description="renders a GDS to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--box", type=float, nargs=4, help="x0 y0 x1 y1 in um")
    args = parser.parse_args()
    render(args.gds, args.png, args.width, args.box)


if __name__ == "__main__":
    main()
