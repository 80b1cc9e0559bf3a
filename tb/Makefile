CORE = ../rtl/dsm.sv ../rtl/dtc_code.sv ../rtl/loop_core.sv
LOGIC = ../rtl/sync2.sv ../rtl/gray_counter.sv ../rtl/gray_receiver.sv ../rtl/dsm.sv ../rtl/dtc_code.sv \
	../rtl/regressor.sv ../rtl/lms.sv ../rtl/trim_loop.sv ../rtl/monitor.sv ../rtl/band_search.sv \
	../rtl/lock_detect.sv ../rtl/gain_step.sv ../rtl/pump_trim.sv ../rtl/sequencer.sv ../rtl/regs.sv ../rtl/readback.sv \
	../rtl/icefield_logic.sv
BUILD ?= ../build/tb

.PHONY: test reset synth clean

test: $(BUILD)/dsm_tb.vvp
	vvp -n $(BUILD)/dsm_tb.vvp

$(BUILD)/dsm_tb.vvp: dsm_tb.sv $(CORE)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s dsm_tb -o $@ dsm_tb.sv $(CORE)

reset: $(BUILD)/reset_tb.vvp
	vvp -n $(BUILD)/reset_tb.vvp

$(BUILD)/reset_tb.vvp: reset_tb.sv $(LOGIC) ../rtl/gain_table.svh
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -I../rtl -s reset_tb -o $@ reset_tb.sv $(LOGIC)

synth:
	cd .. && yosys -q -p "read_slang -I rtl $(subst ../,,$(LOGIC)) rtl/loop_core.sv; synth -top icefield_logic; check -assert"

clean:
	rm -rf $(BUILD)
