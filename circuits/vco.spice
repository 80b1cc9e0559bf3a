.subckt vco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda vss

* mode select
xlowpower_inv_n lowpower_b lowpower vss vss sg13_lv_nmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xlowpower_inv_p lowpower_b lowpower vdda vdda sg13_lv_pmos l=0.13u w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; static level

* cross-coupled nmos pair
* Each side is eight separate 50 um instances. The kit model puts its gate
* and substrate loss on each instance whatever its finger count, and one
* 200 um device gives 1.1 ms less negative conductance at 3.45 ghz than four
* 50 um instances.
xpair_n_p0 tank_p ngate_p vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_p1 tank_p ngate_p vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_p2 tank_p ngate_p vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_p3 tank_p ngate_p vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_p4 tank_p ngate_p vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_p5 tank_p ngate_p vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_p6 tank_p ngate_p vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_p7 tank_p ngate_p vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_n0 tank_n ngate_n vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_n1 tank_n ngate_n vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_n2 tank_n ngate_n vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_n3 tank_n ngate_n vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_n4 tank_n ngate_n vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_n5 tank_n ngate_n vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_n6 tank_n ngate_n vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xpair_n_n7 tank_n ngate_n vss vss sg13_hv_nmos l=0.45u w=50u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; one eighth of 400 um, starts every band at the slow corner
xncouple_p tank_n ngate_p cap_cmim w=56.6u l=56.6u ; 4.8 pf, gate swing 0.9 of the tank
xncouple_n tank_p ngate_n cap_cmim w=56.6u l=56.6u ; 4.8 pf, gate swing 0.9 of the tank
xngate_bias_p ngate_p ngate_bias vss rppd w=0.5u l=3.85u ; 2 kohm, within 1 mhz of the settled frequency by 5 ns
xngate_bias_n ngate_n ngate_bias vss rppd w=0.5u l=3.85u ; 2 kohm, within 1 mhz of the settled frequency by 5 ns

* The nmos gates sit one pmos diode drop above the centre tap, so that the
* current dac keeps its headroom at 1.14 v and the nmos and pmos thresholds
* stack under the supply in low-power mode.
xlift_diode tank_ct tank_ct ngate_bias ngate_bias sg13_lv_pmos l=0.5u w=80u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; weak inversion, lift near 0.3 v
xlift_feed ngate_bias vdda vss rppd w=0.5u l=38u ; 20 kohm, about 10 ua through the diode

* pmos pair, low-power mode
xpair_p_p tank_p pgate_p psource psource sg13_lv_pmos l=0.13u w=128u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; 1.25 ma with 0.1 v across it
xpair_p_n tank_n pgate_n psource psource sg13_lv_pmos l=0.13u w=128u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; 1.25 ma with 0.1 v across it
xpcouple_p tank_n pgate_p cap_cmim w=18.3u l=18.3u ; 500 ff, gate swing half the tank in low-power mode
xpcouple_n tank_p pgate_n cap_cmim w=18.3u l=18.3u ; 500 ff, gate swing half the tank in low-power mode
xpgate_bias_p pgate_p pgate_bias vss rppd w=0.5u l=9.6u ; 5 kohm, corner far below the carrier
xpgate_bias_n pgate_n pgate_bias vss rppd w=0.5u l=9.6u ; 5 kohm, corner far below the carrier
xpshift_top tank_ct pgate_bias vss rppd w=0.5u l=38u ; 20 kohm, gates at 0.8 of the centre tap
xpshift_bottom pgate_bias pshift_enable vss rppd w=0.5u l=154u ; 80 kohm
xpshift_switch pshift_enable lowpower vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; opens the divider in full-resolution mode
xpsource_decap psource vss cap_cmim w=25u l=25u ; 0.94 pf, common-source return

* In full-resolution mode the pmos gates and common source are held at vdda,
* and the small collapse resistance keeps the gate swing near 5 % of the tank.
xcollapse pgate_p lowpower pgate_n vdda sg13_lv_pmos l=0.13u w=200u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; 10 ohm across the gates, coupling path q near 25
xgate_tie_p pgate_p lowpower vdda vdda sg13_lv_pmos l=0.13u w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dc level only
xgate_tie_n pgate_n lowpower vdda vdda sg13_lv_pmos l=0.13u w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dc level only
xsource_tie psource lowpower vdda vdda sg13_lv_pmos l=0.13u w=20u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; holds psource, no dc current

* full-resolution current dac, 0.25 ma a unit
xref_full_diode bias_full bias_full vdda vdda sg13_lv_pmos l=0.25u w=120u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; one unit
xref_full_res bias_full ref_full_enable vss rppd w=2u l=22u ; sets 0.25 ma at the typical corner
xref_full_switch ref_full_enable lowpower_b vss vss sg13_lv_nmos l=0.13u w=20u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 30 ohm in series with the reference
xref_full_off bias_full lowpower_b vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parks the dac gates at vdda
xref_full_decap bias_full vdda cap_cmim w=20u l=20u ; 0.6 pf, quiet dac gates
xfull0 full0 bias_full vdda vdda sg13_lv_pmos l=0.25u w=120u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; 1 unit, saturated down to 0.15 v
xfull1 full1 bias_full vdda vdda sg13_lv_pmos l=0.25u w=240u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 2 units, saturated down to 0.15 v
xfull2 full2 bias_full vdda vdda sg13_lv_pmos l=0.25u w=480u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u ; 4 units, saturated down to 0.15 v
xfull3 full3 bias_full vdda vdda sg13_lv_pmos l=0.25u w=960u ng=96 as=185.4p ad=182.4p ps=1017u pd=996.5u ; 8 units, saturated down to 0.15 v
xfull4 full4 bias_full vdda vdda sg13_lv_pmos l=0.25u w=1920u ng=192 as=367.8p ad=364.8p ps=2014u pd=1993u ; 16 units, saturated down to 0.15 v
xfull5 full5 bias_full vdda vdda sg13_lv_pmos l=0.25u w=3840u ng=384 as=732.6p ad=729.6p ps=4007u pd=3986u ; 32 units, saturated down to 0.15 v
xfull_switch0 tank_ct idac0_b full0 vdda sg13_lv_pmos l=0.13u w=30u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; 25 mv at 1 unit
xfull_switch1 tank_ct idac1_b full1 vdda sg13_lv_pmos l=0.13u w=60u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; 25 mv at 2 units
xfull_switch2 tank_ct idac2_b full2 vdda sg13_lv_pmos l=0.13u w=120u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; 25 mv at 4 units
xfull_switch3 tank_ct idac3_b full3 vdda sg13_lv_pmos l=0.13u w=240u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 25 mv at 8 units
xfull_switch4 tank_ct idac4_b full4 vdda sg13_lv_pmos l=0.13u w=480u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u ; 25 mv at 16 units
xfull_switch5 tank_ct idac5_b full5 vdda sg13_lv_pmos l=0.13u w=960u ng=96 as=185.4p ad=182.4p ps=1017u pd=996.5u ; 25 mv at 32 units

* low-power current dac, a quarter of the full unit
xref_low_diode bias_low bias_low vdda vdda sg13_lv_pmos l=0.25u w=30u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; one unit
xref_low_res bias_low ref_low_enable vss rppd w=1u l=44u ; sets 62.5 ua at the typical corner
xref_low_switch ref_low_enable lowpower vss vss sg13_lv_nmos l=0.13u w=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 130 ohm in series with the reference
xref_low_off bias_low lowpower vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parks the dac gates at vdda
xref_low_decap bias_low vdda cap_cmim w=20u l=20u ; 0.6 pf, quiet dac gates
xlow0 low0 bias_low vdda vdda sg13_lv_pmos l=0.25u w=30u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; 1 unit, saturated down to 0.15 v
xlow1 low1 bias_low vdda vdda sg13_lv_pmos l=0.25u w=60u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; 2 units, saturated down to 0.15 v
xlow2 low2 bias_low vdda vdda sg13_lv_pmos l=0.25u w=120u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; 4 units, saturated down to 0.15 v
xlow3 low3 bias_low vdda vdda sg13_lv_pmos l=0.25u w=240u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 8 units, saturated down to 0.15 v
xlow4 low4 bias_low vdda vdda sg13_lv_pmos l=0.25u w=480u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u ; 16 units, saturated down to 0.15 v
xlow5 low5 bias_low vdda vdda sg13_lv_pmos l=0.25u w=960u ng=96 as=185.4p ad=182.4p ps=1017u pd=996.5u ; 32 units, saturated down to 0.15 v
xlow_switch0 psource idac0_b low0 vdda sg13_lv_pmos l=0.13u w=2.6u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u ; 50 mv at 1 unit
xlow_switch1 psource idac1_b low1 vdda sg13_lv_pmos l=0.13u w=5.2u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u ; 50 mv at 2 units
xlow_switch2 psource idac2_b low2 vdda sg13_lv_pmos l=0.13u w=10.4u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; 50 mv at 4 units
xlow_switch3 psource idac3_b low3 vdda sg13_lv_pmos l=0.13u w=20.8u ng=2 as=7.072p ad=3.952p ps=42.96u pd=21.56u ; 50 mv at 8 units
xlow_switch4 psource idac4_b low4 vdda sg13_lv_pmos l=0.13u w=41.6u ng=4 as=11.02p ad=7.904p ps=64.52u pd=43.12u ; 50 mv at 16 units
xlow_switch5 psource idac5_b low5 vdda sg13_lv_pmos l=0.13u w=83.2u ng=8 as=18.93p ad=15.81p ps=107.6u pd=86.24u ; 50 mv at 32 units

* dac bit inverters
xidac0_inv_n idac0_b idac0 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static level
xidac0_inv_p idac0_b idac0 vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xidac1_inv_n idac1_b idac1 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static level
xidac1_inv_p idac1_b idac1 vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xidac2_inv_n idac2_b idac2 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static level
xidac2_inv_p idac2_b idac2 vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xidac3_inv_n idac3_b idac3 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static level
xidac3_inv_p idac3_b idac3 vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xidac4_inv_n idac4_b idac4 vss vss sg13_lv_nmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xidac4_inv_p idac4_b idac4 vdda vdda sg13_lv_pmos l=0.13u w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; static level
xidac5_inv_n idac5_b idac5 vss vss sg13_lv_nmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xidac5_inv_p idac5_b idac5 vdda vdda sg13_lv_pmos l=0.13u w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; static level

* centre tap decoupling
xtap_decap tank_ct vss cap_cmim w=36u l=36u ; 1.9 pf, second-harmonic return

* varactor, two slices
* Each slice inverts when vdda - vctrl passes its |vth| and has no body effect,
* so the capacitance falls as vctrl rises and the gain stays positive. The hv
* slice turns near 0.5 v under the tank swing and the lv slice near 0.8 v, so
* the full-resolution gain stays within about 15 % from 0.35 to 0.85 v. The
* gates swing below vss through the coupling capacitors and have no junction.
* Each gate follows vctrl through its bias resistor, so the gates and their
* resistors are the loop filter's third pole: one time constant for both
* slices keeps it one pole (gate time constants measured in the oscillating
* tank at 0.6 v, tt: 11 ns for the hv slice and 5 ns for the lv slice at 5 kohm).
xvaractor_low_p0 vdda var_low_p vdda vdda sg13_hv_pmos l=0.4u rfmode=1 w=10u ng=2 m=8 ; 10 um units keep q near 12 off the transition
xvaractor_low_p1 vdda var_low_p vdda vdda sg13_hv_pmos l=0.4u rfmode=1 w=10u ng=2 m=8 ; 10 um units keep q near 12 off the transition
xvaractor_low_p2 vdda var_low_p vdda vdda sg13_hv_pmos l=0.4u rfmode=1 w=10u ng=2 m=8 ; 10 um units keep q near 12 off the transition
xvaractor_low_p3 vdda var_low_p vdda vdda sg13_hv_pmos l=0.4u rfmode=1 w=10u ng=2 m=8 ; 10 um units keep q near 12 off the transition
xvaractor_low_n0 vdda var_low_n vdda vdda sg13_hv_pmos l=0.4u rfmode=1 w=10u ng=2 m=8 ; 10 um units keep q near 12 off the transition
xvaractor_low_n1 vdda var_low_n vdda vdda sg13_hv_pmos l=0.4u rfmode=1 w=10u ng=2 m=8 ; 10 um units keep q near 12 off the transition
xvaractor_low_n2 vdda var_low_n vdda vdda sg13_hv_pmos l=0.4u rfmode=1 w=10u ng=2 m=8 ; 10 um units keep q near 12 off the transition
xvaractor_low_n3 vdda var_low_n vdda vdda sg13_hv_pmos l=0.4u rfmode=1 w=10u ng=2 m=8 ; 10 um units keep q near 12 off the transition
xvar_low_couple_p tank_p var_low_p cap_cmim w=31.6u l=31.6u ; 1.5 pf, coupling ratio about 0.75
xvar_low_couple_n tank_n var_low_n cap_cmim w=31.6u l=31.6u ; 1.5 pf, coupling ratio about 0.75
xvar_low_bias_p var_low_p vctrl vss rppd w=1u l=7.7u ; 2 kohm: 4.4 ns with the slice, the filter's third pole near 36 mhz; about 3 % of the tank's q
xvar_low_bias_n var_low_n vctrl vss rppd w=1u l=7.7u ; 2 kohm: 4.4 ns with the slice, the filter's third pole near 36 mhz; about 3 % of the tank's q

* The lv slice is coupled lightly, so that its gate stays within 1.32 v of
* vdda at 0.25 v and the fast corner.
xvaractor_high_p0 vdda var_high_p vdda vdda sg13_lv_pmos l=0.2u rfmode=1 w=10u ng=2 m=6 ; q near 12, transition near 0.8 v
xvaractor_high_p1 vdda var_high_p vdda vdda sg13_lv_pmos l=0.2u rfmode=1 w=10u ng=2 m=6 ; q near 12, transition near 0.8 v
xvaractor_high_p2 vdda var_high_p vdda vdda sg13_lv_pmos l=0.2u rfmode=1 w=10u ng=2 m=6 ; q near 12, transition near 0.8 v
xvaractor_high_p3 vdda var_high_p vdda vdda sg13_lv_pmos l=0.2u rfmode=1 w=10u ng=2 m=6 ; q near 12, transition near 0.8 v
xvaractor_high_n0 vdda var_high_n vdda vdda sg13_lv_pmos l=0.2u rfmode=1 w=10u ng=2 m=6 ; q near 12, transition near 0.8 v
xvaractor_high_n1 vdda var_high_n vdda vdda sg13_lv_pmos l=0.2u rfmode=1 w=10u ng=2 m=6 ; q near 12, transition near 0.8 v
xvaractor_high_n2 vdda var_high_n vdda vdda sg13_lv_pmos l=0.2u rfmode=1 w=10u ng=2 m=6 ; q near 12, transition near 0.8 v
xvaractor_high_n3 vdda var_high_n vdda vdda sg13_lv_pmos l=0.2u rfmode=1 w=10u ng=2 m=6 ; q near 12, transition near 0.8 v
xvar_high_couple_p tank_p var_high_p cap_cmim w=15u l=15u ; 340 ff, coupling ratio about 0.35
xvar_high_couple_n tank_n var_high_n cap_cmim w=15u l=15u ; 340 ff, coupling ratio about 0.35
xvar_high_bias_p var_high_p vctrl vss rppd w=1u l=16.9u ; 4.4 kohm: the hv slice's 4.4 ns, so both gates follow vctrl as one pole
xvar_high_bias_n var_high_n vctrl vss rppd w=1u l=16.9u ; 4.4 kohm: the hv slice's 4.4 ns, so both gates follow vctrl as one pole

* mode capacitor, on in low-power mode, takes the place of the coupling load
* that the collapsed pmos gates put on the tank in full-resolution mode
xmode_drv_n mode_on lowpower_b vss vss sg13_lv_nmos l=0.13u w=32u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; holds the off switch gate within 0.1 v of vss
xmode_drv_p mode_on lowpower_b vdda vdda sg13_lv_pmos l=0.13u w=16u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; holds the switch gate against tank coupling
xmode_cap_p tank_p mode_p cap_cmim w=21u l=21u ; equals the full-resolution coupling load
xmode_cap_n tank_n mode_n cap_cmim w=21u l=21u ; equals the full-resolution coupling load
xmode_switch mode_p mode_on mode_n vss sg13_hv_nmos l=0.45u w=1040u ng=104 as=200.6p ad=197.6p ps=1100u pd=1080u ; q near 30 when on
xmode_pull_p mode_p lowpower_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load
xmode_pull_n mode_n lowpower_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load

* switched bank, binary, code 0 is the highest frequency
* The switches are narrower than a q of 40 asks, because their off-state load
* set the top of the range. Steps near 0.75 % leave the varactor room for its
* drift with temperature.
xband0_inv_n band0_b band0 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static level
xband0_inv_p band0_b band0 vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xband0_drv_n band0_on band0_b vss vss sg13_lv_nmos l=0.13u w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; holds the off switch gate within 0.1 v of vss
xband0_drv_p band0_on band0_b vdda vdda sg13_lv_pmos l=0.13u w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; holds the switch gate against tank coupling
xband0_cap_p tank_p band0_p cap_cmim w=7.70u l=7.70u ; 95 ff, 59 ff step with the switch off
xband0_cap_n tank_n band0_n cap_cmim w=7.70u l=7.70u ; 95 ff, 59 ff step with the switch off
xband0_switch band0_p band0_on band0_n vss sg13_hv_nmos l=0.45u w=144u ng=16 as=30.06p ad=27.36p ps=168.7u pd=150.1u ; q near 28 when on, small off-state load
xband0_pull_p band0_p band0_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load
xband0_pull_n band0_n band0_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load

xband1_inv_n band1_b band1 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static level
xband1_inv_p band1_b band1 vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xband1_drv_n band1_on band1_b vss vss sg13_lv_nmos l=0.13u w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; holds the off switch gate within 0.1 v of vss
xband1_drv_p band1_on band1_b vdda vdda sg13_lv_pmos l=0.13u w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; holds the switch gate against tank coupling
xband1_cap_p tank_p band1_p cap_cmim w=10.89u l=10.89u ; 189 ff, 118 ff step with the switch off
xband1_cap_n tank_n band1_n cap_cmim w=10.89u l=10.89u ; 189 ff, 118 ff step with the switch off
xband1_switch band1_p band1_on band1_n vss sg13_hv_nmos l=0.45u w=288u ng=32 as=57.42p ad=54.72p ps=318.8u pd=300.2u ; q near 28 when on, small off-state load
xband1_pull_p band1_p band1_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load
xband1_pull_n band1_n band1_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load

xband2_inv_n band2_b band2 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static level
xband2_inv_p band2_b band2 vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xband2_drv_n band2_on band2_b vss vss sg13_lv_nmos l=0.13u w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; holds the off switch gate within 0.1 v of vss
xband2_drv_p band2_on band2_b vdda vdda sg13_lv_pmos l=0.13u w=16u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; holds the switch gate against tank coupling
xband2_cap_p tank_p band2_p cap_cmim w=15.39u l=15.39u ; 378 ff, 236 ff step with the switch off
xband2_cap_n tank_n band2_n cap_cmim w=15.39u l=15.39u ; 378 ff, 236 ff step with the switch off
xband2_switch band2_p band2_on band2_n vss sg13_hv_nmos l=0.45u w=576u ng=64 as=112.1p ad=109.4p ps=618.9u pd=600.3u ; q near 28 when on, small off-state load
xband2_pull_p band2_p band2_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load
xband2_pull_n band2_n band2_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load

xband3_inv_n band3_b band3 vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static level
xband3_inv_p band3_b band3 vdda vdda sg13_lv_pmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static level
xband3_drv_n band3_on band3_b vss vss sg13_lv_nmos l=0.13u w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; holds the off switch gate within 0.1 v of vss
xband3_drv_p band3_on band3_b vdda vdda sg13_lv_pmos l=0.13u w=16u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; holds the switch gate against tank coupling
xband3_cap_p tank_p band3_p cap_cmim w=21.74u l=21.74u ; 756 ff, 472 ff step with the switch off
xband3_cap_n tank_n band3_n cap_cmim w=21.74u l=21.74u ; 756 ff, 472 ff step with the switch off
xband3_switch band3_p band3_on band3_n vss sg13_hv_nmos l=0.45u w=1152u ng=128 as=221.6p ad=218.9p ps=1219u pd=1201u ; q near 28 when on, small off-state load
xband3_pull_p band3_p band3_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load
xband3_pull_n band3_n band3_b vss rppd w=0.5u l=77u ; 40 kohm, light tank load

* estimated wire loads
cw_tank_p tank_p vss 50f ; coil pins and divider input, about 250 um of wide top metal
cw_tank_n tank_n vss 50f ; coil pins and divider input, about 250 um of wide top metal
cw_tank_ct tank_ct vss 20f ; centre tap to the dac switches
cw_ngate_p ngate_p vss 15f ; eight pair sections in a row
cw_ngate_n ngate_n vss 15f ; eight pair sections in a row
cw_pgate_p pgate_p vss 5f ; short run to the pmos pair
cw_pgate_n pgate_n vss 5f ; short run to the pmos pair
cw_var_low_p var_low_p vss 12f ; hv slice gates in a row
cw_var_low_n var_low_n vss 12f ; hv slice gates in a row
cw_var_high_p var_high_p vss 5f ; lv slice gates
cw_var_high_n var_high_n vss 5f ; lv slice gates

.ends vco
