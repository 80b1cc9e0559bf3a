bbpd decision threshold, trim range, resolve time and output hold

.include ../circuits/bbpd.spice
.include sg13g2_stdcell.spice

.param code=32 start=0 step=0
.param t0=1n per=8n tr=40p div_high={per/2}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

vdd vddd 0 {vdd}
vhalf half 0 {vdd/2}

* reference and divider edges through kit buffers
vref_source ref_source 0 pulse(0 {vdd} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
vdiv_source div_source 0 pulse(0 {vdd} {t0+start-tr/2} {tr} {tr} {div_high-tr} {per+step})
xref_drive ref ref_source vddd 0 sg13g2_buf_4
xdiv_drive div div_source vddd 0 sg13g2_buf_4

* trim code from kit buffers
vtrim0 trim_source0 0 {vdd*b0}
vtrim1 trim_source1 0 {vdd*b1}
vtrim2 trim_source2 0 {vdd*b2}
vtrim3 trim_source3 0 {vdd*b3}
vtrim4 trim_source4 0 {vdd*b4}
vtrim5 trim_source5 0 {vdd*b5}
xtrim0 trim0 trim_source0 vddd 0 sg13g2_buf_1
xtrim1 trim1 trim_source1 vddd 0 sg13g2_buf_1
xtrim2 trim2 trim_source2 vddd 0 sg13g2_buf_1
xtrim3 trim3 trim_source3 vddd 0 sg13g2_buf_1
xtrim4 trim4 trim_source4 vddd 0 sg13g2_buf_1
xtrim5 trim5 trim_source5 vddd 0 sg13g2_buf_1

xdut ref div early trim0 trim1 trim2 trim3 trim4 trim5 vddd 0 bbpd

* logic input that samples early on the divider edge
xcapture early_q early_q_b div early vddd vddd 0 sg13g2_dfrbp_1

.option method=trap trtol=1 noinit

.control
set num_threads=1
save xdut.decision vddd ref half div early early_q

* coarse sweep in 1.5 ps steps, the divider period 1.5 ps longer than the reference
* The sweep spans 60 ps, so the ends of the trim are found for steps from 0.3 to 1.7 ps. It only
* finds the bracket, from decisions read 0.9 ns after each edge, so it takes steps of up to 300 ps
* between edges. The bisection below keeps 30 ps, which sets the threshold.
let sweep_errors = 0
foreach code 32 0 63
  setplot const
  alterparam code=$code
  let center = ($code - 32)*1e-12
  let first = center - 21*1.5e-12
  alterparam start=$&first
  alterparam step=1.5e-12
  reset
  tran 10p 330n 0 300p
  let ones = 0
  let turns = 0
  let previous = -1
  let k = 1
  repeat 41
    let at = 1n + k*8n + 0.9n
    meas tran verdict find v(xdut.decision) at=$&at
    meas tran supply find v(vddd) at=$&at
    let got = verdict gt supply/2
    let ones = ones + got
    if previous ge 0
      let turns = turns + (got ne previous)
    end
    let previous = got
    let k = k + 1
  end
  set ones = $&ones
  set turns = $&turns
  destroy all
  setplot const
  let sweep_errors = sweep_errors + abs($turns - 1)
  let low = center - 20.5*1.5e-12 + $ones*1.5e-12 - 2e-12

* bisection between two-cycle runs, the first cycle setting the sampler history
  let high = low + 4e-12
  let bracket_low = low
  let bracket_high = high
  alterparam step=0
  repeat 9
    setplot const
    let middle = (low + high)/2
    alterparam start=$&middle
    reset
    tran 10p 9.9n 0 30p
    meas tran verdict find v(xdut.decision) at=9.9n
    meas tran supply find v(vddd) at=9.9n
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
  let sweep_errors = sweep_errors + (high - bracket_low lt 0.02e-12) + (bracket_high - low lt 0.02e-12)
end

* resolve time one picosecond either side of the threshold
alterparam code=32
let resolve = 0
foreach side 1 -1
  setplot const
  let first = -40e-12*$side
  let second = threshold_32 + 1e-12*$side
  let change = second - first
  alterparam start=$&first
  alterparam step=$&change
  reset
  tran 10p 10n 0 30p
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

* early held across the next divider edge, for a rising and a falling decision
let hold_least = 1
let setup_least = 1
let held = 1
foreach side 1 -1
  setplot const
  let first = threshold_32 + 10e-12*$side
  let change = -20e-12*$side
  alterparam start=$&first
  alterparam step=$&change
  reset
  tran 10p 26n 0 30p
  meas tran div2 when v(div)=v(half) rise=2
  meas tran div3 when v(div)=v(half) rise=3
  meas tran turn when v(early)=v(half) cross=1 td=10n
  let at = div2 + 0.5n
  meas tran before find v(early_q) at=$&at
  let at = div3 + 0.5n
  meas tran after find v(early_q) at=$&at
  meas tran supply find v(vddd) at=20n
  let hold = turn - div2
  let setup = div3 - turn
  let right = (abs(before - supply*(1 - $side)/2) lt supply/4) and (abs(after - supply*(1 + $side)/2) lt supply/4)
  set hold = $&hold
  set setup = $&setup
  set right = $&right
  destroy all
  setplot const
  if $hold < hold_least
    let hold_least = $hold
  end
  if $setup < setup_least
    let setup_least = $setup
  end
  if $right < 0.5
    let held = 0
  end
end

* figures
let offset_ps = threshold_32*1e12
let threshold_trim0_ps = threshold_0*1e12
let threshold_trim63_ps = threshold_63*1e12
let trim_range_ps = (threshold_63 - threshold_0)*1e12
let trim_step_ps = trim_range_ps/63
let trim_reach_ps = min(-threshold_0, threshold_63)*1e12
let resolve_ps = resolve*1e12
let early_hold_ns = hold_least*1e9
let early_setup_ns = setup_least*1e9
let early_holds = held
print offset_ps threshold_trim0_ps threshold_trim63_ps trim_range_ps trim_step_ps trim_reach_ps sweep_errors
print resolve_ps early_hold_ns early_setup_ns early_holds
.endc

.end
