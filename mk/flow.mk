#------------------------------------------------------------------------------
# flow.mk   stock OpenROAD flow of the logic and its bench
#------------------------------------------------------------------------------

.PHONY: flow flow-bench flow-test logic-power

# Flow into build/flow, then timing at the slow and fast corners
flow:
	flow/run.sh

# The sign-off figures of a fresh run
flow-bench:
	$(PYTHON) -m flow.bench

# Power of build/flow's routed logic in lock and standby at three Liberty corners
logic-power:
	$(PYTHON) -m flow.logic_power --work build/flow --out build/logic_power

flow-test:
	$(PYTHON) -m pytest -q tests/test_flow_report.py tests/test_logic_power.py
