#------------------------------------------------------------------------------
# Makefile   netlists, block benches and loop runs
#------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
KITLIB   := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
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
# The corner's section of the kit library is written out as direct includes,
# because a .lib call costs about 7 s a run.
build/sim/%.spice: $(KITLIB)
	@mkdir -p build/sim
	sed -n '/^\.lib $*$$/,/^\.endl $*$$/p' $< \
	    | grep -v '^\.lib\|^\.endl' \
	    | sed 's#^\.include #.include $(dir $<)#' > $@
	@grep -q parameters_fet $@ || { echo "no corner $* in $<"; rm -f $@; exit 1; }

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
	cd $(LOOP) && ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	$(PYTHON) -m measure.loop --data $(LOOP)/loop.dat --vdd 1.8 \
	    --errors $(LOOP)/errors.csv | tee $(LOOP)/figures.txt

# Block benches
# Each deck runs at tt on the schematic netlists, and its figures are kept in
# doc/benches/ with the deck's name.
BLOCK_BENCHES := selcnt_sel pd_window cp_gain io dl_tune

.PHONY: block-benches selcnt-bench pd-bench cp-bench io-bench dl-tune
block-benches: $(BLOCK_BENCHES:%=doc/benches/%.txt)
selcnt-bench: doc/benches/selcnt_sel.txt
pd-bench: doc/benches/pd_window.txt
cp-bench: doc/benches/cp_gain.txt
io-bench: doc/benches/io.txt
dl-tune: doc/benches/dl_tune.txt

doc/benches/selcnt_sel.txt: build/netlist/selcnt.spice
doc/benches/pd_window.txt: build/netlist/pd.spice
doc/benches/cp_gain.txt: build/netlist/cp.spice build/netlist/lf.spice
doc/benches/io.txt: build/netlist/refrx.spice build/netlist/outbuf.spice
doc/benches/dl_tune.txt: build/netlist/dl_bias.spice build/netlist/dl_stage.spice \
    build/netlist/dl_mux.spice spice/dline.spice

doc/benches/%.txt: benches/blocks/%.sp build/sim/tt.spice
	@mkdir -p build/blocks doc/benches
	ngspice -b $< > build/blocks/$*.log 2>&1 || { tail -20 build/blocks/$*.log; exit 1; }
	{ echo "# $< at tt (1.8 V, 27 C) on the schematic netlists, written by make $@"; \
	  grep -E '^[a-z][a-z0-9_]* *= *[-+]?[0-9.]+([eE][-+]?[0-9]+)? *$$' build/blocks/$*.log; \
	} > $@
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
LOCKRUN := build/signoff/hohmdll.sim.loop/spec/loop/tt

.PHONY: lock-plot
lock-plot: netlist
	signoff sim signoff/hohmdll.toml loop --corner tt
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) -m measure.plot_lock $(LOCKRUN) doc/lock_transient.png \
	    --title "loop bench at tt, schematic (signoff sim loop --corner tt)"
