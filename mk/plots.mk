#------------------------------------------------------------------------------
# plots.mk   tuning-curve and phase-noise figures of the model bench
#------------------------------------------------------------------------------

# Model figures
# One model run at three corners gives both figures. signoff sim exits 1
# when a row is missed, so its exit is ignored, and a run folder that leaves
# no new tuning.json (or phase_noise.json at tt) fails the target instead.
PLOTS_CORNERS := tt ss_hot ff_cold
PLOTS_COMMA   := ,
PLOTS_LIST    := $(subst $(eval) ,$(PLOTS_COMMA),$(PLOTS_CORNERS))
PLOTS_DIR     := build/model-plots
PLOTS_RUN     := $(PLOTS_DIR)/run/spec/model
PLOTS_COMMAND := signoff sim signoff/hohmdll.toml model --corner $(PLOTS_LIST)
plots_label    = $(1), $(word 2,$(CORNER_$(1))) V, $(word 3,$(CORNER_$(1))) C

.PHONY: model-plots
model-plots: netlist layout extract
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@mkdir -p $(PLOTS_DIR)
	@touch $(PLOTS_DIR)/start
	-$(PLOTS_COMMAND) --out $(PLOTS_DIR)/run > $(PLOTS_DIR)/signoff.log 2>&1
	@missing=""; \
	for file in $(PLOTS_CORNERS:%=$(PLOTS_RUN)/%/tuning.json) $(PLOTS_RUN)/tt/phase_noise.json; do \
	    test $$file -nt $(PLOTS_DIR)/start || missing="$$missing $$file"; \
	done; \
	test -z "$$missing" || { echo "model-plots: the model run wrote no$$missing" >&2; exit 1; }
	$(PYTHON) -m model.plot \
	    $(foreach corner,$(PLOTS_CORNERS),--run '$(call plots_label,$(corner))' $(PLOTS_RUN)/$(corner)) \
	    --noise-run $(PLOTS_RUN)/tt --noise-label '$(call plots_label,tt)' \
	    --command '$(PLOTS_COMMAND)' \
	    --tuning doc/tuning_curves.png --phase-noise doc/phase_noise.png \
	    > $(PLOTS_DIR)/figures.txt; status=$$?; cat $(PLOTS_DIR)/figures.txt; exit $$status
