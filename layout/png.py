"""Picture of a GDS cell, drawn by KLayout's own layout view with the kit's layer colours.

    klayout -zz -r layout/png.py -rd gds=build/gds/zcd_tiles.gds -rd cell=zcd_tiles \
        -rd out=docs/plots/zcd_layout.png [-rd width=1600] [-rd height=600]
"""

import os

import pya

gds = globals().get("gds")
cell = globals().get("cell")
out = globals().get("out")
if not (gds and cell and out):
    raise SystemExit("png.py: give -rd gds=... -rd cell=... -rd out=...")
if not os.path.exists(gds):
    raise SystemExit(f"png.py: {gds} is missing")
width = int(globals().get("width", "1600"))
height = int(globals().get("height", "600"))

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                   "tech", "sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
ly = view.active_cellview().layout()
top = ly.cell(cell)
if top is None:
    raise SystemExit(f"png.py: no cell {cell} in {gds}")
view.active_cellview().cell = top
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
bb = top.dbbox()
view.zoom_box(bb.enlarged(bb.width() * 0.02, bb.height() * 0.06))
view.save_image(out, width, height)
print(f"png.py: {out} ({os.path.getsize(out)} bytes)")
