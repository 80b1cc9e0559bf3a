icefield-sampler oscillator range over every bank code and both ends of the control range
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param lowpower=0
.param bit0=0 bit1=0 bit2=0 bit3=0 control=0.25

* current code of each mode, as the logic will set it
.param full_code=40 low_code=56
.param code={lowpower*low_code + (1 - lowpower)*full_code}
.param d0={code-2*floor(code/2)} d1={floor(code/2)-2*floor(code/4)} d2={floor(code/4)-2*floor(code/8)}
.param d3={floor(code/8)-2*floor(code/16)} d4={floor(code/16)-2*floor(code/32)} d5={floor(code/32)-2*floor(code/64)}

.include ../circuits/vco.spice
.include ../circuits/cml_div2.spice
.include coil.spice

.option method=trap

* supplies
vsupply_a vdda 0 {vdd}
vground vss 0 0

* static controls
* The controls are driven straight from sources, because eleven kit buffers on static lines
* took a fifth of the bench's time.
vcontrol vctrl vss {control}
vbit0 band0 vss {bit0*vdd}
vbit1 band1 vss {bit1*vdd}
vbit2 band2 vss {bit2*vdd}
vbit3 band3 vss {bit3*vdd}
vmode lowpower vss {lowpower*vdd}
vdac0 idac0 vss {d0*vdd}
vdac1 idac1 vss {d1*vdd}
vdac2 idac2 vss {d2*vdd}
vdac3 idac3 vss {d3*vdd}
vdac4 idac4 vss {d4*vdd}
vdac5 idac5 vss {d5*vdd}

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

* A kick, a bench stimulus outside the cell, starts each run below the settled amplitude, so a live
* tank grows and a dead one decays. In full-resolution mode 0.9 pc starts the tank at about 0.45 v,
* below its smallest settled amplitude of about 0.7 v at slow. Low-power mode keeps 0.3 pc (about
* 0.15 v), because its smallest settled amplitude is near 0.16 v.
.param kick={15e-3 - lowpower*10e-3}
ikick tank_n tank_p pulse(0 {kick} 0 10p 10p 50p 1)

* The frequency still falls for tens of ns after the start, so the windows begin at 2.5 ns, and at
* 3.5 ns in low-power mode, where the tank is still growing. From 1.5 ns the band reach at fast read
* 0.04 spacings high, and from 2.5 ns in low-power mode 0.025.
.csparam start={2.5e-9 + lowpower*1e-9}
.csparam supply_level={vdd}

.control
set num_threads=1

* terminals of each thin- and thick-oxide device, drain gate source bulk
set lv_drain = ( vdda vdda xvco.lowpower_b xvco.lowpower_b tank_ct tank_p tank_n xvco.pshift_enable xvco.pgate_p xvco.pgate_p xvco.pgate_n xvco.psource xvco.bias_full xvco.ref_full_enable xvco.bias_full xvco.full0 xvco.full1 xvco.full2 xvco.full3 xvco.full4 xvco.full5 tank_ct tank_ct tank_ct tank_ct tank_ct tank_ct xvco.bias_low xvco.ref_low_enable xvco.bias_low xvco.low0 xvco.low1 xvco.low2 xvco.low3 xvco.low4 xvco.low5 xvco.psource xvco.psource xvco.psource xvco.psource xvco.psource xvco.psource xvco.idac0_b xvco.idac0_b xvco.idac1_b xvco.idac1_b xvco.idac2_b xvco.idac2_b xvco.idac3_b xvco.idac3_b xvco.idac4_b xvco.idac4_b xvco.idac5_b xvco.idac5_b xvco.mode_on xvco.mode_on xvco.band0_b xvco.band0_b xvco.band0_on xvco.band0_on xvco.band1_b xvco.band1_b xvco.band1_on xvco.band1_on xvco.band2_b xvco.band2_b xvco.band2_on xvco.band2_on xvco.band3_b xvco.band3_b xvco.band3_on xvco.band3_on )
set lv_gate = ( xvco.var_high_p xvco.var_high_n lowpower lowpower tank_ct xvco.pgate_p xvco.pgate_n lowpower lowpower lowpower lowpower lowpower xvco.bias_full xvco.lowpower_b xvco.lowpower_b xvco.bias_full xvco.bias_full xvco.bias_full xvco.bias_full xvco.bias_full xvco.bias_full xvco.idac0_b xvco.idac1_b xvco.idac2_b xvco.idac3_b xvco.idac4_b xvco.idac5_b xvco.bias_low lowpower lowpower xvco.bias_low xvco.bias_low xvco.bias_low xvco.bias_low xvco.bias_low xvco.bias_low xvco.idac0_b xvco.idac1_b xvco.idac2_b xvco.idac3_b xvco.idac4_b xvco.idac5_b idac0 idac0 idac1 idac1 idac2 idac2 idac3 idac3 idac4 idac4 idac5 idac5 xvco.lowpower_b xvco.lowpower_b band0 band0 xvco.band0_b xvco.band0_b band1 band1 xvco.band1_b xvco.band1_b band2 band2 xvco.band2_b xvco.band2_b band3 band3 xvco.band3_b xvco.band3_b )
set lv_source = ( vdda vdda vss vdda xvco.ngate_bias xvco.psource xvco.psource vss xvco.pgate_n vdda vdda vdda vdda vss vdda vdda vdda vdda vdda vdda vdda xvco.full0 xvco.full1 xvco.full2 xvco.full3 xvco.full4 xvco.full5 vdda vss vdda vdda vdda vdda vdda vdda vdda xvco.low0 xvco.low1 xvco.low2 xvco.low3 xvco.low4 xvco.low5 vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda )
set lv_bulk = ( vdda vdda vss vdda xvco.ngate_bias xvco.psource xvco.psource vss vdda vdda vdda vdda vdda vss vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vss vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda )
set hv_drain = ( tank_p tank_n vdda vdda xvco.mode_p xvco.band0_p xvco.band1_p xvco.band2_p xvco.band3_p )
set hv_gate = ( xvco.ngate_p xvco.ngate_n xvco.var_low_p xvco.var_low_n xvco.mode_on xvco.band0_on xvco.band1_on xvco.band2_on xvco.band3_on )
set hv_source = ( vss vss vdda vdda xvco.mode_n xvco.band0_n xvco.band1_n xvco.band2_n xvco.band3_n )
set hv_bulk = ( vss vss vdda vdda vss vss vss vss vss )

let low = vector(16)*0
let mid = vector(16)*0
let high = vector(16)*0
let lv_stress = 0
let hv_stress = 0
let swing_min = 10
let drop_min = 10
let current_sum = 0
let dead = 0
let divider_fails = 0

* Each window is 1.6 ns, at least 5.4 periods of the tank and 2.7 of the divider.
let middle = start + 1.6e-9
let stop = start + 3.2e-9

let code = 0
while code < 16
  let b0 = (code - 2*floor(code/2))*supply_level
  let b1 = (floor(code/2) - 2*floor(code/4))*supply_level
  let b2 = (floor(code/4) - 2*floor(code/8))*supply_level
  let b3 = floor(code/8)*supply_level
  alter vbit0 dc = $&b0
  alter vbit1 dc = $&b1
  alter vbit2 dc = $&b2
  alter vbit3 dc = $&b3
  foreach level 0.25 0.6 0.95
    alter vcontrol dc = $level
    tran 4.9p $&stop 0 4.9p

    * frequency from 8 periods of the differential zero crossings
    let vdiff = v(tank_p) - v(tank_n)
    meas tran swing_early pp vdiff from=$&start to=$&middle
    meas tran swing pp vdiff from=$&middle to=$&stop
    if swing < 0.1 | swing < 0.97*swing_early
      let dead = dead + 1
      let freq = 0
    else
      meas tran first when vdiff=0 rise=1 td=$&start
      meas tran last when vdiff=0 rise=9 td=$&start
      let freq = 8/(last - first)/1e9

      * divider output, four periods against the tank's eight
      * A slipped cycle moves the ratio by an eighth. The tolerance is wider than a settled divider needs,
      * because at the slow corner the divider's delay still drifts with the growing tank (0.5 % in band 15).
      let divided = v(divider_p) - v(divider_n)
      let divider_swing = 0
      let divider_first = 0
      let divider_last = 0
      meas tran divider_swing pp divided from=$&middle to=$&stop
      meas tran divider_first when divided=0 rise=1 td=$&start
      meas tran divider_last when divided=0 rise=5 td=$&start
      let divider_ratio = 0
      if divider_last > divider_first
        let divider_ratio = 2*(divider_last - divider_first)/(last - first)
      end
      if divider_swing < 0.3 | abs(divider_ratio - 2) > 0.04
        let divider_fails = divider_fails + 1
      end
    end
    if $level = 0.25
      let low[code] = freq
    end
    if $level = 0.6
      let mid[code] = freq
    end
    if $level = 0.95
      let high[code] = freq
    end

    * amplitude, dac drop and supply current
    meas tran centre avg v(tank_ct) from=$&middle to=$&stop
    meas tran supply avg i(vsupply_a) from=$&middle to=$&stop
    let current_sum = current_sum - supply
    if swing/2 < swing_min
      let swing_min = swing/2
    end
    if vdda[0] - centre < drop_min
      let drop_min = vdda[0] - centre
    end

    * largest voltage across any two terminals of each device
    set count = $#lv_drain
    let k = 1
    while k <= $count
      set nd = $lv_drain[$&k]
      set ng = $lv_gate[$&k]
      set ns = $lv_source[$&k]
      set nb = $lv_bulk[$&k]
      let vd = v($nd)
      let vg = v($ng)
      let vs = v($ns)
      let vb = v($nb)
      let worst = max(vecmax(abs(vd-vg)), vecmax(abs(vd-vs)))
      let worst = max(worst, max(vecmax(abs(vd-vb)), vecmax(abs(vg-vs))))
      let worst = max(worst, max(vecmax(abs(vg-vb)), vecmax(abs(vs-vb))))
      let lv_stress = max(lv_stress, worst)
      let k = k + 1
    end

    set count = $#hv_drain
    let k = 1
    while k <= $count
      set nd = $hv_drain[$&k]
      set ng = $hv_gate[$&k]
      set ns = $hv_source[$&k]
      set nb = $hv_bulk[$&k]
      let vd = v($nd)
      let vg = v($ng)
      let vs = v($ns)
      let vb = v($nb)
      let worst = max(vecmax(abs(vd-vg)), vecmax(abs(vd-vs)))
      let worst = max(worst, max(vecmax(abs(vd-vb)), vecmax(abs(vg-vs))))
      let worst = max(worst, max(vecmax(abs(vg-vb)), vecmax(abs(vs-vb))))
      let hv_stress = max(hv_stress, worst)
      let k = k + 1
    end

    destroy
  end
  let code = code + 1
end

* figures
let fmin = min(vecmin(low), vecmin(high))
let fmax = max(vecmax(low), vecmax(high))
let overlap = 1e6
let k = 0
while k < 15
  let top = min(high[k], high[k+1])
  let bottom = max(low[k], low[k+1])
  let overlap = min(overlap, (top - bottom)*1000)
  let k = k + 1
end

* gain of the band that holds 3.70 ghz nearest its middle
let centre_band = -1
let centre_error = 1
let k = 0
while k < 16
  let middle = (low[k] + high[k])/2
  if low[k] <= 3.7 & high[k] >= 3.7 & abs(middle - 3.7) < centre_error
    let centre_band = k
    let centre_error = abs(middle - 3.7)
  end
  let k = k + 1
end
let kvco = 0
if centre_band >= 0
  let kvco = (high[centre_band] - low[centre_band])*1000/0.7
end

* A dead run must fail every row, because a missing band is no coverage.
if dead > 0
  let fmin = 99
  let fmax = 0
  let overlap = -1e4
  let reach = -1
  let gain_spread = 100
end

* band reach and gain balance
* Each reach is divided by the spacing to the neighbour on its own side, and an end band
* takes its one neighbour on both sides. A spacing that is not positive fails the figure.
let reach = 100
let reach_up = 100
let reach_down = 100
let reach_band = -1
let gain_spread = 0
let reached_bands = 0
let k = 0
while k < 16
  if high[k] >= 3.6 & low[k] <= 3.78
    let reached_bands = reached_bands + 1
    if k > 0
      let spacing_up = mid[k-1] - mid[k]
    else
      let spacing_up = mid[k] - mid[k+1]
    end
    if k < 15
      let spacing_down = mid[k] - mid[k+1]
    else
      let spacing_down = mid[k-1] - mid[k]
    end
    if spacing_up > 0 & spacing_down > 0
      let up = (high[k] - mid[k])/spacing_up
      let down = (mid[k] - low[k])/spacing_down
    else
      let up = -1
      let down = -1
    end
    let reach_up = min(reach_up, up)
    let reach_down = min(reach_down, down)
    if min(up, down) < reach
      let reach = min(up, down)
      let reach_band = k
    end
    let gain_low = (mid[k] - low[k])/0.35
    let gain_high = (high[k] - mid[k])/0.35
    let gain_mean = (gain_low + gain_high)/2
    if gain_mean > 0
      let spread = abs(gain_high - gain_low)/2/gain_mean*100
    else
      let spread = 100
    end
    let gain_spread = max(gain_spread, spread)
  end
  let k = k + 1
end
if reached_bands = 0
  let reach = -1
  let gain_spread = 100
end

let supply_ma = current_sum/48*1000
let k = 0
while k < 16
  let band_low = low[k]
  let band_high = high[k]
  echo "band_low_ghz_$&k = $&band_low"
  echo "band_high_ghz_$&k = $&band_high"
  let band_mid = mid[k]
  echo "band_mid_ghz_$&k = $&band_mid"
  let k = k + 1
end
echo "dead_runs = $&dead"
echo "divider_fails = $&divider_fails"
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_mhz = $&overlap"
echo "kvco_mhz_per_v = $&kvco"
echo "kvco_band = $&centre_band"
echo "reach_spacings = $&reach"
echo "reach_up_spacings = $&reach_up"
echo "reach_down_spacings = $&reach_down"
echo "reach_band = $&reach_band"
echo "gain_spread_pct = $&gain_spread"
echo "lv_stress_v = $&lv_stress"
echo "hv_stress_v = $&hv_stress"
echo "swing_min_v = $&swing_min"
echo "dac_drop_min_v = $&drop_min"
echo "supply_ma = $&supply_ma"
.endc

.end
