"""Draws a GDS file to a PNG with the kit's layer colours.

Run with the Python that has the klayout module: $PYTHON_EXE layout/picture.py IN.gds OUT.png [WIDTH]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: picture.py IN.gds OUT.png [WIDTH]", file=sys.stderr)
        return 2
    source, target = arguments[:2]
    width = int(arguments[2]) if len(arguments) == 3 else 900
    if not os.path.isfile(source):
        print(f"picture.py: no file {source}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
