PYTHON ?= python3

# SEQUENCER THROUGH THE STOCK OPENROAD FLOW
.PHONY: flow flow-dual
flow:
	$(PYTHON) flow/run.py build/flow

flow-dual:
	$(PYTHON) flow/run.py build/flow_dual --channels 2
