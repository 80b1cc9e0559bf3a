.subckt charge_pump up up_b dn dn_b out ibias pre pre_ref trim0 trim1 trim2 vdda vss

* bias input
xn_diode ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=4 ad=1.9p as=2.65p pd=1.52u ps=12.1u  ; two sink units, 50 uA

* trim decoding
xn_trim0_inv trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; static level
xp_trim0_inv trim0_b trim0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static level
xn_trim1_inv trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; static level
xp_trim1_inv trim1_b trim1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static level
xn_trim2_inv trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; static level
xp_trim2_inv trim2_b trim2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static level
xn_pre_inv pre_b pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; static level
xp_pre_inv pre_b pre vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static level

* sink legs, 25 uA a unit of two 2.5 um fingers
xn_sink_base sink ibias vss vss sg13_lv_nmos w=20u l=1u ng=8 ad=3.8p as=4.55p pd=3.04u ps=13.6u  ; four units, always on
xn_sink_t0 sink gate_n0 vss vss sg13_lv_nmos w=5u l=1u ng=2 ad=0.95p as=1.7p pd=0.76u ps=11.4u  ; one unit
xn_sink_t1 sink gate_n1 vss vss sg13_lv_nmos w=15u l=1u ng=6 ad=2.85p as=3.6p pd=2.28u ps=12.9u  ; three units
xn_sink_t2 sink gate_n2 vss vss sg13_lv_nmos w=30u l=1u ng=12 ad=5.7p as=6.45p pd=4.56u ps=15.2u  ; six units
xn_gate_n0_on gate_n0 trim0 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xn_gate_n0_off gate_n0 trim0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xn_gate_n1_on gate_n1 trim1 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xn_gate_n1_off gate_n1 trim1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xn_gate_n2_on gate_n2 trim2 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xn_gate_n2_off gate_n2 trim2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only

* source legs, same units of two 5 um fingers, gate set by the balance amplifier
xp_source_base source pbias vdda vdda sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=3.04u ps=23.6u  ; four units, always on
xp_source_t0 source gate_p0 vdda vdda sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=0.76u ps=21.4u  ; one unit
xp_source_t1 source gate_p1 vdda vdda sg13_lv_pmos w=30u l=1u ng=6 ad=5.7p as=7.2p pd=2.28u ps=22.9u  ; three units
xp_source_t2 source gate_p2 vdda vdda sg13_lv_pmos w=60u l=1u ng=12 ad=11.4p as=12.9p pd=4.56u ps=25.2u  ; six units
xn_gate_p0_on gate_p0 trim0 pbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xp_gate_p0_on gate_p0 trim0_b pbias vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xp_gate_p0_off gate_p0 trim0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xn_gate_p1_on gate_p1 trim1 pbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xp_gate_p1_on gate_p1 trim1_b pbias vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xp_gate_p1_off gate_p1 trim1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xn_gate_p2_on gate_p2 trim2 pbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xp_gate_p2_on gate_p2 trim2_b pbias vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only
xp_gate_p2_off gate_p2 trim2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; passes a gate level only

* steering switches
xp_up_out out up_b source vdda sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=1.52u ps=18.1u  ; 50 mV drop at 200 uA, headroom for the source at 0.95 V
xp_up_dummy dummy up source vdda sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=1.52u ps=18.1u  ; mirror of the out switch
xn_dn_out out dn sink vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=0.76u ps=9.36u  ; small drop at 350 uA
xn_dn_dummy dummy dn_b sink vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=0.76u ps=9.36u  ; mirror of the out switch

* replica branch at half scale, one finger for every two, switches always on
xp_replica_base replica_source pbias vdda vdda sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=1.52u ps=22.1u  ; half of source_base
xp_replica_t0 replica_source gate_p0 vdda vdda sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  ; half of source_t0
xp_replica_t1 replica_source gate_p1 vdda vdda sg13_lv_pmos w=15u l=1u ng=3 ad=3.6p as=3.6p pd=11.4u ps=11.4u  ; half of source_t1
xp_replica_t2 replica_source gate_p2 vdda vdda sg13_lv_pmos w=30u l=1u ng=6 ad=5.7p as=7.2p pd=2.28u ps=22.9u  ; half of source_t2
xp_replica_switch replica vss replica_source vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=17.4u  ; two fingers of up_out, same drop
xn_replica_switch replica vdda replica_sink vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; one finger of dn_out, same drop
xn_replica_base replica_sink ibias vss vss sg13_lv_nmos w=10u l=1u ng=4 ad=1.9p as=2.65p pd=1.52u ps=12.1u  ; half of sink_base
xn_replica_t0 replica_sink gate_n0 vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; half of sink_t0
xn_replica_t1 replica_sink gate_n1 vss vss sg13_lv_nmos w=7.5u l=1u ng=3 ad=1.8p as=1.8p pd=6.44u ps=6.44u  ; half of sink_t1
xn_replica_t2 replica_sink gate_n2 vss vss sg13_lv_nmos w=15u l=1u ng=6 ad=2.85p as=3.6p pd=2.28u ps=12.9u  ; half of sink_t2

* shared tail reference for both amplifiers
xn_tail_feed ptail_ref ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u  ; 10 uA for the pmos tails
xp_tail_ref ptail_ref ptail_ref vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u  ; mirror input

* balance amplifier: sets pbias so that the replica node sits at out
xp_balance_tail balance_ptail ptail_ref vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u  ; 10 uA pmos pair tail
xn_balance_tail balance_ntail ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u  ; 10 uA nmos pair tail
xn_balance_in_p balance_fold_a replica balance_ntail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.5p as=2.7p pd=4.4u ps=12.7u  ; weak inversion, works up to 0.95 V
xn_balance_in_n balance_fold_b out balance_ntail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.5p as=2.7p pd=4.4u ps=12.7u  ; weak inversion, works up to 0.95 V
xp_balance_in_p balance_sum_c replica balance_ptail vdda sg13_lv_pmos w=16u l=0.5u ng=4 ad=3p as=4.1p pd=6.4u ps=13.4u  ; weak inversion, works down to 0.25 V
xp_balance_in_n balance_sum_d out balance_ptail vdda sg13_lv_pmos w=16u l=0.5u ng=4 ad=3p as=4.1p pd=6.4u ps=13.4u  ; weak inversion, works down to 0.25 V
xn_balance_sum_c balance_sum_c balance_sum_c vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; folds the pmos pair current
xn_balance_sum_d balance_sum_d balance_sum_d vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; folds the pmos pair current
xn_balance_fold_c balance_fold_b balance_sum_c vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; adds to the nmos pair current
xn_balance_fold_d balance_fold_a balance_sum_d vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; adds to the nmos pair current
xp_balance_load_a balance_fold_a balance_fold_a vdda vdda sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=1.52u ps=14.3u  ; low drop keeps the nmos pair saturated
xp_balance_load_b balance_fold_b balance_fold_b vdda vdda sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=1.52u ps=14.3u  ; low drop keeps the nmos pair saturated
xp_balance_push pbias balance_fold_a vdda vdda sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=1.52u ps=14.3u  ; output source, mirrors load_a
xp_balance_turn balance_turn balance_fold_b vdda vdda sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=1.52u ps=14.3u  ; mirrors load_b
xn_balance_turn balance_turn balance_turn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; gate near pbias at slow, where the source legs are in triode at 0.95 V and the replica's offset shows most
xn_balance_pull pbias balance_turn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; output sink, same as its mirror input
xc_balance pbias balance_zero cap_cmim w=37u l=37u  ; 2 pF miller, the replica node is quiet
xr_balance_zero balance_zero replica vss rppd w=1u l=15u  ; 4 kohm, 1.5/gm of the replica legs at code 0, so the zero stays in the left half plane at every code and corner

* dummy buffer: unity gain, complementary input over the whole control range
xp_buffer_tail buffer_ptail ptail_ref vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u  ; 10 uA pmos pair tail
xn_buffer_tail buffer_ntail ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u  ; 10 uA nmos pair tail
xn_buffer_in_p buffer_fold_a out buffer_ntail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.5p as=2.7p pd=4.4u ps=12.7u  ; weak inversion, works up to 0.95 V
xn_buffer_in_n buffer_fold_b dummy buffer_ntail vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.5p as=2.7p pd=4.4u ps=12.7u  ; weak inversion, works up to 0.95 V
xp_buffer_in_p buffer_sum_c out buffer_ptail vdda sg13_lv_pmos w=16u l=0.5u ng=4 ad=3p as=4.1p pd=6.4u ps=13.4u  ; weak inversion, works down to 0.25 V
xp_buffer_in_n buffer_sum_d dummy buffer_ptail vdda sg13_lv_pmos w=16u l=0.5u ng=4 ad=3p as=4.1p pd=6.4u ps=13.4u  ; weak inversion, works down to 0.25 V
xn_buffer_sum_c buffer_sum_c buffer_sum_c vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; folds the pmos pair current
xn_buffer_sum_d buffer_sum_d buffer_sum_d vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; folds the pmos pair current
xn_buffer_fold_c buffer_fold_b buffer_sum_c vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; adds to the nmos pair current
xn_buffer_fold_d buffer_fold_a buffer_sum_d vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; adds to the nmos pair current
xp_buffer_load_a buffer_fold_a buffer_fold_a vdda vdda sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=1.52u ps=14.3u  ; low drop keeps the nmos pair saturated
xp_buffer_load_b buffer_fold_b buffer_fold_b vdda vdda sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=1.52u ps=14.3u  ; low drop keeps the nmos pair saturated
xp_buffer_push dummy buffer_fold_a vdda vdda sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=1.52u ps=14.3u  ; output source, mirrors load_a
xp_buffer_turn buffer_turn buffer_fold_b vdda vdda sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=1.52u ps=14.3u  ; mirrors load_b
xn_buffer_turn buffer_turn buffer_turn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; gate at mid range, so push and pull see equal drains
xn_buffer_pull dummy buffer_turn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; output sink, same as its mirror input
xc_dummy dummy vss cap_cmim w=37u l=37u  ; 2 pF holds the dummy through short phase errors

* band search hold
xn_pre out pre pre_ref vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=1.52u ps=18.1u  ; about 250 ohm with the pmos, 50 mV at 200 uA
xp_pre out pre_b pre_ref vdda sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=3.04u ps=19.6u  ; about 250 ohm with the nmos

.ends charge_pump
