charge pump driven by the pfd: up and down currents and their matching at trim codes 0, 3 and 7
.include ../circuits/pfd.spice
.include ../circuits/charge_pump.spice
.include ../circuits/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference and divider sources, buffered apart for each detector by kit inverters: one aligned edge
* pair, then a 2 ns phase error, div early for the down pumps and late for the up pumps
vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
vlate_src late_src 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 11n 0 11.05n {vdd})
vearly_src early_src 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd})

* static controls
xtrim_hi trim_hi vdda 0 sg13g2_tiehi
xtrim_lo trim_lo vdda 0 sg13g2_tielo
xpre pre vdda 0 sg13g2_tielo
xrst_lo rst_lo vddd 0 sg13g2_tielo

* pre_ref from a quiet bias block at mid-rail, every pre switch open
xbias_en bias_en vdda 0 sg13g2_tiehi
xbias_level bias_level vdda 0 sg13g2_tielo
xbias_rest bias_en bias_level bias_level rest_cp rest_div rest_buf pre_ref vdda 0 bias
xrest_cp rest_cp rest_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrest_div rest_div rest_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrest_buf rest_buf rest_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* one pump for up and one for down at each code and output level; the bench feeds each pump 50 uA from an
* ideal source, as a stimulus. Each hold source has 10 ohm in series, which damps the trapezoidal ringing
* that otherwise shows in the measured current. The holds stay ideal sources, because the pump current is
* read as their current.

* code 0, output held at 0.25 V
xref_up_c0_low_a ref_up_c0_low_a ref_src vddd 0 sg13g2_inv_1
xref_up_c0_low_b ref_up_c0_low ref_up_c0_low_a vddd 0 sg13g2_inv_4
xdiv_up_c0_low_a div_up_c0_low_a late_src vddd 0 sg13g2_inv_1
xdiv_up_c0_low_b div_up_c0_low div_up_c0_low_a vddd 0 sg13g2_inv_4
xpfd_up_c0_low ref_up_c0_low div_up_c0_low rst_lo u1 ub1 d1 db1 vddd 0 pfd
ibias_up_c0_low vdda ibias_up_c0_low 50u
xcp_up_c0_low u1 ub1 d1 db1 out_up_c0_low ibias_up_c0_low pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
rsense_up_c0_low out_up_c0_low hold_up_c0_low 10
vout_up_c0_low hold_up_c0_low 0 0.25
xref_dn_c0_low_a ref_dn_c0_low_a ref_src vddd 0 sg13g2_inv_1
xref_dn_c0_low_b ref_dn_c0_low ref_dn_c0_low_a vddd 0 sg13g2_inv_4
xdiv_dn_c0_low_a div_dn_c0_low_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_c0_low_b div_dn_c0_low div_dn_c0_low_a vddd 0 sg13g2_inv_4
xpfd_dn_c0_low ref_dn_c0_low div_dn_c0_low rst_lo u2 ub2 d2 db2 vddd 0 pfd
ibias_dn_c0_low vdda ibias_dn_c0_low 50u
xcp_dn_c0_low u2 ub2 d2 db2 out_dn_c0_low ibias_dn_c0_low pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
rsense_dn_c0_low out_dn_c0_low hold_dn_c0_low 10
vout_dn_c0_low hold_dn_c0_low 0 0.25

* code 0, output held at 0.6 V
xref_up_c0_mid_a ref_up_c0_mid_a ref_src vddd 0 sg13g2_inv_1
xref_up_c0_mid_b ref_up_c0_mid ref_up_c0_mid_a vddd 0 sg13g2_inv_4
xdiv_up_c0_mid_a div_up_c0_mid_a late_src vddd 0 sg13g2_inv_1
xdiv_up_c0_mid_b div_up_c0_mid div_up_c0_mid_a vddd 0 sg13g2_inv_4
xpfd_up_c0_mid ref_up_c0_mid div_up_c0_mid rst_lo u3 ub3 d3 db3 vddd 0 pfd
ibias_up_c0_mid vdda ibias_up_c0_mid 50u
xcp_up_c0_mid u3 ub3 d3 db3 out_up_c0_mid ibias_up_c0_mid pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
rsense_up_c0_mid out_up_c0_mid hold_up_c0_mid 10
vout_up_c0_mid hold_up_c0_mid 0 0.6
xref_dn_c0_mid_a ref_dn_c0_mid_a ref_src vddd 0 sg13g2_inv_1
xref_dn_c0_mid_b ref_dn_c0_mid ref_dn_c0_mid_a vddd 0 sg13g2_inv_4
xdiv_dn_c0_mid_a div_dn_c0_mid_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_c0_mid_b div_dn_c0_mid div_dn_c0_mid_a vddd 0 sg13g2_inv_4
xpfd_dn_c0_mid ref_dn_c0_mid div_dn_c0_mid rst_lo u4 ub4 d4 db4 vddd 0 pfd
ibias_dn_c0_mid vdda ibias_dn_c0_mid 50u
xcp_dn_c0_mid u4 ub4 d4 db4 out_dn_c0_mid ibias_dn_c0_mid pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
rsense_dn_c0_mid out_dn_c0_mid hold_dn_c0_mid 10
vout_dn_c0_mid hold_dn_c0_mid 0 0.6

* code 0, output held at 0.95 V
xref_up_c0_high_a ref_up_c0_high_a ref_src vddd 0 sg13g2_inv_1
xref_up_c0_high_b ref_up_c0_high ref_up_c0_high_a vddd 0 sg13g2_inv_4
xdiv_up_c0_high_a div_up_c0_high_a late_src vddd 0 sg13g2_inv_1
xdiv_up_c0_high_b div_up_c0_high div_up_c0_high_a vddd 0 sg13g2_inv_4
xpfd_up_c0_high ref_up_c0_high div_up_c0_high rst_lo u5 ub5 d5 db5 vddd 0 pfd
ibias_up_c0_high vdda ibias_up_c0_high 50u
xcp_up_c0_high u5 ub5 d5 db5 out_up_c0_high ibias_up_c0_high pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
rsense_up_c0_high out_up_c0_high hold_up_c0_high 10
vout_up_c0_high hold_up_c0_high 0 0.95
xref_dn_c0_high_a ref_dn_c0_high_a ref_src vddd 0 sg13g2_inv_1
xref_dn_c0_high_b ref_dn_c0_high ref_dn_c0_high_a vddd 0 sg13g2_inv_4
xdiv_dn_c0_high_a div_dn_c0_high_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_c0_high_b div_dn_c0_high div_dn_c0_high_a vddd 0 sg13g2_inv_4
xpfd_dn_c0_high ref_dn_c0_high div_dn_c0_high rst_lo u6 ub6 d6 db6 vddd 0 pfd
ibias_dn_c0_high vdda ibias_dn_c0_high 50u
xcp_dn_c0_high u6 ub6 d6 db6 out_dn_c0_high ibias_dn_c0_high pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
rsense_dn_c0_high out_dn_c0_high hold_dn_c0_high 10
vout_dn_c0_high hold_dn_c0_high 0 0.95

* code 3, output held at 0.25 V
xref_up_c3_low_a ref_up_c3_low_a ref_src vddd 0 sg13g2_inv_1
xref_up_c3_low_b ref_up_c3_low ref_up_c3_low_a vddd 0 sg13g2_inv_4
xdiv_up_c3_low_a div_up_c3_low_a late_src vddd 0 sg13g2_inv_1
xdiv_up_c3_low_b div_up_c3_low div_up_c3_low_a vddd 0 sg13g2_inv_4
xpfd_up_c3_low ref_up_c3_low div_up_c3_low rst_lo u7 ub7 d7 db7 vddd 0 pfd
ibias_up_c3_low vdda ibias_up_c3_low 50u
xcp_up_c3_low u7 ub7 d7 db7 out_up_c3_low ibias_up_c3_low pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_up_c3_low out_up_c3_low hold_up_c3_low 10
vout_up_c3_low hold_up_c3_low 0 0.25
xref_dn_c3_low_a ref_dn_c3_low_a ref_src vddd 0 sg13g2_inv_1
xref_dn_c3_low_b ref_dn_c3_low ref_dn_c3_low_a vddd 0 sg13g2_inv_4
xdiv_dn_c3_low_a div_dn_c3_low_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_c3_low_b div_dn_c3_low div_dn_c3_low_a vddd 0 sg13g2_inv_4
xpfd_dn_c3_low ref_dn_c3_low div_dn_c3_low rst_lo u8 ub8 d8 db8 vddd 0 pfd
ibias_dn_c3_low vdda ibias_dn_c3_low 50u
xcp_dn_c3_low u8 ub8 d8 db8 out_dn_c3_low ibias_dn_c3_low pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_dn_c3_low out_dn_c3_low hold_dn_c3_low 10
vout_dn_c3_low hold_dn_c3_low 0 0.25

* code 3, output held at 0.6 V
xref_up_c3_mid_a ref_up_c3_mid_a ref_src vddd 0 sg13g2_inv_1
xref_up_c3_mid_b ref_up_c3_mid ref_up_c3_mid_a vddd 0 sg13g2_inv_4
xdiv_up_c3_mid_a div_up_c3_mid_a late_src vddd 0 sg13g2_inv_1
xdiv_up_c3_mid_b div_up_c3_mid div_up_c3_mid_a vddd 0 sg13g2_inv_4
xpfd_up_c3_mid ref_up_c3_mid div_up_c3_mid rst_lo u9 ub9 d9 db9 vddd 0 pfd
ibias_up_c3_mid vdda ibias_up_c3_mid 50u
xcp_up_c3_mid u9 ub9 d9 db9 out_up_c3_mid ibias_up_c3_mid pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_up_c3_mid out_up_c3_mid hold_up_c3_mid 10
vout_up_c3_mid hold_up_c3_mid 0 0.6
xref_dn_c3_mid_a ref_dn_c3_mid_a ref_src vddd 0 sg13g2_inv_1
xref_dn_c3_mid_b ref_dn_c3_mid ref_dn_c3_mid_a vddd 0 sg13g2_inv_4
xdiv_dn_c3_mid_a div_dn_c3_mid_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_c3_mid_b div_dn_c3_mid div_dn_c3_mid_a vddd 0 sg13g2_inv_4
xpfd_dn_c3_mid ref_dn_c3_mid div_dn_c3_mid rst_lo u10 ub10 d10 db10 vddd 0 pfd
ibias_dn_c3_mid vdda ibias_dn_c3_mid 50u
xcp_dn_c3_mid u10 ub10 d10 db10 out_dn_c3_mid ibias_dn_c3_mid pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_dn_c3_mid out_dn_c3_mid hold_dn_c3_mid 10
vout_dn_c3_mid hold_dn_c3_mid 0 0.6

* code 3, output held at 0.95 V
xref_up_c3_high_a ref_up_c3_high_a ref_src vddd 0 sg13g2_inv_1
xref_up_c3_high_b ref_up_c3_high ref_up_c3_high_a vddd 0 sg13g2_inv_4
xdiv_up_c3_high_a div_up_c3_high_a late_src vddd 0 sg13g2_inv_1
xdiv_up_c3_high_b div_up_c3_high div_up_c3_high_a vddd 0 sg13g2_inv_4
xpfd_up_c3_high ref_up_c3_high div_up_c3_high rst_lo u11 ub11 d11 db11 vddd 0 pfd
ibias_up_c3_high vdda ibias_up_c3_high 50u
xcp_up_c3_high u11 ub11 d11 db11 out_up_c3_high ibias_up_c3_high pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_up_c3_high out_up_c3_high hold_up_c3_high 10
vout_up_c3_high hold_up_c3_high 0 0.95
xref_dn_c3_high_a ref_dn_c3_high_a ref_src vddd 0 sg13g2_inv_1
xref_dn_c3_high_b ref_dn_c3_high ref_dn_c3_high_a vddd 0 sg13g2_inv_4
xdiv_dn_c3_high_a div_dn_c3_high_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_c3_high_b div_dn_c3_high div_dn_c3_high_a vddd 0 sg13g2_inv_4
xpfd_dn_c3_high ref_dn_c3_high div_dn_c3_high rst_lo u12 ub12 d12 db12 vddd 0 pfd
ibias_dn_c3_high vdda ibias_dn_c3_high 50u
xcp_dn_c3_high u12 ub12 d12 db12 out_dn_c3_high ibias_dn_c3_high pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
rsense_dn_c3_high out_dn_c3_high hold_dn_c3_high 10
vout_dn_c3_high hold_dn_c3_high 0 0.95

* code 7, output held at 0.25 V
xref_up_c7_low_a ref_up_c7_low_a ref_src vddd 0 sg13g2_inv_1
xref_up_c7_low_b ref_up_c7_low ref_up_c7_low_a vddd 0 sg13g2_inv_4
xdiv_up_c7_low_a div_up_c7_low_a late_src vddd 0 sg13g2_inv_1
xdiv_up_c7_low_b div_up_c7_low div_up_c7_low_a vddd 0 sg13g2_inv_4
xpfd_up_c7_low ref_up_c7_low div_up_c7_low rst_lo u13 ub13 d13 db13 vddd 0 pfd
ibias_up_c7_low vdda ibias_up_c7_low 50u
xcp_up_c7_low u13 ub13 d13 db13 out_up_c7_low ibias_up_c7_low pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
rsense_up_c7_low out_up_c7_low hold_up_c7_low 10
vout_up_c7_low hold_up_c7_low 0 0.25
xref_dn_c7_low_a ref_dn_c7_low_a ref_src vddd 0 sg13g2_inv_1
xref_dn_c7_low_b ref_dn_c7_low ref_dn_c7_low_a vddd 0 sg13g2_inv_4
xdiv_dn_c7_low_a div_dn_c7_low_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_c7_low_b div_dn_c7_low div_dn_c7_low_a vddd 0 sg13g2_inv_4
xpfd_dn_c7_low ref_dn_c7_low div_dn_c7_low rst_lo u14 ub14 d14 db14 vddd 0 pfd
ibias_dn_c7_low vdda ibias_dn_c7_low 50u
xcp_dn_c7_low u14 ub14 d14 db14 out_dn_c7_low ibias_dn_c7_low pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
rsense_dn_c7_low out_dn_c7_low hold_dn_c7_low 10
vout_dn_c7_low hold_dn_c7_low 0 0.25

* code 7, output held at 0.6 V
xref_up_c7_mid_a ref_up_c7_mid_a ref_src vddd 0 sg13g2_inv_1
xref_up_c7_mid_b ref_up_c7_mid ref_up_c7_mid_a vddd 0 sg13g2_inv_4
xdiv_up_c7_mid_a div_up_c7_mid_a late_src vddd 0 sg13g2_inv_1
xdiv_up_c7_mid_b div_up_c7_mid div_up_c7_mid_a vddd 0 sg13g2_inv_4
xpfd_up_c7_mid ref_up_c7_mid div_up_c7_mid rst_lo u15 ub15 d15 db15 vddd 0 pfd
ibias_up_c7_mid vdda ibias_up_c7_mid 50u
xcp_up_c7_mid u15 ub15 d15 db15 out_up_c7_mid ibias_up_c7_mid pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
rsense_up_c7_mid out_up_c7_mid hold_up_c7_mid 10
vout_up_c7_mid hold_up_c7_mid 0 0.6
xref_dn_c7_mid_a ref_dn_c7_mid_a ref_src vddd 0 sg13g2_inv_1
xref_dn_c7_mid_b ref_dn_c7_mid ref_dn_c7_mid_a vddd 0 sg13g2_inv_4
xdiv_dn_c7_mid_a div_dn_c7_mid_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_c7_mid_b div_dn_c7_mid div_dn_c7_mid_a vddd 0 sg13g2_inv_4
xpfd_dn_c7_mid ref_dn_c7_mid div_dn_c7_mid rst_lo u16 ub16 d16 db16 vddd 0 pfd
ibias_dn_c7_mid vdda ibias_dn_c7_mid 50u
xcp_dn_c7_mid u16 ub16 d16 db16 out_dn_c7_mid ibias_dn_c7_mid pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
rsense_dn_c7_mid out_dn_c7_mid hold_dn_c7_mid 10
vout_dn_c7_mid hold_dn_c7_mid 0 0.6

* code 7, output held at 0.95 V
xref_up_c7_high_a ref_up_c7_high_a ref_src vddd 0 sg13g2_inv_1
xref_up_c7_high_b ref_up_c7_high ref_up_c7_high_a vddd 0 sg13g2_inv_4
xdiv_up_c7_high_a div_up_c7_high_a late_src vddd 0 sg13g2_inv_1
xdiv_up_c7_high_b div_up_c7_high div_up_c7_high_a vddd 0 sg13g2_inv_4
xpfd_up_c7_high ref_up_c7_high div_up_c7_high rst_lo u17 ub17 d17 db17 vddd 0 pfd
ibias_up_c7_high vdda ibias_up_c7_high 50u
xcp_up_c7_high u17 ub17 d17 db17 out_up_c7_high ibias_up_c7_high pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
rsense_up_c7_high out_up_c7_high hold_up_c7_high 10
vout_up_c7_high hold_up_c7_high 0 0.95
xref_dn_c7_high_a ref_dn_c7_high_a ref_src vddd 0 sg13g2_inv_1
xref_dn_c7_high_b ref_dn_c7_high ref_dn_c7_high_a vddd 0 sg13g2_inv_4
xdiv_dn_c7_high_a div_dn_c7_high_a early_src vddd 0 sg13g2_inv_1
xdiv_dn_c7_high_b div_dn_c7_high div_dn_c7_high_a vddd 0 sg13g2_inv_4
xpfd_dn_c7_high ref_dn_c7_high div_dn_c7_high rst_lo u18 ub18 d18 db18 vddd 0 pfd
ibias_dn_c7_high vdda ibias_dn_c7_high 50u
xcp_dn_c7_high u18 ub18 d18 db18 out_dn_c7_high ibias_dn_c7_high pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
rsense_dn_c7_high out_dn_c7_high hold_dn_c7_high 10
vout_dn_c7_high hold_dn_c7_high 0 0.95

.ic v(xpfd_up_c0_low.y_up)={vdd} v(xpfd_up_c0_low.y_dn)={vdd} v(xpfd_dn_c0_low.y_up)={vdd} v(xpfd_dn_c0_low.y_dn)={vdd}
.ic v(xpfd_up_c0_mid.y_up)={vdd} v(xpfd_up_c0_mid.y_dn)={vdd} v(xpfd_dn_c0_mid.y_up)={vdd} v(xpfd_dn_c0_mid.y_dn)={vdd}
.ic v(xpfd_up_c0_high.y_up)={vdd} v(xpfd_up_c0_high.y_dn)={vdd} v(xpfd_dn_c0_high.y_up)={vdd} v(xpfd_dn_c0_high.y_dn)={vdd}
.ic v(xpfd_up_c3_low.y_up)={vdd} v(xpfd_up_c3_low.y_dn)={vdd} v(xpfd_dn_c3_low.y_up)={vdd} v(xpfd_dn_c3_low.y_dn)={vdd}
.ic v(xpfd_up_c3_mid.y_up)={vdd} v(xpfd_up_c3_mid.y_dn)={vdd} v(xpfd_dn_c3_mid.y_up)={vdd} v(xpfd_dn_c3_mid.y_dn)={vdd}
.ic v(xpfd_up_c3_high.y_up)={vdd} v(xpfd_up_c3_high.y_dn)={vdd} v(xpfd_dn_c3_high.y_up)={vdd} v(xpfd_dn_c3_high.y_dn)={vdd}
.ic v(xpfd_up_c7_low.y_up)={vdd} v(xpfd_up_c7_low.y_dn)={vdd} v(xpfd_dn_c7_low.y_up)={vdd} v(xpfd_dn_c7_low.y_dn)={vdd}
.ic v(xpfd_up_c7_mid.y_up)={vdd} v(xpfd_up_c7_mid.y_dn)={vdd} v(xpfd_dn_c7_mid.y_up)={vdd} v(xpfd_dn_c7_mid.y_dn)={vdd}
.ic v(xpfd_up_c7_high.y_up)={vdd} v(xpfd_up_c7_high.y_dn)={vdd} v(xpfd_dn_c7_high.y_up)={vdd} v(xpfd_dn_c7_high.y_dn)={vdd}

.control
set num_threads=1

* steps of 20 ps read the up currents at slow up to 0.24 uA low, so the step stays at 10 ps
tran 10p 11n

* currents in the middle of the 2 ns pulses
meas tran i_up_c0_low avg i(vout_up_c0_low) from=9.8n to=10.8n
meas tran i_dn_c0_low avg i(vout_dn_c0_low) from=7.8n to=8.8n
meas tran i_up_c0_mid avg i(vout_up_c0_mid) from=9.8n to=10.8n
meas tran i_dn_c0_mid avg i(vout_dn_c0_mid) from=7.8n to=8.8n
meas tran i_up_c0_high avg i(vout_up_c0_high) from=9.8n to=10.8n
meas tran i_dn_c0_high avg i(vout_dn_c0_high) from=7.8n to=8.8n
meas tran i_up_c3_low avg i(vout_up_c3_low) from=9.8n to=10.8n
meas tran i_dn_c3_low avg i(vout_dn_c3_low) from=7.8n to=8.8n
meas tran i_up_c3_mid avg i(vout_up_c3_mid) from=9.8n to=10.8n
meas tran i_dn_c3_mid avg i(vout_dn_c3_mid) from=7.8n to=8.8n
meas tran i_up_c3_high avg i(vout_up_c3_high) from=9.8n to=10.8n
meas tran i_dn_c3_high avg i(vout_dn_c3_high) from=7.8n to=8.8n
meas tran i_up_c7_low avg i(vout_up_c7_low) from=9.8n to=10.8n
meas tran i_dn_c7_low avg i(vout_dn_c7_low) from=7.8n to=8.8n
meas tran i_up_c7_mid avg i(vout_up_c7_mid) from=9.8n to=10.8n
meas tran i_dn_c7_mid avg i(vout_dn_c7_mid) from=7.8n to=8.8n
meas tran i_up_c7_high avg i(vout_up_c7_high) from=9.8n to=10.8n
meas tran i_dn_c7_high avg i(vout_dn_c7_high) from=7.8n to=8.8n

* mismatch in percent of the mean current
let icp_up_c0_low_ua = i_up_c0_low * 1e6
let icp_dn_c0_low_ua = -i_dn_c0_low * 1e6
let mismatch_c0_low_pct = 200 * (icp_up_c0_low_ua - icp_dn_c0_low_ua) / (icp_up_c0_low_ua + icp_dn_c0_low_ua)
let icp_up_c0_mid_ua = i_up_c0_mid * 1e6
let icp_dn_c0_mid_ua = -i_dn_c0_mid * 1e6
let mismatch_c0_mid_pct = 200 * (icp_up_c0_mid_ua - icp_dn_c0_mid_ua) / (icp_up_c0_mid_ua + icp_dn_c0_mid_ua)
let icp_up_c0_high_ua = i_up_c0_high * 1e6
let icp_dn_c0_high_ua = -i_dn_c0_high * 1e6
let mismatch_c0_high_pct = 200 * (icp_up_c0_high_ua - icp_dn_c0_high_ua) / (icp_up_c0_high_ua + icp_dn_c0_high_ua)
let icp_up_c3_low_ua = i_up_c3_low * 1e6
let icp_dn_c3_low_ua = -i_dn_c3_low * 1e6
let mismatch_c3_low_pct = 200 * (icp_up_c3_low_ua - icp_dn_c3_low_ua) / (icp_up_c3_low_ua + icp_dn_c3_low_ua)
let icp_up_c3_mid_ua = i_up_c3_mid * 1e6
let icp_dn_c3_mid_ua = -i_dn_c3_mid * 1e6
let mismatch_c3_mid_pct = 200 * (icp_up_c3_mid_ua - icp_dn_c3_mid_ua) / (icp_up_c3_mid_ua + icp_dn_c3_mid_ua)
let icp_up_c3_high_ua = i_up_c3_high * 1e6
let icp_dn_c3_high_ua = -i_dn_c3_high * 1e6
let mismatch_c3_high_pct = 200 * (icp_up_c3_high_ua - icp_dn_c3_high_ua) / (icp_up_c3_high_ua + icp_dn_c3_high_ua)
let icp_up_c7_low_ua = i_up_c7_low * 1e6
let icp_dn_c7_low_ua = -i_dn_c7_low * 1e6
let mismatch_c7_low_pct = 200 * (icp_up_c7_low_ua - icp_dn_c7_low_ua) / (icp_up_c7_low_ua + icp_dn_c7_low_ua)
let icp_up_c7_mid_ua = i_up_c7_mid * 1e6
let icp_dn_c7_mid_ua = -i_dn_c7_mid * 1e6
let mismatch_c7_mid_pct = 200 * (icp_up_c7_mid_ua - icp_dn_c7_mid_ua) / (icp_up_c7_mid_ua + icp_dn_c7_mid_ua)
let icp_up_c7_high_ua = i_up_c7_high * 1e6
let icp_dn_c7_high_ua = -i_dn_c7_high * 1e6
let mismatch_c7_high_pct = 200 * (icp_up_c7_high_ua - icp_dn_c7_high_ua) / (icp_up_c7_high_ua + icp_dn_c7_high_ua)

let mismatch_code0_pct = max(abs(mismatch_c0_low_pct), max(abs(mismatch_c0_mid_pct), abs(mismatch_c0_high_pct)))
let mismatch_code3_pct = max(abs(mismatch_c3_low_pct), max(abs(mismatch_c3_mid_pct), abs(mismatch_c3_high_pct)))
let mismatch_code7_pct = max(abs(mismatch_c7_low_pct), max(abs(mismatch_c7_mid_pct), abs(mismatch_c7_high_pct)))
let mismatch_pct = max(mismatch_code0_pct, max(mismatch_code3_pct, mismatch_code7_pct))

echo "icp_up_c0_low_ua = $&icp_up_c0_low_ua"
echo "icp_dn_c0_low_ua = $&icp_dn_c0_low_ua"
echo "mismatch_c0_low_pct = $&mismatch_c0_low_pct"
echo "icp_up_c0_mid_ua = $&icp_up_c0_mid_ua"
echo "icp_dn_c0_mid_ua = $&icp_dn_c0_mid_ua"
echo "mismatch_c0_mid_pct = $&mismatch_c0_mid_pct"
echo "icp_up_c0_high_ua = $&icp_up_c0_high_ua"
echo "icp_dn_c0_high_ua = $&icp_dn_c0_high_ua"
echo "mismatch_c0_high_pct = $&mismatch_c0_high_pct"
echo "icp_up_c3_low_ua = $&icp_up_c3_low_ua"
echo "icp_dn_c3_low_ua = $&icp_dn_c3_low_ua"
echo "mismatch_c3_low_pct = $&mismatch_c3_low_pct"
echo "icp_up_c3_mid_ua = $&icp_up_c3_mid_ua"
echo "icp_dn_c3_mid_ua = $&icp_dn_c3_mid_ua"
echo "mismatch_c3_mid_pct = $&mismatch_c3_mid_pct"
echo "icp_up_c3_high_ua = $&icp_up_c3_high_ua"
echo "icp_dn_c3_high_ua = $&icp_dn_c3_high_ua"
echo "mismatch_c3_high_pct = $&mismatch_c3_high_pct"
echo "icp_up_c7_low_ua = $&icp_up_c7_low_ua"
echo "icp_dn_c7_low_ua = $&icp_dn_c7_low_ua"
echo "mismatch_c7_low_pct = $&mismatch_c7_low_pct"
echo "icp_up_c7_mid_ua = $&icp_up_c7_mid_ua"
echo "icp_dn_c7_mid_ua = $&icp_dn_c7_mid_ua"
echo "mismatch_c7_mid_pct = $&mismatch_c7_mid_pct"
echo "icp_up_c7_high_ua = $&icp_up_c7_high_ua"
echo "icp_dn_c7_high_ua = $&icp_dn_c7_high_ua"
echo "mismatch_c7_high_pct = $&mismatch_c7_high_pct"
echo "mismatch_code0_pct = $&mismatch_code0_pct"
echo "mismatch_code3_pct = $&mismatch_code3_pct"
echo "mismatch_code7_pct = $&mismatch_code7_pct"
echo "mismatch_pct = $&mismatch_pct"
.endc

.end
