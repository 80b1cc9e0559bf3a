icefield-sampler band drift, one bank code and its neighbours at 0.6 v
.param lowpower=0 band=8 control=0.6
.csparam centre={band}

* current code of each mode, as the logic will set it
.param full_code=40 low_code=56
.param code={lowpower*low_code + (1 - lowpower)*full_code}
.param d0={code-2*floor(code/2)} d1={floor(code/2)-2*floor(code/4)} d2={floor(code/4)-2*floor(code/8)}
.param d3={floor(code/8)-2*floor(code/16)} d4={floor(code/16)-2*floor(code/32)} d5={floor(code/32)-2*floor(code/64)}
.param bit0=0 bit1=0 bit2=0 bit3=0

.include ../circuits/vco.spice
.include ../circuits/cml_div2.spice
.include coil.spice

.option method=trap

* supplies
vsupply_a vdda 0 {vdd}
vground vss 0 0

* static controls
vcontrol vctrl vss {control}
vbit0 band0 vss {bit0*vdd}
vbit1 band1 vss {bit1*vdd}
vbit2 band2 vss {bit2*vdd}
vbit3 band3 vss {bit3*vdd}
vmode lowpower vss {lowpower*vdd}
vdac0 idac0 vss {d0*vdd}
vdac1 idac1 vss {d1*vdd}
vdac2 idac2 vss {d2*vdd}
vdac3 idac3 vss {d3*vdd}
vdac4 idac4 vss {d4*vdd}
vdac5 idac5 vss {d5*vdd}

xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda vss vco
xcoil tank_p tank_n tank_ct coil

* divider load, fed the 50 ua that the bias block sources
vsupply_divider vdda_divider 0 {vdd}
xdivider tank_p tank_n divider_p divider_n ibias_div vdda_divider vss cml_div2
idivider_bias vdda_divider ibias_div 50u
cw_divider_p divider_p vss 6f
cw_divider_n divider_n vss 6f
.nodeset v(xdivider.clk_p)=0.5 v(xdivider.clk_n)=0.5
.ic v(xdivider.m_q)=1.1 v(xdivider.m_qb)=0.8 v(divider_p)=0.8 v(divider_n)=1.1

* A 0.3 pc kick, a bench stimulus outside the cell, starts each run below the settled amplitude.
ikick tank_n tank_p pulse(0 5m 0 10p 10p 50p 1)

.control
set num_threads=1

foreach offset -1 0 1
  let code = centre + $offset
  if $offset < 0
    set side = above
  end
  if $offset = 0
    set side = centre
  end
  if $offset > 0
    set side = below
  end
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  tran 4.9p 7.6n 0 4.9p

  * frequency from 12 periods, refused below the swing floor or while the swing still moves
  let vdiff = v(tank_p) - v(tank_n)
  meas tran swing_early pp vdiff from=4.6n to=6.1n
  meas tran swing pp vdiff from=6.1n to=7.6n
  if swing < 0.1 | swing < 0.97*swing_early
    echo "dead_$side = 1"
  else
    meas tran first when vdiff=0 rise=1 td=3.5n
    meas tran last when vdiff=0 rise=13 td=3.5n
    let freq = 12/(last - first)/1e9
    echo "f_ghz_$side = $&freq"
    echo "swing_v_$side = $&swing"
  end
  destroy
end
.endc

.end
