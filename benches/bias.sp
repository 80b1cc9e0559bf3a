bias output currents, hold levels and their source impedance, supply current and start-up

.include ../circuits/bias.spice
.include sg13g2_stdcell.spice

.param load=0.6
.param hold_load=0

* supply ramps from zero in 1 us for the start-up run
vsupply vdda 0 dc {vdd} pwl(0 0 1u {vdd})
xenable en vdda 0 sg13g2_tiehi
xlevel0 level_lo vdda 0 sg13g2_tielo
xdut en level_lo level_lo ibias_cp ibias_div ibias_buf pre_ref vdda 0 bias

* each output into the diode-connected input of its block
vsense_cp ibias_cp cp_load 0
vsense_div ibias_div div_load 0
vsense_buf ibias_buf buf_load 0
xload_cp cp_load cp_load 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_div div_load div_load 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_buf buf_load buf_load 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_cp ibias_cp 0 50f ; route to the pump
cw_div ibias_div 0 50f ; route to the divider
cw_buf ibias_buf 0 50f ; route to the buffer
cpre_load pre_ref 0 20f ; pass gate of the pump

* second copy with its outputs held at a fixed load voltage
vforce_supply vdda_force 0 {vdd}
xforce_enable force_en vdda_force 0 sg13g2_tiehi
xforce_level force_level vdda_force 0 sg13g2_tielo
xforce force_en force_level force_level force_cp force_div force_buf force_pre vdda_force 0 bias
vforce_cp force_cp 0 {load}
vforce_div force_div 0 {load}
vforce_buf force_buf 0 {load}

* third copy disabled
voff_supply vdda_off 0 {vdd}
xoff_disable off_en vdda_off 0 sg13g2_tielo
xoff off_en off_en off_en off_cp off_div off_buf off_pre vdda_off 0 bias
voff_sense off_cp off_load 0
xoff_load off_load off_load 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* one copy at each pre_level code, each hold output loaded by hold_load, the filter's current after a
* step between levels
vhold_supply vdda_hold 0 {vdd}
xhold_enable hold_en vdda_hold 0 sg13g2_tiehi
xhold_hi hold_hi vdda_hold 0 sg13g2_tiehi
xhold_lo hold_lo vdda_hold 0 sg13g2_tielo
xmid hold_en hold_lo hold_lo mid_cp mid_div mid_buf hold_mid vdda_hold 0 bias
xlow hold_en hold_hi hold_lo low_cp low_div low_buf hold_low vdda_hold 0 bias
xhigh hold_en hold_lo hold_hi high_cp high_div high_buf hold_high vdda_hold 0 bias
xspare hold_en hold_hi hold_hi spare_cp spare_div spare_buf hold_spare vdda_hold 0 bias
xmid_cp mid_cp mid_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmid_div mid_div mid_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmid_buf mid_buf mid_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlow_cp low_cp low_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlow_div low_div low_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlow_buf low_buf low_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhigh_cp high_cp high_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhigh_div high_div high_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhigh_buf high_buf high_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xspare_cp spare_cp spare_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xspare_div spare_div spare_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xspare_buf spare_buf spare_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
ihold_mid hold_mid 0 {hold_load}
ihold_low hold_low 0 {hold_load}
ihold_high hold_high 0 {hold_load}
ihold_spare hold_spare 0 {hold_load}

.option method=trap noinit

.control
set num_threads=1

* operating point
op
let ibias_cp_ua = i(vsense_cp)*1e6
let ibias_div_ua = i(vsense_div)*1e6
let ibias_buf_ua = i(vsense_buf)*1e6
let load_v = v(ibias_cp)
let pre_ref_v = v(pre_ref)
let supply_ua = -i(vsupply)*1e6
let power_uw = supply_ua*v(vdda)
let disabled_ua = i(voff_sense)*1e6
let disabled_supply_ua = -i(voff_supply)*1e6
print ibias_cp_ua ibias_div_ua ibias_buf_ua load_v pre_ref_v supply_ua power_uw disabled_ua disabled_supply_ua
set final_cp = $&ibias_cp_ua
set final_div = $&ibias_div_ua
set final_buf = $&ibias_buf_ua

* outputs held at 0.25, 0.6 and 0.95 V
set unit = mv_ua
foreach level 250 600 950
  let volts = $level/1000
  alterparam load=$&volts
  reset
  op
  let cp = i(vforce_cp)*1e6
  let div = i(vforce_div)*1e6
  let buf = i(vforce_buf)*1e6
  set cp = $&cp
  set div = $&div
  set buf = $&buf
  destroy all
  echo "ibias_cp_at_$level$unit = $cp"
  echo "ibias_div_at_$level$unit = $div"
  echo "ibias_buf_at_$level$unit = $buf"
end

* hold levels, and their source impedance from 20 uA drawn and 20 uA fed
alterparam hold_load=0
reset
op
let mid = v(hold_mid)
let low = v(hold_low)
let high = v(hold_high)
let spare = v(hold_spare)
set mid_none = $&mid
set low_none = $&low
set high_none = $&high
set spare_none = $&spare
destroy all

alterparam hold_load=20e-6
reset
op
let mid = v(hold_mid)
let low = v(hold_low)
let high = v(hold_high)
let spare = v(hold_spare)
set mid_drawn = $&mid
set low_drawn = $&low
set high_drawn = $&high
set spare_drawn = $&spare
destroy all

alterparam hold_load=-20e-6
reset
op
let mid = v(hold_mid)
let low = v(hold_low)
let high = v(hold_high)
let spare = v(hold_spare)
set mid_fed = $&mid
set low_fed = $&low
set high_fed = $&high
set spare_fed = $&spare
destroy all
alterparam hold_load=0
let pre_level_mid_v = $mid_none
let pre_level_low_v = $low_none
let pre_level_high_v = $high_none
let pre_level_spare_v = $spare_none
let pre_ref_ohm_mid = max(($mid_none - $mid_drawn)/20e-6, ($mid_fed - $mid_none)/20e-6)
let pre_ref_ohm_low = max(($low_none - $low_drawn)/20e-6, ($low_fed - $low_none)/20e-6)
let pre_ref_ohm_high = max(($high_none - $high_drawn)/20e-6, ($high_fed - $high_none)/20e-6)
let pre_ref_ohm = max(pre_ref_ohm_mid, max(pre_ref_ohm_low, pre_ref_ohm_high))
let levels_ok = (pre_level_low_v ge 0.35) and (pre_level_high_v le 0.85) and (pre_level_low_v lt pre_level_mid_v - 0.15) and (pre_level_high_v gt pre_level_mid_v + 0.15) and (abs(pre_level_spare_v - pre_level_mid_v) lt 1e-3)
print pre_level_mid_v pre_level_low_v pre_level_high_v pre_level_spare_v pre_ref_ohm_mid pre_ref_ohm_low pre_ref_ohm_high pre_ref_ohm levels_ok

* supply ramp
alterparam load=0.6
reset
tran 2n 20u 0 20n
let cp_ua = i(vsense_cp)*1e6
let div_ua = i(vsense_div)*1e6
let buf_ua = i(vsense_buf)*1e6
let outside = (abs(cp_ua - $final_cp) gt 0.01*$final_cp) or (abs(div_ua - $final_div) gt 0.01*$final_div) or (abs(buf_ua - $final_buf) gt 0.01*$final_buf)
let settle_us = vecmax(time*outside)*1e6
let startup_ok = (settle_us lt 15)
print settle_us startup_ok
.endc

.end
