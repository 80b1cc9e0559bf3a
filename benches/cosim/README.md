# Logic co-simulation

The loop logic (rtl/loop_core.sv) runs inside ngspice through the d_cosim code model and Icarus Verilog. The wrapper loop_cosim.v is for simulation only. It packs the logic's ports into one input vector and one output vector, holds the settings as parameters fixed at compile time, and writes one line of log for every div_clk rising edge.

## Build

    benches/cosim/build.sh OUTDIR [-Ploop_cosim.NINT=14] [-Ploop_cosim.FRACTION=26214] [-Ploop_cosim.GAIN=43520]

This compiles OUTDIR/loop_cosim.vvp. Further arguments go to iverilog unchanged, so each setting is given as a -P option and any setting left out keeps its default. Each set of settings needs its own build. The .vvp must not list ivlng.vpi as a module, because the d_cosim shim loads it itself.

| Parameter | Default | Meaning |
|---|---|---|
| NINT | 14 | integer part of N, 14 or 15 |
| FRACTION | 26214 | fraction of N in units of 2^-16 (N = 14.40) |
| GAIN | 43520 | DTC codes per ADC period with 8 fractional bits (170 codes) |
| LOG | "loop_cosim.log" | edge log, written in the working folder |

## Ports

The d_cosim shim maps the nodes of a bracket onto a vector from its left end. Both vectors are declared with ascending ranges, so the k-th node of a bracket is bit k.

| Vector | Bracket in the deck |
|---|---|
| controls[0:1] | [div_clk rst_n] |
| outputs[0:9] | [code0 code1 code2 code3 code4 code5 code6 code7 swallow0 swallow1] |

An unknown input level reads as low. An adc_bridge with a band between in_low and in_high passes through an unknown state, and a rising div_clk would otherwise clock the logic twice (0 to x, then x to 1).

The inputs start low, and reset is synchronous, so rst_n must be low across at least one rising edge of div_clk. If it is not, the outputs stay unknown, the dac_bridge drives them to out_undef, and the wrapper prints a line that begins with `loop_cosim: outputs unknown`.

## Deck lines

    aclock [div_clk rst_n] [d_div_clk d_rst_n] to_logic
    .model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
    acore [d_div_clk d_rst_n] [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_swallow0 d_swallow1] loop_logic
    .model loop_logic d_cosim simulation="ivlng" delay=0.5n sim_args=["$ROOT/build/cosim/loop_cosim.vvp"]
    adrive [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_swallow0 d_swallow1] [raw_code0 raw_code1 raw_code2 raw_code3 raw_code4 raw_code5 raw_code6 raw_code7 raw_swallow0 raw_swallow1] to_pins
    .model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

The d_cosim delay of 0.5 ns stands for the settling time of the logic. Its default of 1 ns must not be left in place. Each dac_bridge output drives one sg13g2_buf_1 on vddd. Under signoff, $ROOT is the project's root and the file is linked into the run folder, and a hand run replaces $ROOT with a path. Only one Icarus simulation can run in an ngspice process.

## Edge log

Each line holds the edge index from the first div_clk edge, the time in ps, rst_n, the accumulator, the code and the swallow count, all read just after the edge. The accumulator runs one edge ahead of the code, which was computed from the accumulator less the fraction (modulo 2^16). The swallow count is the carry out of the accumulator's last addition plus NINT less 14.

## Example

loop_cosim_example.sp drives div_clk at 125 MHz, releases rst_n after three edges and loads each buffer with 5 fF. It prints the crossings of the ten buffered control lines (toggles), the earliest and latest crossing after a div_clk edge, and the sums of the code and of the swallow count read 4 ns after every edge. The sums depend on the order of the bits, so they check the bracket order against the edge log.

In ngspice runs of this deck with the kit buffer's schematic, the lines changed 0.595 to 0.605 ns after each div_clk edge at tt, 0.615 to 0.625 ns at slow and 0.585 to 0.595 ns at fast. The 103 crossings and the sums (2244 for the code and 9 for the swallow count over 25 edges) agree with the edge log. A run takes 6 to 12 s of CPU time.
