.subckt icefield ref_in clk_adc_p clk_adc_n tank_p tank_n tank_ct div_clk early ref_clk
+ code0 code1 code2 code3 code4 code5 code6 code7 swallow0 swallow1
+ band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5
+ cptrim0 cptrim1 cptrim2 bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 bbtrim5 pre pre_level0 pre_level1 pfd_rst en
+ vdda vddd vddo vss

* reference path
xref ref_in ref_clk vdda vss ref_buffer
xpfd ref_clk div_clk pfd_rst up up_b dn dn_b vddd vss pfd
xbbpd ref_clk div_clk early bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 bbtrim5 vddd vss bbpd

* pump and filter
xcp up up_b dn dn_b cp_out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda vss charge_pump
xlf cp_out vctrl vss loop_filter

* oscillator and dividers
xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda vss vco
xdiv2 tank_p tank_n div_p div_n ibias_div vdda vss cml_div2
xbuf div_p div_n clk_adc_p clk_adc_n clk_fb ibias_buf vddo vss cml2cmos
xmmd clk_fb swallow0 swallow1 mmd_out vddd vss mmd
xdtc mmd_out div_clk code0 code1 code2 code3 code4 code5 code6 code7 vdda vss dtc

xbias en pre_level0 pre_level1 ibias_cp ibias_div ibias_buf pre_ref vdda vss bias

* wire estimates
cw_ref ref_clk vss 12f
cw_div div_clk vss 12f
cw_up up vss 3f
cw_upb up_b vss 3f
cw_dn dn vss 3f
cw_dnb dn_b vss 3f
cw_cp cp_out vss 8f
cw_vctrl vctrl vss 10f
cw_mmd mmd_out vss 5f
.ends
