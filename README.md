# icefield-sampler

icefield-sampler is a fractional-N clock IP on IHP SG13G2 for the sampling clock of an RF-sampling ADC. A 125 MHz
reference locks a 3.60 to 3.78 GHz LC oscillator, whose CML divide-by-two is the 1.80 to 1.89 GHz ADC clock. A TSPC
14/15/16 divider under a first-order delta-sigma modulator with a 16-bit fraction closes the loop, and an 8-bit
digital-to-time converter (DTC) on the divider output cancels the modulator's residue, so the PFD sees only the
DTC's error. A bang-bang detector beside the PFD gives the sign that calibrates the DTC gain.

```
 ref_in --> ref_buffer --ref_clk------------------+-------> pfd ---> charge_pump ---> loop_filter --vctrl--+
                                                  +--> bbpd --early--> logic                              |
                                                      ^   ^                                               v
                       div_clk (logic clock) <--dtc <-+   |                tank_p/n, tank_ct (coil)  <--> vco
                                                ^  ^      |                                               |
                            code[7:0] from logic+  +-- mmd 14/15/16 <--clk_fb-- cml2cmos <== cml_div2 <===+
                                                           ^ swallow[1:0] from logic   |
                                                                                       +--> clk_adc_p/n
```

Every block is a hand-written ngspice subcircuit of the kit's devices in `circuits/`, and `circuits/icefield.spice`
is the top. The modulator and the DTC code logic are SystemVerilog in `rtl/`, run inside ngspice through d_cosim
and Icarus Verilog, with kit buffers driving the analog control inputs.

The datasheet for integration, with both modes, pins, the register map, the start-up sequence, calibration, the
monitor, power and area by block, is doc/datasheet.rst.

## Results

The figures below come from the clean-clone CI run of c1d65e5, in which the PFD and charge pump are extracted
from their drawn layout (capacitance only) and every other block is its schematic, or from the phase-domain model
fed by those block runs at the same corner, as the last column says. The corners are tt (1.20 V, 25 C), slow (ss,
1.14 V, 125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs).

| Row | Limit | tt | slow | fast | Source and bench |
|---|---|---|---|---|---|
| lowest oscillator frequency, full / low power (GHz) | at most 3.60 | 3.424 / 3.415 | 3.390 / 3.370 | 3.456 / 3.449 | schematic, osc in the CI run of c1d65e5 |
| highest oscillator frequency, full / low power (GHz) | at least 3.78 | 3.939 / 3.927 | 3.947 / 3.931 | 3.920 / 3.918 | schematic, osc in the CI run of c1d65e5 |
| smallest overlap of adjacent bank codes, full / low power (MHz) | at least 1 | 77.3 / 81.5 | 71.8 / 75.9 | 80.7 / 84.1 | schematic, osc in the CI run of c1d65e5 |
| largest thin-oxide / thick-oxide voltage in the oscillator, either mode (V) | at most 1.32 / 3.6 | 1.252 / 1.541 | 1.196 / 1.408 | 1.313 / 1.690 | schematic, osc in the CI run of c1d65e5 |
| oscillator runs that cml_div2 does not divide, full / low power | 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic, osc in the CI run of c1d65e5 |
| smallest band reach either side of the 0.6 V frequency, full / low power (band spacings) | at least 1.45 / 1.85 | 1.94 / 2.09 | 1.77 / 1.87 | 2.31 / 1.90 | schematic, osc in the CI run of c1d65e5 |
| DTC full scale (ps) | at least 600 | 818 | 1023 | 649 | schematic, dtc in the CI run of c1d65e5 |
| DTC delay difference between code orders (ps) | at most 2.5 | 0.09 | 0.21 | 0.07 | schematic, dtc in the CI run of c1d65e5 |
| DTC delay difference between code orders, slow process at -40 C (ps) | at most 2.5 (project) |  | 0.14 |  | schematic, dtc in the CI run of c1d65e5 |
| power, full resolution / low power (mW) | at most 90 / 45 (stretch) | 20.40 / 11.90 |  |  | extracted PFD and pump, schematic elsewhere, power in the CI run of c1d65e5 |
| lock: largest phase error over the last 32 cycles of the settling run (ps) | at most 100 | 32.4 | 33.1 | 26.8 | extracted PFD and pump with a behavioural oscillator behind the measured control load, loop in the CI run of c1d65e5 |
| lock: divider periods that differ from the modulus issued, ten cycles on transistors | 0 | 0 | 0 | 0 | extracted PFD and pump, loop in the CI run of c1d65e5 |
| lock: cycles whose pump charge does not oppose the phase error, ten cycles on transistors | 0 | 0 | 0 | 0 | extracted PFD and pump, loop in the CI run of c1d65e5 |
| ten cycles: first and smallest error from the lock point (ps) |  | 52.0, 43.6 | 55.1, 47.4 | 49.2, 43.4 | extracted PFD and pump, loop in the CI run of c1d65e5 |
| model against the settling run: largest difference of the phase-step responses (%) | at most 20 | 3.88 | 3.22 | 2.51 | model and extracted PFD and pump, loop in the CI run of c1d65e5 |
| near-lock pump gain that fits the settling run best, distance from the model's (%) | at most 10 (project) | 3.53 | 4.88 | 3.46 | model and extracted PFD and pump, loop in the CI run of c1d65e5 |
| rms jitter at the ADC clock, 10 kHz to 100 MHz, full resolution: random and residue after the DTC, total (ps) | at most 1.5 | 0.524, 1.059, 1.182 | 0.841, 1.131, 1.409 | 0.352, 1.033, 1.092 | model estimate from simulated device noise and the cycle model's residue, model in the CI run of c1d65e5 |
| closed-loop bandwidth, the share end nearest or furthest beyond a limit, with the logic's trim (MHz) | 1.0 to 2.0 | 1.79 | 1.91 | 1.82 | model, model in the CI run of c1d65e5 |
| closed-loop peaking (dB) | at most 1.5 | 1.08 | 0.92 | 1.23 | model, model in the CI run of c1d65e5 |
| worst fractional spur, 1/256 to 1/2, after LMS (dBc) | at most -35 | -42.05 | -41.47 | -42.23 | model with the logic's LMS gain, model in the CI run of c1d65e5 |
| fractional spur of three mismatch samples (dBc) | at most -35 | -40.94, -42.08, no value |  |  | model, model in the CI run of c1d65e5, three samples at tt |
| reference spur at the ADC clock, untrimmed, worst of five mismatch samples (dBc) | at most -45 |  | -90.06 |  | extracted PFD and pump, schematic elsewhere, with the oscillator's largest gain measured at slow, spur in the CI run of c1d65e5 (five samples, -99.17 to -90.06 dBc, the same in both configurations) |
| cold start to 1 ppm with the DTC gain within 2 % (us) | at most 150 | 129.7 | 133.8 | 138.2 | model with the RTL, model in the CI run of c1d65e5 |
| monitor: errors above 5 % missed, errors below 2 % flagged | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model with the RTL, model in the CI run of c1d65e5 |
| monitor: reference cycles from request to verdict | at most 8192 | 8191 | 8191 | 8191 | model with the RTL, model in the CI run of c1d65e5 |
| rms jitter in low-power mode, stretch: total (ps) | at most 2.5 | 1.854 | 2.669 | 1.322 | model, model in the CI run of c1d65e5 |
| PFD rst holds both flops and the first pair after it pumps as unheld | 1 | 1 | 1 | 1 | extracted, pfd in the CI run of c1d65e5 |
| CML divider divides at 3.4, 3.7 and 4.0 GHz at both swings | 1 | 1 | 1 | 1 | schematic, cml_div2 in the CI run of c1d65e5 |
| multi-modulus divider count errors at 1.89 and 2.27 GHz | 0 | 0 | 0 | 0 | schematic, mmd in the CI run of c1d65e5 |
| up and down pump current mismatch at trim codes 0, 3 and 7 (%) | at most 2 | 0.76 | 1.82 | 0.42 | extracted, charge_pump in the CI run of c1d65e5 |
| pump balance loop phase margin, codes 0, 3 and 7, outputs 0.25 to 0.95 V (deg) | at least 45 (project) | 75.8 | 77.0 | 71.0 | extracted, pump_balance in the CI run of c1d65e5 |
| bang-bang detector wrong decisions, and early held through the next edge | 0, 1 | 0, 1 | 0, 1 | 0, 1 | schematic, bbpd in the CI run of c1d65e5 |
| smaller reach of the detector's six-bit trim either side of zero (ps) | at least 17 | 24.6 | 33.8 | 18.4 | schematic, bbpd in the CI run of c1d65e5 |
| bias start-up on a 1 us supply ramp | 1 | 1 | 1 | 1 | schematic, bias in the CI run of c1d65e5 |
| share ends of 1.80 to 1.89 GHz that the band chosen does not reach, full / low power | 0 | 0 / 0 | 0 / 0 | 0 / 0 | model, model in the CI run of c1d65e5 |
| hold levels from the bias block (V) | 0.35 to 0.85 | 0.379, 0.607, 0.824 | 0.380, 0.609, 0.826 | 0.379, 0.607, 0.823 | schematic, bias in the CI run of c1d65e5 |
| vctrl within 2 mV after a step between hold levels (ns) | at most 4096 | 1573 | 1949 | 1211 | extracted pump, schematic filter and bias, pump_search in the CI run of c1d65e5 |
| band chosen at one temperature extreme and locked at the other: margin to 0.25 or 0.95 V (V) | at least 0.05 |  | 0.203 | 0.059 | schematic, band_drift in the CI run of c1d65e5 |
| logic bench failures, and outputs unknown after reset with div_clk stopped while idac is 0 | 0, 0 | 0, 0 |  |  | RTL in Icarus with the model, logic in the CI run of c1d65e5 |
| logic setup slack after routing, the flow's slow and fast Liberty with a 5 % derate (ns) | at least 0 |  | -2.683 | 0.406 | extracted layout (OpenRCX), flow run of 51049c9 on the trial RTL of 214ccc6, which is not kept with the final report of 2bf8955, not CI |
| logic hold slack after routing (ns) | at least 0 |  | 0.194 | 0.047 | extracted layout (OpenRCX), flow run of 51049c9 on the trial RTL of 214ccc6, which is not kept, not CI |
| logic routing: detailed-router DRC and antenna violations | 0 | 0 |  |  | routed layout, flow run of 51049c9 on the trial RTL of 214ccc6, which is not kept, not CI |

Band search keeps the band whose reach between the 0.38 and 0.82 V hold levels puts the target nearest its
middle, and the model takes the bandwidth, peaking and jitter rows at both ends of every band's share, with the
pump trim that the logic's own loop-gain measurement chooses there. An end that its band does not reach, or where
that measurement finds no sign change, fails those rows. The oscillator's varactor is two PMOS slices whose gates
follow vctrl through their bias resistors, so the gates are the loop filter's third pole and the node the model
reads. Its gain at the share ends is 76 to 89 MHz/V at the ADC clock. The oscillator's phase noise at 1 MHz
from the ADC clock is -127.7, -125.6 and -128.2 dBc/Hz in full-resolution mode and -122.8, -120.3 and
-122.6 dBc/Hz in low-power mode (tt, slow, fast), with FoM of 182.1, 181.0 and 181.4 and of 182.0, 180.7 and
180.7 dBc/Hz (equation 3 of the power-scalable DCO reference), all model estimates from simulated sensitivities
and device noise, from the model bench in the CI run of 4943b13.

CI (`.ci/run` on a clean clone, 8 cores, with shared/ beside it and nothing else on the machine, timed by
`/usr/bin/time`) of c1d65e5 passed with SIGNOFF OPEN for signoff/icefield.toml and SIGNOFF PASS for
signoff/pfd_pump.toml in 32.0 minutes and 187 CPU minutes. 46 of 50 spec items of `signoff/icefield.toml` were met,
and its three planted faults were caught (510 s, run after the rows); the layout fault of the drawn cells was
caught by LVS, and 416 tests passed. The items not met are the three flow rows, which CI does not run, and the
fractional spur over mismatch samples, whose third sample fails to calibrate (signoff/pending). The run before it,
of 4edd68a, took 41.8 minutes and 222 CPU minutes and failed on cold start at slow, with a trial pipelining of the
converter that is not kept (doc/logic.rst, Place and route). Wall time a run, from the run folders' file times,
and the CPU time that the commands print:

| Bench | Runs | Wall time a run (min) | CPU time a run (min) |
|---|---|---|---|
| osc | 6 | 4.4 to 4.9 | about the wall time, one ngspice each |
| dtc | 4 | 3.8 to 5.8 | about the wall time |
| model | 9 | 2.2 to 4.5 | 2.1 to 3.1 (ngspice runs; the logic around the model adds 1 to 3) |
| power | 2 | 2.5 to 2.6 | about the wall time |
| loop | 3 | 11.1 to 12.0 | 14.2 to 16.0 (two ngspice runs side by side) |
| logic | 1 | 1.8 | 1.3 |
| band_drift | 2 | 4.0 to 5.5 | two ngspice runs side by side |
| charge_pump | 3 | 4.0 to 4.2 | about the wall time |
| spur, each configuration | 5 and 5 | 1.8 to 3.7 | 1.7 to 2.1 |
| mmd | 3 | 2.0 to 2.3 | about the wall time |
| bbpd | 3 | 1.7 to 1.9 | about the wall time |
| pfd | 3 | 1.4 to 1.6 | about the wall time |
| pump_search, pump_balance, bias, cml_div2 | 3 each | 0.1 to 0.5 | about the wall time |

The flow bench is not in that run. On its own, with two cores, it took 36.0 minutes and 69.4 CPU minutes
(`python3 flow/run.py --cores 2` at 51049c9), more than the whole run can spare, so CI does not run it
(`make flow` does, and signoff/pending gives its figures). On two cores the CI run above would take about
95 minutes.

![phase noise by source](doc/phase_noise.png)

The model bench (`benches/model.py`, doc/model_bench.rst) measures the pump, filter, reference buffer,
detector, DTC and oscillator on transistors at the corner, runs the logic in Icarus around the model for cold
start, LMS and the monitor, and then the model with the gain that LMS leaves (doc/model.rst). The logic is
described in doc/logic.rst.

The loop bench makes two runs at each corner. The settling run keeps the reference buffer, PFD, pump, filter,
detector, DTC and bias as transistors and the logic in d_cosim, and replaces the chain from the tank to the divider
output by a behavioural phase integrator, whose tuning curve the same bench measures on the oscillator's transistors
near the lock point. The integrator carries the divider's phase as a ramp, with steps of at most 20 ps, and the bench
refuses a run whose chain strays more than 20 ppm from its curve. The PFD is held in rst until just after the first
reference edge, with the divider's phase set so that the first compared pair is 200 ps apart. That start error is the
loop's phase step. Its response over the 0.6 us that follow is written to `step_response.csv` and compared with the
model's from the same start, and the lock error is the largest error of the last 32 cycles.

The second run has every block as transistors, the ADC clock drivers and their loads included, for ten reference
cycles. A first run of the whole deck with the PFD held (the trial) gives the frequency at which it settles, and the
control voltage is moved by the oscillator's curve, shifted by the deck's offset from it, so that the deck settles
at the target. In the CI run of aebe407 a second trial at the moved voltage drifted 0.14 ps a cycle or less at every
corner, so one trial serves. The PFD is then released just after a
reference edge placed so that the divider's first compared edge is 30 ps late of the pump's own lock point (the static
offset of the model bench's pump runs at that control voltage, which the bench makes while it measures the oscillator),
so that the ten cycles run beside the settling run. Their errors are then taken from the lock point that the settling
run found, 23 to 26 ps earlier than the pump's, so the ten cycles start about 55 ps late of it.
A late divider is used at every corner, because within ten cycles the whole deck pulls an early divider back by 5 to
6 ps a cycle and a late one by 1.4 ps or less. Each cycle's pump charge is the charge that leaves the pump's node
into R1, C2 and R3. The bench fails a run whose errors come within 15 ps of the lock point, since there the pump's
offset and the DTC's error can decide the sign. The 1.2 us settling run with every block as transistors would take about 59 CPU minutes a corner
(doc/whole_settling.rst), which is why the two runs are kept.

![lock transient](doc/lock_transient.png)

![tuning ranges](doc/tuning_curves.png)

Not met or not built yet, each with its reason, is in `signoff/pending`: the fractional spur of the third mismatch
sample, whose PFD and pump offset lies beyond the detector trim's reach; the logic's setup timing at the flow's slow
corner, and the flow's CPU time, which keeps the flow out of CI so that its three rows are judged from `make flow`;
the oscillator's band reach and the ADC clock's duty at the crossing corners (doc/crossings.rst); the low-power
stretch jitter at slow; and three findings on the model and the oscillator benches (near_lock_slope,
osc_frequency_drift, lowpower_line_driver).

The PFD and charge pump are drawn (layout/pfd_pump.py, from the kit's PCells), and every bench simulates their
extracted netlists, with capacitance only. The kit's DRC deck finds nothing in either cell, both match their
schematics in LVS (the clean-clone CI run of c1d65e5), and the planted layout fault
(tb/faults/layout/pump_unit_left_out.patch, the pump's common-centroid order one unit short) is caught by LVS.

| Cell | Size (um) | Area (um2) | Extracted wiring (fF) |
|---|---|---|---|
| pfd | 48.78 x 24.65 | 1,202 | 160.1 |
| charge_pump | 299.56 x 46.30 | 13,871 | 915.1 |

![PFD layout](doc/pfd_layout.png)

![charge pump layout](doc/charge_pump_layout.png)

The drawn cells against their schematics at tt, from `signoff sim signoff/icefield.toml pfd --corner tt` and
the same for charge_pump, each with and without `--schematic`, at 1293f9a:

| Figure | Extracted | Schematic |
|---|---|---|
| reset pulse: the shorter of the up and down pulses at zero phase error (ps) | 404.1 | 204.4 |
| up and down pulses at zero phase error (ps) | 404.1, 458.2 | 204.4, 223.4 |
| worst up and down mismatch over codes 0, 3 and 7 at 0.25, 0.6 and 0.95 V (%) | +0.755 (code 7, 0.25 V) | -0.283 (code 7, 0.95 V) |
| charge at zero phase error, code 3, 0.6 V (fC) | 0.653 | 1.834 |

Four planted faults, each a slip that a designer could make, are patches that signoff applies to a copy of the
project, and each must fail the item named below.

| Fault | Patch | Slip | Fails |
|---|---|---|---|
| lms_wrong_edge | tb/faults/logic/lms_wrong_edge.patch | the regressor pairs each detector decision with the next edge's residue | logic_bench |
| pump_unit_left_out | tb/faults/layout/pump_unit_left_out.patch | the pump's common-centroid order one unit short | LVS of charge_pump (signoff/pfd_pump.toml) |
| filter_c1_half | tb/faults/circuit/filter_c1_half.patch | the loop filter's c1 plates sized for sixteen while eight are drawn, so c1 is half its value | peaking |
| bias_start_load_off | tb/faults/circuit/bias_start_load_off.patch | the gate of the bias block's start-up load on vdda, so the load is off | bias_startup |

Halving c1 moves the filter's zero up an octave towards the crossover. With the patch applied to a copy of
1293f9a, `signoff sim signoff/icefield.toml model --corner C -j 1 --samples 0 --at lowpower=0` gives a peaking of
2.43, 1.84 and 2.81 dB (tt, slow, fast, model) against 1.08, 0.92 and 1.23 dB on the clean tree at 1293f9a,
while the bandwidth stays inside its limits (1.77, 1.84 and 1.74 MHz). The jitter row also misses at slow
(1.60 ps). Each of the three model runs took 5.1 to 5.5 CPU minutes with other runs on the machine,
about 16 CPU minutes for the fault. With the start-up load off, the bias bench's outputs stay below 1 uA of their
50 uA to the end of its 20 us run at every corner (schematic, startup_ok 0), where the clean tree settles 1.17,
1.43 and 1.01 us after the ramp starts (tt, slow, fast), in 17 to 28 CPU seconds a corner. `signoff run
signoff/icefield.toml --only faults -j 2` at f0e74fb also gave startup_ok 0 at all three corners for this fault,
but it was stopped before the model fault, since with --only it first reruns the clean rows itself.

Targets of the plan that the first-cut blocks do not meet yet, with no locked row on them:

| Block | Plan | Now (schematic, block bench) |
|---|---|---|
| dtc | INL below 2 LSB | 2.2 (tt), 2.4 (slow), 2.3 (fast) LSB, end-point fit |
| dtc | LSB 2.5 to 4.5 ps | 4.01 ps at slow |
| bbpd | resolves 1 ps within 300 ps | 326 ps (tt), 604 ps (slow) with the six-bit trim |
| ref_buffer | 0.25 ps rms an edge at 0.8 V pp | 0.30 ps at slow (estimate from .noise and slope) |
| vco | low-power mode at a quarter of the current | 3.3 mA against 10.3 mA (dac code 56 against 40) |
| vco | tank swing about 1.6 V differential | about 0.7 V peak differential at tt |
| loop_filter | values for the measured oscillator gain | designed for 45 MHz/V at the ADC clock; the gain at the ends of the bands' shares runs 30 to 67 MHz/V (model bench) |
| logic | 0.05 mm2 and 3 mW | 20,709 cells on a 0.55 mm2 die (0.26 mm2 of cells at 45 % utilisation), 16.3 mW at the flow's slow Liberty and 25.1 mW at its fast one, from `python3 flow/run.py --cores 2` at 51049c9 (routed) |

## Set-up and use

The project needs ngspice 45 with its d_cosim Icarus shim, Icarus Verilog, yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 and `signoff`, the sign-off tool that judges the project's benches against the locked
limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of open items in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make loop     # the closed loop at the typical corner: lock figures and doc/lock_transient.png
make check    # the Python and logic tests beside signoff run on both configurations
```

`make check` is what CI runs (`.ci/run`). Other targets: `make sizing` (gm/ID and delay tables), `make tb` (the
modulator's testbench, the reset test and synthesis), `make logic` (the cocotb logic bench around the model), `make flow` (the logic through the
stock OpenROAD flow on ihp-sg13g2 in build/flow, described in doc/logic.rst),
`make osc-idac` (the oscillator's current sweep), `make crossings` (each block's shortest bench at
the four crossing corners, outside CI, doc/crossings.rst) and `make whole-settle` (the settling run with every block as
transistors, outside CI). The logic bench needs cocotb, which `make setup` installs from requirements.txt.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and icefield.spice as the top |
| benches/ | ngspice decks, the loop bench, the coil model and the logic co-simulation wrapper |
| rtl/, tb/ | SystemVerilog, its testbenches, the cocotb logic bench (tb/logic) and planted faults |
| flow/ | the OpenROAD flow's configuration, the logic's SDC and the script that runs the flow and reads its reports |
| model/ | the phase-domain model: linear loop, cycle-by-cycle loop, oscillator phase noise, agreement |
| sizing/ | the gm/ID and inverter delay sweep and its generated tables |
| measure/ | edge, lock, DTC INL, power, jitter and spur measurements, with tests in tests/ |
| layout/ | the gdstk script of the PFD and pump (make layout) and the script of their pictures (make layout-pictures) |
| signoff/ | icefield.toml and pfd_pump.toml, their locked limits files, and the open items in pending |
| doc/ | design review, design notes, the model, the model bench and the logic, attempt records and plots |
