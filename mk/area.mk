#------------------------------------------------------------------------------
# area.mk   block areas estimated from their devices
#------------------------------------------------------------------------------

AREA_BLOCKS := refrx pd cp lf selcnt outbuf vwin

.PHONY: area-estimate
area-estimate: doc/benches/area.txt

# dline is drawn; the other blocks are estimated from their schematic
# devices with the drawn line's ratio of area to transistor footprint.
doc/benches/area.txt: measure/area.py build/layout/dline.gds build/netlist/dline.spice \
    $(AREA_BLOCKS:%=build/netlist/%.spice)
	@mkdir -p doc/benches
	{ echo "# estimate from the schematic netlists' devices, scaled by the drawn dline (build/layout/dline.gds), written by make $@"; \
	  $(PYTHON) -m measure.area --drawn dline build/netlist/dline.spice build/layout/dline.gds \
	    $(foreach block,$(AREA_BLOCKS),--block $(block) build/netlist/$(block).spice); \
	} > $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
