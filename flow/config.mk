export DESIGN_NAME = icefield_logic
export DESIGN_NICKNAME = icefield_logic
export PLATFORM = ihp-sg13g2

# sources in the order of tb/Makefile's LOGIC; read_slang takes the SystemVerilog
export VERILOG_FILES = $(addprefix $(ICEFIELD_ROOT)/rtl/, sync2.sv gray_counter.sv gray_receiver.sv dsm.sv \
	dtc_code.sv regressor.sv lms.sv trim_loop.sv monitor.sv band_search.sv lock_detect.sv gain_step.sv \
	pump_trim.sv sequencer.sv regs.sv readback.sv icefield_logic.sv)
export VERILOG_INCLUDE_DIRS = $(ICEFIELD_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ICEFIELD_ROOT)/flow/icefield_logic.sdc
export ICEFIELD_SDC = $(SDC_FILE)

# both extremes timed and repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(ICEFIELD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ICEFIELD_ROOT)/flow/fastroute.tcl

# port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ICEFIELD_ROOT)/flow/post_cts.tcl

export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 5

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# abc's target, div_clk's shortest period; the platform reads no period from this sdc
export ABC_CLOCK_PERIOD_IN_PS = 6380

# per-corner slack, area and power beside the flow's own final report
export POST_FINAL_REPORT_TCL = $(ICEFIELD_ROOT)/flow/final_report.tcl
