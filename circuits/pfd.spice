.subckt pfd ref div rst up up_b dn dn_b vddd vss

* input buffers
xn_ref1 ref_n ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; light load on ref_clk
xp_ref1 ref_n ref vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; balanced edges
xn_ref2 clk_up ref_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives two flop gates
xp_ref2 clk_up ref_n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; balanced edges
xn_div1 div_n div vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same as ref side
xp_div1 div_n div vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same as ref side
xn_div2 clk_dn div_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same as ref side
xp_div2 clk_dn div_n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; same as ref side

* up flop
xp_up_pre pre_up clk_up vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; precharges x_up while clk low
xp_up_hold hold_up rst pre_up vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; blocks precharge while rst is held
xp_up_blk x_up rst_up hold_up vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; blocks precharge during reset
xn_up_clear x_up rst_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; fast reset of x_up
xn_up_hold x_up rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  ; static hold, small load on x_up
xp_up_clr y_up x_up vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; clears the flop, beats the keeper
xn_up_clk y_up clk_up s_up vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; series pair sets fast
xn_up_set s_up x_up vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; series pair sets fast
xn_up_q q_up y_up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  ; keeper feedback only
xp_up_q q_up y_up vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u  ; keeper feedback only
xp_up_keep y_up q_up vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  ; weak, holds y_up high
xn_up_keep y_up q_up vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  ; weak, holds y_up low

* down flop
xp_dn_pre pre_dn clk_dn vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same as up flop
xp_dn_hold hold_dn rst pre_dn vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same as up flop
xp_dn_blk x_dn rst_dn hold_dn vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same as up flop
xn_dn_clear x_dn rst_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same as up flop
xn_dn_hold x_dn rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  ; same as up flop
xp_dn_clr y_dn x_dn vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; same as up flop
xn_dn_clk y_dn clk_dn s_dn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; same as up flop
xn_dn_set s_dn x_dn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; same as up flop
xn_dn_q q_dn y_dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  ; same as up flop
xp_dn_q q_dn y_dn vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u  ; same as up flop
xp_dn_keep y_dn q_dn vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  ; same as up flop
xn_dn_keep y_dn q_dn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u  ; same as up flop

* reset: both flops set, then two inverters
xp_nor_a nor_mid y_up vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; series stack, twice the single pmos
xp_nor_b rst_raw y_dn nor_mid vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; series stack, twice the single pmos
xn_nor_a rst_raw y_up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small load on y_up
xn_nor_b rst_raw y_dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small load on y_dn
xn_rst_buf rst_mid rst_raw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; sets the reset pulse with the nor
xp_rst_buf rst_mid rst_raw vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; sets the reset pulse with the nor
xn_rst_up rst_up rst_mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; drives the up flop reset
xp_rst_up rst_up rst_mid vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; drives the up flop reset

* the down flop clears later through a weaker driver, because for equal pulses the pump's
* down switch delivers about 5 fC less than the up switch (200 uA, typical corner)
xn_rst_dn rst_dn rst_mid vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u  ; weak, sets the extra down width
xp_rst_dn rst_dn rst_mid vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u  ; weak, sets the extra down width

* up outputs: a transmission gate stands in for the inverter of the other path
xn_up_tg y_up_tg vddd y_up vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u  ; always on, matches one inverter delay
xp_up_tg y_up_tg vss y_up vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u  ; always on, matches one inverter delay
xn_up_out up y_up_tg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives the pump switch gates
xp_up_out up y_up_tg vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; drives the pump switch gates
xn_upb_inv y_up_n y_up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small load on y_up
xp_upb_inv y_up_n y_up vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small load on y_up
xn_upb_out up_b y_up_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; same driver as up
xp_upb_out up_b y_up_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; same driver as up

* down outputs
xn_dn_tg y_dn_tg vddd y_dn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u  ; same as up side
xp_dn_tg y_dn_tg vss y_dn vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u  ; same as up side
xn_dn_out dn y_dn_tg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; same as up side
xp_dn_out dn y_dn_tg vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; same as up side
xn_dnb_inv y_dn_n y_dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same as up side
xp_dnb_inv y_dn_n y_dn vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same as up side
xn_dnb_out dn_b y_dn_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; same as up side
xp_dnb_out dn_b y_dn_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; same as up side

.ends pfd
