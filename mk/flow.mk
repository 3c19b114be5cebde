#------------------------------------------------------------------------------
# flow.mk   stock OpenROAD flow of the logic and its bench
#------------------------------------------------------------------------------

.PHONY: flow flow-bench flow-test

# Flow into build/flow, then timing at the slow and fast corners
flow:
	flow/run.sh

# The sign-off figures of a fresh run
flow-bench:
	$(PYTHON) -m flow.bench

flow-test:
	$(PYTHON) -m pytest -q tests/test_flow_report.py
