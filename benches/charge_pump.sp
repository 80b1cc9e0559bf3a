charge pump driven by the pfd: currents, matching and charge per cycle
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.include ../circuits/loop_filter.spice
.include ../circuits/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference and divider sources, buffered apart for each detector by kit inverters
vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
vlate_src late_src 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 27n 0 27.05n {vdd} 31n {vdd} 31.05n 0)
vearly_src early_src 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 27n {vdd} 27.05n 0)

* static controls, nominal trim code 3
xtrim0 trim_hi vdda 0 sg13g2_tiehi
xtrim2 trim_lo vdda 0 sg13g2_tielo
xpre pre vdda 0 sg13g2_tielo
xrst_lo rst_lo vddd 0 sg13g2_tielo

* bias currents: the bench feeds each pump 50 uA from an ideal source, as a stimulus
ibias_up_low vdda ibias_up_low 50u
ibias_dn_low vdda ibias_dn_low 50u
ibias_up_mid vdda ibias_up_mid 50u
ibias_dn_mid vdda ibias_dn_mid 50u
ibias_up_high vdda ibias_up_high 50u
ibias_dn_high vdda ibias_dn_high 50u
ibias_up_min vdda ibias_up_min 50u
ibias_dn_min vdda ibias_dn_min 50u
ibias_up_max vdda ibias_up_max 50u
ibias_dn_max vdda ibias_dn_max 50u

* output held at 0.25 V; each hold source has 10 ohm in series, which damps the
* trapezoidal ringing that otherwise shows in the measured current. The holds stay ideal sources, because
* the pump current is read as their current.
xref_up_low_a ref_up_low_a ref_src vddd 0 sg13g2_inv_1
xref_up_low_b ref_up_low ref_up_low_a vddd 0 sg13g2_inv_4
xdiv_up_low_a div_up_low_a late_src vddd 0 sg13g2_inv_1
xdiv_up_low_b div_up_low div_up_low_a vddd 0 sg13g2_inv_4
xpfd_up_low ref_up_low div_up_low rst_lo u1 ub1 d1 db1 vddd 0 pfd
xcp_up_low u1 ub1 d1 db1 out_up_low ibias_up_low pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_up_low out_up_low hold_up_low 10
vout_up_low hold_up_low 0 0.25
xref_dn_low_a ref_dn_low_a ref_src vddd 0 sg13g2_inv_1
xref_dn_low_b ref_dn_low ref_dn_low_a vddd 0 sg13g2_inv_4
xdiv_dn_low_a div_dn_low_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_low_b div_dn_low div_dn_low_a vddd 0 sg13g2_inv_4
xpfd_dn_low ref_dn_low div_dn_low rst_lo u2 ub2 d2 db2 vddd 0 pfd
xcp_dn_low u2 ub2 d2 db2 out_dn_low ibias_dn_low pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_dn_low out_dn_low hold_dn_low 10
vout_dn_low hold_dn_low 0 0.25

* output held at 0.6 V
xref_up_mid_a ref_up_mid_a ref_src vddd 0 sg13g2_inv_1
xref_up_mid_b ref_up_mid ref_up_mid_a vddd 0 sg13g2_inv_4
xdiv_up_mid_a div_up_mid_a late_src vddd 0 sg13g2_inv_1
xdiv_up_mid_b div_up_mid div_up_mid_a vddd 0 sg13g2_inv_4
xpfd_up_mid ref_up_mid div_up_mid rst_lo u3 ub3 d3 db3 vddd 0 pfd
xcp_up_mid u3 ub3 d3 db3 out_up_mid ibias_up_mid pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_up_mid out_up_mid hold_up_mid 10
vout_up_mid hold_up_mid 0 0.6
xref_dn_mid_a ref_dn_mid_a ref_src vddd 0 sg13g2_inv_1
xref_dn_mid_b ref_dn_mid ref_dn_mid_a vddd 0 sg13g2_inv_4
xdiv_dn_mid_a div_dn_mid_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_mid_b div_dn_mid div_dn_mid_a vddd 0 sg13g2_inv_4
xpfd_dn_mid ref_dn_mid div_dn_mid rst_lo u4 ub4 d4 db4 vddd 0 pfd
xcp_dn_mid u4 ub4 d4 db4 out_dn_mid ibias_dn_mid pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_dn_mid out_dn_mid hold_dn_mid 10
vout_dn_mid hold_dn_mid 0 0.6

* output held at 0.95 V
xref_up_high_a ref_up_high_a ref_src vddd 0 sg13g2_inv_1
xref_up_high_b ref_up_high ref_up_high_a vddd 0 sg13g2_inv_4
xdiv_up_high_a div_up_high_a late_src vddd 0 sg13g2_inv_1
xdiv_up_high_b div_up_high div_up_high_a vddd 0 sg13g2_inv_4
xpfd_up_high ref_up_high div_up_high rst_lo u5 ub5 d5 db5 vddd 0 pfd
xcp_up_high u5 ub5 d5 db5 out_up_high ibias_up_high pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_up_high out_up_high hold_up_high 10
vout_up_high hold_up_high 0 0.95
xref_dn_high_a ref_dn_high_a ref_src vddd 0 sg13g2_inv_1
xref_dn_high_b ref_dn_high ref_dn_high_a vddd 0 sg13g2_inv_4
xdiv_dn_high_a div_dn_high_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_high_b div_dn_high div_dn_high_a vddd 0 sg13g2_inv_4
xpfd_dn_high ref_dn_high div_dn_high rst_lo u6 ub6 d6 db6 vddd 0 pfd
xcp_dn_high u6 ub6 d6 db6 out_dn_high ibias_dn_high pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_dn_high out_dn_high hold_dn_high 10
vout_dn_high hold_dn_high 0 0.95

* trim code 0 and code 7 at 0.6 V
xref_up_min_a ref_up_min_a ref_src vddd 0 sg13g2_inv_1
xref_up_min_b ref_up_min ref_up_min_a vddd 0 sg13g2_inv_4
xdiv_up_min_a div_up_min_a late_src vddd 0 sg13g2_inv_1
xdiv_up_min_b div_up_min div_up_min_a vddd 0 sg13g2_inv_4
xpfd_up_min ref_up_min div_up_min rst_lo u7 ub7 d7 db7 vddd 0 pfd
xcp_up_min u7 ub7 d7 db7 out_up_min ibias_up_min pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
rsense_up_min out_up_min hold_up_min 10
vout_up_min hold_up_min 0 0.6
xref_dn_min_a ref_dn_min_a ref_src vddd 0 sg13g2_inv_1
xref_dn_min_b ref_dn_min ref_dn_min_a vddd 0 sg13g2_inv_4
xdiv_dn_min_a div_dn_min_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_min_b div_dn_min div_dn_min_a vddd 0 sg13g2_inv_4
xpfd_dn_min ref_dn_min div_dn_min rst_lo u8 ub8 d8 db8 vddd 0 pfd
xcp_dn_min u8 ub8 d8 db8 out_dn_min ibias_dn_min pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
rsense_dn_min out_dn_min hold_dn_min 10
vout_dn_min hold_dn_min 0 0.6
xref_up_max_a ref_up_max_a ref_src vddd 0 sg13g2_inv_1
xref_up_max_b ref_up_max ref_up_max_a vddd 0 sg13g2_inv_4
xdiv_up_max_a div_up_max_a late_src vddd 0 sg13g2_inv_1
xdiv_up_max_b div_up_max div_up_max_a vddd 0 sg13g2_inv_4
xpfd_up_max ref_up_max div_up_max rst_lo u9 ub9 d9 db9 vddd 0 pfd
xcp_up_max u9 ub9 d9 db9 out_up_max ibias_up_max pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
rsense_up_max out_up_max hold_up_max 10
vout_up_max hold_up_max 0 0.6
xref_dn_max_a ref_dn_max_a ref_src vddd 0 sg13g2_inv_1
xref_dn_max_b ref_dn_max ref_dn_max_a vddd 0 sg13g2_inv_4
xdiv_dn_max_a div_dn_max_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_max_b div_dn_max div_dn_max_a vddd 0 sg13g2_inv_4
xpfd_dn_max ref_dn_max div_dn_max rst_lo u10 ub10 d10 db10 vddd 0 pfd
xcp_dn_max u10 ub10 d10 db10 out_dn_max ibias_dn_max pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
rsense_dn_max out_dn_max hold_dn_max 10
vout_dn_max hold_dn_max 0 0.6

* pre_ref of the pumps above from a bias block of its own at mid-rail, their pre switches open; the
* search pump's hold would otherwise kick it through their switches into the measured currents
xbias_en bias_en vdda 0 sg13g2_tiehi
xbias_level bias_level vdda 0 sg13g2_tielo
xbias_rest bias_en bias_level bias_level rest_cp rest_div rest_buf pre_ref vdda 0 bias
xrest_cp rest_cp rest_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrest_div rest_div rest_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrest_buf rest_buf rest_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* band search: pre asserted, the pump drives the filter and is held at the bias block's pre_ref. The
* first run keeps the pfd running against the hold, which band search never does; the second holds the
* pfd in reset, as band search does, and steps pre_level from mid to low, high and mid again, 5 us a level.
vlevel0_src level0_src 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
vlevel1_src level1_src 0 pwl(0 0 6u 0 6.001u {vdd} 11u {vdd} 11.001u 0)
vsearch_rst_src search_rst_src 0 pwl(0 0 30n 0 30.05n {vdd})
xlevel0 pre_level0 level0_src vddd 0 sg13g2_buf_1
xlevel1 pre_level1 level1_src vddd 0 sg13g2_buf_1
xsearch_rst search_rst search_rst_src vddd 0 sg13g2_buf_1
xbias bias_en pre_level0 pre_level1 ibias_search bias_div bias_buf search_ref vdda 0 bias
xbias_div bias_div bias_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_buf bias_buf bias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_search_ref search_ref 0 20f  ; route from the bias block
xref_search_a ref_search_a ref_src vddd 0 sg13g2_inv_1
xref_search_b ref_search ref_search_a vddd 0 sg13g2_inv_4
xdiv_search_a div_search_a late_src vddd 0 sg13g2_inv_1
xdiv_search_b div_search div_search_a vddd 0 sg13g2_inv_4
xpfd_search ref_search div_search search_rst u11 ub11 d11 db11 vddd 0 pfd
xcp_search u11 ub11 d11 db11 out_search ibias_search trim_hi search_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
xlf_search out_search vctrl_search 0 loop_filter
cw_vctrl_search vctrl_search 0 0.1p  ; oscillator control input


.ic v(xpfd_up_low.y_up)={vdd} v(xpfd_up_low.y_dn)={vdd} v(xpfd_dn_low.y_up)={vdd} v(xpfd_dn_low.y_dn)={vdd}
.ic v(xpfd_up_mid.y_up)={vdd} v(xpfd_up_mid.y_dn)={vdd} v(xpfd_dn_mid.y_up)={vdd} v(xpfd_dn_mid.y_dn)={vdd}
.ic v(xpfd_up_high.y_up)={vdd} v(xpfd_up_high.y_dn)={vdd} v(xpfd_dn_high.y_up)={vdd} v(xpfd_dn_high.y_dn)={vdd}
.ic v(xpfd_up_min.y_up)={vdd} v(xpfd_up_min.y_dn)={vdd} v(xpfd_dn_min.y_up)={vdd} v(xpfd_dn_min.y_dn)={vdd}
.ic v(xpfd_search.y_up)={vdd} v(xpfd_search.y_dn)={vdd}
.ic v(xpfd_up_max.y_up)={vdd} v(xpfd_up_max.y_dn)={vdd} v(xpfd_dn_max.y_up)={vdd} v(xpfd_dn_max.y_dn)={vdd}


.control
set num_threads=1
tran 10p 27n

* currents in the middle of the 2 ns pulses
meas tran i_up_low avg i(vout_up_low) from=25.8n to=26.8n
meas tran i_dn_low avg i(vout_dn_low) from=23.8n to=24.8n
meas tran i_up_mid avg i(vout_up_mid) from=25.8n to=26.8n
meas tran i_dn_mid avg i(vout_dn_mid) from=23.8n to=24.8n
meas tran i_up_high avg i(vout_up_high) from=25.8n to=26.8n
meas tran i_dn_high avg i(vout_dn_high) from=23.8n to=24.8n
meas tran i_up_min avg i(vout_up_min) from=25.8n to=26.8n
meas tran i_dn_min avg i(vout_dn_min) from=23.8n to=24.8n
meas tran i_up_max avg i(vout_up_max) from=25.8n to=26.8n
meas tran i_dn_max avg i(vout_dn_max) from=23.8n to=24.8n

* band search hold, worst over the run
meas tran search_high max v(out_search) from=1n to=27n
meas tran search_low min v(out_search) from=1n to=27n
meas tran search_level avg v(search_ref) from=1n to=27n

* charge of one cycle at zero phase error
meas tran q_low integ i(vout_up_low) from=16.5n to=22.5n
meas tran q_mid integ i(vout_up_mid) from=16.5n to=22.5n
meas tran q_high integ i(vout_up_high) from=16.5n to=22.5n
meas tran q_min integ i(vout_up_min) from=16.5n to=22.5n
meas tran q_max integ i(vout_up_max) from=16.5n to=22.5n

let icp_up_low_ua = i_up_low * 1e6
let icp_dn_low_ua = -i_dn_low * 1e6
let icp_up_mid_ua = i_up_mid * 1e6
let icp_dn_mid_ua = -i_dn_mid * 1e6
let icp_up_high_ua = i_up_high * 1e6
let icp_dn_high_ua = -i_dn_high * 1e6
let icp_code0_ua = (i_up_min - i_dn_min) * 0.5e6
let icp_code7_ua = (i_up_max - i_dn_max) * 0.5e6
let mismatch_low_pct = 200 * (icp_up_low_ua - icp_dn_low_ua) / (icp_up_low_ua + icp_dn_low_ua)
let mismatch_mid_pct = 200 * (icp_up_mid_ua - icp_dn_mid_ua) / (icp_up_mid_ua + icp_dn_mid_ua)
let mismatch_high_pct = 200 * (icp_up_high_ua - icp_dn_high_ua) / (icp_up_high_ua + icp_dn_high_ua)
let mismatch_code0_pct = 200 * (i_up_min + i_dn_min) / (i_up_min - i_dn_min)
let mismatch_code7_pct = 200 * (i_up_max + i_dn_max) / (i_up_max - i_dn_max)
let mismatch_pct = max(abs(mismatch_low_pct), max(abs(mismatch_mid_pct), abs(mismatch_high_pct)))
let q_zero_low_fc = q_low * 1e15
let q_zero_mid_fc = q_mid * 1e15
let q_zero_high_fc = q_high * 1e15
let q_zero_code0_fc = q_min * 1e15
let q_zero_code7_fc = q_max * 1e15
let pre_hold_error_mv = 1000 * max(search_high - search_level, search_level - search_low)
let q_zero_fc = max(abs(q_zero_low_fc), max(abs(q_zero_mid_fc), abs(q_zero_high_fc)))

echo "icp_up_low_ua = $&icp_up_low_ua"
echo "icp_dn_low_ua = $&icp_dn_low_ua"
echo "icp_up_mid_ua = $&icp_up_mid_ua"
echo "icp_dn_mid_ua = $&icp_dn_mid_ua"
echo "icp_up_high_ua = $&icp_up_high_ua"
echo "icp_dn_high_ua = $&icp_dn_high_ua"
echo "icp_code0_ua = $&icp_code0_ua"
echo "icp_code7_ua = $&icp_code7_ua"
echo "mismatch_low_pct = $&mismatch_low_pct"
echo "mismatch_mid_pct = $&mismatch_mid_pct"
echo "mismatch_high_pct = $&mismatch_high_pct"
echo "mismatch_code0_pct = $&mismatch_code0_pct"
echo "mismatch_code7_pct = $&mismatch_code7_pct"
echo "mismatch_pct = $&mismatch_pct"
echo "q_zero_low_fc = $&q_zero_low_fc"
echo "q_zero_mid_fc = $&q_zero_mid_fc"
echo "q_zero_high_fc = $&q_zero_high_fc"
echo "q_zero_code0_fc = $&q_zero_code0_fc"
echo "q_zero_code7_fc = $&q_zero_code7_fc"
echo "q_zero_fc = $&q_zero_fc"
echo "pre_hold_error_mv = $&pre_hold_error_mv"

* hold levels in turn, with the reference stopped after its first edge
let supply = v(vdda)[0]
alter @vref_src[pulse] = [ 0 $&supply 1n 50p 50p 3.95n 1 ]
tran 20n 16u
meas tran pre_level_mid_v find v(search_ref) at=15.9u
meas tran pre_level_low_v find v(search_ref) at=5.9u
meas tran pre_level_high_v find v(search_ref) at=10.9u
meas tran final_mid find v(vctrl_search) at=15.9u
meas tran final_low find v(vctrl_search) at=5.9u
meas tran final_high find v(vctrl_search) at=10.9u

* settling read where the distance from the final level last falls through 2 mV, interpolated
* between time points, so the 20 ns step does not coarsen the figure
let off_low = abs(v(vctrl_search) - final_low)
let off_high = abs(v(vctrl_search) - final_high)
let off_mid = abs(v(vctrl_search) - final_mid)
meas tran settled_low when off_low=2m fall=last from=1u to=6u
meas tran settled_high when off_high=2m fall=last from=6u to=11u
meas tran settled_mid when off_mid=2m fall=last from=11u to=16u
let pre_settle_ns_low = (settled_low - 1u) * 1e9
let pre_settle_ns_high = (settled_high - 6u) * 1e9
let pre_settle_ns_mid = (settled_mid - 11u) * 1e9

* hold error once the 512-cycle settle time of a pump window is over
let hold_offset = abs(v(vctrl_search) - v(search_ref))
meas tran hold_low max hold_offset from=5.096u to=6u
meas tran hold_high max hold_offset from=10.096u to=11u
meas tran hold_mid max hold_offset from=15.096u to=16u
let pre_hold_error_mv_low = 1000 * hold_low
let pre_hold_error_mv_high = 1000 * hold_high
let pre_hold_error_mv_mid = 1000 * hold_mid
let pre_settle_ns = max(pre_settle_ns_mid, max(pre_settle_ns_low, pre_settle_ns_high))
echo "pre_level_low_v = $&pre_level_low_v"
echo "pre_level_mid_v = $&pre_level_mid_v"
echo "pre_level_high_v = $&pre_level_high_v"
echo "pre_settle_ns_low = $&pre_settle_ns_low"
echo "pre_settle_ns_mid = $&pre_settle_ns_mid"
echo "pre_settle_ns_high = $&pre_settle_ns_high"
echo "pre_settle_ns = $&pre_settle_ns"
echo "pre_hold_error_mv_low = $&pre_hold_error_mv_low"
echo "pre_hold_error_mv_mid = $&pre_hold_error_mv_mid"
echo "pre_hold_error_mv_high = $&pre_hold_error_mv_high"

.endc

.end
