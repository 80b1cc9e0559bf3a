.subckt bbpd ref div early trim0 trim1 trim2 trim3 trim4 vddd vss

* ref delay trim
xref_in_n ref_slow ref vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; pull-down sets 0.75 ps per unit cap
xref_in_p ref_slow ref vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; restores the bank between cycles
xref_switch0 ref_tap0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 unit switch, 3 ps against the unit cap
xref_switch1 ref_tap1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; 2 unit switches, 3 ps against the unit cap
xref_switch2 ref_tap2 trim2 vss vss sg13_lv_nmos w=2u l=0.13u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u ; 4 unit switches, 3 ps against the unit cap
xref_switch3 ref_tap3 trim3 vss vss sg13_lv_nmos w=4u l=0.13u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u ; 8 unit switches, 3 ps against the unit cap
xref_switch4 ref_tap4 trim4 vss vss sg13_lv_nmos w=8u l=0.13u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u ; 16 unit switches, 3 ps against the unit cap
xref_cap0_0 ref_slow ref_tap0 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap1_0 ref_slow ref_tap1 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap1_1 ref_slow ref_tap1 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap2_0 ref_slow ref_tap2 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap2_1 ref_slow ref_tap2 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap2_2 ref_slow ref_tap2 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap2_3 ref_slow ref_tap2 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_0 ref_slow ref_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_1 ref_slow ref_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_2 ref_slow ref_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_3 ref_slow ref_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_4 ref_slow ref_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_5 ref_slow ref_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_6 ref_slow ref_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap3_7 ref_slow ref_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_0 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_1 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_2 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_3 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_4 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_5 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_6 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_7 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_8 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_9 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_10 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_11 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_12 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_13 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_14 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xref_cap4_15 ref_slow ref_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step

xref_d_n ref_clock ref_slow vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives tail, resets and latch clock
xref_d_p ref_clock ref_slow vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; fast reset edge
cw_ref_clock ref_clock vss 3f ; clock wire to latch and output stage

* div path, matched to the ref path at trim code 16
xdiv_in_n div_slow div vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; copy of the ref input stage
xdiv_in_p div_slow div vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; copy of the ref input stage
xdiv_switch0 div_tap0 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 unit switch, 3 ps against the unit cap
xdiv_switch1 div_tap1 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; 2 unit switches, 3 ps against the unit cap
xdiv_switch2 div_tap2 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u ; 4 unit switches, 3 ps against the unit cap
xdiv_switch3 div_tap3 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u ; 8 unit switches, 3 ps against the unit cap
xdiv_switch4 div_tap4 vddd vss vss sg13_lv_nmos w=8u l=0.13u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u ; 16 unit switches, 3 ps against the unit cap
xdiv_cap0_0 div_slow div_tap0 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap1_0 div_slow div_tap1 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap1_1 div_slow div_tap1 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap2_0 div_slow div_tap2 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap2_1 div_slow div_tap2 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap2_2 div_slow div_tap2 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap2_3 div_slow div_tap2 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap3_0 div_slow div_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap3_1 div_slow div_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap3_2 div_slow div_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap3_3 div_slow div_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap3_4 div_slow div_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap3_5 div_slow div_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap3_6 div_slow div_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap3_7 div_slow div_tap3 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_0 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_1 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_2 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_3 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_4 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_5 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_6 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_7 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_8 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_9 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_10 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_11 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_12 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_13 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_14 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step
xdiv_cap4_15 div_slow div_tap4 cap_cmim w=1.14u l=1.14u ; minimum mim, one trim step

xdiv_b_n div_sharp div_slow vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the ref path
xdiv_b_p div_sharp div_slow vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; copy of the ref path
xdiv_c_n div_inverted div_sharp vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the ref path
xdiv_c_p div_inverted div_sharp vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; copy of the ref path
xdiv_d_n div_true div_inverted vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives one input gate
xdiv_d_p div_true div_inverted vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives one input gate
xdiv_pass_n div_comp vddd div_inverted vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; always on, matches the true phase
xdiv_pass_p div_comp vss div_inverted vddd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; always on, matches the true phase
cw_div_true div_true vss 2f ; input wire
cw_div_comp div_comp vss 2f ; input wire

* strongarm sampler
xsample_tail tail ref_clock vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; fast integration start
xsample_in_t side_t div_true tail vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input pair, low offset against kickback
xsample_in_c side_c div_comp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input pair, low offset against kickback
xsample_nx_t sense_c sense_t side_t vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration gain
xsample_nx_c sense_t sense_c side_c vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration gain
xsample_px_t sense_c sense_t vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration gain
xsample_px_c sense_t sense_c vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; regeneration gain
xsample_rst_t sense_t ref_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; resets within half a cycle
xsample_rst_c sense_c ref_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; resets within half a cycle
xsample_rsx_t side_t ref_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clears the integration nodes
xsample_rsx_c side_c ref_clock vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clears the integration nodes

* set-reset latch
xhold_set_p decision sense_c vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; equal load on both sense nodes
xhold_fb_p decision decision_b vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; keeps the decision
xhold_set_n decision sense_c hold_set vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked pair of the nand
xhold_fb_n hold_set decision_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked pair of the nand
xhold_rst_p decision_b sense_t vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; equal load on both sense nodes
xhold_fbb_p decision_b decision vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; keeps the decision
xhold_rst_n decision_b sense_t hold_reset vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked pair of the nand
xhold_fbb_n hold_reset decision vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked pair of the nand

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
