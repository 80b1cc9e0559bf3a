loop filter transimpedance: zero, poles and impedance at 1 MHz
.include ../circuits/charge_pump.spice
.include ../circuits/bias.spice
.include ../circuits/loop_filter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
ibias vdda ibias 50u

* hold level from the bias block at mid-rail, with the pump's pre switch open
xbias_en bias_en vdda 0 sg13g2_tiehi
xbias_level bias_level vdda 0 sg13g2_tielo
xbias bias_en bias_level bias_level bias_cp bias_div bias_buf pre_ref vdda 0 bias
xbias_cp bias_cp bias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_div bias_div bias_div 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbias_buf bias_buf bias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* idle pump on the filter input, so that its output capacitance is part of the impedance
vup up 0 0
vup_b up_b 0 {vdd}
vdn dn 0 0
vdn_b dn_b 0 {vdd}
xtrim_hi trim_hi vdda 0 sg13g2_tiehi
xtrim_lo trim_lo vdda 0 sg13g2_tielo
xcp up up_b dn dn_b in ibias trim_lo pre_ref trim_hi trim_hi trim_lo vdda 0 charge_pump

* stimulus: 1 A ac into the input, and a 1 Gohm path that only sets the dc level
iac 0 in dc 0 ac 1
rdc in hold 1g
vhold hold 0 0.6

xdut in out 0 loop_filter
cload_vctrl out 0 0.1p  ; oscillator control input

.control
ac dec 50 1k 1g
let zero_phase = ph(v(xdut.zero) / v(in))
let corner_phase = ph(v(out) / v(in))
let z_phase = ph(v(out))
let z_mag = mag(v(out))
meas ac zero_hz when zero_phase=-0.785398 fall=1
meas ac r3c3_pole_hz when corner_phase=-0.785398 fall=1
meas ac ripple_pole_hz when z_phase=-0.785398 fall=1
meas ac z_1mhz find z_mag at=1meg
meas ac phase_1mhz find z_phase at=1meg
meas ac z_10khz find z_mag at=10k
meas ac z_125mhz find z_mag at=125meg
let zero_khz = zero_hz / 1e3
let ripple_pole_mhz = ripple_pole_hz / 1e6
let r3c3_pole_mhz = r3c3_pole_hz / 1e6
let z_1mhz_kohm = z_1mhz / 1e3
let phase_1mhz_deg = phase_1mhz * 180 / pi
let ctotal_pf = 1e12 / (2 * pi * 1e4 * z_10khz)
let z_125mhz_ohm = z_125mhz
echo "zero_khz = $&zero_khz"
echo "ripple_pole_mhz = $&ripple_pole_mhz"
echo "r3c3_pole_mhz = $&r3c3_pole_mhz"
echo "z_1mhz_kohm = $&z_1mhz_kohm"
echo "phase_1mhz_deg = $&phase_1mhz_deg"
echo "ctotal_pf = $&ctotal_pf"
echo "z_125mhz_ohm = $&z_125mhz_ohm"
.endc

.end
