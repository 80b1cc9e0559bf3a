# signoff's at_mean_arrival counts port budgets from the registers' mean clock arrival once the tree is built
source $::env(SIGNOFF_SDC_TCL)

# clocks
set ref_period 8.0

# div_clk is the DTC output. Its shortest period is modulus 14 at the highest ADC clock,
# 14 / 1.89 GHz = 7.407 ns, less the largest DTC step between successive edges, which is the
# full scale at slow (1.023 ns), so 6.38 ns and not the 8 ns of the reference.
set div_period 6.38

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on every delay, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set from_ref [at_mean_arrival ref_clk]
set from_div [at_mean_arrival div_clk]

# register interface, from a host clocked by ref_clk
set host_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay {*}$from_ref -max 2.0 $host_inputs
set_input_delay {*}$from_ref -min 0.0 $host_inputs
set_output_delay {*}$from_ref -max 2.0 [get_ports {reg_read_data[*]}]
set_output_delay {*}$from_ref -min 0.0 [get_ports {reg_read_data[*]}]

# The detector's output latch opens on the falling edge of ref_clk, which in lock lies half a
# reference period after the div_clk edge, so early moves 3.6 to 4.4 ns after div_clk (duty
# cycle 45 to 55 %), plus 0.08 to 0.3 ns through the latch and up to 0.1 ns of phase error.
set_input_delay {*}$from_div -max 4.8 [get_ports early]
set_input_delay {*}$from_div -min 3.5 [get_ports early]

# outputs to the analog blocks settle within 5 ns of their clock edge
set ref_outputs [get_ports {band[*] idac[*] lowpower cp_trim[*] pre pre_level[*] pfd_rst bias_en ready}]
set div_outputs [get_ports {code[*] swallow[*] bb_trim[*]}]
set_output_delay {*}$from_ref -max [expr {$ref_period - 5.0}] $ref_outputs
set_output_delay {*}$from_ref -min 0.0 $ref_outputs
set_output_delay {*}$from_div -max [expr {$div_period - 5.0}] $div_outputs
set_output_delay {*}$from_div -min 0.0 $div_outputs

# Crossings between ref_clk and div_clk. The clocks are unrelated while the loop is out of lock,
# so each kind below is held to one shortest div_clk period of data path, and its hold check is
# removed because no edge of one clock bears on the other.
set crossing $div_period

# rst_n is asserted asynchronously and released through a two-flop synchroniser in each domain
set_input_delay {*}$from_ref 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $crossing -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the sequencer's oscillator_on resets the div_clk half, released through div_clk's own pair
set oscillator_on [get_cells {control.oscillator_on*}]
set div_reset [get_cells {div_release* div_rst_n*}]
set_max_delay -ignore_clock_latency $crossing -from $oscillator_on -to $div_reset
set_false_path -hold -from $oscillator_on -to $div_reset

# requests, status bits and the readback handshake, each through a two-flop synchroniser
set synchroniser_inputs [get_cells {*_crossing.first$*}]
set_max_delay -ignore_clock_latency $crossing -to $synchroniser_inputs
set_false_path -hold -to $synchroniser_inputs

# Gray count of div_clk edges, so a skew between bits below one div_clk period reads the old or
# the new count. Synthesis merges its top bit with the binary count's, so only the ends are named.
set gray_inputs [get_cells {edge_crossing.first*}]
set_max_delay -ignore_clock_latency $crossing -to $gray_inputs
set_false_path -hold -to $gray_inputs

# the word held for the readback stands still from before its acknowledge crosses
set held [get_cells {trim_and_gain.held*}]
set_max_delay -ignore_clock_latency $crossing -from $held -to [get_clocks ref_clk]
set_false_path -hold -from $held -to [get_clocks ref_clk]

# Quasi-static settings, written only while the sequencer holds the modulator. The fraction is
# taken in div_clk on the synchronised toggle, while fraction_active stands still around it.
set settings [get_cells {registers.nint* registers.fraction* registers.a1* registers.a2*
    registers.dead_zone* registers.gain_value* registers.coarse_step* registers.fine_step*
    registers.minimum_active* registers.trim_override* registers.trim_value*
    control.fraction_active*}]
set_max_delay -ignore_clock_latency $crossing -from $settings -to [get_clocks div_clk]
set_false_path -hold -from $settings -to [get_clocks div_clk]

# Results read in ref_clk only after their done bit has crossed: the loop-gain total and the
# monitor's covariances.
set results [get_cells {measurement.total* watch.covariance_plus* watch.covariance_minus*}]
set_max_delay -ignore_clock_latency $crossing -from $results -to [get_clocks ref_clk]
set_false_path -hold -from $results -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency $crossing -from $results -to [get_ports {reg_read_data[*]}]
set_false_path -hold -from $results -to [get_ports {reg_read_data[*]}]
