.subckt bias en ibias_cp ibias_div ibias_buf pre_ref vdda vss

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

* mid-rail reference
xout_pre pre_ref bias_gate vdda vdda sg13_lv_pmos w=40u l=2u ng=5 ad=8.8p as=8.8p pd=50.2u ps=50.2u ; 50 uA keeps the source impedance low
xr_pre pre_ref vss vss rppd w=1u l=23u b=1 ; 12 kohm gives 0.6 V
cw_pre pre_ref vss 20f ; route to the pump

.ends bias
