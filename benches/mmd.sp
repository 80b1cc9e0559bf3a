mmd testbench, swallow sequence at 1.89 GHz and toggle margin at 2.27 GHz
.include ../circuits/mmd.spice
.include ../circuits/dtc.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

.param fclk=1.89g
.param tclk={1/fclk}
.param tstart=0.2n

* swallow change times, in clock cycles after the clk edge that raises out
* early and late put a change just after 0.3 ns and just before 6.5 ns from the out edge at 1.89 GHz.
.param early=0.8
.param late=12.3
.func tchange(cycles, offset) {tstart + (1 + cycles + offset)*tclk}

* supplies
vddd vddd 0 {vdd}
vddd_main vddd_main 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* clock, 40 ps edges into a kit inverter for each divider
vclock clock_source 0 pulse({vdd} 0 {tstart} 40p 40p {tclk/2-40p} {tclk})
xclock_main clk clock_source vddd vss sg13g2_inv_4
xclock_a clk_a clock_source vddd vss sg13g2_inv_4
xclock_b clk_b clock_source vddd vss sg13g2_inv_4

* swallow sequence 0 1 2 2 0 1 1 0 2 1, changes alternate early and late in the window
vswallow0 swallow0_source 0 pwl(0 0
+ {tchange(0, early)} 0 {tchange(0, early)+40p} {vdd}
+ {tchange(14, late)} {vdd} {tchange(14, late)+40p} 0
+ {tchange(61, late)} 0 {tchange(61, late)+40p} {vdd}
+ {tchange(90, early)} {vdd} {tchange(90, early)+40p} 0
+ {tchange(119, early)} 0 {tchange(119, early)+40p} {vdd})
vswallow1 swallow1_source 0 pwl(0 0
+ {tchange(14, late)} 0 {tchange(14, late)+40p} {vdd}
+ {tchange(45, early)} {vdd} {tchange(45, early)+40p} 0
+ {tchange(105, late)} 0 {tchange(105, late)+40p} {vdd}
+ {tchange(119, early)} {vdd} {tchange(119, early)+40p} 0)
xbuffer0 swallow0 swallow0_source vddd vss sg13g2_buf_1
xbuffer1 swallow1 swallow1_source vddd vss sg13g2_buf_1

* divider under test, started in a known state so the sequence lines up
xmain clk swallow0 swallow1 out vddd_main vss mmd
cw_out out vss 5f $ route to the delay line, as in the top
xtie_code code_low vddd vss sg13g2_tielo
xdtc out div_clk code_low code_low code_low code_low code_low code_low code_low code_low vdda vss dtc
cw_div_clk div_clk vss 12f $ detector inputs and route, estimated
.ic v(xmain.q1_n)={vdd} v(xmain.q2)={vdd} v(xmain.j1)=0 v(xmain.j2_n)={vdd} v(xmain.j3)=0 v(xmain.j4_n)={vdd}
+ v(xmain.slave0)={vdd} v(xmain.slave1)={vdd} v(xmain.out_n)={vdd} v(out)=0

* start-up copies at static swallow 1 and 2, each loaded by an estimate of the delay line input
* Copy a starts with both prescaler flops set, copy b from an unused counter state.
xtie_high_a swallow_high_a vddd vss sg13g2_tiehi
xtie_low_a swallow_low_a vddd vss sg13g2_tielo
xtie_high_b swallow_high_b vddd vss sg13g2_tiehi
xtie_low_b swallow_low_b vddd vss sg13g2_tielo
xcopy_a clk_a swallow_high_a swallow_low_a out_a vddd vss mmd
xcopy_b clk_b swallow_low_b swallow_high_b out_b vddd vss mmd
c_load_a out_a vss 15f
c_load_b out_b vss 15f
.ic v(xcopy_a.q1_n)=0 v(xcopy_a.q2)={vdd} v(xcopy_a.j1)={vdd} v(xcopy_a.j2_n)={vdd} v(xcopy_a.j3)=0 v(xcopy_a.j4_n)=0
+ v(xcopy_a.slave0)=0 v(xcopy_a.slave1)=0 v(xcopy_a.out_n)={vdd}
+ v(xcopy_b.q1_n)={vdd} v(xcopy_b.q2)={vdd} v(xcopy_b.j1)={vdd} v(xcopy_b.j2_n)={vdd} v(xcopy_b.j3)={vdd} v(xcopy_b.j4_n)={vdd}
+ v(xcopy_b.slave0)={vdd} v(xcopy_b.slave1)={vdd} v(xcopy_b.out_n)=0

.control
set num_threads=1
save clk out out_a out_b swallow0 swallow1 vddd vddd_main#branch
compose expected values 14 15 16 16 14 15 15 14 16 15
compose static_expected values 15 16

* first run at the loop's top frequency, second at 20 % above it, each for eleven output edges
* The step limit is half the 40 ps clock edge, enough for cycle counts. The delay figures read
* 1 to 2 ps later than with a 10 ps limit.
set pass = 1
repeat 2
  if $pass = 1
    tran 20p 82n 0 20p
  else
    alterparam fclk=2.27g
    reset
    tran 17.6p 69n 0 17.6p
  end
  let half = v(vddd)[0]/2
  meas tran clock_first when v(clk)=$&half rise=10
  meas tran clock_last when v(clk)=$&half rise=110
  let period = (clock_last - clock_first)/100

  * sequence periods
  let edges = vector(11)
  let errors = 0
  let k = 0
  while k < 11
    let edge_time = -1
    let r = k + 1
    meas tran edge_time when v(out)=$&half rise=$&r
    let edges[k] = edge_time
    if edge_time < 0
      let errors = errors + 1
    end
    let k = k + 1
  end
  let k = 0
  while k < 10
    let cycles = (edges[k+1] - edges[k])/period
    if abs(cycles - expected[k]) > 0.25
      let errors = errors + 1
    end
    let k = k + 1
  end

  * start-up copies, from their third rising edge on
  let startup_errors = 0
  let copy = 0
  while copy < 2
    if copy = 0
      let node = v(out_a)
    else
      let node = v(out_b)
    end
    let r = 3
    while r < 8
      let first = -1
      let second = -1
      let r_next = r + 1
      meas tran first when node=$&half rise=$&r
      meas tran second when node=$&half rise=$&r_next
      if first < 0 or second < 0
        let startup_errors = startup_errors + 1
      else
        if abs((second - first)/period - static_expected[copy]) > 0.25
          let startup_errors = startup_errors + 1
        end
      end
      let r = r + 1
    end
    let copy = copy + 1
  end

  if $pass = 1
    echo "count_error = $&errors"
    echo "startup_error = $&startup_errors"

    * output timing at the fourth rising edge
    let out_rise = edges[3]
    let from_time = out_rise - 0.9*period
    meas tran clock_rise when v(clk)=$&half rise=1 from=$&from_time
    meas tran out_fall when v(out)=$&half fall=1 from=$&out_rise
    let from_time = out_fall - 0.9*period
    meas tran clock_rise_fall when v(clk)=$&half rise=1 from=$&from_time
    let delay_rise = (out_rise - clock_rise)*1e12
    let delay_fall = (out_fall - clock_rise_fall)*1e12
    let high_time = (out_fall - out_rise)*1e9
    let high_cycles = (out_fall - out_rise)/period
    echo "delay_rise_ps = $&delay_rise"
    echo "delay_fall_ps = $&delay_fall"
    echo "high_time_ns = $&high_time"
    echo "high_cycles = $&high_cycles"

    * swallow changes at the pins, measured from the last out rising edge
    let early_min = 1
    let late_max = 0
    let bit = 0
    while bit < 2
      if bit = 0
        let node = v(swallow0)
        let changes = 5
      else
        let node = v(swallow1)
        let changes = 4
      end
      let c = 1
      while c <= changes
        let change_time = -1
        meas tran change_time when node=$&half cross=$&c
        let since = -1
        let k = 0
        while k < 11
          if edges[k] < change_time
            let since = change_time - edges[k]
          end
          let k = k + 1
        end
        if since < 3.5e-9
          if since < early_min
            let early_min = since
          end
        else
          if since > late_max
            let late_max = since
          end
        end
        let c = c + 1
      end
      let bit = bit + 1
    end
    let early_ns = early_min*1e9
    let late_ns = late_max*1e9
    echo "swallow_change_early_ns = $&early_ns"
    echo "swallow_change_late_ns = $&late_ns"

    let power_from = edges[1]
    let power_to = edges[10]
    meas tran supply_current avg i(vddd_main) from=$&power_from to=$&power_to
    let power = -supply_current*2*half*1e3
    echo "power_mw = $&power"
  else
    let toggle_ok = 0
    if errors = 0 and startup_errors = 0
      let toggle_ok = 1
    end
    echo "toggle_count_error = $&errors"
    echo "toggle_startup_error = $&startup_errors"
    echo "toggle_ok = $&toggle_ok"
  end
  set pass = 2
end
.endc

.end
