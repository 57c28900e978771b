PYTHON ?= python3

# SEQUENCER THROUGH THE STOCK OPENROAD FLOW
.PHONY: flow
flow:
	$(PYTHON) flow/run.py build/flow
