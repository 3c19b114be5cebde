#------------------------------------------------------------------------------
# Makefile   netlists, block benches and loop runs
#------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := refrx dl_bias dl_stage dl_mux pd cp lf selcnt outbuf vwin
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist clean
all: netlist

# Leaf netlists
# xschem exits 0 on some faults and non-zero on others, so the rule also
# refuses a netlist without its .subckt line.
DL_CELLS := dl_bias dl_stage dl_mux

netlist: $(NETLISTS) build/netlist/dline.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Delay line
# signoff takes dline as one cell, so its schematic netlist holds the leaf
# cells and spice/dline.spice in one file.
DLINE_PARTS := $(DL_CELLS:%=build/netlist/%.spice) spice/dline.spice

build/netlist/dline.spice: $(DLINE_PARTS)
	@for part in $(DLINE_PARTS); do \
	  test -s $$part || { echo "no $$part" >&2; exit 1; }; \
	  grep -qi '^\.subckt ' $$part || { echo "no .subckt in $$part" >&2; exit 1; }; \
	done
	{ echo "* dline and its leaf cells, written by make $@"; \
	  for part in $(DLINE_PARTS); do echo; echo "* $$part"; cat $$part; done; \
	} > $@.tmp && mv $@.tmp $@

# Kit models for plain ngspice runs
# The same continuous models, corner and passive files as the sign-off runs,
# because the .lib sections of sky130.lib.spice put the loop 1.3 % of
# frequency away from them. Each header also sets the corner's temperature
# and the parameter vdd, so a deck that feeds its supplies from {vdd} runs at
# any corner by the header it includes.
COMBINED := $(PDK_ROOT)/$(PDK)/libs.tech/combined

# corner       process  vdd   temp  res      cap
CORNER_tt        := tt  1.8   27    typical  typical
CORNER_ss_hot    := ss  1.71  125   high     high
CORNER_ff_cold   := ff  1.89  -40   low      low
CORNER_ss_cold   := ss  1.71  -40   typical  typical
CORNER_ff_hot    := ff  1.71  125   typical  typical
CORNER_ss_lowrc  := ss  1.71  125   low      low
CORNER_ff_highrc := ff  1.89  -40   high     high
CORNER_ss_cold_highrc := ss  1.71  -40   high  high

CORNERS   := tt ss_hot ff_cold
CROSSINGS := ss_cold ff_hot ss_lowrc ff_highrc

# ss_cold_highrc is the case of the range rows at -40 C in
# signoff/hohmdll.toml, and only the delay-line record is kept for it.

build/sim/%.spice:
	@test -n "$(CORNER_$*)" || { echo "no corner $*" >&2; exit 1; }
	@mkdir -p build/sim
	set -- $(CORNER_$*); \
	case $$4 in typical) rpar=nom;; *) rpar=$$4;; esac; \
	case $$5 in typical) cpar=nom;; *) cpar=$$5;; esac; \
	files="continuous/parameters_fet_$$1 continuous/parameters_res_$$rpar \
	    continuous/parameters_cap_$$cpar continuous/models_global \
	    continuous/models_fet continuous/models_bjt continuous/models_diodes \
	    continuous/models_resistors continuous/models_capacitors corners/$$1"; \
	test $$1 = tt && files="$$files corners/tt/specialized_cells"; \
	files="$$files rescap/res_$$4__cap_$$5 rescap/res_$$4__cap_$$5__lin"; \
	{ echo "* kit models at $* ($$1, $$2 V, $$3 C, res $$4, cap $$5), written by make $@"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"; \
	  echo ".param process_mc_factor=1 mismatch_factor=1"; \
	  for file in $$files; do \
	    test -f $(COMBINED)/$$file.spice || { echo "no $(COMBINED)/$$file.spice" >&2; exit 1; }; \
	    echo ".include $(COMBINED)/$$file.spice"; \
	  done; \
	  echo ".param vdd=$$2"; echo ".temp $$3"; \
	} > $@.tmp && mv $@.tmp $@

clean:
	rm -rf build

# Loop runs outside signoff
# SWAP names the blocks taken as transistors; the rest are the behavioural
# stand-ins of benches/behavioural, which is how the loop was first closed.
# vwin came after that and has no stand-in, so it is always transistors.
RUN  ?= transistor
SWAP ?= $(CELLS)
LOOP := build/loop/$(RUN)

.PHONY: loop-run
loop-run: build/sim/tt.spice $(patsubst %,build/netlist/%.spice,$(sort $(SWAP) vwin))
	@mkdir -p $(LOOP)
	{ echo "* hohmdll loop run $(RUN), transistor blocks: $(SWAP)"; \
	  echo ".include $(CURDIR)/build/sim/tt.spice"; \
	  echo ".param vdd=1.8"; echo ".temp 27"; \
	  for cell in $(CELLS); do \
	    case " $(SWAP) vwin " in \
	      *" $$cell "*) echo ".include $(CURDIR)/build/netlist/$$cell.spice";; \
	      *) echo ".include $(CURDIR)/benches/behavioural/$$cell.spice";; \
	    esac; \
	  done; \
	  echo ".include $(CURDIR)/spice/dline.spice"; \
	  sed -e '1d' -e 's#^\.include spice/#.include $(CURDIR)/spice/#' benches/loop.sp; \
	} > $(LOOP)/run.sp
	cp .spiceinit $(LOOP)/.spiceinit
	cd $(LOOP) && ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	$(PYTHON) -m measure.loop --data $(LOOP)/loop.dat --vdd 1.8 \
	    --errors $(LOOP)/errors.csv | tee $(LOOP)/figures.txt

# Block benches
# Each deck runs at tt on the schematic netlists, and its figures are kept in
# doc/benches/ with the deck's name. The decks run from the project's root, so
# ngspice reads .spiceinit there and simulates as the sign-off runs do.
BLOCK_BENCHES := selcnt_sel pd_window pd_flags cp_gain pdcp_charge io dl_tune vwin hold

.PHONY: block-benches selcnt-bench pd-bench pd-flags cp-bench pdcp-charge io-bench dl-tune vwin-bench hold-bench
block-benches: $(BLOCK_BENCHES:%=doc/benches/%.txt)
selcnt-bench: doc/benches/selcnt_sel.txt
pd-bench: doc/benches/pd_window.txt
pd-flags: doc/benches/pd_flags.txt
cp-bench: doc/benches/cp_gain.txt
pdcp-charge: doc/benches/pdcp_charge.txt
io-bench: doc/benches/io.txt
dl-tune: doc/benches/dl_tune.txt
vwin-bench: doc/benches/vwin.txt
hold-bench: doc/benches/hold.txt

# Acquisition step and select window at every corner
.PHONY: acq-step selcnt-window
acq-step: $(CORNERS:%=doc/benches/acq_step.%.txt)
selcnt-window: $(CORNERS:%=doc/benches/selcnt_window.%.txt)

doc/benches/selcnt_sel.txt: build/netlist/selcnt.spice
doc/benches/pd_window.txt: build/netlist/pd.spice build/netlist/cp.spice
# pd_flags shapes REF and FB with the extracted dline, at every corner too
VIEW_pd_flags := on the schematic netlists with REF and FB through the extracted dline
doc/benches/pd_flags.txt: build/netlist/pd.spice build/netlist/cp.spice build/extracted/dline_joined.spice
$(foreach corner,$(CORNERS) $(CROSSINGS),doc/benches/pd_flags.$(corner).txt): build/extracted/dline_joined.spice
# selcnt_window runs the extracted dline too: the schematic line, without
# wiring, runs band 0 above 350 MHz at tt
VIEW_selcnt_window := on the schematic netlists with the extracted dline
$(foreach corner,$(CORNERS) $(CROSSINGS),doc/benches/selcnt_window.$(corner).txt): build/extracted/dline_joined.spice
doc/benches/cp_gain.txt: build/netlist/cp.spice build/netlist/lf.spice
doc/benches/pdcp_charge.txt: build/netlist/pd.spice build/netlist/cp.spice build/netlist/lf.spice \
    build/netlist/dl_stage.spice build/netlist/dl_bias.spice build/netlist/dl_mux.spice
doc/benches/io.txt: build/netlist/refrx.spice build/netlist/outbuf.spice
doc/benches/vwin.txt: build/netlist/vwin.spice
doc/benches/dl_tune.txt: build/netlist/dl_bias.spice build/netlist/dl_stage.spice \
    build/netlist/dl_mux.spice build/netlist/refrx.spice spice/dline.spice
doc/benches/hold.txt: build/netlist/cp.spice build/netlist/lf.spice build/netlist/dl_bias.spice \
    build/netlist/dl_stage.spice build/netlist/dl_mux.spice build/netlist/vwin.spice spice/dline.spice

# A bench with a REDUCE_<name> command also has its log reduced by it, and a
# failure of that command fails the record.
REDUCE_pdcp_charge := $(PYTHON) -m measure.pdcp
doc/benches/pdcp_charge.txt: measure/pdcp.py
REDUCE_hold := $(PYTHON) -m measure.hold
doc/benches/hold.txt: measure/hold.py

doc/benches/%.txt: benches/blocks/%.sp build/sim/tt.spice
	@mkdir -p build/blocks doc/benches
	ngspice -b $< > build/blocks/$*.log 2>&1 || { tail -20 build/blocks/$*.log; exit 1; }
	{ echo "# $< at tt (1.8 V, 27 C) $(or $(VIEW_$*),on the schematic netlists), written by make $@"; \
	  grep -E '^[a-z][a-z0-9_]* *= *[-+]?[0-9.]+([eE][-+]?[0-9]+)? *$$' build/blocks/$*.log; \
	  $(if $(REDUCE_$*),$(REDUCE_$*) build/blocks/$*.log;) \
	} > $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@test $$(wc -l < $@) -gt 1 || { echo "$<: no figure printed"; exit 1; }

# Block benches at a corner
# A deck that takes its supplies from {vdd} and sets no temperature of its own
# runs at any corner of the table above: make doc/benches/NAME.CORNER.txt
# swaps the tt header for that corner's and keeps the figures there.
define corner_bench
doc/benches/%.$(1).txt: benches/blocks/%.sp build/sim/$(1).spice $$(NETLISTS) spice/dline.spice
	@mkdir -p build/blocks/$(1) doc/benches
	@grep -q '^\.include build/sim/tt\.spice' $$< || { echo "$$<: no tt header to swap"; exit 1; }
	sed 's#build/sim/tt\.spice#build/sim/$(1).spice#' $$< > build/blocks/$(1)/$$*.sp
	ngspice -b build/blocks/$(1)/$$*.sp > build/blocks/$(1)/$$*.log 2>&1 || \
	    { tail -20 build/blocks/$(1)/$$*.log; exit 1; }
	{ echo "# $$< at $(1) ($$(word 1,$$(CORNER_$(1))), $$(word 2,$$(CORNER_$(1))) V, $$(word 3,$$(CORNER_$(1))) C, res and cap $$(word 4,$$(CORNER_$(1)))) $$(or $$(VIEW_$$*),on the schematic netlists), written by make $$@"; \
	  grep -E '^[a-z][a-z0-9_]* *= *[-+]?[0-9.]+([eE][-+]?[0-9]+)? *$$$$' build/blocks/$(1)/$$*.log; \
	  $$(if $$(REDUCE_$$*),$$(REDUCE_$$*) build/blocks/$(1)/$$*.log;) \
	} > $$@.tmp || { rm -f $$@.tmp; exit 1; }
	@mv $$@.tmp $$@
	@test $$$$(wc -l < $$@) -gt 1 || { echo "$$<: no figure printed"; exit 1; }
endef
$(foreach corner,$(CORNERS) $(CROSSINGS),$(eval $(call corner_bench,$(corner))))

# Delay-line bench at a corner
# benches/dl.sp is a sign-off deck, which takes its models and cells from
# signoff. Here the corner header, dline's extracted netlist, as the loop
# runs take it, and the schematics of its loads are put in front of it.
DL_LOADS := selcnt pd outbuf

doc/benches/dl.%.txt: benches/dl.sp build/sim/%.spice build/extracted/dline_joined.spice \
    $(DL_LOADS:%=build/netlist/%.spice) measure/dl.py
	@mkdir -p build/blocks/$* doc/benches
	{ sed -n 1p $<; echo ".include $(CURDIR)/build/sim/$*.spice"; \
	  echo ".include $(CURDIR)/build/extracted/dline_joined.spice"; \
	  for cell in $(DL_LOADS); do echo ".include $(CURDIR)/build/netlist/$$cell.spice"; done; \
	  sed 1d $<; } > build/blocks/$*/dl.sp
	cd build/blocks/$* && cp $(CURDIR)/.spiceinit . && ngspice -b dl.sp > dl.log 2>&1 || \
	    { tail -20 dl.log; exit 1; }
	{ echo "# $< at $* ($(word 1,$(CORNER_$*)), $(word 2,$(CORNER_$*)) V, $(word 3,$(CORNER_$*)) C, res and cap $(word 4,$(CORNER_$*))) on the extracted dline loaded by the schematic $(DL_LOADS), written by make $@"; \
	  $(PYTHON) -m measure.dl --log build/blocks/$*/dl.log; } > $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# Crossings
# Each block's shortest bench once at every crossing, outside CI. A bench
# that fails leaves no record and its failure is printed at the end, so
# every result, failures too, reaches doc/crossings.rst.
CROSSING_BENCHES := io dl selcnt_window pd_window pd_flags acq_step cp_gain vwin

.PHONY: crossings
crossings: netlist
	@failed=""; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(MAKE) --no-print-directory doc/benches/$$bench.$$corner.txt || failed="$$failed $$bench.$$corner"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossing runs that failed:$$failed"; exit 1; fi

# Own make files of the logic and the model
include $(wildcard mk/*.mk)

# Tests
# make test runs its stages and adds the wall time of each to
# build/stage_times.txt, which .ci/run prints at its end. The flow runs once,
# in the build stage, and the flow bench and the logic's power read its
# results. The flow takes six cores (flow/config.mk), so the unit tests and
# dline's sign-off, which need nothing of it, run beside it, each into a log
# of its own that is printed when it ends. A failed flow or power run is kept
# until the end, so the other rows are still judged; whatever reads the
# missing results then fails on its own.
STAGE_TIMES := build/stage_times.txt
timed = (start=$$(date +%s); $(2); status=$$?; mkdir -p build; \
    printf '%-36s %6d s\n' '$(1)' $$(( $$(date +%s) - start )) >> $(STAGE_TIMES); \
    exit $$status)

.PHONY: test unit signoff
test:
	@mkdir -p build && rm -f $(STAGE_TIMES)
	@$(call timed,build,$(MAKE) --no-print-directory netlist layout extract)
	@flow=0; \
	$(call timed,tests,$(MAKE) --no-print-directory unit) > build/unit.log 2>&1 & unit=$$!; \
	$(call timed,signoff run signoff/dline.toml,signoff run signoff/dline.toml) \
	    > build/signoff_dline.log 2>&1 & dline=$$!; \
	$(call timed,flow,$(MAKE) --no-print-directory flow) || flow=1; \
	$(call timed,logic-power,$(MAKE) --no-print-directory logic-power) || flow=1; \
	unit_status=0; wait $$unit || unit_status=1; cat build/unit.log; \
	dline_status=0; wait $$dline || dline_status=1; cat build/signoff_dline.log; \
	[ $$unit_status = 0 ] || exit 1; \
	$(call timed,signoff run signoff/hohmdll.toml,signoff run signoff/hohmdll.toml) || exit 1; \
	[ $$dline_status = 0 ] || exit 1; \
	exit $$flow

unit:
	$(PYTHON) -m pytest -q tests

# Both configurations run whole, and the target fails if either does.
signoff: netlist layout extract
	@status=0; \
	$(call timed,signoff run signoff/dline.toml,signoff run signoff/dline.toml) || status=1; \
	$(call timed,signoff run signoff/hohmdll.toml,signoff run signoff/hohmdll.toml) || status=1; \
	exit $$status

# Lock transient at every corner
# The loop bench runs through signoff at the three corners, and its waveforms
# give the plot. signoff sim exits 1 when a row is missed, so its status is
# kept, the plot is written whatever the verdict, and the target then exits
# with that status.
LOCKRUN := build/signoff/hohmdll.sim.loop/spec/loop

.PHONY: lock-plot
lock-plot: netlist layout extract
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	test -f build/logic_power/power.txt || $(MAKE) --no-print-directory flow logic-power
	signoff sim signoff/hohmdll.toml loop; verdict=$$?; \
	$(PYTHON) -m measure.plot_lock doc/lock_transient.png \
	    $(foreach corner,$(CORNERS),--run $(corner) $(word 2,$(CORNER_$(corner))) $(LOCKRUN)/$(corner)) \
	    --title "loop bench, extracted dline (signoff sim loop)" || exit 1; \
	exit $$verdict
