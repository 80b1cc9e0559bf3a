reference buffer duty, delay, slope, power and noise against input swing
.include circuits/ref_buffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param swing=0.8

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* 125 mhz sine from 50 ohm, pad and bond-wire capacitance on the pin
vsource source 0 dc 0 ac 1 sin(0 {swing/2} 125meg)
rsource source ref_in 50
cw_pad ref_in 0 100f

xdut ref_in ref_clk vdda 0 ref_buffer

* phase detector, detector and logic clock inputs
cw_out ref_clk 0 20f
xload_pfd load_pfd ref_clk vddd 0 sg13g2_inv_1
xload_bbpd load_bbpd ref_clk vddd 0 sg13g2_inv_1
xload_logic load_logic ref_clk vddd 0 sg13g2_buf_1

.option method=trap

.control
set noaskquit
setplot const
let swings = vector(3)
let swings[0] = 0.4
let swings[1] = 0.8
let swings[2] = 1.2
let names = vector(3)
let names[0] = 400
let names[1] = 800
let names[2] = 1200

let i = 0
while i < 3
  let swing = swings[i]
  let name = names[i]
  alterparam swing=$&swing
  reset
  tran 5p 160n 0 5p
  let half = v(vdda)[0] / 2

* the coupling settles within 100 ns, so the last five cycles are measured
  meas tran high_time trig v(ref_clk) val=$&half rise=1 td=120n targ v(ref_clk) val=$&half fall=1 td=120n > /dev/null
  meas tran period trig v(ref_clk) val=$&half rise=1 td=120n targ v(ref_clk) val=$&half rise=2 td=120n > /dev/null
  meas tran delay trig v(ref_in) val=0 rise=1 td=120n targ v(ref_clk) val=$&half rise=1 td=120n > /dev/null
  meas tran bias avg v(xdut.gate1) from=120n to=160n > /dev/null
  let below = bias - 0.01
  let above = bias + 0.01
  meas tran t_below when v(xdut.gate1)=$&below rise=1 td=120n > /dev/null
  meas tran t_above when v(xdut.gate1)=$&above rise=1 td=$&t_below > /dev/null
  meas tran supply avg i(vdda) from=120n to=160n > /dev/null

  let duty = 100 * high_time / period
  let delay_ps = 1e12 * delay
  let slope = 1e-9 * 0.02 / (t_above - t_below)
  let power = -1e6 * supply * v(vdda)[0]
  echo "duty_pct_$&name = $&duty"
  echo "delay_ps_$&name = $&delay_ps"
  echo "slope_v_per_ns_$&name = $&slope"
  echo "power_uw_$&name = $&power"
  let i = i + 1
end

* noise of the first stage at its bias, referred to jitter by the slope of its
* output at 0.8 V pp; an estimate, since ngspice devices are silent in transient
alterparam swing=0.8
reset
tran 5p 160n 0 5p
meas tran bias_out avg v(xdut.stage1) from=120n to=160n > /dev/null
let above = bias_out + 0.01
let below = bias_out - 0.01
meas tran t_above when v(xdut.stage1)=$&above fall=1 td=120n > /dev/null
meas tran t_below when v(xdut.stage1)=$&below fall=1 td=$&t_above > /dev/null
let edge_slope = 0.02 / (t_below - t_above)
set edge_slope = $&edge_slope
noise v(xdut.stage1) vsource dec 20 1meg 20g
let jitter_fs = 1e15 * onoise_total / $edge_slope
echo "jitter_fs_800 = $&jitter_fs"
.endc
.end
