#------------------------------------------------------------------------------
# logic.mk   logic bench, synthesis check and planted fault
#------------------------------------------------------------------------------

LOGIC_SV    := $(wildcard logic/*.sv)
LOGIC_TOP   := mdll_logic
LOGIC_SYNTH := read_slang $(LOGIC_SV); synth -top $(LOGIC_TOP); check -assert; \
               select -assert-none t:$$dlatch t:$$_DLATCH_*

.PHONY: logic-bench logic-synth logic-fault logic-test

# cocotb cases on Icarus around model/plant.py, and the reset test
logic-bench:
	$(PYTHON) -m logic.tb.bench --workdir build/logic

# Yosys with its built-in slang front end; any latch fails the target
logic-synth:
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
	$(PYTHON) -m pytest -q tests/test_plant.py tests/test_logic_bench.py
