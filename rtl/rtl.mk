RTL_BUILD ?= build/rtl
IVERILOG ?= iverilog

# SEQUENCER FOR D_COSIM
# One image a build: ctia_seq_cosim serves one channel, ctia_seq_dual_cosim two.
.PHONY: rtl
rtl: $(RTL_BUILD)/ctia_seq_cosim.vvp $(RTL_BUILD)/ctia_seq_dual_cosim.vvp

$(RTL_BUILD)/%.vvp: rtl/ctia_seq.sv rtl/%.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $^

$(RTL_BUILD):
	mkdir -p $@

# SEQUENCER BENCH AND RESET TEST
SEQUENCER_BUILD ?= build/sequencer

.PHONY: sequencer
sequencer:
	$(or $(PYTHON),python3) tests/sequencer/run.py $(SEQUENCER_BUILD)
