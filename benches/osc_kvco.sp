icefield-sampler oscillator gain, one bank code at five control voltages
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param lowpower=0
.param band=8 control=0.25
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}

.include ../circuits/vco.spice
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

* preset current code 40
xtie_idac0 idac0 vddd vss sg13g2_tielo
xtie_idac1 idac1 vddd vss sg13g2_tielo
xtie_idac2 idac2 vddd vss sg13g2_tielo
xtie_idac3 idac3 vddd vss sg13g2_tiehi
xdrive_idac4 idac4 lowpower_in vddd vss sg13g2_buf_1
xtie_idac5 idac5 vddd vss sg13g2_tiehi

xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda vss vco
xcoil tank_p tank_n tank_ct coil

* The cml_div2 input is its 84 ff coupling capacitor into about 35 ff of gate,
* so 60 ff a side is placed here to keep the bench within its time.
cdivider_p tank_p vss 60f
cdivider_n tank_n vss 60f

* A 0.3 pc kick, a bench stimulus outside the cell, starts each run at about
* 0.15 v, below the settled amplitude.
ikick tank_n tank_p pulse(0 5m 0 10p 10p 50p 1)

.control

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
