RTL_BUILD ?= build/rtl
RTL_SOURCES := rtl/ctia_seq.sv rtl/ctia_seq_cosim.sv
IVERILOG ?= iverilog

# SEQUENCER FOR D_COSIM
.PHONY: rtl
rtl: $(RTL_BUILD)/ctia_seq_cosim.vvp

$(RTL_BUILD)/ctia_seq_cosim.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s ctia_seq_cosim -o $@ $(RTL_SOURCES)

$(RTL_BUILD):
	mkdir -p $@

# SEQUENCER BENCH AND RESET TEST
SEQUENCER_BUILD ?= build/sequencer

.PHONY: sequencer
sequencer:
	$(or $(PYTHON),python3) tests/sequencer/run.py $(SEQUENCER_BUILD)
