icefield-sampler oscillator gain, one bank code at nine control voltages
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param lowpower=0
.param band=8 control=0.25
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}

* current code of each mode, as the logic will set it
.param full_code=40 low_code=56
.param code={lowpower*low_code + (1 - lowpower)*full_code}
.param d0={code-2*floor(code/2)} d1={floor(code/2)-2*floor(code/4)} d2={floor(code/4)-2*floor(code/8)}
.param d3={floor(code/8)-2*floor(code/16)} d4={floor(code/16)-2*floor(code/32)} d5={floor(code/32)-2*floor(code/64)}

.include ../circuits/vco.spice
.include ../circuits/cml_div2.spice
.include coil.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=trap

* supplies
vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vdd}
vground vss 0 0

* control inputs
vcontrol vctrl vss {control}
vbit0 band0_in vss {bit0*vdd}
vbit1 band1_in vss {bit1*vdd}
vbit2 band2_in vss {bit2*vdd}
vbit3 band3_in vss {bit3*vdd}
vmode lowpower_in vss {lowpower*vdd}
xdrive_band0 band0 band0_in vddd vss sg13g2_buf_1
xdrive_band1 band1 band1_in vddd vss sg13g2_buf_1
xdrive_band2 band2 band2_in vddd vss sg13g2_buf_1
xdrive_band3 band3 band3_in vddd vss sg13g2_buf_1
xdrive_mode lowpower lowpower_in vddd vss sg13g2_buf_1

vdac0 idac0_in vss {d0*vdd}
vdac1 idac1_in vss {d1*vdd}
vdac2 idac2_in vss {d2*vdd}
vdac3 idac3_in vss {d3*vdd}
vdac4 idac4_in vss {d4*vdd}
vdac5 idac5_in vss {d5*vdd}
xdrive_idac0 idac0 idac0_in vddd vss sg13g2_buf_1
xdrive_idac1 idac1 idac1_in vddd vss sg13g2_buf_1
xdrive_idac2 idac2 idac2_in vddd vss sg13g2_buf_1
xdrive_idac3 idac3 idac3_in vddd vss sg13g2_buf_1
xdrive_idac4 idac4 idac4_in vddd vss sg13g2_buf_1
xdrive_idac5 idac5 idac5_in vddd vss sg13g2_buf_1

xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda vss vco
xcoil tank_p tank_n tank_ct coil

* divider load, fed the 50 ua that the bias block sources
vsupply_divider vdda_divider 0 {vdd}
xdivider tank_p tank_n divider_p divider_n ibias_div vdda_divider vss cml_div2
idivider_bias vdda_divider ibias_div 50u
cw_divider_p divider_p vss 6f
cw_divider_n divider_n vss 6f
.nodeset v(xdivider.clk_p)=0.5 v(xdivider.clk_n)=0.5
.ic v(xdivider.m_q)=1.1 v(xdivider.m_qb)=0.8 v(divider_p)=0.8 v(divider_n)=1.1

* A 0.3 pc kick, a bench stimulus outside the cell, starts each run at about
* 0.15 v, below the settled amplitude.
ikick tank_n tank_p pulse(0 5m 0 10p 10p 50p 1)

.control
set num_threads=1

* nine control points, 0.1 v apart through the lock range
let level = vector(9)
let level[0] = 0.25
let level[1] = 0.35
let level[2] = 0.45
let level[3] = 0.55
let level[4] = 0.6
let level[5] = 0.65
let level[6] = 0.75
let level[7] = 0.85
let level[8] = 0.95
let freq = vector(9)*0
let dead = 0
let k = 0
while k < 9
  let value = level[k]
  alterparam control = $&value
  reset
  tran 4.9p 9.8n 0 4.9p
  let vdiff = v(tank_p) - v(tank_n)
  meas tran swing_early pp vdiff from=6.8n to=8.3n
  meas tran swing pp vdiff from=8.3n to=9.8n
  if swing < 0.1 | swing < 0.97*swing_early
    let dead = dead + 1
  else
    meas tran first when vdiff=0 rise=1 td=4.5n
    meas tran last when vdiff=0 rise=17 td=4.5n
    let freq[k] = 16/(last - first)/1e9
  end
  destroy
  let k = k + 1
end

* local gains of the 0.1 v segments from 0.35 to 0.85 v
let segment = vector(5)*0
let segment[0] = (freq[2] - freq[1])/0.1*1000
let segment[1] = (freq[3] - freq[2])/0.1*1000
let segment[2] = (freq[5] - freq[3])/0.1*1000
let segment[3] = (freq[6] - freq[5])/0.1*1000
let segment[4] = (freq[7] - freq[6])/0.1*1000
let segment_mean = mean(segment)
let spread_fine = 100
if segment_mean > 0
  let spread_fine = vecmax(abs(segment - segment_mean))/segment_mean*100
end

* the two halves of the lock range
let gain_low = (freq[4] - freq[1])/0.25*1000
let gain_high = (freq[7] - freq[4])/0.25*1000
let spread_halves = 100
if gain_low + gain_high > 0
  let spread_halves = abs(gain_high - gain_low)/(gain_high + gain_low)*100
end

let centre_gain = (freq[5] - freq[3])/0.1*1000
let centre_gain_adc = centre_gain/2
if dead > 0
  let spread_fine = 100
  let spread_halves = 100
  let centre_gain = 0
  let centre_gain_adc = 0
end

let k = 0
while k < 9
  let f = freq[k]
  let v = level[k]
  echo "f_ghz_$&k = $&f"
  echo "control_v_$&k = $&v"
  let k = k + 1
end
let k = 0
while k < 5
  let g = segment[k]
  echo "segment_gain_mhz_per_v_$&k = $&g"
  let k = k + 1
end
echo "dead_runs = $&dead"
echo "kvco_0p6_mhz_per_v = $&centre_gain"
echo "kvco_adc_0p6_mhz_per_v = $&centre_gain_adc"
echo "gain_spread_fine_pct = $&spread_fine"
echo "gain_spread_halves_pct = $&spread_halves"
.endc

.end
