# Layout of the zcd core (included from the Makefile; run from the project's root).
#   make layout       build/gds/zcd.gds (top cell zcd) and build/gds/zcd_tiles.gds (zcd_s,
#                     zcd_a, zcd_b side by side); GDS is built, never committed
#   make layout-png   docs/plots/zcd_layout.png, the three tiles drawn by KLayout

LAYOUT_PY  ?= $(or $(PYTHON_EXE),python3)
KLAYOUT    ?= klayout
LAYOUT_GDS := build/gds/zcd.gds build/gds/zcd_tiles.gds

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/zcd.py ip/zcd.spice ip/gates.spice
	$(LAYOUT_PY) layout/zcd.py build/gds

layout-png: build/gds/zcd_tiles.gds layout/png.py
	$(KLAYOUT) -zz -r layout/png.py -rd gds=build/gds/zcd_tiles.gds -rd cell=zcd_tiles \
		-rd out=docs/plots/zcd_layout.png -rd width=1600 -rd height=660
