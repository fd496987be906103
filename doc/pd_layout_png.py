"""Generator of doc/pd_layout.png, the datasheet's picture of the drawn phase detector.

    make layout-pd
    klayout -zz -r doc/pd_layout_png.py [-rd gds=build/layout/pd.gds] [-rd png=doc/pd_layout.png]

Draws the flat GDS that `make layout-pd` writes with the kit's KLayout layer colours and the
labels, on a white background, 1400 x 340 pixels: the VSS rail and the NMOS row at the bottom,
the PMOS row in its well and the VDDA rail at the top, the Metal3 tracks across both.
"""

import os

import klayout.db as db
import klayout.lay as lay

GDS = globals().get("gds") or "build/layout/pd.gds"
PNG = globals().get("png") or "doc/pd_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(db.DVector(0.3, 0.3)))
view.save_image(PNG, 1400, 340)
print(f"wrote {PNG} from {GDS} ({box.width():.2f} x {box.height():.2f} um)")
