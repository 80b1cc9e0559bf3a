loop logic co-simulation through d_cosim into kit buffers

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=trap

* supplies and stimulus
vvddd vddd 0 {vdd}
vvss vss 0 0
vclk div_clk 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
vrst rst_n 0 pwl(0 0 22n 0 22.05n {vdd})

* logic
aclock [div_clk rst_n] [d_div_clk d_rst_n] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

acore [d_div_clk d_rst_n]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_swallow0 d_swallow1] loop_logic
.model loop_logic d_cosim simulation="ivlng" delay=0.5n sim_args=["$ROOT/build/cosim/loop_cosim.vvp"]

adrive [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_swallow0 d_swallow1]
+ [raw_code0 raw_code1 raw_code2 raw_code3 raw_code4 raw_code5 raw_code6 raw_code7 raw_swallow0 raw_swallow1]
+ to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* control buffers
xswallow1 swallow1 raw_swallow1 vddd vss sg13g2_buf_1
xswallow0 swallow0 raw_swallow0 vddd vss sg13g2_buf_1
xcode7 code7 raw_code7 vddd vss sg13g2_buf_1
xcode6 code6 raw_code6 vddd vss sg13g2_buf_1
xcode5 code5 raw_code5 vddd vss sg13g2_buf_1
xcode4 code4 raw_code4 vddd vss sg13g2_buf_1
xcode3 code3 raw_code3 vddd vss sg13g2_buf_1
xcode2 code2 raw_code2 vddd vss sg13g2_buf_1
xcode1 code1 raw_code1 vddd vss sg13g2_buf_1
xcode0 code0 raw_code0 vddd vss sg13g2_buf_1

* one dtc or divider switch gate and its route on each control line
cw_swallow1 swallow1 vss 5f
cw_swallow0 swallow0 vss 5f
cw_code7 code7 vss 5f
cw_code6 code6 vss 5f
cw_code5 code5 vss 5f
cw_code4 code4 vss 5f
cw_code3 code3 vss 5f
cw_code2 code2 vss 5f
cw_code1 code1 vss 5f
cw_code0 code0 vss 5f

.tran 10p 200n

.control
set num_threads=1
run
linearize v(vddd) v(div_clk) v(swallow1) v(swallow0) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* time of each sample since the latest div_clk crossing of half the supply
let edge_offset = 2n + 25p
let since = time - edge_offset - 8n * floor((time - edge_offset) / 8n)

* crossings of every control line, and the earliest and latest of them in a period
let width = length(time)
let half = mean(v(vddd)) / 2
let later = since[1,width - 1]
let toggles = 0
let update_min_ns = 1000
let update_max_ns = 0
foreach line swallow1 swallow0 code7 code6 code5 code4 code3 code2 code1 code0
  let level = v($line) gt half
  let changed = abs(level[1,width - 1] - level[0,width - 2])
  let toggles = toggles + mean(changed) * (width - 1)
  let update_min_ns = min(update_min_ns, vecmin(later * changed + (1 - changed)) * 1e9)
  let update_max_ns = max(update_max_ns, vecmax(later * changed) * 1e9)
end

* code and swallow read 4 ns after every edge, summed over the run, to compare with the edge log
let step = time[1] - time[0]
let middle = (since ge 4n) * (since lt 4n + step)
let code_value = 0
let weight = 1
foreach line code0 code1 code2 code3 code4 code5 code6 code7
  let code_value = code_value + weight * (v($line) gt half)
  let weight = 2 * weight
end
let swallow_value = (v(swallow0) gt half) + 2 * (v(swallow1) gt half)
let code_sum = mean(code_value * middle) * width
let swallow_sum = mean(swallow_value * middle) * width
let samples = mean(middle) * width

print toggles update_min_ns update_max_ns code_sum swallow_sum samples
rusage time
.endc

.end
