TOP = robslip_logic
BUILD = ../build/rtl
SOURCES = $(shell cat files.f)
TESTBENCH = ../tb

VERILATOR = verilator
IVERILOG = iverilog -g2012 -Wall -Wno-timescale
YOSYS = yosys

.PHONY: rtl lint synth verilate reset-test train-test train-test-icarus clean

rtl: lint synth verilate

lint:
	$(VERILATOR) --lint-only -Wall $(SOURCES) --top-module $(TOP)

# generic cells, for a size and for the flow's own synthesis to start from
synth: | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang -D SYNTHESIS $(SOURCES) --top $(TOP); synth -top $(TOP); tee -o $(BUILD)/synth_stat.txt stat"
	grep -E "cells$$" $(BUILD)/synth_stat.txt | tail -1

# rst_n must fall in the simulation for the word-clock registers to reset,
# since word_clk is held during reset; --x-initial-edge gives that fall
verilate: | $(BUILD)
	$(VERILATOR) --cc --assert --x-initial-edge -Wall $(SOURCES) --top-module $(TOP) -Mdir $(BUILD)/verilator

reset-test: | $(BUILD)
	$(IVERILOG) -s reset_test -o $(BUILD)/reset_test.vvp $(SOURCES) $(TESTBENCH)/reset_test.sv
	vvp -n $(BUILD)/reset_test.vvp

train-test: | $(BUILD)
	$(VERILATOR) --binary --timing --assert --x-initial-edge -Wno-fatal -Wno-lint -Wno-style \
		$(SOURCES) $(TESTBENCH)/train_test.sv --top-module train_test -Mdir $(BUILD)/train_test -j 2
	$(BUILD)/train_test/Vtrain_test

train-test-icarus: | $(BUILD)
	$(IVERILOG) -s train_test -o $(BUILD)/train_test.vvp $(SOURCES) $(TESTBENCH)/train_test.sv
	vvp -n $(BUILD)/train_test.vvp

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
