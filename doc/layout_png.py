"""Generator of the datasheet's layout pictures: doc/osc_pair_layout.png and doc/pd_layout.png.

    make layout
    klayout -zz -r doc/layout_png.py [-rd cell=osc_pair|pd]      (both when no cell is given)

Draws the GDS that `make layout` writes (build/layout/CELL.gds) with the kit's KLayout layer
colours, all levels of the hierarchy and the labels, on a white background.  osc_pair, 900 x
1050 pixels: the sco's half left of the axis, the dco's right; the bias legs at the top, the
stage rows (with their MIM units) below, the dco's Cb/Cr array, switch, code buffer and ESD
replica at the bottom right.  pd, 1400 x 340 pixels: the VSS rail and the NMOS row at the
bottom, the PMOS row in its well and the VDDA rail at the top, the Metal3 tracks across both.
"""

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
