.subckt bias en pre_level0 pre_level1 ibias_cp ibias_div ibias_buf pre_ref vdda vss

* bandgap core
xcore_pa core_a bias_gate vdda vdda sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; two mirror units
xcore_pb core_b bias_gate vdda vdda sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; two mirror units
xq_a core_a core_a vss vss npn13G2 Nx=1 ; unit emitter
xq_b1 core_b_emitter core_b_emitter vss vss npn13G2 Nx=1 ; one of eight
xq_b2 core_b_emitter core_b_emitter vss vss npn13G2 Nx=1 ; one of eight
xq_b3 core_b_emitter core_b_emitter vss vss npn13G2 Nx=1 ; one of eight
xq_b4 core_b_emitter core_b_emitter vss vss npn13G2 Nx=1 ; one of eight
xq_b5 core_b_emitter core_b_emitter vss vss npn13G2 Nx=1 ; one of eight
xq_b6 core_b_emitter core_b_emitter vss vss npn13G2 Nx=1 ; one of eight
xq_b7 core_b_emitter core_b_emitter vss vss npn13G2 Nx=1 ; one of eight
xq_b8 core_b_emitter core_b_emitter vss vss npn13G2 Nx=1 ; one of eight
xr_ptat core_b core_b_emitter vss rppd w=1u l=33.6u b=0 ; 8.8 kohm, flattens current times rppd over temperature
xr_top_a core_a tap_a vss rppd w=1u l=19.6u b=5 ; 51 kohm in all, sets 20 uA a branch
xr_bottom_a tap_a vss vss rppd w=1u l=19.6u b=3 ; four segments, tap at 0.4 of vbe
xr_top_b core_b tap_b vss rppd w=1u l=19.6u b=5 ; 51 kohm in all, sets 20 uA a branch
xr_bottom_b tap_b vss vss rppd w=1u l=19.6u b=3 ; four segments, tap at 0.4 of vbe

* error amplifier on the resistor taps, pmos input for headroom at 1.14 V
xamp_tail amp_tail bias_gate vdda vdda sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; one mirror unit
xamp_in_a amp_mirror tap_a amp_tail vdda sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; large for low offset
xamp_in_b amp_out tap_b amp_tail vdda sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; large for low offset
xamp_load_m amp_mirror amp_mirror amp_foot vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long for matching
xamp_load_o amp_out amp_mirror amp_foot vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long for matching
xcomp amp_out vss cap_cmim w=20u l=20u ; 0.6 pF dominant pole, settles within 1 us of the supply ramp

* gate line driver
* the driver runs at the current density of the amplifier load, so the amplifier output rests at
* its own balance point and adds no systematic offset.
xdrive_n bias_gate amp_out amp_foot vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the load current
xdrive_p bias_gate bias_gate vdda vdda sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; one mirror unit as the reference diode

* start-up, lifts the amplifier output while the core sits at zero
xstart_load start_sense vss vdda vdda sg13_lv_pmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; about half a microampere
xstart_sense start_sense core_a vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls the sense node down once the core passes about 0.4 V
xstart_enable vdda en start_supply vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; no start-up while disabled
xstart_push start_supply start_sense amp_out vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charges the compensation cap in nanoseconds

* disable
xamp_foot amp_foot en vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; opens the amplifier so the gate line can rise
xoff bias_gate en vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; shuts every mirror when en is low

* outputs, five mirror units each
xout_cp ibias_cp bias_gate vdda vdda sg13_lv_pmos w=40u l=2u ng=5 ad=8.8p as=8.8p pd=50.2u ps=50.2u ; 50 uA to the charge pump
xout_div ibias_div bias_gate vdda vdda sg13_lv_pmos w=40u l=2u ng=5 ad=8.8p as=8.8p pd=50.2u ps=50.2u ; 50 uA to the cml divider
xout_buf ibias_buf bias_gate vdda vdda sg13_lv_pmos w=40u l=2u ng=5 ad=8.8p as=8.8p pd=50.2u ps=50.2u ; 50 uA to the cml-to-cmos buffer

* hold level reference
xout_ref hold_ref bias_gate vdda vdda sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; two mirror units, 20 uA
xr_ref hold_ref vss vss rppd w=1u l=35.9u b=1 ; 18.8 kohm, 0.38 V from the core's V/R current

* level decode, 0 and 3 mid, 1 low, 2 high
xlevel0_n level0_b pre_level0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static level
xlevel0_p level0_b pre_level0 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static level
xlevel1_n level1_b pre_level1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static level
xlevel1_p level1_b pre_level1 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static level
xlow_na select_low level0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static level
xlow_nb select_low pre_level1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static level
xlow_pa low_series level0_b vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static level
xlow_pb select_low pre_level1 low_series vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static level
xhigh_na select_high pre_level0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static level
xhigh_nb select_high level1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static level
xhigh_pa high_series pre_level0 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static level
xhigh_pb select_high level1_b high_series vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static level
xmid_na select_mid select_low vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static level
xmid_nb select_mid select_high vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static level
xmid_pa mid_series select_low vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static level
xmid_pb select_mid select_high mid_series vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static level

* feedback divider, gains 1, 1.6 and 2.17 for 0.38, 0.61 and 0.82 V
xr_top pre_ref tap_mid vss rppd w=1u l=9.615u b=8 ; nine segments, 66 kohm in all takes 12 uA at the high level
xr_middle tap_mid tap_high vss rppd w=1u l=9.615u b=3 ; four segments
xr_bottom tap_high vss vss rppd w=1u l=9.615u b=10 ; eleven segments

* tap select
* nmos alone passes the feedback node, which sits at 0.38 V in every state
xselect_low feedback select_low pre_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives a gate only
xselect_mid feedback select_mid tap_mid vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives a gate only
xselect_high feedback select_high tap_high vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives a gate only

* hold buffer, pmos input at 0.38 V
* pre_ref's source impedance is 30 to 160 ohm, most at the high level and the slow corner, beside the
* pump's 250 ohm pre switch. After a step between levels the filter then settles to within 2 mV in
* about 1.1 us at tt and 1.5 us at slow, against 4 us of settle time in a pump window.
xhold_tail hold_tail bias_gate vdda vdda sg13_lv_pmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u ; four mirror units, 40 uA
xhold_in_f hold_mirror feedback hold_tail vdda sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; wide for a low gate drive, leaves the tail its headroom
xhold_in_r hold_stage hold_ref hold_tail vdda sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; wide for a low gate drive, leaves the tail its headroom
xhold_load_m hold_mirror hold_mirror vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; long for gain, density of the sink
xhold_load_o hold_stage hold_mirror vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; long for gain, density of the sink
xhold_sink pre_ref hold_stage vss vss sg13_lv_nmos w=32u l=4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u ; four loads, 80 uA
xhold_source pre_ref bias_gate vdda vdda sg13_lv_pmos w=64u l=2u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u ; eight mirror units, 80 uA covers the filter's 42 uA step
xr_null hold_stage hold_zero vss rppd w=1u l=7.5u b=0 ; 2 kohm, zero into the left half plane
xc_hold hold_zero pre_ref cap_cmim w=45u l=45u ; 3 pF miller

* disable
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static level
xen_p en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static level
xhold_off hold_stage en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; output stage off with the mirrors

cw_pre pre_ref vss 20f ; route to the pump

.ends bias
