dtc delay against code, counting order and bit-reversed order
.include circuits/dtc.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The code is applied 2 ns after each input edge in counting order, after the slowest
* output edge while in is still high. In bit-reversed order it is applied 0.8 ns before
* the next input edge, while in is low.
* The input runs at 200 MHz instead of the reference's 125 MHz to shorten the run. That
* still leaves in high 0.5 ns past the counting-order change and low 1.7 ns before the
* bit-reversed one, against the 1 ns the bank takes to reset.
.param period=5n first=4n
.param order=0
.param change=2n

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* divider clock with real edges
vclk clk_b 0 pulse({vdd} 0 {first - 30p} 50p 50p {period/2 - 50p} {period})
xclk in clk_b vddd 0 sg13g2_inv_2

* code bits: counting order doubles the period from bit 0 up, bit-reversed order from bit 7 down
vb0 bit0 0 pulse(0 {vdd} {first - period + change + (order == 0 ? 1 : 128) * period} 50p 50p {(order == 0 ? 1 : 128) * period - 50p} {(order == 0 ? 2 : 256) * period})
vb1 bit1 0 pulse(0 {vdd} {first - period + change + (order == 0 ? 2 : 64) * period} 50p 50p {(order == 0 ? 2 : 64) * period - 50p} {(order == 0 ? 4 : 128) * period})
vb2 bit2 0 pulse(0 {vdd} {first - period + change + (order == 0 ? 4 : 32) * period} 50p 50p {(order == 0 ? 4 : 32) * period - 50p} {(order == 0 ? 8 : 64) * period})
vb3 bit3 0 pulse(0 {vdd} {first - period + change + (order == 0 ? 8 : 16) * period} 50p 50p {(order == 0 ? 8 : 16) * period - 50p} {(order == 0 ? 16 : 32) * period})
vb4 bit4 0 pulse(0 {vdd} {first - period + change + (order == 0 ? 16 : 8) * period} 50p 50p {(order == 0 ? 16 : 8) * period - 50p} {(order == 0 ? 32 : 16) * period})
vb5 bit5 0 pulse(0 {vdd} {first - period + change + (order == 0 ? 32 : 4) * period} 50p 50p {(order == 0 ? 32 : 4) * period - 50p} {(order == 0 ? 64 : 8) * period})
vb6 bit6 0 pulse(0 {vdd} {first - period + change + (order == 0 ? 64 : 2) * period} 50p 50p {(order == 0 ? 64 : 2) * period - 50p} {(order == 0 ? 128 : 4) * period})
vb7 bit7 0 pulse(0 {vdd} {first - period + change + (order == 0 ? 128 : 1) * period} 50p 50p {(order == 0 ? 128 : 1) * period - 50p} {(order == 0 ? 256 : 2) * period})
xbuf0 code0 bit0 vddd 0 sg13g2_buf_1
xbuf1 code1 bit1 vddd 0 sg13g2_buf_1
xbuf2 code2 bit2 vddd 0 sg13g2_buf_1
xbuf3 code3 bit3 vddd 0 sg13g2_buf_1
xbuf4 code4 bit4 vddd 0 sg13g2_buf_1
xbuf5 code5 bit5 vddd 0 sg13g2_buf_1
xbuf6 code6 bit6 vddd 0 sg13g2_buf_1
xbuf7 code7 bit7 vddd 0 sg13g2_buf_1

xdut in out code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc

* phase detector, detector and logic clock inputs
cw_out out 0 20f
xload_pfd load_pfd out vddd 0 sg13g2_inv_1
xload_bbpd load_bbpd out vddd 0 sg13g2_inv_1

.option method=trap

.control
set noaskquit
set num_threads=1
setplot const
let seq = vector(256)
let rev = vector(256)

* counting order
* A control-mode meas hands its result on with seven digits, so each delay is measured as one
* trig-targ interval. Two edge times near 2 us would each be rounded to 1 ps.
save in out vdda
tran 1p 1281.5n 0 10p
let half = v(vdda)[0] / 2
let k = 0
while k < 256
  let edge = k + 1
  meas tran delay trig v(in) val=$&half rise=$&edge targ v(out) val=$&half rise=$&edge > /dev/null
  let seq[k] = delay
  let k = k + 1
end

* bit-reversed order
alterparam order=1
alterparam change=4.2n
reset
save in out vdda
tran 1p 1281.5n 0 10p
let half = v(vdda)[0] / 2
let k = 0
while k < 256
  let edge = k + 1
  meas tran delay trig v(in) val=$&half rise=$&edge targ v(out) val=$&half rise=$&edge > /dev/null
  let code = 0
  let bit = 0
  while bit < 8
    let code = code + 2^(7 - bit) * (floor(k / 2^bit) - 2 * floor(k / 2^(bit + 1)))
    let bit = bit + 1
  end
  let rev[code] = delay
  let k = k + 1
end

* figures, end-point fit
let step = (seq[255] - seq[0]) / 255
let inl_worst = 0
let dnl_worst = 0
let history_worst = 0
echo "code delay_s" > dtc_delay.txt
let k = 0
while k < 256
  let delay = seq[k]
  echo "$&k $&delay" >> dtc_delay.txt
  let inl = abs(seq[k] - seq[0] - k * step) / step
  if inl > inl_worst
    let inl_worst = inl
  end
  if k > 0
    let dnl = abs(seq[k] - seq[k - 1] - step) / step
    if dnl > dnl_worst
      let dnl_worst = dnl
    end
  end
  let history = abs(seq[k] - rev[k])
  if history > history_worst
    let history_worst = history
  end
  let k = k + 1
end
let full_scale_ps = (seq[255] - seq[0]) * 1e12
let lsb_ps = step * 1e12
let offset_ps = seq[0] * 1e12
let history_ps = history_worst * 1e12
echo "full_scale_ps = $&full_scale_ps"
echo "lsb_ps = $&lsb_ps"
echo "offset_ps = $&offset_ps"
echo "inl_lsb = $&inl_worst"
echo "dnl_lsb = $&dnl_worst"
echo "history_ps = $&history_ps"
.endc
.end
