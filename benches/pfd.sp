pfd with the pump as its load: pulse widths, reset pulse, dead zone and the held reset
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.include ../circuits/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap klu

* supplies and static controls; the bench feeds each pump 50 uA from an ideal source, as a stimulus
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xtrim_hi trim_hi vdda 0 sg13g2_tiehi
xtrim_lo trim_lo vdda 0 sg13g2_tielo
xrst_lo rst_lo vddd 0 sg13g2_tielo

* hold level from the bias block at mid-rail, with the pump's pre switch open
xbias_en bias_en vdda 0 sg13g2_tiehi
xbias_level bias_level vdda 0 sg13g2_tielo
xbias bias_en bias_level bias_level bias_cp bias_div bias_buf pre_ref vdda 0 bias
xbias_cp bias_cp bias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_div bias_div bias_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_buf bias_buf bias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference source, buffered apart for each detector below; every pump output is held
* at 0.6 V through 10 ohm, which damps trapezoidal ringing in the measured charge. The holds stay ideal
* sources, because the charge is read as their current.
vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)

* div leads by 200 ps
vdiv_early200_src div_early200_src 0 pulse(0 {vdd} 800p 50p 50p 3.95n 8n)
xdiv_early200_a div_early200_a div_early200_src vddd 0 sg13g2_inv_1
xdiv_early200_b div_early200 div_early200_a vddd 0 sg13g2_inv_4
xref_early200_a ref_early200_a ref_src vddd 0 sg13g2_inv_1
xref_early200_b ref_early200 ref_early200_a vddd 0 sg13g2_inv_4
xpfd_early200 ref_early200 div_early200 rst_lo up_early200 up_b_early200 dn_early200 dn_b_early200 vddd 0 pfd
ibias_early200 vdda ibias_early200 50u
xcp_early200 up_early200 up_b_early200 dn_early200 dn_b_early200 out_early200 ibias_early200 trim_lo pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_early200 out_early200 hold_early200 10
vout_early200 hold_early200 0 0.6

* div leads by 30 ps
vdiv_early30_src div_early30_src 0 pulse(0 {vdd} 970p 50p 50p 3.95n 8n)
xdiv_early30_a div_early30_a div_early30_src vddd 0 sg13g2_inv_1
xdiv_early30_b div_early30 div_early30_a vddd 0 sg13g2_inv_4
xref_early30_a ref_early30_a ref_src vddd 0 sg13g2_inv_1
xref_early30_b ref_early30 ref_early30_a vddd 0 sg13g2_inv_4
xpfd_early30 ref_early30 div_early30 rst_lo up_early30 up_b_early30 dn_early30 dn_b_early30 vddd 0 pfd
ibias_early30 vdda ibias_early30 50u
xcp_early30 up_early30 up_b_early30 dn_early30 dn_b_early30 out_early30 ibias_early30 trim_lo pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_early30 out_early30 hold_early30 10
vout_early30 hold_early30 0 0.6

* div aligned with ref
vdiv_zero_src div_zero_src 0 pulse(0 {vdd} 1000p 50p 50p 3.95n 8n)
xdiv_zero_a div_zero_a div_zero_src vddd 0 sg13g2_inv_1
xdiv_zero_b div_zero div_zero_a vddd 0 sg13g2_inv_4
xref_zero_a ref_zero_a ref_src vddd 0 sg13g2_inv_1
xref_zero_b ref_zero ref_zero_a vddd 0 sg13g2_inv_4
xpfd_zero ref_zero div_zero rst_lo up_zero up_b_zero dn_zero dn_b_zero vddd 0 pfd
ibias_zero vdda ibias_zero 50u
xcp_zero up_zero up_b_zero dn_zero dn_b_zero out_zero ibias_zero trim_lo pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_zero out_zero hold_zero 10
vout_zero hold_zero 0 0.6

* div lags by 30 ps
vdiv_late30_src div_late30_src 0 pulse(0 {vdd} 1030p 50p 50p 3.95n 8n)
xdiv_late30_a div_late30_a div_late30_src vddd 0 sg13g2_inv_1
xdiv_late30_b div_late30 div_late30_a vddd 0 sg13g2_inv_4
xref_late30_a ref_late30_a ref_src vddd 0 sg13g2_inv_1
xref_late30_b ref_late30 ref_late30_a vddd 0 sg13g2_inv_4
xpfd_late30 ref_late30 div_late30 rst_lo up_late30 up_b_late30 dn_late30 dn_b_late30 vddd 0 pfd
ibias_late30 vdda ibias_late30 50u
xcp_late30 up_late30 up_b_late30 dn_late30 dn_b_late30 out_late30 ibias_late30 trim_lo pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_late30 out_late30 hold_late30 10
vout_late30 hold_late30 0 0.6

* div lags by 200 ps
vdiv_late200_src div_late200_src 0 pulse(0 {vdd} 1200p 50p 50p 3.95n 8n)
xdiv_late200_a div_late200_a div_late200_src vddd 0 sg13g2_inv_1
xdiv_late200_b div_late200 div_late200_a vddd 0 sg13g2_inv_4
xref_late200_a ref_late200_a ref_src vddd 0 sg13g2_inv_1
xref_late200_b ref_late200 ref_late200_a vddd 0 sg13g2_inv_4
xpfd_late200 ref_late200 div_late200 rst_lo up_late200 up_b_late200 dn_late200 dn_b_late200 vddd 0 pfd
ibias_late200 vdda ibias_late200 50u
xcp_late200 up_late200 up_b_late200 dn_late200 dn_b_late200 out_late200 ibias_late200 trim_lo pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_late200 out_late200 hold_late200 10
vout_late200 hold_late200 0 0.6

* div lags by 200 ps, rst held through two cycles and released 1 ns after the second reference edge
vdiv_held_src div_held_src 0 pulse(0 {vdd} 1200p 50p 50p 3.95n 8n)
xdiv_held_a div_held_a div_held_src vddd 0 sg13g2_inv_1
xdiv_held_b div_held div_held_a vddd 0 sg13g2_inv_4
xref_held_a ref_held_a ref_src vddd 0 sg13g2_inv_1
xref_held_b ref_held ref_held_a vddd 0 sg13g2_inv_4
vrst_held_src rst_held_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
xrst_held rst_held rst_held_src vddd 0 sg13g2_buf_1
xpfd_held ref_held div_held rst_held up_held up_b_held dn_held dn_b_held vddd 0 pfd
ibias_held vdda ibias_held 50u
xcp_held up_held up_b_held dn_held dn_b_held out_held ibias_held trim_lo pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_held out_held hold_held 10
vout_held hold_held 0 0.6

* both flops start cleared
.ic v(xpfd_early200.y_up)={vdd} v(xpfd_early200.y_dn)={vdd}
.ic v(xpfd_early30.y_up)={vdd} v(xpfd_early30.y_dn)={vdd}
.ic v(xpfd_zero.y_up)={vdd} v(xpfd_zero.y_dn)={vdd}
.ic v(xpfd_late30.y_up)={vdd} v(xpfd_late30.y_dn)={vdd}
.ic v(xpfd_late200.y_up)={vdd} v(xpfd_late200.y_dn)={vdd}
.ic v(xpfd_held.y_up)={vdd} v(xpfd_held.y_dn)={vdd}

.control
set num_threads=1

* 10 ps steps hold the widths within 0.3 ps and the charge within 0.1 fC of 5 ps steps, at half the time
tran 5p 25n 0 10p

* third cycle: widths at half supply, charge into the held output
let supply = v(vddd)[0]
let half = supply / 2
meas tran up_rise_early200 when v(up_early200)=half rise=1 td=16.5n
meas tran up_fall_early200 when v(up_early200)=half fall=1 td=16.5n
meas tran dn_rise_early200 when v(dn_early200)=half rise=1 td=16.5n
meas tran dn_fall_early200 when v(dn_early200)=half fall=1 td=16.5n
meas tran q_early200 integ i(vout_early200) from=16.5n to=24.5n
meas tran up_rise_early30 when v(up_early30)=half rise=1 td=16.5n
meas tran up_fall_early30 when v(up_early30)=half fall=1 td=16.5n
meas tran dn_rise_early30 when v(dn_early30)=half rise=1 td=16.5n
meas tran dn_fall_early30 when v(dn_early30)=half fall=1 td=16.5n
meas tran q_early30 integ i(vout_early30) from=16.5n to=24.5n
meas tran up_rise_zero when v(up_zero)=half rise=1 td=16.5n
meas tran up_fall_zero when v(up_zero)=half fall=1 td=16.5n
meas tran dn_rise_zero when v(dn_zero)=half rise=1 td=16.5n
meas tran dn_fall_zero when v(dn_zero)=half fall=1 td=16.5n
meas tran q_zero integ i(vout_zero) from=16.5n to=24.5n
meas tran up_rise_late30 when v(up_late30)=half rise=1 td=16.5n
meas tran up_fall_late30 when v(up_late30)=half fall=1 td=16.5n
meas tran dn_rise_late30 when v(dn_late30)=half rise=1 td=16.5n
meas tran dn_fall_late30 when v(dn_late30)=half fall=1 td=16.5n
meas tran q_late30 integ i(vout_late30) from=16.5n to=24.5n
meas tran up_rise_late200 when v(up_late200)=half rise=1 td=16.5n
meas tran up_fall_late200 when v(up_late200)=half fall=1 td=16.5n
meas tran dn_rise_late200 when v(dn_late200)=half rise=1 td=16.5n
meas tran dn_fall_late200 when v(dn_late200)=half fall=1 td=16.5n
meas tran q_late200 integ i(vout_late200) from=16.5n to=24.5n
meas tran up_held_peak max v(up_held) from=0.5n to=10.5n
meas tran dn_held_peak max v(dn_held) from=0.5n to=10.5n
meas tran q_held_early integ i(vout_held) from=0.5n to=10.5n
meas tran q_held integ i(vout_held) from=16.5n to=24.5n
meas tran up_b_fall_zero when v(up_b_zero)=half fall=1 td=16.5n
meas tran dn_b_fall_zero when v(dn_b_zero)=half fall=1 td=16.5n
meas tran up_peak_zero max v(up_zero) from=16.5n to=20n
meas tran dn_peak_zero max v(dn_zero) from=16.5n to=20n
meas tran up_b_low_zero min v(up_b_zero) from=16.5n to=20n
meas tran dn_b_low_zero min v(dn_b_zero) from=16.5n to=20n

let up_width_early200_ps = (up_fall_early200 - up_rise_early200) * 1e12
let dn_width_early200_ps = (dn_fall_early200 - dn_rise_early200) * 1e12
let up_width_early30_ps = (up_fall_early30 - up_rise_early30) * 1e12
let dn_width_early30_ps = (dn_fall_early30 - dn_rise_early30) * 1e12
let up_width_zero_ps = (up_fall_zero - up_rise_zero) * 1e12
let dn_width_zero_ps = (dn_fall_zero - dn_rise_zero) * 1e12
let up_width_late30_ps = (up_fall_late30 - up_rise_late30) * 1e12
let dn_width_late30_ps = (dn_fall_late30 - dn_rise_late30) * 1e12
let up_width_late200_ps = (up_fall_late200 - up_rise_late200) * 1e12
let dn_width_late200_ps = (dn_fall_late200 - dn_rise_late200) * 1e12
let min_pulse_ps = min(up_width_zero_ps, dn_width_zero_ps)
let skew_up_ps = (up_b_fall_zero - up_rise_zero) * 1e12
let skew_dn_ps = (dn_b_fall_zero - dn_rise_zero) * 1e12
let reset_swing_pct = 100 * min(min(up_peak_zero, dn_peak_zero), supply - max(up_b_low_zero, dn_b_low_zero)) / supply
let width_gain_30 = (up_width_late30_ps - dn_width_late30_ps - up_width_early30_ps + dn_width_early30_ps) / 60
let width_gain_200 = (up_width_late200_ps - dn_width_late200_ps - up_width_early200_ps + dn_width_early200_ps) / 400
let charge_gain_30 = (q_late30 - q_early30) / 60e-12
let charge_gain_200 = (q_late200 - q_early200) / 400e-12
let deadzone_ratio = charge_gain_30 / charge_gain_200
let q_zero_fc = q_zero * 1e15
let held_charge_fc = q_held_early * 1e15
let held_peak_v = max(up_held_peak, dn_held_peak)
let released_charge_pct = 100 * (q_held - q_late200) / q_late200
let rst_ok = (held_peak_v lt half) and (abs(released_charge_pct) lt 5)
let icp_from_charge_ua = charge_gain_200 * 1e6
let icp_small_signal_ua = charge_gain_30 * 1e6

echo "up_width_early200_ps = $&up_width_early200_ps"
echo "dn_width_early200_ps = $&dn_width_early200_ps"
echo "up_width_early30_ps = $&up_width_early30_ps"
echo "dn_width_early30_ps = $&dn_width_early30_ps"
echo "up_width_zero_ps = $&up_width_zero_ps"
echo "dn_width_zero_ps = $&dn_width_zero_ps"
echo "up_width_late30_ps = $&up_width_late30_ps"
echo "dn_width_late30_ps = $&dn_width_late30_ps"
echo "up_width_late200_ps = $&up_width_late200_ps"
echo "dn_width_late200_ps = $&dn_width_late200_ps"
echo "min_pulse_ps = $&min_pulse_ps"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "reset_swing_pct = $&reset_swing_pct"
echo "width_gain_30 = $&width_gain_30"
echo "width_gain_200 = $&width_gain_200"
echo "icp_from_charge_ua = $&icp_from_charge_ua"
echo "icp_small_signal_ua = $&icp_small_signal_ua"
echo "deadzone_ratio = $&deadzone_ratio"
echo "q_zero_fc = $&q_zero_fc"
echo "held_charge_fc = $&held_charge_fc"
echo "held_peak_v = $&held_peak_v"
echo "released_charge_pct = $&released_charge_pct"
echo "rst_ok = $&rst_ok"
.endc

.end
