charge pump in band search: hold error and settling of the filter between hold levels
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.include ../circuits/loop_filter.spice
.include ../circuits/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

* supplies, static controls and detector inputs
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xtrim_hi trim_hi vdda 0 sg13g2_tiehi
xtrim_lo trim_lo vdda 0 sg13g2_tielo
xbias_en bias_en vdda 0 sg13g2_tiehi
vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
vlate_src late_src 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 27n 0 27.05n {vdd} 31n {vdd} 31.05n 0)

* pre asserted, the pump drives the filter and is held at the bias block's pre_ref. The first run keeps
* the pfd running against the hold, which band search never does; the second holds the pfd in reset, as
* band search does, and steps pre_level from mid to low, high and mid again, 4.5 us a level.
vlevel0_src level0_src 0 pwl(0 0 1u 0 1.001u {vdd} 5.5u {vdd} 5.501u 0)
vlevel1_src level1_src 0 pwl(0 0 5.5u 0 5.501u {vdd} 10u {vdd} 10.001u 0)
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
xpfd_search ref_search div_search search_rst u1 ub1 d1 db1 vddd 0 pfd
xcp_search u1 ub1 d1 db1 out_search ibias_search trim_hi search_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
xlf_search out_search vctrl_search 0 loop_filter
cw_vctrl_search vctrl_search 0 0.1p  ; oscillator control input

.ic v(xpfd_search.y_up)={vdd} v(xpfd_search.y_dn)={vdd}

.control
set num_threads=1
tran 10p 27n

* hold against a running pfd, worst over the run
meas tran search_high max v(out_search) from=1n to=27n
meas tran search_low min v(out_search) from=1n to=27n
meas tran search_level avg v(search_ref) from=1n to=27n
let pre_hold_error_mv = 1000 * max(search_high - search_level, search_level - search_low)
echo "pre_hold_error_mv = $&pre_hold_error_mv"

* hold levels in turn, with the reference stopped after its first edge
let supply = v(vdda)[0]
alter @vref_src[pulse] = [ 0 $&supply 1n 50p 50p 3.95n 1 ]
tran 20n 14.5u
meas tran pre_level_low_v find v(search_ref) at=5.4u
meas tran pre_level_high_v find v(search_ref) at=9.9u
meas tran pre_level_mid_v find v(search_ref) at=14.4u
meas tran final_low find v(vctrl_search) at=5.4u
meas tran final_high find v(vctrl_search) at=9.9u
meas tran final_mid find v(vctrl_search) at=14.4u

* settling read where the distance from the final level last falls through 2 mV, interpolated
* between time points, so the 20 ns step does not coarsen the figure
let off_low = abs(v(vctrl_search) - final_low)
let off_high = abs(v(vctrl_search) - final_high)
let off_mid = abs(v(vctrl_search) - final_mid)
meas tran settled_low when off_low=2m fall=last from=1u to=5.5u
meas tran settled_high when off_high=2m fall=last from=5.5u to=10u
meas tran settled_mid when off_mid=2m fall=last from=10u to=14.5u
let pre_settle_ns_low = (settled_low - 1u) * 1e9
let pre_settle_ns_high = (settled_high - 5.5u) * 1e9
let pre_settle_ns_mid = (settled_mid - 10u) * 1e9
let pre_settle_ns = max(pre_settle_ns_mid, max(pre_settle_ns_low, pre_settle_ns_high))

* hold error once the 512-cycle settle time of a pump window is over
let hold_offset = abs(v(vctrl_search) - v(search_ref))
meas tran hold_low max hold_offset from=5.096u to=5.5u
meas tran hold_high max hold_offset from=9.596u to=10u
meas tran hold_mid max hold_offset from=14.096u to=14.5u
let pre_hold_error_mv_low = 1000 * hold_low
let pre_hold_error_mv_high = 1000 * hold_high
let pre_hold_error_mv_mid = 1000 * hold_mid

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
