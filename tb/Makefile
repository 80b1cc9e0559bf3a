RTL = ../rtl/dsm.sv ../rtl/dtc_code.sv ../rtl/loop_core.sv
BUILD ?= ../build/tb

.PHONY: test synth clean

test: $(BUILD)/dsm_tb.vvp
	vvp -n $(BUILD)/dsm_tb.vvp

$(BUILD)/dsm_tb.vvp: dsm_tb.sv $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s dsm_tb -o $@ dsm_tb.sv $(RTL)

synth:
	cd .. && yosys -q -p "read_slang rtl/dsm.sv rtl/dtc_code.sv rtl/loop_core.sv; synth -top loop_core; check -assert"

clean:
	rm -rf $(BUILD)
