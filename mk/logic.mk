#------------------------------------------------------------------------------
# logic.mk   logic bench, synthesis check and planted fault
#------------------------------------------------------------------------------

LOGIC_SV      := $(wildcard logic/*.sv)
LOGIC_TOP     := mdll_logic
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The kit's Liberty gives the clock-gate cell as a black box, as in the flow
LOGIC_SYNTH   := read_liberty -lib $(LOGIC_LIBERTY); \
                 read_slang -D SYNTHESIS $(LOGIC_SV); synth -top $(LOGIC_TOP); check -assert; \
                 select -assert-none t:$$dlatch t:$$_DLATCH_*; \
                 select -assert-min 1 t:sky130_fd_sc_hd__dlclkp_1

.PHONY: logic-bench logic-synth logic-fault logic-test plant-cases

# cocotb cases on Icarus around model/plant.py, and the reset test
logic-bench:
	$(PYTHON) -m logic.tb.bench --workdir build/logic

# Yosys with its built-in slang front end; any latch fails the target
logic-synth:
	@test -f $(LOGIC_LIBERTY) || { echo "logic-synth: no Liberty $(LOGIC_LIBERTY)" >&2; exit 1; }
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p '$(LOGIC_SYNTH)'

# The bench on a copy of logic/ with the SAR bit order reversed
logic-fault:
	rm -rf build/logic-fault
	mkdir -p build/logic-fault/tree
	cp -r logic build/logic-fault/tree/
	patch -d build/logic-fault/tree -p1 < tests/faults/sar_bit_order.patch
	$(PYTHON) -m logic.tb.bench --workdir build/logic-fault --logic build/logic-fault/tree/logic

logic-test:
	$(PYTHON) -m pytest -q tests/test_plant.py tests/test_logic_bench.py tests/test_plant_case.py

# Plant sets of the logic bench from the model bench's block runs
# signoff sim exits 1 when a row is missed, so its exit is ignored and only a
# corner that leaves no new plant.json fails the target, after the others.
PLANT_CORNERS := tt ss_hot ff_cold
PLANT_COMMA   := ,
PLANT_LIST    := $(subst $(eval) ,$(PLANT_COMMA),$(PLANT_CORNERS))
PLANT_RUN     := build/plant-cases/run

plant-cases: netlist layout extract
	@mkdir -p build/plant-cases
	@touch build/plant-cases/start
	-signoff sim signoff/hohmdll.toml model --corner $(PLANT_LIST) \
	    --out $(PLANT_RUN) > build/plant-cases/signoff.log 2>&1
	@missing=""; \
	for corner in $(PLANT_CORNERS); do \
	    plant=$(PLANT_RUN)/spec/model/$$corner/plant.json; \
	    if [ ! $$plant -nt build/plant-cases/start ]; then \
	        echo "plant-cases: the model run at $$corner wrote no plant.json" >&2; \
	        missing="$$missing $$corner"; continue; \
	    fi; \
	    $(PYTHON) -m model.plant_case --plant $$plant --corner $$corner \
	        --command "make plant-cases" --out tests/cases/plant_$$corner.json \
	        || missing="$$missing $$corner"; \
	done; \
	test -z "$$missing" || { echo "plant-cases: no plant set for$$missing" >&2; exit 1; }
