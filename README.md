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

## Results

Every figure below comes from the schematic (no block is drawn yet), from the `signoff run` on
`signoff/icefield.toml` that CI made on a clean clone of commit 9c5fc12. The corners are tt (1.20 V, 25 C), slow
(ss, 1.14 V, 125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs). CPU time is for one corner: the loop
bench's from that run, the others' from single runs at tt with four benches sharing the machine.

| Row | Limit | tt | slow | fast | Bench, CPU time a corner |
|---|---|---|---|---|---|
| lowest oscillator frequency, full / low power (GHz) | at most 3.60 | 3.460 / 3.452 | 3.419 / 3.399 | 3.504 / 3.494 | osc, 6 min a mode |
| highest oscillator frequency, full / low power (GHz) | at least 3.78 | 4.007 / 3.985 | 4.007 / 3.987 | 3.998 / 3.982 | osc |
| smallest overlap of adjacent bank codes, full / low power (MHz) | at least 1 | 31.1 / 31.1 | 19.0 / 22.8 | 40.2 / 39.5 | osc |
| largest thin-oxide / thick-oxide voltage in the oscillator (V) | at most 1.32 / 3.6 | 1.23 / 1.67 | 1.18 / 1.53 | 1.30 / 1.81 | osc |
| DTC full scale (ps) | at least 600 | 817 | 1023 | 648 | dtc, 6 min |
| DTC delay difference between code orders (ps) | at most 2.5 | 1.0 | 1.1 | 1.0 | dtc |
| power, full resolution (mW) | at most 90 | 21.1 | | | power, 11 min |
| power, low power, stretch (mW) | at most 45 | 12.2 | | | power, 11 min |
| lock: largest phase error over the last 32 cycles of the settling run (ps) | at most 100 | 19.3 | 33.9 | 17.4 | loop, 31 to 48 min |
| lock: divider periods that differ from the modulus issued, ten cycles on transistors | 0 | 0 | 0 | 0 | loop |
| lock: cycles whose pump charge does not oppose the phase error, ten cycles on transistors | 0 | 0 | 0 | 0 | loop |
| ten cycles: first and smallest error from the lock point (ps) | | 47.4, 35.0 | 38.3, 28.0 | 51.1, 32.6 | loop |
| PFD rst holds both flops and the first pair after it pumps as unheld | 1 | 1 | 1 | 1 | pfd, 2 min |
| CML divider divides at 3.4, 3.7 and 4.0 GHz at both swings | 1 | 1 | 1 | 1 | cml_div2, 15 s |
| multi-modulus divider count errors at 1.89 and 2.27 GHz | 0 | 0 | 0 | 0 | mmd, 5 min |
| up and down pump current mismatch (%) | at most 2 | 0.45 | 1.30 | 0.89 | charge_pump, 2.5 min |
| bang-bang detector wrong decisions, and early held through the next edge | 0, 1 | 0, 1 | 0, 1 | 0, 1 | bbpd, 3.5 min |
| bias start-up on a 1 us supply ramp | 1 | 1 | 1 | 1 | bias, 5 s |

CI (`.ci/run` on a clean clone of that commit, 8 cores) took 54 minutes of wall time and 261 core-minutes, above
the 35 minutes and 240 core-minutes aimed at. A second clean-clone run, of commit aebe407 (documents and the order
of benches changed), gave the same figures in 45 minutes and 223 core-minutes, with the loop bench at 25 (slow),
34 (tt) and 38 (fast) CPU minutes. The loop bench took 31 (slow), 42 (tt) and 48 (fast) CPU minutes,
of which the settling run took 12 to 14, the held trials 3 to 10 and the ten cycles 13 to 20. The benches
cml2cmos, ref_buffer, loop_filter and charge_pump_noise (the pump's output noise for the model) have no row, so CI
does not run them.

The loop bench makes two runs at each corner. The settling run keeps the reference buffer, PFD, pump, filter,
detector, DTC and bias as transistors and the logic in d_cosim, and replaces the chain from the tank to the divider
output by a behavioural phase integrator, whose tuning curve the same bench measures on the oscillator's transistors
near the lock point. The PFD is held in rst until just after the first reference edge, with the divider's phase set
so that the first compared pair is 200 ps apart. That start error is the loop's phase step. Its response over the
1.18 us that follow is written to `step_response.csv` for the comparison with the model, and the lock error is the
largest error of the last 32 cycles.

The second run has every block as transistors, the ADC clock drivers and their loads included, for ten reference
cycles. A first run of the whole deck with the PFD held (the trial) gives the frequency at which it settles, and the
control voltage is moved by the oscillator's curve, shifted by the deck's offset from it, so that the deck settles
at the target. In the CI run of aebe407 a second trial at the moved voltage drifted 0.14 ps a cycle or less at every
corner, so one trial serves. The PFD is then released just after a
reference edge placed so that the divider's first compared edge is 40 ps late of the lock point (the static offset
that the settling run found), or up to 60 ps where the settling run shows the loop pulling an error back faster.
A late divider is used at every corner, because within ten cycles the whole deck pulls an early divider back by 5 to
6 ps a cycle and a late one by 1.4 ps or less. Each cycle's pump charge is the charge that leaves the pump's node
into R1, C2 and R3. The bench fails a run whose errors come within 15 ps of the lock point, since there the pump's
offset and the DTC's error can decide the sign. The 1.2 us settling run with every block as transistors would take about 59 CPU minutes a corner
(doc/whole_settling.rst), which is why the two runs are kept.

![lock transient](doc/lock_transient.png)

![tuning ranges](doc/tuning_curves.png)

Not met or not built yet, each with its reason, is in `signoff/pending`: the phase-domain model and every row that
rests on it (jitter, bandwidth, peaking, fractional spurs, cold start, monitor, model agreement), the reference spur
bench and the drawn PFD and pump, LMS, band search, the monitor, lock detection, the sequencer, the register block,
the OpenROAD flow, the datasheet and the four planted faults.

Targets of the plan that the first-cut blocks do not meet yet, with no locked row on them:

| Block | Plan | Now (schematic, block bench) |
|---|---|---|
| dtc | INL below 2 LSB | 2.2 (tt), 2.4 (slow), 2.3 (fast) LSB, end-point fit |
| dtc | LSB 2.5 to 4.5 ps | 4.01 ps at slow |
| bbpd | resolves 1 ps within 300 ps | 299 ps (tt), 429 ps (slow) |
| ref_buffer | 0.25 ps rms an edge at 0.8 V pp | 0.30 ps at slow (estimate from .noise and slope) |
| charge_pump | static offset within the detector's 12 ps trim | -17 ps at slow with the output at 0.95 V |
| vco | low-power mode at a quarter of the current | 3.3 mA against 10.3 mA (dac code 56 against 40) |
| vco | tank swing about 1.6 V differential | about 0.7 V peak differential at tt |
| loop_filter | values for the measured oscillator gain | designed for 45 MHz/V at the ADC clock; the gain measured at the lock point is 55 to 68 MHz/V |

## Set-up and use

The project needs ngspice 45 with its d_cosim Icarus shim, Icarus Verilog, yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 and `signoff`, the sign-off tool that judges the project's benches against the locked
limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of open items in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make loop     # the closed loop at the typical corner: lock figures and doc/lock_transient.png
make check    # the Python and logic tests, then signoff run on signoff/icefield.toml
```

`make check` is what CI runs (`.ci/run`). Other targets: `make sizing` (gm/ID and delay tables), `make tb` (logic
testbench), `make whole-settle` (the settling run with every block as transistors, outside CI).

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and icefield.spice as the top |
| benches/ | ngspice decks, the loop bench, the coil model and the logic co-simulation wrapper |
| rtl/, tb/ | SystemVerilog and its self-checking testbench with planted faults |
| sizing/ | the gm/ID and inverter delay sweep and its generated tables |
| measure/ | edge, lock, DTC INL, power, jitter and spur measurements, with tests in tests/ |
| signoff/ | icefield.toml, the locked icefield.limits.toml, and the open items in pending |
| doc/ | design review, design notes, attempt records and plots |
