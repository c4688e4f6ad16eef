import os
import sys

import klayout.db as db
import klayout.lay as lay

KLAYOUT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")


def main():
    """Generates doc/core_layout.png from the core's GDS (make picture): picture.py GDS PNG."""
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 900
    view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 0, 0, db.DBox(), False)
    print(f"{png} written from {gds}")


if __name__ == "__main__":
    main()
