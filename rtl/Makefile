TOP = robslip_logic
LANES = 8
BUILD = ../build/rtl/lanes_$(LANES)
SOURCES = $(shell cat files.f)
TESTBENCH = ../tb

VERILATOR = verilator
IVERILOG = iverilog -g2012 -Wall -Wno-timescale
YOSYS = yosys

.PHONY: rtl lint synth verilate reset-test train-test train-test-icarus clean

rtl: lint synth verilate

lint:
	$(VERILATOR) --lint-only -Wall -GLANES=$(LANES) $(SOURCES) --top-module $(TOP)

# generic cells, for a size and for the flow's own synthesis to start from
synth: | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang -D SYNTHESIS -G LANES=$(LANES) $(SOURCES) --top $(TOP); synth -top $(TOP); tee -o $(BUILD)/synth_stat.txt stat"
	grep -E "cells$$" $(BUILD)/synth_stat.txt | tail -1

# rst_n must fall in the simulation for the word-clock registers to reset,
# since word_clk is held during reset; --x-initial-edge gives that fall
verilate: | $(BUILD)
	$(VERILATOR) --cc --assert --x-initial-edge -Wall -GLANES=$(LANES) $(SOURCES) --top-module $(TOP) -Mdir $(BUILD)/verilator

reset-test: | $(BUILD)
	$(IVERILOG) -P reset_test.LANES=$(LANES) -s reset_test -o $(BUILD)/reset_test.vvp $(SOURCES) $(TESTBENCH)/reset_test.sv
	vvp -n $(BUILD)/reset_test.vvp

train-test: | $(BUILD)
	$(VERILATOR) --binary --timing --assert --x-initial-edge -Wno-fatal -Wno-lint -Wno-style -GLANES=$(LANES) \
		$(SOURCES) $(TESTBENCH)/train_test.sv --top-module train_test -Mdir $(BUILD)/train_test -j 2
	$(BUILD)/train_test/Vtrain_test

train-test-icarus: | $(BUILD)
	$(IVERILOG) -P train_test.LANES=$(LANES) -s train_test -o $(BUILD)/train_test.vvp $(SOURCES) $(TESTBENCH)/train_test.sv
	vvp -n $(BUILD)/train_test.vvp

$(BUILD):
	mkdir -p $@

clean:
	rm -rf ../build/rtl
