#------------------------------------------------------------------------------
# layout.mk   drawn blocks from their Magic scripts
#------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout
layout: build/layout/dline.gds

# Magic runs from the root: the script writes build/layout/dline.gds and
# exits non-zero when its own wiring checks find two nets that meet.
build/layout/dline.gds: layout/dline.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/dline.log 2>&1 \
	    || { tail -20 build/layout/dline.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/dline.log; exit 1; }

# Extraction for the loop runs
# signoff extracts dline with Magic and matches it; fingers.py then joins
# the parallel fingers, which halves ngspice's device evaluations in the ring.
.PHONY: extract
extract: build/extracted/dline_joined.spice

build/extracted/dline.spice: build/layout/dline.gds build/netlist/dline.spice signoff/dline.toml
	signoff extract signoff/dline.toml dline
	@test -s $@ || { echo "signoff wrote no $@"; exit 1; }

build/extracted/dline_joined.spice: build/extracted/dline.spice layout/fingers.py
	$(PYTHON) layout/fingers.py $< $@

# Layout picture for the documents, drawn with the klayout module of
# $(PYTHON_EXE) from the kit's layer colours.
PYTHON_EXE ?= python3

doc/dline_layout.png: build/layout/dline.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@
