.subckt cml2cmos in_p in_n clk_adc_p clk_adc_n clk_fb ibias vddo vss

* tail bias
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ mirror reference, 25 uA/um
xtail tail ibias vss vss sg13_lv_nmos w=20u l=0.26u ng=10 ad=3.8e-12 as=4.4e-12 pd=2.38e-05 ps=2.84e-05 $ 0.5 mA, ten times the diode

* differential amplifier
xin_p amp_n in_p tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ switches fully on 0.3 V of divider swing
xin_n amp_p in_n tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.41e-05 $ matched to xin_p
xload_p vddo amp_p vss rppd w=1u l=5u $ 1.35 kohm, 0.65 V swing at 0.5 mA
xload_n vddo amp_n vss rppd w=1u l=5u $ matched to xload_p
cw_in_p in_p vss 8f $ route from the divider
cw_in_n in_n vss 8f $ route from the divider

* self-biased inverters
xcc_p sb_p amp_p cap_cmim w=6u l=6u $ 54 fF against 14 fF of inverter gate, bottom plate on the amplifier
xcc_n sb_n amp_n cap_cmim w=6u l=6u $ matched to xcc_p
xrf_p sb_p s1_p vss rppd w=0.5u l=38u $ 19 kohm, settles the bias within a few ns
xrf_n sb_n s1_n vss rppd w=0.5u l=38u $ matched to xrf_p
xs1n_p s1_p sb_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ idles at 75 uA on its threshold
xs1p_p s1_p sb_p vddo vddo sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04e-12 as=2.04e-12 pd=1.27e-05 ps=1.27e-05 $ twice the nmos, threshold near 0.6 V
xs1n_n s1_n sb_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ as the p side
xs1p_n s1_n sb_n vddo vddo sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04e-12 as=2.04e-12 pd=1.27e-05 ps=1.27e-05 $ as the p side

* second stage
xs2n_p s2_p s1_p vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=9.5e-13 as=1.7e-12 pd=5.76e-06 ps=1.14e-05 $ fan-out near two from the first stage
xs2p_p s2_p s1_p vddo vddo sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.08e-05 ps=2.14e-05 $ twice the nmos for even edges
xs2n_n s2_n s1_n vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=9.5e-13 as=1.7e-12 pd=5.76e-06 ps=1.14e-05 $ as the p side
xs2p_n s2_n s1_n vddo vddo sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.08e-05 ps=2.14e-05 $ as the p side

* phase alignment
* Weak cross-coupled inverters hold the two phases complementary, so each ADC clock edge meets its partner.
xxn_p s2_p s2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ a tenth of the second stage, trims skew only
xxp_p s2_p s2_n vddo vddo sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ a tenth of the second stage, trims skew only
xxn_n s2_n s2_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as the p side
xxp_n s2_n s2_p vddo vddo sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ as the p side

* adc clock drivers
xs3n_p s3_p s2_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28e-12 as=2.88e-12 pd=1.43e-05 ps=1.89e-05 $ fan-out near 2.5 into the driver
xs3p_p s3_p s2_p vddo vddo sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56e-12 as=5.76e-12 pd=2.63e-05 ps=3.49e-05 $ twice the nmos for even edges
xs3n_n s3_n s2_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28e-12 as=2.88e-12 pd=1.43e-05 ps=1.89e-05 $ as the p side
xs3p_n s3_n s2_n vddo vddo sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56e-12 as=5.76e-12 pd=2.63e-05 ps=3.49e-05 $ as the p side
xs4n_p clk_adc_p s3_p vss vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08e-12 as=6.68e-12 pd=3.81e-05 ps=4.27e-05 $ 55 ps edges into 0.34 pF at tt
xs4p_p clk_adc_p s3_p vddo vddo sg13_lv_pmos w=64u l=0.13u ng=16 ad=1.22e-11 as=1.34e-11 pd=7.01e-05 ps=7.87e-05 $ twice the nmos for even edges
xs4n_n clk_adc_n s3_n vss vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08e-12 as=6.68e-12 pd=3.81e-05 ps=4.27e-05 $ as the p side
xs4p_n clk_adc_n s3_n vddo vddo sg13_lv_pmos w=64u l=0.13u ng=16 ad=1.22e-11 as=1.34e-11 pd=7.01e-05 ps=7.87e-05 $ as the p side

* feedback clock buffer
xf1n f1 s2_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ light load on the adc path
xf1p f1 s2_p vddo vddo sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ twice the nmos for even edges
xf1n_dummy f1_dummy s2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ loads s2_n like xf1n loads s2_p
xf1p_dummy f1_dummy s2_n vddo vddo sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ loads s2_n like xf1p loads s2_p
xf2n clk_fb f1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ drives about 20 fF of prescaler input
xf2p clk_fb f1 vddo vddo sg13_lv_pmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ twice the nmos for even edges

* wire loads
cw_s1_p s1_p vss 1f $ short local route
cw_s1_n s1_n vss 1f $ short local route
cw_s2_p s2_p vss 3f $ to both drivers
cw_s2_n s2_n vss 3f $ matched to s2_p
cw_s3_p s3_p vss 4f $ driver gate route
cw_s3_n s3_n vss 4f $ driver gate route
cw_f1 f1 vss 2f $ local route
cw_f1_dummy f1_dummy vss 2f $ matched to f1

.ends cml2cmos
