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

RESULTS_TABLE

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
