icefield-sampler oscillator swing and current over the dac code, both modes
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param mode=0 code=40 control=0.6
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

.include ../circuits/vco.spice
.include ../circuits/cml_div2.spice
.include coil.spice

.option method=trap

* supplies, the divider on its own so that the oscillator's current is read alone
vsupply_a vdda 0 {vdd}
vsupply_divider vdda_divider 0 {vdd}
vground vss 0 0

* band 8 at mid control
vcontrol vctrl vss {control}
vband0 band0 vss 0
vband1 band1 vss 0
vband2 band2 vss 0
vband3 band3 vss {vdd}
vmode lowpower vss {mode*vdd}
vidac0 idac0 vss {b0*vdd}
vidac1 idac1 vss {b1*vdd}
vidac2 idac2 vss {b2*vdd}
vidac3 idac3 vss {b3*vdd}
vidac4 idac4 vss {b4*vdd}
vidac5 idac5 vss {b5*vdd}

xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda vss vco
xcoil tank_p tank_n tank_ct coil

* divider load with the 50 ua that the bias block sources
xdivider tank_p tank_n divider_p divider_n ibias_div vdda_divider vss cml_div2
idivider_bias vdda_divider ibias_div 50u
cw_divider_p divider_p vss 6f
cw_divider_n divider_n vss 6f
.nodeset v(xdivider.clk_p)=0.5 v(xdivider.clk_n)=0.5
.ic v(xdivider.m_q)=1.1 v(xdivider.m_qb)=0.8 v(divider_p)=0.8 v(divider_n)=1.1

ikick tank_n tank_p pulse(0 5m 0 10p 10p 50p 1)

.control
set num_threads=1

foreach level 0 1
  alterparam mode=$level
  foreach dac 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63
    alterparam code=$dac
    reset
    tran 5p 14n 0 5p
    let vdiff = v(tank_p) - v(tank_n)
    meas tran swing_early pp vdiff from=10n to=12n
    meas tran swing pp vdiff from=12n to=14n
    meas tran supply avg i(vsupply_a) from=12n to=14n
    meas tran centre avg v(tank_ct) from=12n to=14n
    meas tran bottom_p min v(tank_p) from=12n to=14n
    meas tran bottom_n min v(tank_n) from=12n to=14n
    meas tran divided pp v(divider_p) from=12n to=14n
    let current_ma = -supply*1000
    let bottom = min(bottom_p, bottom_n)
    let settled = swing/swing_early
    echo "mode $level code $dac current_ma $&current_ma swing_v $&swing settled $&settled centre_v $&centre bottom_v $&bottom divider_pp_v $&divided"
    destroy all
  end
end
.endc

.end
