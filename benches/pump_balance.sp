balance loop of the charge pump: loop gain, phase margin and unity-gain frequency
.include ../circuits/charge_pump.spice
.include ../circuits/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and static controls, both output switches off as between pulses in lock
vdda vdda 0 {vdd}
xtrim_hi trim_hi vdda 0 sg13g2_tiehi
xtrim_lo trim_lo vdda 0 sg13g2_tielo
xpre pre vdda 0 sg13g2_tielo
vswitch_off switch_off 0 0
vswitch_on switch_on 0 {vdd}

* hold level from the bias block at mid-rail, with the pump's pre switch open
xbias_en bias_en vdda 0 sg13g2_tiehi
xbias_level bias_level vdda 0 sg13g2_tielo
xbias bias_en bias_level bias_level bias_cp bias_div bias_buf pre_ref vdda 0 bias
xbias_cp bias_cp bias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_div bias_div bias_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_buf bias_buf bias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* the replica node is inside the cell, so the loop cannot be opened from here. Each output is held by
* an ideal source carrying the ac stimulus, and the replica follows it through the balance loop as
* h = t / (1 + t); the amplifier's two inputs are alike, so the loop gain is t = h / (1 - h) with the
* operating point untouched. The two inputs reach pbias through different mirrors, so the reading is
* exact only at low frequency. Against Middlebrook's double injection at the amplifier's replica gates,
* in a copy of the schematic cut there, the margin read here is at most 0.6 degree high and up to
* 6.5 degrees low (fast, code 7, 0.6 V).
* The bench feeds each pump 50 uA from an ideal source, as a stimulus.

* trim code 0
ibias_c0_low vdda ibias_c0_low 50u
xcp_c0_low switch_off switch_on switch_off switch_on out_c0_low ibias_c0_low pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
vout_c0_low out_c0_low 0 dc 0.25 ac 1
ibias_c0_mid vdda ibias_c0_mid 50u
xcp_c0_mid switch_off switch_on switch_off switch_on out_c0_mid ibias_c0_mid pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
vout_c0_mid out_c0_mid 0 dc 0.6 ac 1
ibias_c0_high vdda ibias_c0_high 50u
xcp_c0_high switch_off switch_on switch_off switch_on out_c0_high ibias_c0_high pre pre_ref trim_lo trim_lo trim_lo vdda 0 charge_pump
vout_c0_high out_c0_high 0 dc 0.95 ac 1

* trim code 3
ibias_c3_low vdda ibias_c3_low 50u
xcp_c3_low switch_off switch_on switch_off switch_on out_c3_low ibias_c3_low pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
vout_c3_low out_c3_low 0 dc 0.25 ac 1
ibias_c3_mid vdda ibias_c3_mid 50u
xcp_c3_mid switch_off switch_on switch_off switch_on out_c3_mid ibias_c3_mid pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
vout_c3_mid out_c3_mid 0 dc 0.6 ac 1
ibias_c3_high vdda ibias_c3_high 50u
xcp_c3_high switch_off switch_on switch_off switch_on out_c3_high ibias_c3_high pre pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump
vout_c3_high out_c3_high 0 dc 0.95 ac 1

* trim code 7
ibias_c7_low vdda ibias_c7_low 50u
xcp_c7_low switch_off switch_on switch_off switch_on out_c7_low ibias_c7_low pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
vout_c7_low out_c7_low 0 dc 0.25 ac 1
ibias_c7_mid vdda ibias_c7_mid 50u
xcp_c7_mid switch_off switch_on switch_off switch_on out_c7_mid ibias_c7_mid pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
vout_c7_mid out_c7_mid 0 dc 0.6 ac 1
ibias_c7_high vdda ibias_c7_high 50u
xcp_c7_high switch_off switch_on switch_off switch_on out_c7_high ibias_c7_high pre pre_ref trim_hi trim_hi trim_hi vdda 0 charge_pump
vout_c7_high out_c7_high 0 dc 0.95 ac 1

.control
set num_threads=1
ac dec 50 100k 1g

let gain_c0_low = v(xcp_c0_low.replica) / (1 - v(xcp_c0_low.replica))
let gain_db_c0_low = db(gain_c0_low)
let phase_c0_low = 180 / pi * cph(gain_c0_low)
meas ac ugf_c0_low when gain_db_c0_low=0 fall=last
meas ac phase_ugf_c0_low find phase_c0_low at=ugf_c0_low
let margin_c0_low = 180 + phase_ugf_c0_low
let ugf_mhz_c0_low = ugf_c0_low / 1e6
meas ac gain_low_db_c0_low find gain_db_c0_low at=100k

let gain_c0_mid = v(xcp_c0_mid.replica) / (1 - v(xcp_c0_mid.replica))
let gain_db_c0_mid = db(gain_c0_mid)
let phase_c0_mid = 180 / pi * cph(gain_c0_mid)
meas ac ugf_c0_mid when gain_db_c0_mid=0 fall=last
meas ac phase_ugf_c0_mid find phase_c0_mid at=ugf_c0_mid
let margin_c0_mid = 180 + phase_ugf_c0_mid
let ugf_mhz_c0_mid = ugf_c0_mid / 1e6
meas ac gain_low_db_c0_mid find gain_db_c0_mid at=100k

let gain_c0_high = v(xcp_c0_high.replica) / (1 - v(xcp_c0_high.replica))
let gain_db_c0_high = db(gain_c0_high)
let phase_c0_high = 180 / pi * cph(gain_c0_high)
meas ac ugf_c0_high when gain_db_c0_high=0 fall=last
meas ac phase_ugf_c0_high find phase_c0_high at=ugf_c0_high
let margin_c0_high = 180 + phase_ugf_c0_high
let ugf_mhz_c0_high = ugf_c0_high / 1e6
meas ac gain_low_db_c0_high find gain_db_c0_high at=100k

let gain_c3_low = v(xcp_c3_low.replica) / (1 - v(xcp_c3_low.replica))
let gain_db_c3_low = db(gain_c3_low)
let phase_c3_low = 180 / pi * cph(gain_c3_low)
meas ac ugf_c3_low when gain_db_c3_low=0 fall=last
meas ac phase_ugf_c3_low find phase_c3_low at=ugf_c3_low
let margin_c3_low = 180 + phase_ugf_c3_low
let ugf_mhz_c3_low = ugf_c3_low / 1e6
meas ac gain_low_db_c3_low find gain_db_c3_low at=100k

let gain_c3_mid = v(xcp_c3_mid.replica) / (1 - v(xcp_c3_mid.replica))
let gain_db_c3_mid = db(gain_c3_mid)
let phase_c3_mid = 180 / pi * cph(gain_c3_mid)
meas ac ugf_c3_mid when gain_db_c3_mid=0 fall=last
meas ac phase_ugf_c3_mid find phase_c3_mid at=ugf_c3_mid
let margin_c3_mid = 180 + phase_ugf_c3_mid
let ugf_mhz_c3_mid = ugf_c3_mid / 1e6
meas ac gain_low_db_c3_mid find gain_db_c3_mid at=100k

let gain_c3_high = v(xcp_c3_high.replica) / (1 - v(xcp_c3_high.replica))
let gain_db_c3_high = db(gain_c3_high)
let phase_c3_high = 180 / pi * cph(gain_c3_high)
meas ac ugf_c3_high when gain_db_c3_high=0 fall=last
meas ac phase_ugf_c3_high find phase_c3_high at=ugf_c3_high
let margin_c3_high = 180 + phase_ugf_c3_high
let ugf_mhz_c3_high = ugf_c3_high / 1e6
meas ac gain_low_db_c3_high find gain_db_c3_high at=100k

let gain_c7_low = v(xcp_c7_low.replica) / (1 - v(xcp_c7_low.replica))
let gain_db_c7_low = db(gain_c7_low)
let phase_c7_low = 180 / pi * cph(gain_c7_low)
meas ac ugf_c7_low when gain_db_c7_low=0 fall=last
meas ac phase_ugf_c7_low find phase_c7_low at=ugf_c7_low
let margin_c7_low = 180 + phase_ugf_c7_low
let ugf_mhz_c7_low = ugf_c7_low / 1e6
meas ac gain_low_db_c7_low find gain_db_c7_low at=100k

let gain_c7_mid = v(xcp_c7_mid.replica) / (1 - v(xcp_c7_mid.replica))
let gain_db_c7_mid = db(gain_c7_mid)
let phase_c7_mid = 180 / pi * cph(gain_c7_mid)
meas ac ugf_c7_mid when gain_db_c7_mid=0 fall=last
meas ac phase_ugf_c7_mid find phase_c7_mid at=ugf_c7_mid
let margin_c7_mid = 180 + phase_ugf_c7_mid
let ugf_mhz_c7_mid = ugf_c7_mid / 1e6
meas ac gain_low_db_c7_mid find gain_db_c7_mid at=100k

let gain_c7_high = v(xcp_c7_high.replica) / (1 - v(xcp_c7_high.replica))
let gain_db_c7_high = db(gain_c7_high)
let phase_c7_high = 180 / pi * cph(gain_c7_high)
meas ac ugf_c7_high when gain_db_c7_high=0 fall=last
meas ac phase_ugf_c7_high find phase_c7_high at=ugf_c7_high
let margin_c7_high = 180 + phase_ugf_c7_high
let ugf_mhz_c7_high = ugf_c7_high / 1e6
meas ac gain_low_db_c7_high find gain_db_c7_high at=100k

* smallest margin, spread of crossing frequencies and smallest gain at 100 kHz
let phase_margin_deg = min(min(min(min(min(min(min(min(margin_c0_low, margin_c0_mid), margin_c0_high), margin_c3_low), margin_c3_mid), margin_c3_high), margin_c7_low), margin_c7_mid), margin_c7_high)
let ugf_min_mhz = min(min(min(min(min(min(min(min(ugf_mhz_c0_low, ugf_mhz_c0_mid), ugf_mhz_c0_high), ugf_mhz_c3_low), ugf_mhz_c3_mid), ugf_mhz_c3_high), ugf_mhz_c7_low), ugf_mhz_c7_mid), ugf_mhz_c7_high)
let ugf_max_mhz = max(max(max(max(max(max(max(max(ugf_mhz_c0_low, ugf_mhz_c0_mid), ugf_mhz_c0_high), ugf_mhz_c3_low), ugf_mhz_c3_mid), ugf_mhz_c3_high), ugf_mhz_c7_low), ugf_mhz_c7_mid), ugf_mhz_c7_high)
let loop_gain_min_db = min(gain_low_db_c0_low, min(gain_low_db_c0_mid, min(gain_low_db_c0_high, min(gain_low_db_c3_low, min(gain_low_db_c3_mid, min(gain_low_db_c3_high, min(gain_low_db_c7_low, min(gain_low_db_c7_mid, gain_low_db_c7_high))))))))

echo "phase_margin_c0_low_deg = $&margin_c0_low"
echo "ugf_c0_low_mhz = $&ugf_mhz_c0_low"
echo "loop_gain_c0_low_db = $&gain_low_db_c0_low"
echo "phase_margin_c0_mid_deg = $&margin_c0_mid"
echo "ugf_c0_mid_mhz = $&ugf_mhz_c0_mid"
echo "loop_gain_c0_mid_db = $&gain_low_db_c0_mid"
echo "phase_margin_c0_high_deg = $&margin_c0_high"
echo "ugf_c0_high_mhz = $&ugf_mhz_c0_high"
echo "loop_gain_c0_high_db = $&gain_low_db_c0_high"
echo "phase_margin_c3_low_deg = $&margin_c3_low"
echo "ugf_c3_low_mhz = $&ugf_mhz_c3_low"
echo "loop_gain_c3_low_db = $&gain_low_db_c3_low"
echo "phase_margin_c3_mid_deg = $&margin_c3_mid"
echo "ugf_c3_mid_mhz = $&ugf_mhz_c3_mid"
echo "loop_gain_c3_mid_db = $&gain_low_db_c3_mid"
echo "phase_margin_c3_high_deg = $&margin_c3_high"
echo "ugf_c3_high_mhz = $&ugf_mhz_c3_high"
echo "loop_gain_c3_high_db = $&gain_low_db_c3_high"
echo "phase_margin_c7_low_deg = $&margin_c7_low"
echo "ugf_c7_low_mhz = $&ugf_mhz_c7_low"
echo "loop_gain_c7_low_db = $&gain_low_db_c7_low"
echo "phase_margin_c7_mid_deg = $&margin_c7_mid"
echo "ugf_c7_mid_mhz = $&ugf_mhz_c7_mid"
echo "loop_gain_c7_mid_db = $&gain_low_db_c7_mid"
echo "phase_margin_c7_high_deg = $&margin_c7_high"
echo "ugf_c7_high_mhz = $&ugf_mhz_c7_high"
echo "loop_gain_c7_high_db = $&gain_low_db_c7_high"
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_min_mhz = $&ugf_min_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"
echo "loop_gain_min_db = $&loop_gain_min_db"
.endc

.end
