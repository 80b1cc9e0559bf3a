charge pump output current noise in the locked state
.include ../circuits/charge_pump.spice
.include ../circuits/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, references and static controls, nominal trim code 3
vdda vdda 0 {vdd}
xtrim_hi trim_hi vdda 0 sg13g2_tiehi
xtrim_lo trim_lo vdda 0 sg13g2_tielo
xpre pre vdda 0 sg13g2_tielo

* hold level from the bias block at mid-rail, with the pump's pre switch open
xbias_en bias_en vdda 0 sg13g2_tiehi
xbias_level bias_level vdda 0 sg13g2_tielo
xbias bias_en bias_level bias_level bias_cp bias_div bias_buf pre_ref vdda 0 bias
xbias_cp bias_cp bias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_div bias_div bias_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_buf bias_buf bias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* the bench feeds the pump 50 uA from an ideal source, as a stimulus
ibias vdda ibias 50u

* both output switches on, and the dummy switches held on too so that the balance loop keeps
* its operating point; at 1 MHz the dummy passes its share on to out
vnoise_on noise_on 0 0
vnoise_off noise_off 0 {vdd}
xcp noise_on noise_on noise_off noise_off out ibias pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
* the output stays on an ideal source, whose current is the measured noise
vout out 0 dc 0.6 ac 1
hsense sense 0 vout 1

.control
noise v(sense) vout dec 1 100k 1meg
setplot noise1
let in_noise_100khz_a2_per_hz = onoise_spectrum[0] * onoise_spectrum[0]
let in_noise_a2_per_hz = onoise_spectrum[1] * onoise_spectrum[1]
echo "in_noise_100khz_a2_per_hz = $&in_noise_100khz_a2_per_hz"
echo "in_noise_a2_per_hz = $&in_noise_a2_per_hz"
.endc

.end
