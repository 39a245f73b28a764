# Drawn blocks: layout/caparray.tcl -> build/layout/caparray.gds and layout/ota.tcl ->
# build/layout/ota.gds (never committed). Included by the top Makefile; `make layout` draws both,
# `make layout-plot` also renders doc/caparray.png and doc/ota.png with the kit's Python ($PYTHON_EXE,
# which has the klayout module). Magic leaves EXTBlock out of the OTA's rppd resistors:
# scripts/extblock.py adds it to the GDS; scripts/ota_centroid.py then prints the offset between the
# input pair's centroids (R35); Magic's extraction (signoff extract) goes to build/extracted/magic and
# scripts/merge_fingers.py joins its parallel fingers into build/extracted/merged/ota.spice, the
# netlist that signoff/ota.toml names as the OTA's extraction.
LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    ?= magic
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout layout-plot
layout: build/layout/caparray.gds build/layout/ota.gds

build/layout/caparray.gds: layout/caparray.tcl
	@test -f $(MAGICRC) || { echo "layout: no Magic setup at $(MAGICRC) (PDK_ROOT)" >&2; exit 1; }
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/caparray.tcl > build/layout/magic.log 2>&1 \
	    || { cat build/layout/magic.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { cat build/layout/magic.log >&2; echo "layout: Magic wrote no GDS" >&2; exit 1; }

build/layout/ota.gds: layout/ota.tcl spice/ota.spice scripts/extblock.py scripts/ota_centroid.py scripts/merge_fingers.py
	@test -f $(MAGICRC) || { echo "layout: no Magic setup at $(MAGICRC) (PDK_ROOT)" >&2; exit 1; }
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl > build/layout/magic_ota.log 2>&1 \
	    || { cat build/layout/magic_ota.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { cat build/layout/magic_ota.log >&2; echo "layout: Magic wrote no GDS" >&2; exit 1; }
	$(KLAYOUT_PYTHON) scripts/extblock.py $@ || { rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) scripts/ota_centroid.py $@ || { rm -f $@; exit 1; }
	@mkdir -p build/extracted/merged
	@rm -f build/extracted/magic/ota.spice build/extracted/merged/ota.spice
	@# a layout that does not match its schematic gets no netlist: signoff's lvs and pex then fail
	signoff extract signoff/ota.toml ota -D merged= --to build/extracted/magic --out build/signoff/ota.extract \
	    || echo "layout: the OTA's extraction failed (see above): no build/extracted/merged/ota.spice" >&2
	test ! -f build/extracted/magic/ota.spice \
	    || python3 scripts/merge_fingers.py build/extracted/magic/ota.spice build/extracted/merged/ota.spice \
	    || { rm -f $@; exit 1; }

layout-plot: build/layout/caparray.gds build/layout/ota.gds
	$(KLAYOUT_PYTHON) doc/layout_plot.py build/layout/caparray.gds doc/caparray.png
	$(KLAYOUT_PYTHON) doc/layout_plot.py build/layout/ota.gds doc/ota.png cell

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
