.subckt ref_buffer ref_in ref_clk vdda vss

* input coupling and self-biased stage
xcouple ref_in gate1 cap_cmim w=36.5u l=36.5u ; 2 pf puts the high-pass corner near 10 mhz with the feedback resistor
xfeedback stage1 gate1 vss rppd w=0.5u l=70u ; 36 kohm, divided by the stage gain at the input
xs1_n stage1 gate1 vss vss sg13_lv_nmos w=32u l=0.26u ng=16 ad=5.44p as=5.98p pd=42.7u ps=45.4u ; gm for low input noise, long channel for flicker
xs1_p stage1 gate1 vdda vdda sg13_lv_pmos w=64u l=0.26u ng=16 ad=10.9p as=12p pd=74.7u ps=77.4u ; twice the nmos
cw_gate1 gate1 vss 5f ; pad to buffer routing

* second stage with the same ratio, so its threshold tracks the bias of the first
xs2_n stage2 stage1 vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ad=1.36p as=1.63p pd=10.7u ps=13.4u ; a quarter of the first stage
xs2_p stage2 stage1 vdda vdda sg13_lv_pmos w=16u l=0.26u ng=4 ad=2.72p as=3.26p pd=21.4u ps=24.1u ; same ratio and length as the first stage

* sharpening
xs3_n stage3 stage2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u ; fanout of two
xs3_p stage3 stage2 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u ; twice the nmos
xs4_n ref_clk stage3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u ; two gate loads and 20 ff of wire
xs4_p ref_clk stage3 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u ; twice the nmos
.ends ref_buffer
