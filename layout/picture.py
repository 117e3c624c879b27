# =============================================================================
# layout/picture.py
# Picture of the drawn stage 1 for the datasheet
# =============================================================================

"""$PYTHON_EXE layout/picture.py GDS PNG draws the layout with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1600, 830


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout/picture.py GDS PNG")
    main(*sys.argv[1:])
