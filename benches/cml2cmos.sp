cml2cmos testbench: adc clock and feedback clock from the divider in both oscillator modes
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/cml_div2.spice
.include ../circuits/cml2cmos.spice

.param fmhz=3700 amp=0.78
.option method=trap

* Without a nodeset on the floating clock gates the operating point search trips the resistor model's vmax warning.
.nodeset v(xdiv.clk_p)=0.5 v(xdiv.clk_n)=0.5 v(ibias_div)=0.5
* A noiseless, exactly symmetric divider never leaves its balanced point, so the latches start from a legal state.
.ic v(xdiv.m_q)=1.1 v(xdiv.m_qb)=0.8 v(div_p)=0.8 v(div_n)=1.1

* supplies
vsupply_a vdda 0 {vdd}
vsupply_o vddo 0 {vdd}
vsupply_b vbias 0 {vdd}
vsupply_l vload 0 {vdd}

* bias feed
* The reference current is a bench stimulus. The pmos mirror gives the 50 uA that the bias block sources.
ireference bias_ref 0 100u
xbias_ref bias_ref bias_ref vbias vbias sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52e-12 as=2.12e-12 pd=1.18e-05 ps=1.61e-05
xbias_div ibias_div bias_ref vbias vbias sg13_lv_pmos w=4u l=0.5u ng=2 ad=7.6e-13 as=1.36e-12 pd=5.76e-06 ps=1.04e-05
xbias_buf ibias_buf bias_ref vbias vbias sg13_lv_pmos w=4u l=0.5u ng=2 ad=7.6e-13 as=1.36e-12 pd=5.76e-06 ps=1.04e-05

* tank, 100 ohm a side
vtank_p tank_src_p 0 sin(0.7 {amp} {fmhz*1e6})
vtank_n tank_src_n 0 sin(0.7 {-amp} {fmhz*1e6})
rtank_p tank_src_p tank_p 100
rtank_n tank_src_n tank_n 100

* divider and buffer
xdiv tank_p tank_n div_p div_n ibias_div vdda 0 cml_div2
xbuf div_p div_n clk_adc_p clk_adc_n clk_fb ibias_buf vddo 0 cml2cmos

* adc clock loads
cwire_p clk_adc_p 0 300f
cwire_n clk_adc_n 0 300f
xadc_p adc_in_p clk_adc_p vload 0 sg13g2_inv_16
xadc_n adc_in_n clk_adc_n vload 0 sg13g2_inv_16

* prescaler input, estimated
cwire_fb clk_fb 0 10f
xprescaler prescaler_in clk_fb vload 0 sg13g2_inv_2

.control
let rise_worst = 0
let fall_worst = 0
let duty_low = 100
let duty_high = 0
let skew_worst = 0
let fb_swing_worst = 10
let power_worst = 0
let adc_reference = 0
let cases = 0

foreach amp 0.78 0.09
  let amplitude = $amp
  if amplitude gt 0.5
    set mode = full
  else
    set mode = low
  end

  foreach fmhz 3600 3700 3780
    * A failed run must not leave the previous case's vectors behind, so the plots are cleared.
    destroy all
    alterparam amp = $amp
    alterparam fmhz = $fmhz
    reset

    * The inverters' self-bias settles within a few ns, so every measurement starts at 12 ns.
    tran 5p 16n
    let half = 0.5*v(vddo)[0]
    let low_level = 0.1*v(vddo)[0]
    let high_level = 0.9*v(vddo)[0]

    * duty cycle over four periods
    meas tran rp1 when v(clk_adc_p)=$&half rise=1 from=12n
    meas tran rp2 when v(clk_adc_p)=$&half rise=2 from=12n
    meas tran rp3 when v(clk_adc_p)=$&half rise=3 from=12n
    meas tran rp4 when v(clk_adc_p)=$&half rise=4 from=12n
    meas tran rp5 when v(clk_adc_p)=$&half rise=5 from=12n
    meas tran fp1 when v(clk_adc_p)=$&half fall=1 from=$&rp1
    meas tran fp2 when v(clk_adc_p)=$&half fall=2 from=$&rp1
    meas tran fp3 when v(clk_adc_p)=$&half fall=3 from=$&rp1
    meas tran fp4 when v(clk_adc_p)=$&half fall=4 from=$&rp1
    meas tran rn1 when v(clk_adc_n)=$&half rise=1 from=12n
    meas tran rn2 when v(clk_adc_n)=$&half rise=2 from=12n
    meas tran rn3 when v(clk_adc_n)=$&half rise=3 from=12n
    meas tran rn4 when v(clk_adc_n)=$&half rise=4 from=12n
    meas tran rn5 when v(clk_adc_n)=$&half rise=5 from=12n
    meas tran fn1 when v(clk_adc_n)=$&half fall=1 from=$&rn1
    meas tran fn2 when v(clk_adc_n)=$&half fall=2 from=$&rn1
    meas tran fn3 when v(clk_adc_n)=$&half fall=3 from=$&rn1
    meas tran fn4 when v(clk_adc_n)=$&half fall=4 from=$&rn1
    let duty_p = 100*(fp1+fp2+fp3+fp4-rp1-rp2-rp3-rp4)/(rp5-rp1)
    let duty_n = 100*(fn1+fn2+fn3+fn4-rn1-rn2-rn3-rn4)/(rn5-rn1)
    let fclk = 4/(rp5-rp1)

    * skew of the complementary edges
    let window = rp1-0.25/fclk
    meas tran fn_partner when v(clk_adc_n)=$&half fall=1 from=$&window
    let skew = abs(fn_partner-rp1)

    * edges, 10 to 90 %
    meas tran rise trig v(clk_adc_p) val=$&low_level rise=1 from=$&rp1 targ v(clk_adc_p) val=$&high_level rise=1 from=$&rp1
    meas tran fall trig v(clk_adc_p) val=$&high_level fall=1 from=$&rp1 targ v(clk_adc_p) val=$&low_level fall=1 from=$&rp1
    meas tran rise_n trig v(clk_adc_n) val=$&low_level rise=1 from=$&rp1 targ v(clk_adc_n) val=$&high_level rise=1 from=$&rp1
    meas tran fall_n trig v(clk_adc_n) val=$&high_level fall=1 from=$&rp1 targ v(clk_adc_n) val=$&low_level fall=1 from=$&rp1

    * feedback clock
    meas tran fb_max max v(clk_fb) from=12n to=16n
    meas tran fb_min min v(clk_fb) from=12n to=16n
    let fb_swing = fb_max-fb_min

    * delay from the tank zero crossing that clocks the slave latch
    let vin = v(tank_p)-v(tank_n)
    let vdiv = v(div_p)-v(div_n)
    let tin = 1/($fmhz*1e6)
    meas tran t_fb when v(clk_fb)=$&half rise=1 from=12n
    let window = t_fb-2*tin
    meas tran t_div when vdiv=0 rise=last from=$&window to=$&t_fb
    let window = t_div-tin
    meas tran t_tank when vin=0 fall=last from=$&window to=$&t_div
    meas tran t_adc when v(clk_adc_p)=$&half rise=1 from=$&t_div
    let delay_fb = 1e12*(t_fb-t_tank)
    let delay_adc = 1e12*(t_adc-t_tank)
    let delay_div = 1e12*(t_div-t_tank)

    * power of the buffer and its drivers
    meas tran supply_current avg i(vsupply_o) from=$&rp1 to=$&rp5
    let power = -1e3*supply_current*v(vddo)[0]

    let rise_ps = 1e12*max(rise, rise_n)
    let fall_ps = 1e12*max(fall, fall_n)
    let skew_ps = 1e12*skew
    let fclk_ghz = fclk/1e9
    let rise_worst = max(rise_worst, rise_ps)
    let fall_worst = max(fall_worst, fall_ps)
    let duty_low = min(duty_low, min(duty_p, duty_n))
    let duty_high = max(duty_high, max(duty_p, duty_n))
    let skew_worst = max(skew_worst, skew_ps)
    let fb_swing_worst = min(fb_swing_worst, fb_swing)
    let power_worst = max(power_worst, power)
    let cases = cases+(fb_swing ge 0)+(delay_fb ge 0)+(rise_ps ge 0)+(duty_p ge 0)+(skew_ps ge 0)+(power ge 0)

    echo "fclk_{$mode}_{$fmhz}_ghz = $&fclk_ghz"
    echo "duty_{$mode}_{$fmhz}_pct = $&duty_p"
    echo "rise_{$mode}_{$fmhz}_ps = $&rise_ps"
    echo "fall_{$mode}_{$fmhz}_ps = $&fall_ps"
    echo "delay_div_{$mode}_{$fmhz}_ps = $&delay_div"
    echo "delay_fb_{$mode}_{$fmhz}_ps = $&delay_fb"
    echo "delay_adc_{$mode}_{$fmhz}_ps = $&delay_adc"
    echo "power_{$mode}_{$fmhz}_mw = $&power"
    if (amplitude gt 0.5) and ($fmhz eq 3700)
      let adc_reference = delay_adc
    end
  end
end

* isolation: four times the prescaler wire load must not move the adc clock edge
destroy all
alterparam amp = 0.78
alterparam fmhz = 3700
reset
alter cwire_fb = 40f
tran 5p 16n
let half = 0.5*v(vddo)[0]
let vin = v(tank_p)-v(tank_n)
let vdiv = v(div_p)-v(div_n)
let tin = 1/3.7e9
meas tran t_fb when v(clk_fb)=$&half rise=1 from=12n
let window = t_fb-2*tin
meas tran t_div when vdiv=0 rise=last from=$&window to=$&t_fb
let window = t_div-tin
meas tran t_tank when vin=0 fall=last from=$&window to=$&t_div
meas tran t_adc when v(clk_adc_p)=$&half rise=1 from=$&t_div
let adc_shift = abs(1e12*(t_adc-t_tank)-adc_reference)
echo "adc_shift_fb_load_ps = $&adc_shift"

* worst cases, printed only when all six runs measured
if cases eq 36
  echo "rise_ps = $&rise_worst"
  echo "fall_ps = $&fall_worst"
  echo "duty_min_pct = $&duty_low"
  echo "duty_max_pct = $&duty_high"
  echo "skew_ps = $&skew_worst"
  echo "fb_swing_v = $&fb_swing_worst"
  echo "power_mw = $&power_worst"
end
.endc

.end
