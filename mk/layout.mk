# Drawn capacitor array: layout/caparray.tcl -> build/layout/caparray.gds (never committed).
# Included by the top Makefile; `make layout` draws it, `make layout-plot` also renders doc/caparray.png
# with the kit's Python ($PYTHON_EXE, which has the klayout module).
LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    ?= magic
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout layout-plot
layout: build/layout/caparray.gds

build/layout/caparray.gds: layout/caparray.tcl
	@test -f $(MAGICRC) || { echo "layout: no Magic setup at $(MAGICRC) (PDK_ROOT)" >&2; exit 1; }
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/caparray.tcl > build/layout/magic.log 2>&1 \
	    || { cat build/layout/magic.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { cat build/layout/magic.log >&2; echo "layout: Magic wrote no GDS" >&2; exit 1; }

layout-plot: build/layout/caparray.gds
	$(KLAYOUT_PYTHON) doc/layout_plot.py $< doc/caparray.png

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
