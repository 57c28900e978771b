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
# make sequencer runs both builds, one channel and two.
SEQUENCER_BUILD ?= build/sequencer
SEQUENCER_DUAL_BUILD ?= build/sequencer_dual

.PHONY: sequencer sequencer-one sequencer-dual
sequencer: sequencer-one sequencer-dual

sequencer-one:
	$(or $(PYTHON),python3) tests/sequencer/run.py $(SEQUENCER_BUILD)

sequencer-dual:
	$(or $(PYTHON),python3) tests/sequencer/run.py $(SEQUENCER_DUAL_BUILD) --channels 2
