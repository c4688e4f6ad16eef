"""Writes the small PNG of the drawn core that doc/ carries: python3 layout/picture.py GDS PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

KLAYOUT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 720, 1000, 0, 0, 0, db.DBox(), False)
    print(f"{png} written from {gds}")


if __name__ == "__main__":
    main()
