bbpd decision threshold, trim range, resolve time and output hold

.include ../circuits/bbpd.spice
.include sg13g2_stdcell.spice

.param code=16 o1=0 o2=0 o3=0 o4=0
.param t0=1n per=8n tr=40p
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

vdd vddd 0 {vdd}
vhalf half 0 {vdd/2}

* reference and divider edges through kit buffers
vref_source ref_source 0 pulse(0 {vdd} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vdiv_source div_source 0 pwl(0 0
+ {t0+o1-tr/2} 0 {t0+o1+tr/2} {vdd} {t0+o1+per/2-tr/2} {vdd} {t0+o1+per/2+tr/2} 0
+ {t0+per+o2-tr/2} 0 {t0+per+o2+tr/2} {vdd} {t0+per+o2+per/2-tr/2} {vdd} {t0+per+o2+per/2+tr/2} 0
+ {t0+2*per+o3-tr/2} 0 {t0+2*per+o3+tr/2} {vdd} {t0+2*per+o3+per/2-tr/2} {vdd} {t0+2*per+o3+per/2+tr/2} 0
+ {t0+3*per+o4-tr/2} 0 {t0+3*per+o4+tr/2} {vdd} {t0+3*per+o4+per/2-tr/2} {vdd} {t0+3*per+o4+per/2+tr/2} 0)
xref_drive ref ref_source vddd 0 sg13g2_buf_4
xdiv_drive div div_source vddd 0 sg13g2_buf_4

* trim code from kit buffers
vtrim0 trim_source0 0 {vdd*b0}
vtrim1 trim_source1 0 {vdd*b1}
vtrim2 trim_source2 0 {vdd*b2}
vtrim3 trim_source3 0 {vdd*b3}
vtrim4 trim_source4 0 {vdd*b4}
xtrim0 trim0 trim_source0 vddd 0 sg13g2_buf_1
xtrim1 trim1 trim_source1 vddd 0 sg13g2_buf_1
xtrim2 trim2 trim_source2 vddd 0 sg13g2_buf_1
xtrim3 trim3 trim_source3 vddd 0 sg13g2_buf_1
xtrim4 trim4 trim_source4 vddd 0 sg13g2_buf_1

xdut ref div early trim0 trim1 trim2 trim3 trim4 vddd 0 bbpd
xearly_load early_q early_q_b div early vddd vddd 0 sg13g2_dfrbp_1
cw_early early 0 5f ; route to the logic

.option method=trap

.control
set num_threads=1

* threshold at trims 16, 0 and 31 by bisection
foreach code 16 0 31
  setplot const
  let low = -60e-12
  let high = 60e-12
  alterparam code=$code
  repeat 15
    setplot const
    let middle = (low + high)/2
    alterparam o1=$&middle
    reset
    tran 10p 2n
    meas tran verdict find v(xdut.decision) at=1.9n
    meas tran supply find v(vddd) at=1.9n
    let ratio = verdict/supply
    set ratio = $&ratio
    destroy all
    setplot const
    if $ratio > 0.5
      let low = middle
    else
      let high = middle
    end
  end
  let threshold_$code = (low + high)/2
end

* every offset of the sweep on the right side
let sweep_errors = 0
foreach code 16 0 31
  alterparam code=$code
  let offset = -20e-12
  repeat 41
    setplot const
    alterparam o1=$&offset
    reset
    tran 10p 2n
    meas tran verdict find v(xdut.decision) at=1.9n
    meas tran supply find v(vddd) at=1.9n
    let ratio = verdict/supply
    set ratio = $&ratio
    destroy all
    setplot const
    let expected = offset lt threshold_$code
    if $ratio > 0.5
      let got = 1
    else
      let got = 0
    end
    if got ne expected
      let sweep_errors = sweep_errors + 1
    end
    let offset = offset + 1e-12
  end
end

* resolve time one picosecond from the threshold
alterparam code=16
let resolve = 0
foreach side 1 -1
  setplot const
  let first = -40e-12*$side
  let second = threshold_16 + 1e-12*$side
  alterparam o1=$&first
  alterparam o2=$&second
  reset
  tran 10p 10n
  meas tran ref_edge when v(ref)=v(half) rise=2
  meas tran decided when v(xdut.decision)=v(half) cross=1 td=8.5n
  let took = decided - ref_edge
  set took = $&took
  destroy all
  setplot const
  if $took > resolve
    let resolve = $took
  end
end

* output held across the next divider edge
setplot const
let late = threshold_16 + 10e-12
let early_by = threshold_16 - 10e-12
alterparam o1=$&late
alterparam o2=$&early_by
alterparam o3=$&late
alterparam o4=$&early_by
reset
tran 10p 34n
meas tran div2 when v(div)=v(half) rise=2
meas tran div3 when v(div)=v(half) rise=3
meas tran div4 when v(div)=v(half) rise=4
meas tran turn2 when v(early)=v(half) rise=1 td=10n
meas tran turn3 when v(early)=v(half) fall=1 td=18n
meas tran turn4 when v(early)=v(half) rise=1 td=26n
meas tran captured3 find v(early_q) at={div3+0.5n}
let margin_hold = min(min(turn2 - div2, turn3 - div3), turn4 - div4)
let margin_setup = min(turn2 - div3, turn3 - div4)
print turn2 div2
.endc

.end
