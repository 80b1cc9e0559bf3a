icefield-sampler oscillator gain, one bank code at five control voltages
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

let level = vector(5)*0.175 + 0.25
let freq = vector(5)*0
let k = 0
while k < 5
  let value = level[k]
  alterparam control = $&value
  reset
  tran 4.9p 9.8n 0 4.9p
  let vdiff = v(tank_p) - v(tank_n)
  meas tran first when vdiff=0 rise=1 td=4.5n
  meas tran last when vdiff=0 rise=17 td=4.5n
  let freq[k] = 16/(last - first)/1e9
  destroy
  let k = k + 1
end

* straight-line fit over the control range
let mean_level = mean(level)
let mean_freq = mean(freq)
let slope = mean((level - mean_level)*(freq - mean_freq))/mean((level - mean_level)^2)
let kvco = slope*1000
let centre_gain = (freq[3] - freq[1])/(level[3] - level[1])*1000

* control voltage that gives 3.70 ghz, by interpolation between the points
let at_3p70 = -1
let k = 0
while k < 4
  if freq[k] <= 3.7 & freq[k+1] >= 3.7
    let at_3p70 = level[k] + (3.7 - freq[k])*(level[k+1] - level[k])/(freq[k+1] - freq[k])
  end
  let k = k + 1
end

let k = 0
while k < 5
  let f = freq[k]
  echo "f_ghz_$&k = $&f"
  let k = k + 1
end
echo "kvco_mhz_per_v = $&kvco"
echo "kvco_centre_mhz_per_v = $&centre_gain"
echo "control_at_3p70_v = $&at_3p70"
.endc

.end
