.subckt cml_div2 in_p in_n out_p out_n ibias vdda vss

* clock bias
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ a fifth of a clock device, 0.22 mA each at rest
xcbias ibias vss cap_cmim w=10u l=10u $ 150 fF keeps the kickback off the bias line

* input coupling
* The clock pairs have no tail, so the stack fits 1.14 V. Their gates sit at the diode voltage
* and the tank swing rides on it through the coupling capacitors.
* The bottom plates face the tank, whose low impedance takes their parasitic capacitance.
xcc_p clk_p in_p cap_cmim w=7.5u l=7.5u $ 84 fF, 0.7 of the swing keeps the gate below 1.32 V
xcc_n clk_n in_n cap_cmim w=7.5u l=7.5u $ matched to xcc_p
xrb_p clk_p ibias vss rppd w=0.5u l=40u $ 20 kohm, high-pass near 70 MHz
xrb_n clk_n ibias vss rppd w=0.5u l=40u $ matched to xrb_p
cw_clk_p clk_p vss 3f $ gate route
cw_clk_n clk_n vss 3f $ gate route

* master latch, transparent while clk_p is high
xm_clk_track m_track clk_p vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.2e-12 as=2.2e-12 pd=1.42e-05 ps=1.42e-05 $ 15 fF of gate keeps the tank load small
xm_clk_hold m_hold clk_n vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.2e-12 as=2.2e-12 pd=1.42e-05 ps=1.42e-05 $ matched to the track clock
xm_track_p m_q out_p m_track vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ steers fully on a 0.3 V input
xm_track_n m_qb out_n m_track vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ matched to xm_track_p
xm_hold_p m_q m_qb m_hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ as the track pair, hold gain above one
xm_hold_n m_qb m_q m_hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ matched to xm_hold_p
xrl_mp vdda m_q vss rppd w=2u l=13u $ 1.7 kohm, hold gain above one on a 0.1 V clock, free-runs at 2.0 to 2.3 GHz
xrl_mn vdda m_qb vss rppd w=2u l=13u $ matched to xrl_mp
cw_m_q m_q vss 4f $ latch route
cw_m_qb m_qb vss 4f $ latch route

* slave latch, transparent while clk_n is high
xs_clk_track s_track clk_n vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.2e-12 as=2.2e-12 pd=1.42e-05 ps=1.42e-05 $ as the master
xs_clk_hold s_hold clk_p vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.2e-12 as=2.2e-12 pd=1.42e-05 ps=1.42e-05 $ as the master
xs_track_p out_p m_qb s_track vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ as the master
xs_track_n out_n m_q s_track vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ as the master
xs_hold_p out_p out_n s_hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ as the master
xs_hold_n out_n out_p s_hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ as the master
xrl_sp vdda out_p vss rppd w=2u l=13u $ as the master
xrl_sn vdda out_n vss rppd w=2u l=13u $ as the master
cw_out_p out_p vss 4f $ latch route
cw_out_n out_n vss 4f $ latch route

.ends cml_div2
