"""Draw the core layout to a PNG with KLayout.

Usage: $PYTHON_EXE doc/plot_layout.py [LAYOUT.gds [OUTPUT.png]], by default
build/layout/bonsam_core.gds (from make layout) and doc/core_layout.png.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1800


def main(gds, output):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(colours)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().cell.dbbox()
    margin = 0.01 * box.width()
    box = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    view.zoom_box(box)
    view.save_image(output, WIDTH, int(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    arguments = sys.argv[1:] + ["build/layout/bonsam_core.gds", "doc/core_layout.png"][len(sys.argv) - 1:]
    main(*arguments[:2])
