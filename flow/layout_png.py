#!/usr/bin/env python3
# ==============================================================================================
# layout_png.py: a PNG of the routed sinc2
# ==============================================================================================
"""A PNG of the routed sinc2 from the flow's final GDS, by KLayout in batch: run by the flow's
$PYTHON_EXE (it carries klayout.lay), flow/layout_png.py [WORK [PNG [PIXELS]]]."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    work = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "flow"))
    gds = os.path.join(work, "results", "ihp-sg13g2", "sinc2", "base", "6_final.gds")
    lyp = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2", "sg13g2.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            print(f"layout_png: missing {path}", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    png = os.path.abspath(sys.argv[2]) if len(sys.argv) > 2 else os.path.join(work, "sinc2_layout.png")
    px = int(sys.argv[3]) if len(sys.argv) > 3 else 1600     # square; the datasheet's is 600
    view.save_image_with_options(png, px, px, 0, 0, 0, db.DBox(), False)
    print(f"layout_png: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
