#------------------------------------------------------------------------------
# Makefile   netlists, block benches and loop runs
#------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := refrx dl_bias dl_stage dl_mux pd cp lf selcnt outbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist clean
all: netlist

# Leaf netlists
# xschem exits 0 on some faults and non-zero on others, so the rule also
# refuses a netlist without its .subckt line.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Kit models for plain ngspice runs
# The same continuous models, corner and passive files as the sign-off runs,
# because the .lib sections of sky130.lib.spice put the loop 1.3 % of
# frequency away from them. Block benches run at tt only.
COMBINED := $(PDK_ROOT)/$(PDK)/libs.tech/combined

build/sim/tt.spice:
	@mkdir -p build/sim
	{ echo "* kit models at tt, written by make $@"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"; \
	  echo ".param process_mc_factor=1 mismatch_factor=1"; \
	  for file in continuous/parameters_fet_tt continuous/parameters_res_nom \
	      continuous/parameters_cap_nom continuous/models_global \
	      continuous/models_fet continuous/models_bjt continuous/models_diodes \
	      continuous/models_resistors continuous/models_capacitors corners/tt \
	      corners/tt/specialized_cells rescap/res_typical__cap_typical \
	      rescap/res_typical__cap_typical__lin; do \
	    test -f $(COMBINED)/$$file.spice || { echo "no $(COMBINED)/$$file.spice" >&2; exit 1; }; \
	    echo ".include $(COMBINED)/$$file.spice"; \
	  done; \
	} > $@.tmp && mv $@.tmp $@

clean:
	rm -rf build

# Loop runs outside signoff
# SWAP names the blocks taken as transistors; the rest are the behavioural
# stand-ins of benches/behavioural, which is how the loop was first closed.
RUN  ?= transistor
SWAP ?= $(CELLS)
LOOP := build/loop/$(RUN)

.PHONY: loop-run
loop-run: build/sim/tt.spice $(SWAP:%=build/netlist/%.spice)
	@mkdir -p $(LOOP)
	{ echo "* hohmdll loop run $(RUN), transistor blocks: $(SWAP)"; \
	  echo ".include $(CURDIR)/build/sim/tt.spice"; \
	  echo ".param vdd=1.8"; echo ".temp 27"; \
	  for cell in $(CELLS); do \
	    case " $(SWAP) " in \
	      *" $$cell "*) echo ".include $(CURDIR)/build/netlist/$$cell.spice";; \
	      *) echo ".include $(CURDIR)/benches/behavioural/$$cell.spice";; \
	    esac; \
	  done; \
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
BLOCK_BENCHES := selcnt_sel pd_window cp_gain pdcp_charge io dl_tune

.PHONY: block-benches selcnt-bench pd-bench cp-bench pdcp-charge io-bench dl-tune
block-benches: $(BLOCK_BENCHES:%=doc/benches/%.txt)
selcnt-bench: doc/benches/selcnt_sel.txt
pd-bench: doc/benches/pd_window.txt
cp-bench: doc/benches/cp_gain.txt
pdcp-charge: doc/benches/pdcp_charge.txt
io-bench: doc/benches/io.txt
dl-tune: doc/benches/dl_tune.txt

doc/benches/selcnt_sel.txt: build/netlist/selcnt.spice
doc/benches/pd_window.txt: build/netlist/pd.spice build/netlist/cp.spice
doc/benches/cp_gain.txt: build/netlist/cp.spice build/netlist/lf.spice
doc/benches/pdcp_charge.txt: build/netlist/pd.spice build/netlist/cp.spice build/netlist/lf.spice \
    build/netlist/dl_stage.spice build/netlist/dl_bias.spice build/netlist/dl_mux.spice
doc/benches/io.txt: build/netlist/refrx.spice build/netlist/outbuf.spice
doc/benches/dl_tune.txt: build/netlist/dl_bias.spice build/netlist/dl_stage.spice \
    build/netlist/dl_mux.spice build/netlist/refrx.spice spice/dline.spice

# A bench with a REDUCE_<name> command also has its log reduced by it, and a
# failure of that command fails the record.
REDUCE_pdcp_charge := $(PYTHON) -m measure.pdcp
doc/benches/pdcp_charge.txt: measure/pdcp.py

doc/benches/%.txt: benches/blocks/%.sp build/sim/tt.spice
	@mkdir -p build/blocks doc/benches
	ngspice -b $< > build/blocks/$*.log 2>&1 || { tail -20 build/blocks/$*.log; exit 1; }
	{ echo "# $< at tt (1.8 V, 27 C) on the schematic netlists, written by make $@"; \
	  grep -E '^[a-z][a-z0-9_]* *= *[-+]?[0-9.]+([eE][-+]?[0-9]+)? *$$' build/blocks/$*.log; \
	  $(if $(REDUCE_$*),$(REDUCE_$*) build/blocks/$*.log;) \
	} > $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@test $$(wc -l < $@) -gt 1 || { echo "$<: no figure printed"; exit 1; }

# Tests
.PHONY: test unit signoff
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/hohmdll.toml

# Lock transient at tt
# The loop bench runs through signoff at tt, and its waveforms give the plot.
# signoff sim exits 1 when a row is missed, so its status is kept, the plot is
# written whatever the verdict, and the target then exits with that status.
LOCKRUN := build/signoff/hohmdll.sim.loop/spec/loop/tt

.PHONY: lock-plot
lock-plot: netlist
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff sim signoff/hohmdll.toml loop --corner tt; verdict=$$?; \
	$(PYTHON) -m measure.plot_lock $(LOCKRUN) doc/lock_transient.png \
	    --title "loop bench at tt, schematic (signoff sim loop --corner tt)" || exit 1; \
	exit $$verdict
