"""A picture of one block's GDS for the documentation, in the kit's layer colours.

Run by KLayout in batch mode (mk/layout.mk, target layout-png):
    klayout -zz -rd gds=build/layout/cap_array.gds -rd cell=cap_array -rd png=doc/cap_array.png -r scripts/gds_png.py
"""
import os

import pya

WIDTH = 900
SHOWN = {(36, 0), (50, 0), (67, 0), (126, 0), (134, 0), (125, 0), (133, 0), (66, 0),  # MIM, metals 4 to TM2, their vias
         (31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (19, 0), (29, 0)}  # n-well, diffusion, poly, metals 1 to 3, their vias
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "6")
view.load_layout(gds, False)  # noqa: F821 (given by -rd)
view.load_layer_props(LYP)
view.active_cellview().cell_name = cell  # noqa: F821
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN or node.source_datatype == 25
box = view.active_cellview().cell.dbbox().enlarged(4, 4)
view.zoom_box(box)
# the longer side gets WIDTH pixels, so that a tall block stays small
scale = WIDTH / max(box.width(), box.height())
width, height = int(scale * box.width()), int(scale * box.height())
view.save_image(png, width, height)  # noqa: F821
print(f"gds_png: wrote {png} ({width} x {height})")  # noqa: F821
