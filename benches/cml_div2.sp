cml_div2 testbench: division at the band edges in both oscillator modes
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

* divider and its next stage
vground vss 0 0
xdiv tank_p tank_n div_p div_n ibias_div vdda vss cml_div2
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
set num_threads=1

* terminals of each thin-oxide device, drain gate source bulk
set lv_drain = ( ibias_div xdiv.m_track xdiv.m_hold xdiv.m_q xdiv.m_qb xdiv.m_q xdiv.m_qb xdiv.s_track xdiv.s_hold div_p div_n div_p div_n )
set lv_gate = ( ibias_div xdiv.clk_p xdiv.clk_n div_p div_n xdiv.m_qb xdiv.m_q xdiv.clk_n xdiv.clk_p xdiv.m_qb xdiv.m_q div_n div_p )
set lv_source = ( vss vss vss xdiv.m_track xdiv.m_track xdiv.m_hold xdiv.m_hold vss vss xdiv.s_track xdiv.s_track xdiv.s_hold xdiv.s_hold )

let all_ok = 1
let cases = 0
let ok = 0
let stress = 0
let gate_max = 0

* The low swing, 0.09 V a side or 0.36 V differential peak to peak, is a quarter below the smallest
* low-power tank swing at the slow corner (0.49 V in band 15 at 0.25 V, while the tank still grows).
foreach amp 0.78 0.09
  let amplitude = $amp
  if amplitude gt 0.5
    set mode = full
  else
    set mode = low
  end

  foreach fmhz 3400 3700 4000
    * A failed run must not leave the previous case's vectors behind, so the plots are cleared.
    destroy all
    let ok = 0
    alterparam amp = $amp
    alterparam fmhz = $fmhz
    reset
    tran 5p 8n

    * output period over eight cycles
    let vout = v(div_p)-v(div_n)
    meas tran t_first when vout=0 rise=1 from=2n
    meas tran t_last when vout=0 rise=9 from=2n
    let fout = 8/(t_last-t_first)
    let ratio = 2*fout/($fmhz*1e6)

    * swing and supply
    meas tran out_max max vout from=2n to=8n
    meas tran out_min min vout from=2n to=8n
    meas tran supply_current avg i(vsupply_a) from=2n to=8n
    let swing = out_max-out_min
    let power = -1e3*supply_current*v(vdda)[0]
    let ok = (abs(ratio-1) lt 1e-3) and (swing gt 0.3)
    let all_ok = all_ok and ok
    let cases = cases+(swing ge 0)

    * thin-oxide stress on the clock pairs
    let gate_p = vecmax(abs(v(xdiv.clk_p)))
    let gate_n = vecmax(abs(v(xdiv.clk_n)))
    let gate_drain = vecmax(abs(v(xdiv.clk_p)-v(xdiv.m_track)))
    let gate_drain = max(gate_drain, vecmax(abs(v(xdiv.clk_p)-v(xdiv.s_hold))))
    let gate_drain = max(gate_drain, vecmax(abs(v(xdiv.clk_n)-v(xdiv.m_hold))))
    let gate_drain = max(gate_drain, vecmax(abs(v(xdiv.clk_n)-v(xdiv.s_track))))
    let gate_max = max(gate_max, max(gate_p, gate_n))
    let stress = max(stress, max(gate_max, gate_drain))
    let stress = max(stress, vecmax(v(vdda)))

    * every terminal pair of every device, bulk at vss
    set count = $#lv_drain
    let k = 1
    while k <= $count
      set nd = $lv_drain[$&k]
      set ng = $lv_gate[$&k]
      set ns = $lv_source[$&k]
      let vd = v($nd)
      let vg = v($ng)
      let vs = v($ns)
      let vb = v(vss)
      let worst = max(vecmax(abs(vd-vg)), vecmax(abs(vd-vs)))
      let worst = max(worst, max(vecmax(abs(vd-vb)), vecmax(abs(vg-vs))))
      let worst = max(worst, max(vecmax(abs(vg-vb)), vecmax(abs(vs-vb))))
      let stress = max(stress, worst)
      let k = k+1
    end

    let fout_ghz = fout/1e9
    echo "ok_{$mode}_{$fmhz} = $&ok"
    echo "fout_{$mode}_{$fmhz}_ghz = $&fout_ghz"
    echo "swing_{$mode}_{$fmhz}_vpp = $&swing"
    if $fmhz eq 3700
      let current = -1e3*supply_current
      echo "current_{$mode}_ma = $&current"
      echo "power_{$mode}_mw = $&power"
    end
  end
end

let all_ok = all_ok and (cases eq 6)
echo "div_ok = $&all_ok"
echo "clk_gate_max_v = $&gate_max"
echo "lv_stress_v = $&stress"
.endc

.end
