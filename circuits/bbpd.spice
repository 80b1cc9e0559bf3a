.subckt bbpd ref div early trim0 trim1 trim2 trim3 trim4 trim5 vddd vss

* ref delay trim
* a higher code delays ref, which moves the threshold towards a later div edge.
* an unselected bit opens its pass gate and clamps its caps to vss, so they carry no charge and no history.
xref_in_n ref_slow ref vss vss sg13_lv_nmos w=5.6u l=0.13u ng=4 ad=1.064p as=1.484p pd=7.12u ps=10.52u ; pull-down sets about 0.85 ps per unit cap
xref_in_p ref_slow ref vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; recharges the bank within the low phase
xref_trim_inv_n0 ref_trim_b0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the pmos half of the pass gate
xref_trim_inv_p0 ref_trim_b0 trim0 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the pmos half of the pass gate
xref_pass_n0 ref_slow trim0 ref_tap0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1 unit pass gate, on-resistance times unit cap near 2 ps
xref_pass_p0 ref_slow ref_trim_b0 ref_tap0 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1 unit pass gate, on-resistance times unit cap near 2 ps
xref_clear0 ref_tap0 ref_trim_b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, only holds an unselected tap at vss
xref_trim_inv_n1 ref_trim_b1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the pmos half of the pass gate
xref_trim_inv_p1 ref_trim_b1 trim1 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the pmos half of the pass gate
xref_pass_n1 ref_slow trim1 ref_tap1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; 2 unit pass gates, on-resistance times unit cap near 2 ps
xref_pass_p1 ref_slow ref_trim_b1 ref_tap1 vddd sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; 2 unit pass gates, on-resistance times unit cap near 2 ps
xref_clear1 ref_tap1 ref_trim_b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, only holds an unselected tap at vss
xref_trim_inv_n2 ref_trim_b2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the pmos half of the pass gate
xref_trim_inv_p2 ref_trim_b2 trim2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the pmos half of the pass gate
xref_pass_n2 ref_slow trim2 ref_tap2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u ; 4 unit pass gates, on-resistance times unit cap near 2 ps
xref_pass_p2 ref_slow ref_trim_b2 ref_tap2 vddd sg13_lv_pmos w=1.2u l=0.13u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u ; 4 unit pass gates, on-resistance times unit cap near 2 ps
xref_clear2 ref_tap2 ref_trim_b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, only holds an unselected tap at vss
xref_trim_inv_n3 ref_trim_b3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the pmos half of the pass gate
xref_trim_inv_p3 ref_trim_b3 trim3 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the pmos half of the pass gate
xref_pass_n3 ref_slow trim3 ref_tap3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; 8 unit pass gates, on-resistance times unit cap near 2 ps
xref_pass_p3 ref_slow ref_trim_b3 ref_tap3 vddd sg13_lv_pmos w=2.4u l=0.13u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; 8 unit pass gates, on-resistance times unit cap near 2 ps
xref_clear3 ref_tap3 ref_trim_b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, only holds an unselected tap at vss
xref_trim_inv_n4 ref_trim_b4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the pmos half of the pass gate
xref_trim_inv_p4 ref_trim_b4 trim4 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the pmos half of the pass gate
xref_pass_n4 ref_slow trim4 ref_tap4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; 16 unit pass gates, on-resistance times unit cap near 2 ps
xref_pass_p4 ref_slow ref_trim_b4 ref_tap4 vddd sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; 16 unit pass gates, on-resistance times unit cap near 2 ps
xref_clear4 ref_tap4 ref_trim_b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, only holds an unselected tap at vss
xref_trim_inv_n5 ref_trim_b5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the pmos half of the pass gate
xref_trim_inv_p5 ref_trim_b5 trim5 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the pmos half of the pass gate
xref_pass_n5 ref_slow trim5 ref_tap5 vss sg13_lv_nmos w=9.6u l=0.13u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; 32 unit pass gates, on-resistance times unit cap near 2 ps
xref_pass_p5 ref_slow ref_trim_b5 ref_tap5 vddd sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; 32 unit pass gates, on-resistance times unit cap near 2 ps
xref_clear5 ref_tap5 ref_trim_b5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, only holds an unselected tap at vss
xref_cap0_0 ref_tap0 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap1_0 ref_tap1 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap1_1 ref_tap1 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap2_0 ref_tap2 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap2_1 ref_tap2 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap2_2 ref_tap2 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap2_3 ref_tap2 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_0 ref_tap3 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_1 ref_tap3 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_2 ref_tap3 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_3 ref_tap3 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_4 ref_tap3 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_5 ref_tap3 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_6 ref_tap3 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_7 ref_tap3 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_0 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_1 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_2 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_3 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_4 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_5 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_6 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_7 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_8 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_9 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_10 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_11 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_12 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_13 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_14 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_15 ref_tap4 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_0 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_1 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_2 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_3 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_4 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_5 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_6 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_7 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_8 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_9 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_10 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_11 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_12 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_13 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_14 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_15 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_16 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_17 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_18 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_19 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_20 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_21 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_22 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_23 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_24 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_25 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_26 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_27 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_28 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_29 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_30 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap5_31 ref_tap5 vss cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step

xref_d_n ref_clock ref_slow vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives tail, resets and latch clock
xref_d_p ref_clock ref_slow vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; fast reset edge
cw_ref_clock ref_clock vss 3f ; clock wire to latch and output stage

* div path
* the div path carries the same input stage and bank as ref, so the bank's spread cancels at code 32.
* its extra stages make up for the sampler's aperture after the clock edge.
xdiv_in_n div_slow div vss vss sg13_lv_nmos w=5.6u l=0.13u ng=4 ad=1.064p as=1.484p pd=7.12u ps=10.52u ; copy of the ref input stage
xdiv_in_p div_slow div vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; copy of the ref input stage
xdiv_pass_n0 div_slow vss div_tap0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; replica, tied to code 32
xdiv_pass_p0 div_slow vddd div_tap0 vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; replica, tied to code 32
xdiv_clear0 div_tap0 vddd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; replica of the tap clamp
xdiv_pass_n1 div_slow vss div_tap1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; replica, tied to code 32
xdiv_pass_p1 div_slow vddd div_tap1 vddd sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; replica, tied to code 32
xdiv_clear1 div_tap1 vddd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; replica of the tap clamp
xdiv_pass_n2 div_slow vss div_tap2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u ; replica, tied to code 32
xdiv_pass_p2 div_slow vddd div_tap2 vddd sg13_lv_pmos w=1.2u l=0.13u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u ; replica, tied to code 32
xdiv_clear2 div_tap2 vddd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; replica of the tap clamp
xdiv_pass_n3 div_slow vss div_tap3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; replica, tied to code 32
xdiv_pass_p3 div_slow vddd div_tap3 vddd sg13_lv_pmos w=2.4u l=0.13u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u ; replica, tied to code 32
xdiv_clear3 div_tap3 vddd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; replica of the tap clamp
xdiv_pass_n4 div_slow vss div_tap4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; replica, tied to code 32
xdiv_pass_p4 div_slow vddd div_tap4 vddd sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u ; replica, tied to code 32
xdiv_clear4 div_tap4 vddd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; replica of the tap clamp
xdiv_pass_n5 div_slow vddd div_tap5 vss sg13_lv_nmos w=9.6u l=0.13u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; replica, tied to code 32
xdiv_pass_p5 div_slow vss div_tap5 vddd sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; replica, tied to code 32
xdiv_clear5 div_tap5 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; replica of the tap clamp
xdiv_cap0_0 div_tap0 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap1_0 div_tap1 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap1_1 div_tap1 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap2_0 div_tap2 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap2_1 div_tap2 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap2_2 div_tap2 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap2_3 div_tap2 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap3_0 div_tap3 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap3_1 div_tap3 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap3_2 div_tap3 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap3_3 div_tap3 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap3_4 div_tap3 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap3_5 div_tap3 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap3_6 div_tap3 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap3_7 div_tap3 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_0 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_1 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_2 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_3 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_4 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_5 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_6 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_7 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_8 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_9 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_10 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_11 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_12 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_13 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_14 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap4_15 div_tap4 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_0 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_1 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_2 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_3 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_4 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_5 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_6 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_7 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_8 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_9 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_10 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_11 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_12 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_13 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_14 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_15 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_16 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_17 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_18 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_19 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_20 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_21 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_22 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_23 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_24 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_25 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_26 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_27 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_28 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_29 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_30 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step
xdiv_cap5_31 div_tap5 vss cap_cmim w=1.14u l=1.14u ; replica of one trim step

xdiv_b_n div_sharp div_slow vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; sets the threshold near zero at code 32
xdiv_b_p div_sharp div_slow vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; sets the threshold near zero at code 32
xdiv_c_n div_inverted div_sharp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; fanout of two, sharp edge
xdiv_c_p div_inverted div_sharp vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; fanout of two, sharp edge
xdiv_d_n div_true div_inverted vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives one input gate
xdiv_d_p div_true div_inverted vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives one input gate
xdiv_pass_n div_comp vddd div_inverted vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; always on, matches the true phase
xdiv_pass_p div_comp vss div_inverted vddd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; always on, matches the true phase
cw_div_true div_true vss 2f ; input wire
cw_div_comp div_comp vss 2f ; input wire

* strongarm sampler
* the integration nodes are not reset, which shortens evaluation. the tail is reset instead, so the
* start of each evaluation does not depend on how long div was low. the end switches give both sides a
* discharge path once the window closes, because a div edge inside the window would otherwise cut off
* the side that started first and leave the latch hanging near mid-rail.
xsample_tail tail ref_clock vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; fast integration start
xsample_in_t side_t div_true tail vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input pair, low offset against kickback
xsample_in_c side_c div_comp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input pair, low offset against kickback
xsample_nx_t sense_c sense_t side_t vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration gain
xsample_nx_c sense_t sense_c side_c vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration gain
xsample_px_t sense_c sense_t vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration gain
xsample_px_c sense_t sense_c vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration gain
xsample_rst_t sense_t ref_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; resets within half a cycle
xsample_rst_c sense_c ref_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; resets within half a cycle
xsample_rst_tail tail ref_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same start every cycle, whatever div did
xsample_late_n sample_end latch_clock vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; closes the window a few gate delays after the clock
xsample_late_p sample_end latch_clock vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; closes the window a few gate delays after the clock
xsample_end_t side_t sample_end tail vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; finishes regeneration once div has moved
xsample_end_c side_c sample_end tail vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; finishes regeneration once div has moved

* set-reset latch
* inverters between sampler and latch keep the sense loads equal whatever the latch holds, so the
* threshold does not depend on the previous decision.
xpulse_set_n set_pulse sense_c vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; isolates the sampler from the latch state
xpulse_set_p set_pulse sense_c vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; trips near mid-rail
xpulse_reset_n reset_pulse sense_t vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; isolates the sampler from the latch state
xpulse_reset_p reset_pulse sense_t vddd vddd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; trips near mid-rail
xhold_set_n decision_b set_pulse vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; overpowers the keeper
xhold_set_p decision sense_c vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls up alongside the opposite pull-down
xhold_reset_n decision reset_pulse vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; overpowers the keeper
xhold_reset_p decision_b sense_t vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls up alongside the opposite pull-down
xhold_keep_n decision decision_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper
xhold_keep_p decision decision_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper
xhold_keep_bn decision_b decision vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper
xhold_keep_bp decision_b decision vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper

* output latch, open while ref is low
xlatch_clk_n latch_clock ref_clock vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives two pass gates
xlatch_clk_p latch_clock ref_clock vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives two pass gates
xlatch_in_n latch latch_clock decision vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; overrides the keeper
xlatch_in_p latch ref_clock decision vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; overrides the keeper
xlatch_inv_n latch_b latch vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives keeper and output stage
xlatch_inv_p latch_b latch vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives keeper and output stage
xlatch_keep_n keep latch_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper
xlatch_keep_p keep latch_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper
xlatch_fb_n latch ref_clock keep vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; closes the loop while ref is high
xlatch_fb_p latch latch_clock keep vddd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; closes the loop while ref is high

* output driver
xout_n early latch_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the logic input and its wire
xout_p early latch_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives the logic input and its wire
cw_early early vss 5f ; route to the logic

.ends bbpd
