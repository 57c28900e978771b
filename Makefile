PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ctia.toml
# The layout scripts need KLayout's klayout.db module, which the design machines' $PYTHON_EXE has.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all read read-dual test plots crossings adc-sampler psrr-sweep follower-junction layout layout-devices model-records datasheet-rows clean
all: rtl layout

include rtl/rtl.mk
include flow/flow.mk

# MAIN JOB
read: rtl layout
	$(SIGNOFF) sim $(CONFIG) read --corner tt

read-dual: rtl layout
	$(SIGNOFF) sim $(CONFIG) dual_read --corner tt

# LAYOUT
LAYOUT_CELLS := ctia_ota ctia_bank ctia_cds ctia_sf ctia_bias ctia_ls
# The sign-off simulates every leaf from the netlist that layout/netlists.py makes from Magic's own extraction.
layout:
	@for cell in $(LAYOUT_CELLS); do $(LAYOUT_PYTHON) layout/$$cell.py build/layout || exit 1; done
	$(SIGNOFF) extract -j 1 -D netlist= --out build/signoff/magic --to build/layout/magic signoff/ctia_core.toml
	$(LAYOUT_PYTHON) layout/netlists.py build/layout build/layout/magic build/layout/netlist $(LAYOUT_CELLS)

# DRC and LVS of one of each device that the layout script draws, for a change to a device function. CI leaves it
# out, because the drawn cells in signoff/ctia_core.toml hold every device under DRC and LVS.
layout-devices:
	$(LAYOUT_PYTHON) tests/cases/layout_devices/devices.py build/layout
	$(SIGNOFF) run tests/cases/layout_devices/devices.toml --only drc,lvs

# TESTS, AS CI RUNS THEM
test: rtl layout
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/ctia_core.toml
	@echo "signoff/pending:"; cat signoff/pending

# DATASHEET PLOTS
plots: rtl layout
	$(PYTHON) doc/plots.py

# RUNS OUTSIDE CI
# Read and powerdown with vdda and vddd at opposite ends, at slow_cold and fast_hot_low, into doc/crossings.rst.
crossings: rtl
	$(PYTHON) doc/crossings.py

# Acquisition time of a 5 pF ADC sampler that starts at ground or at vdda, after a full-scale read, at the five
# corners and at ff, 1.98 V, -40 C with R and C high, with the bias currents there. Figures for the datasheet's ADC
# input.
adc-sampler: rtl layout
	$(SIGNOFF) sim signoff/adc_sampler.toml adc_sampler core_bias --out build/adc_sampler -j 6

# Supply rejection at tt from 1 kHz to 3 MHz, with the ripple on vdda and on vddd, into doc/psrr_sweep.csv and
# doc/psrr_sweep.png. 49 single reads, about 10 minutes on 3 cores.
JOBS ?= 3
psrr-sweep: rtl layout
	$(PYTHON) doc/psrr_sweep.py --jobs $(JOBS)

# The follower with the kit's p-well to deep n-well junction diode beside one without it, into build/sf_junction.
JUNCTION_CORNERS := tt slow_cold fast_hot
follower-junction:
	@status=0; for corner in $(JUNCTION_CORNERS); do \
		tests/cases/sf_junction/run.sh $$corner build/sf_junction/$$corner || status=1; \
	done; exit $$status

# MODEL RECORDS
# The model bench at every corner, the model's fine linearity, noise histogram and dark signal, and one transistor
# dark read at tint 1023 at fast_hot, into doc/model_records.rst. About 15 minutes on 3 cores.
model-records: rtl layout
	$(PYTHON) doc/model_records.py

# The datasheet's table of rows, from the last whole runs of make test.
datasheet-rows:
	$(PYTHON) doc/datasheet_rows.py

clean:
	rm -rf build
