.subckt dtc in out code0 code1 code2 code3 code4 code5 code6 code7 vdda vss

* input stage
xin_n in_b in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives the reset gates and the next stage
xin_p in_b in vdda vdda sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u ; twice the nmos for a centred threshold
xdel_n in_d in_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; fanout of three to the predriver
xdel_p in_d in_b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; twice the nmos
xpre_n drive_b in_d vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.02p as=1.22p pd=8.04u ps=10.1u ; fanout of three to the driver gates
xpre_p drive_b in_d vdda vdda sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=2.45p pd=14u ps=16.1u ; twice the nmos

* ramp driver
* The rising ramp is set by the rppd and the bank, so its slope follows the passives
* more than the transistors and the spread from fast to slow stays near 1.6.
xdrv_p top drive_b vdda vdda sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.08p as=4.9p pd=30.7u ps=35.4u ; on-resistance near 60 ohm, a small part of the ramp resistor
xramp_r top ramp vss rppd w=2u l=7.7u ; 1 kohm sets the ramp with the bank
xdrv_n ramp drive_b vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.63p pd=10.7u ps=13.4u ; pulls the bank to ground within 1 ns
cw_ramp ramp vss 15f ; bank routing

* The fixed capacitor narrows the spread of ramp slopes over the codes. The restoring
* inverter's delay is not linear in the inverse slope, so a wide spread bows the INL.
xfixed ramp vss cap_cmim w=14.1u l=14.1u ; 0.3 pf, end-point INL near 2 lsb instead of 5

* bank switches
xsw7 p7 code7 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=7.65p pd=46.8u ps=51.4u ; same switch time constant for every bit, short against the ramp
xsw6 p6 code6 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=4.08p pd=23.4u ps=26.8u ; half of bit 7
xsw5 p5 code5 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=11.7u ps=23.4u ; half of bit 6
xsw4 p4 code4 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; half of bit 5
xsw3 p3 code3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; half of bit 4
xsw2 p2 code2 vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; half of bit 3
xsw1 p1 code1 vss vss sg13_lv_nmos w=0.63u l=0.13u ng=1 ad=0.214p as=0.214p pd=1.94u ps=1.94u ; half of bit 2
xsw0 p0 code0 vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 ad=0.109p as=0.109p pd=1.32u ps=1.32u ; half of bit 1

* bottom-plate reset
* Every bottom plate is grounded while in is low, so an off capacitor starts each
* active edge with no charge whatever the previous code was.
xrst7 p7 in_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; resets 0.5 pf within 0.5 ns
xrst6 p6 in_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half of bit 7
xrst5 p5 in_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half of bit 6
xrst4 p4 in_b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u ; half of bit 5
xrst3 p3 in_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xrst2 p2 in_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xrst1 p1 in_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width
xrst0 p0 in_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum width

* binary bank
xc0 ramp p0 cap_cmim w=1.581u l=1.581u ; one unit of 4 ff
xc1 ramp p1 cap_cmim w=2.257u l=2.257u ; two units
xc2 ramp p2 cap_cmim w=3.213u l=3.213u ; four units
xc3 ramp p3 cap_cmim w=4.566u l=4.566u ; eight units, the cell of the upper bits
xc4a ramp p4 cap_cmim w=4.566u l=4.566u ; bit 4 cell
xc4b ramp p4 cap_cmim w=4.566u l=4.566u ; bit 4 cell
xc5a ramp p5 cap_cmim w=4.566u l=4.566u ; bit 5 cell
xc5b ramp p5 cap_cmim w=4.566u l=4.566u ; bit 5 cell
xc5c ramp p5 cap_cmim w=4.566u l=4.566u ; bit 5 cell
xc5d ramp p5 cap_cmim w=4.566u l=4.566u ; bit 5 cell
xc6a ramp p6 cap_cmim w=4.566u l=4.566u ; bit 6 cell
xc6b ramp p6 cap_cmim w=4.566u l=4.566u ; bit 6 cell
xc6c ramp p6 cap_cmim w=4.566u l=4.566u ; bit 6 cell
xc6d ramp p6 cap_cmim w=4.566u l=4.566u ; bit 6 cell
xc6e ramp p6 cap_cmim w=4.566u l=4.566u ; bit 6 cell
xc6f ramp p6 cap_cmim w=4.566u l=4.566u ; bit 6 cell
xc6g ramp p6 cap_cmim w=4.566u l=4.566u ; bit 6 cell
xc6h ramp p6 cap_cmim w=4.566u l=4.566u ; bit 6 cell
xc7a ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7b ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7c ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7d ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7e ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7f ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7g ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7h ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7i ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7j ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7k ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7l ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7m ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7n ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7o ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
xc7p ramp p7 cap_cmim w=4.566u l=4.566u ; bit 7 cell
cw_bank7 p7 vss 6f ; bottom-plate routing of bit 7
cw_bank6 p6 vss 3f ; bottom-plate routing of bit 6

* restoring inverter
xres_n set_b ramp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; short channel, its faster edge keeps the INL bow smaller than at 0.26 um
xres_p set_b ramp vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u ; twice the nmos

* output latch
* The latch is set by the ramp and cleared only by in going low, so a dip on the ramp
* while a capacitor is switched in after the edge cannot make a second output edge.
xset_pa q set_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; carries the active edge
xset_pb q q_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holding side only
xset_na q set_b mid_set vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked pull-down, not timed
xset_nb mid_set q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked pull-down, not timed
xclr_pa q_b in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears on the falling input
xclr_pb q_b q vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holding side only
xclr_na q_b q mid_clr vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u ; stacked, carries the active edge
xclr_nb mid_clr in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u ; stacked, carries the active edge

* output driver
xout_n out q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; two gate loads and 20 ff of wire
xout_p out q_b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; drives the active rising edge
.ends dtc
