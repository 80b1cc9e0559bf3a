icefield-sampler power, every block as transistors for two reference cycles

.param lowpower=0
.param control=0.55

.include ../circuits/icefield.spice
.include coil.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=trap reltol=2e-3

* supplies
vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vdd}
vsupply_o vddo 0 {vdd}

* ip with coil and adc clock loads
xtop ref_in clk_adc_p clk_adc_n tank_p tank_n tank_ct div_clk early ref_clk
+ code0 code1 code2 code3 code4 code5 code6 code7 swallow0 swallow1
+ band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5
+ cptrim0 cptrim1 cptrim2 bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 bbtrim5 pre pre_level0 pre_level1 pfd_rst en
+ vdda vddd vddo 0 icefield
xcoil tank_p tank_n tank_ct coil
xadc_p adc_in_p clk_adc_p vddo 0 sg13g2_inv_16
xadc_n adc_in_n clk_adc_n vddo 0 sg13g2_inv_16
cw_adc_p clk_adc_p 0 0.3p
cw_adc_n clk_adc_n 0 0.3p
cadc_in_p adc_in_p 0 20f
cadc_in_n adc_in_n 0 20f

* reference, 0.8 V peak to peak from 50 ohm
vref ref_source 0 sin(0 0.4 125meg)
rref ref_source ref_in 50

* static controls: band 8, dac code 40 (56 in low-power mode), pump trim 3, detector trim 32
xband0 band0 vddd 0 sg13g2_tielo
xband1 band1 vddd 0 sg13g2_tielo
xband2 band2 vddd 0 sg13g2_tielo
xband3 band3 vddd 0 sg13g2_tiehi
xidac0 idac0 vddd 0 sg13g2_tielo
xidac1 idac1 vddd 0 sg13g2_tielo
xidac2 idac2 vddd 0 sg13g2_tielo
xidac3 idac3 vddd 0 sg13g2_tiehi
xidac4 idac4 mode_in vddd 0 sg13g2_buf_1
xidac5 idac5 vddd 0 sg13g2_tiehi
xcptrim0 cptrim0 vddd 0 sg13g2_tiehi
xcptrim1 cptrim1 vddd 0 sg13g2_tiehi
xcptrim2 cptrim2 vddd 0 sg13g2_tielo
xbbtrim0 bbtrim0 vddd 0 sg13g2_tielo
xbbtrim1 bbtrim1 vddd 0 sg13g2_tielo
xbbtrim2 bbtrim2 vddd 0 sg13g2_tielo
xbbtrim3 bbtrim3 vddd 0 sg13g2_tielo
xbbtrim4 bbtrim4 vddd 0 sg13g2_tielo
xbbtrim5 bbtrim5 vddd 0 sg13g2_tiehi
xpre pre vddd 0 sg13g2_tielo
xpre_level0 pre_level0 vddd 0 sg13g2_tielo
xpre_level1 pre_level1 vddd 0 sg13g2_tielo
xpfd_rst pfd_rst vddd 0 sg13g2_tielo
xen en vddd 0 sg13g2_tiehi
xload_logic load_logic ref_clk vddd 0 sg13g2_buf_1
vmode mode_in 0 {lowpower*vdd}
xmode lowpower mode_in vddd 0 sg13g2_buf_1

* modulator and code logic
aclock [div_clk rst_n] [d_div_clk d_rst_n] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acore [d_div_clk d_rst_n]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_swallow0 d_swallow1] loop_logic
.model loop_logic d_cosim simulation="ivlng" delay=0.5n sim_args=["$ROOT/build/cosim/loop_cosim.vvp"]
adrive [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_swallow0 d_swallow1]
+ [raw_code0 raw_code1 raw_code2 raw_code3 raw_code4 raw_code5 raw_code6 raw_code7 raw_swallow0 raw_swallow1]
+ to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
* The logic leaves reset between the first and second divider edges, the earliest release that still
* loads the modulator, so its pattern starts at the second edge near 9 ns.
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
xcode0 code0 raw_code0 vddd 0 sg13g2_buf_1
xcode1 code1 raw_code1 vddd 0 sg13g2_buf_1
xcode2 code2 raw_code2 vddd 0 sg13g2_buf_1
xcode3 code3 raw_code3 vddd 0 sg13g2_buf_1
xcode4 code4 raw_code4 vddd 0 sg13g2_buf_1
xcode5 code5 raw_code5 vddd 0 sg13g2_buf_1
xcode6 code6 raw_code6 vddd 0 sg13g2_buf_1
xcode7 code7 raw_code7 vddd 0 sg13g2_buf_1
xswallow0 swallow0 raw_swallow0 vddd 0 sg13g2_buf_1
xswallow1 swallow1 raw_swallow1 vddd 0 sg13g2_buf_1

* start near lock, with the dividers in legal states
.ic v(xtop.cp_out)={control} v(xtop.vctrl)={control} v(xtop.xlf.zero)={control}
+ v(tank_p)=0.9 v(tank_n)=0.5
+ v(xtop.xdiv2.m_q)=1.1 v(xtop.xdiv2.m_qb)=0.8 v(xtop.div_p)=0.8 v(xtop.div_n)=1.1
+ v(xtop.xmmd.q1_n)={vdd} v(xtop.xmmd.q2)={vdd} v(xtop.xmmd.j1)=0 v(xtop.xmmd.j2_n)={vdd} v(xtop.xmmd.j3)=0
+ v(xtop.xmmd.j4_n)={vdd} v(xtop.xmmd.slave0)={vdd} v(xtop.xmmd.slave1)={vdd} v(xtop.xmmd.out_n)={vdd} v(xtop.mmd_out)=0
.nodeset v(xtop.xdiv2.clk_p)=0.5 v(xtop.xdiv2.clk_n)=0.5

.control
set num_threads=1
save vdda vddo clk_adc_p vsupply_a#branch vsupply_d#branch vsupply_o#branch

* about 50 steps a cycle of the tank
tran 5p 36n 0 5p

* The first reference cycle of the pattern still carries the modulus of the reset, so the window
* starts one cycle later. Two cycles do not span the five of the 4/5 pattern, which moves the figure
* by up to 0.4 % (Design notes, Power bench).
let vdd = v(vdda)[0]
meas tran analog_a avg i(vsupply_a) from=20n to=36n
meas tran digital_a avg i(vsupply_d) from=20n to=36n
meas tran output_a avg i(vsupply_o) from=20n to=36n
let analog_mw = -analog_a*vdd*1000
let digital_mw = -digital_a*vdd*1000
let output_mw = -output_a*vdd*1000
let total_mw = analog_mw + digital_mw + output_mw
echo "analog_mw = $&analog_mw"
echo "digital_mw = $&digital_mw"
echo "output_mw = $&output_mw"
echo "total_mw = $&total_mw"

* each cycle of the window
let drawn = i(vsupply_a) + i(vsupply_d) + i(vsupply_o)
meas tran first_a avg drawn from=20n to=28n
meas tran second_a avg drawn from=28n to=36n
let cycle_first_mw = -first_a*vdd*1000
let cycle_second_mw = -second_a*vdd*1000
echo "cycle_first_mw = $&cycle_first_mw"
echo "cycle_second_mw = $&cycle_second_mw"

let half = v(vddo)[0]/2
meas tran adc_cycles trig v(clk_adc_p) val=$&half rise=30 targ v(clk_adc_p) val=$&half rise=60
let adc_ghz = 30/adc_cycles/1e9
echo "adc_ghz = $&adc_ghz"
.endc

.end
