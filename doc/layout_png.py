# ==============================================================================================
# layout_png.py: the datasheet's pictures of the drawn blocks
# ==============================================================================================
"""After make layout: klayout -zz -r doc/layout_png.py [-rd cell=osc_pair|pd] (both when no cell
is given), from build/layout/CELL.gds to doc/CELL_layout.png."""

import os

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# cell: (picture width, height in pixels, margin in um)
PICTURES = {"osc_pair": (900, 1050, 2.0), "pd": (1400, 340, 0.3)}


def picture(cell):
    width, height, margin = PICTURES[cell]
    gds, png = f"build/layout/{cell}.gds", f"doc/{cell}_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(db.DVector(margin, margin)))
    view.save_image(png, width, height)
    print(f"wrote {png} from {gds} ({box.width():.2f} x {box.height():.2f} um)")


for name in ([globals()["cell"]] if globals().get("cell") else PICTURES):
    picture(name)
