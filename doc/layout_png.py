"""Generator of doc/osc_pair_layout.png, the datasheet's picture of the drawn ring pair.

    make layout
    klayout -zz -r doc/layout_png.py [-rd gds=build/layout/osc_pair.gds] [-rd png=doc/osc_pair_layout.png]

Draws the GDS that `make layout` writes with the kit's KLayout layer colours, all levels of the
hierarchy, on a white background, 900 x 1050 pixels: the sco's half on the left of the axis, the
dco's on the right; the bias legs at the top, the stage rows (with their MIM units) below them,
the dco's Cb/Cr array, switch, code buffer and ESD replica at the bottom right.
"""

import os

import klayout.db as db
import klayout.lay as lay

GDS = globals().get("gds") or "build/layout/osc_pair.gds"
PNG = globals().get("png") or "doc/osc_pair_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(db.DVector(2.0, 2.0)))
view.save_image(PNG, 900, 1050)
print(f"wrote {PNG} from {GDS} ({box.width():.1f} x {box.height():.1f} um)")
