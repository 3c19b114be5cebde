#------------------------------------------------------------------------------
# model.mk   phase-domain model runs and the band-leg fault
#------------------------------------------------------------------------------

# Model and agree benches at one corner
# signoff sim exits 1 when a row is missed, so the figures are kept in
# doc/model/ before its status is passed on.
MODEL_CORNER ?= tt

.PHONY: model-sim agree-sim model-corners model-fault
model-sim: netlist
	@mkdir -p doc/model
	signoff sim signoff/hohmdll.toml model --corner $(MODEL_CORNER) \
	    > doc/model/model.$(MODEL_CORNER).log 2>&1; verdict=$$?; \
	grep -E '^ *[a-z][a-z0-9_]* *= *[-+0-9.eE]+ *$$' \
	    build/signoff/hohmdll.sim.model/spec/model/$(MODEL_CORNER)/command.log \
	    > doc/model/model.$(MODEL_CORNER).txt; \
	cat doc/model/model.$(MODEL_CORNER).txt; exit $$verdict

agree-sim: netlist
	signoff sim signoff/hohmdll.toml agree --corner $(MODEL_CORNER)

model-corners:
	$(MAKE) model-sim MODEL_CORNER=tt
	$(MAKE) model-sim MODEL_CORNER=ss_hot
	$(MAKE) model-sim MODEL_CORNER=ff_cold

# Planted fault
# The patch is applied to a copy of the tree without build/, which is
# netlisted and run there, so the working tree never holds the fault. The
# copy's run is expected to miss rows, so its status is not passed on.
FAULT      ?= band_legs
FAULT_COPY ?= build/fault/$(FAULT)

model-fault:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	rsync -a --exclude /build --exclude /.git ./ $(FAULT_COPY)/
	cd $(FAULT_COPY) && patch -p1 < $(CURDIR)/tests/faults/$(FAULT).patch
	$(MAKE) -C $(FAULT_COPY) netlist
	cd $(FAULT_COPY) && signoff sim signoff/hohmdll.toml model --corner $(MODEL_CORNER) \
	    > model.$(MODEL_CORNER).log 2>&1; tail -12 model.$(MODEL_CORNER).log
