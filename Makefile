PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ctia.toml

.PHONY: all read test plots supply-pair crossings clean
all: rtl

include rtl/rtl.mk

# MAIN JOB
read: rtl
	$(SIGNOFF) sim $(CONFIG) read --corner tt

# TESTS, AS CI RUNS THEM
test: rtl
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"; cat signoff/pending

# DATASHEET PLOTS
plots: rtl
	$(PYTHON) doc/plots.py

# RUNS OUTSIDE CI
# Power-down with vddd at its lowest and vdda at its highest, at ff and 125 C.
supply-pair: rtl
	$(SIGNOFF) sim $(CONFIG) powerdown --corner fast_hot --at vddd=1.62

# Read and powerdown with vdda and vddd at opposite ends, at slow_cold and fast_hot_low, into doc/crossings.rst.
crossings: rtl
	$(PYTHON) doc/crossings.py

clean:
	rm -rf build
