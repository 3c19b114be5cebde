#------------------------------------------------------------------------------
# source.mk   ring spread under the addition-based and a single source
#------------------------------------------------------------------------------

# Source comparison
# measure/source.py swaps the extracted line's bias for the schematic dl_bias
# and for the single-transistor source, runs benches/source/ring.sp for each
# at tt, ss_hot and ff_cold and at 16 mismatch samples at tt, two runs at a
# time, and prints the figures. A failed or missing run fails the record.
SOURCE_RUN     := build/source
SOURCE_HEADERS := build/sim/tt.spice build/sim/ss_hot.spice build/sim/ff_cold.spice

.PHONY: source-compare
source-compare: doc/benches/source_compare.txt

doc/benches/source_compare.txt: measure/source.py benches/source/ring.sp \
    benches/source/dl_bias_single.spice build/netlist/dl_bias.spice \
    build/extracted/dline.spice $(SOURCE_HEADERS)
	@mkdir -p doc/benches
	rm -rf $(SOURCE_RUN)
	{ echo "# make source-compare: benches/source/ring.sp at band 5 and VCTRL 1.1026 V, at tt, ss_hot and ff_cold and 16 mismatch samples (seeds 1 to 16) at tt, on the extracted dline with its bias replaced by the schematic dl_bias (addition) or benches/source/dl_bias_single.spice (single), written by make $@"; \
	  $(PYTHON) -m measure.source --out $(SOURCE_RUN) --parallel 2; \
	} > $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
