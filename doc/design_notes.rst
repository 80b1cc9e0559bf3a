Design notes
============

Each note records a failure met while the blocks were designed, with its cause and the fix taken.
Figures come from schematic runs at the corner named.

Oscillator
----------

Failures met while designing the oscillator (circuits/vco.spice, benches/osc.sp),
each with its cause and the fix taken.

One wide rf varactor had a q of about 2
  Cause: with rfmode=1 the kit model gives each instance a fixed gate resistance
  (rgo) and a bulk resistance that grows with ng/w, so one 400 um device is a
  lossy capacitor at 3.7 GHz and held the tank to 0.5 V differential.
  Fix: the varactor is split into repeated small instances (first twenty of
  10 um, now four of 50 um a side for bench time, q near 8).

The collapse network cost as much as the bank switches
  Cause: the pmos coupling capacitors are a full tank load in full-resolution
  mode, and two 50 ohm switches to vdda gave the path a q of about 5.
  Fix: one 200 um switch across the two gates (10 ohm a side) plus two small
  dc ties, as in the reference's differential switch.

Low-power mode would not start
  Cause: an sg13_hv nmos threshold (about 0.7 V) and an lv pmos threshold do
  not stack under 1.2 V at 1.25 mA a side, so the pmos source dac sat in triode
  and the pair delivered 0.5 mA with a conductance below the coil's.
  Fix: the nmos gates are ac-coupled (2.4 pF) and lifted one pmos diode drop
  above the centre tap, and the pmos gates sit at 0.8 of the centre tap. The
  low-power dac then delivers 2.4 mA and the tank swings about 0.3 V a side.

The modes were 6 % apart in frequency
  Cause: the 500 fF pmos coupling capacitors load the tank fully when the
  gates are collapsed, and only through the gate capacitance in low-power mode.
  Fix: a mode capacitor with an hv switch, on in low-power mode, sized so the
  two modes fall within 0.2 % of each other on every band.

The start-up kick overstressed every device
  Cause: .ic on the tank nodes forces them apart through the coil's 1 ohm
  halves during the operating point, so 180 mA flowed in the inductors at
  t = 0 and the first swing reached 3 V.
  Fix: the bench kicks the tank with a 60 ps, 20 mA current pulse from a
  bench source after a clean operating point.

The bench called a decaying tank alive
  Cause: with a 0.65 V kick larger than the settled amplitude, a tank with
  a net loss still rang above 0.1 V at 9.8 ns, so the slow corner passed the
  bench while bands 5 to 15 were dying (checked with 40 ns runs).
  Fix: the kick is 0.15 V, below every settled amplitude, and a run counts as
  live only if its swing over 8 to 9.8 ns is at least 0.97 of the swing over
  6.2 to 8 ns and at least 0.1 V peak to peak.

Frequency drifted for 15 ns after the kick
  Cause: the 4 kohm nmos gate bias with 2 pF and the 20 kohm varactor bias
  with 0.9 pF settled in 9 to 18 ns.
  Fix: 2 kohm and 5 kohm; the frequency now settles within 0.2 MHz by 4 ns,
  so each run is 9.8 ns long.

Divider lift could not serve both the typical and the slow corner
  Cause: a resistor divider from the centre tap to vdda lifts the nmos gates
  by a share of the headroom, which multiplies the centre tap's shift between
  corners by 1/(1 - share).
  Fix: a weakly inverted pmos diode fed from vdda through 20 kohm gives a
  near-constant lift of about 0.3 V.

Most bands did not oscillate at the slow corner
  Cause: the kit's sg13_hv model puts its gate and substrate loss on each instance, whatever
  its finger count, so one 200 um pair device gave about -4.9 mS at 3.7 GHz for 10 mA at ss,
  125 C and 1.14 V, against 3.7 to 4.6 mS for the coil and about 1.8 mS for the rest of the
  cell. Low-power mode at 1.8 mA reached only -1.9 to -2.9 mS.
  Fix: the pair is eight separate 50 um instances a side with 4.8 pF coupling capacitors, the
  fixed tank capacitor is removed, and low-power mode uses dac code 56 in place of 40 (idac4
  follows the mode). Every bank code now starts at the slow corner in both modes. The three
  attempts are recorded in doc/attempts/osc_slow_attempt1.rst to osc_slow_attempt3.rst.

Not fixed: the gain curve flattens above 0.8 V
  Cause: the hv varactor's gate sits at vdda, so its channel empties once
  vctrl passes about 0.8 V. At the typical corner in band 8 the gain is about
  140 MHz/V from 0.25 to 0.6 V and under 10 MHz/V from 0.78 to 0.95 V.

Bench load of 60 fF in place of the divider
  Cause: the oscillator bench loaded each tank node with 60 fF, where cml_div2 presents its 84 fF
  coupling capacitor in series with about 35 fF of gate, and it never checked that the divider divides.
  With the divider as the load the bands run up to 22 MHz faster (fmax 4.028 against 4.007 GHz at tt,
  full resolution).
  Fix: the oscillator, gain and current-sweep benches load the tank with cml_div2 fed 50 uA from a
  bench source, and the oscillator bench counts runs whose divider output swings less than 0.3 V
  differential or whose period is not two tank periods within 2 % (divider_fails). Static controls
  are driven by sources in place of eleven kit buffers and each run lasts 7.6 ns, so the bench takes
  722 CPU s at tt for both modes.

Full-resolution current left above the voltage limit
  The current sweep (benches/osc_idac.sp, make osc-idac, tt, band 8 at 0.6 V) gives a swing per
  milliamp that falls 5 % below its best near code 31 in full-resolution mode and near code 58 in
  low-power mode. At code 40 the drains bottom out near 70 mV. Code 32 would save 2.0 mA at tt, but
  cml_div2 stops dividing below about 1.2 V peak to peak differential at the slow corner, and with
  code 32 band 15 at 0.25 V swings 1.03 V there and 7 of 32 runs do not divide. Full-resolution mode
  keeps code 40 (1.40 V in that case) until the divider divides a smaller input.

Low-power tank too small for the divider at the slow corner
  At code 56 the low-power tank swings 0.55 to 1.21 V differential at the slow corner, and cml_div2
  did not divide in 22 of the 32 runs (bank codes 4 and up at 0.25 V, 6 and up at 0.95 V). The
  divider's loads were raised, so it now divides every run at every corner in both modes (see the CML
  divider's notes). Low-power mode still draws 3.35 mA against 10.28 mA at tt, a third of the
  full-resolution current and not a quarter.

NMOS varactor centred off the pump's range
  The inversion-mode NMOS varactor has its transition at vdda less a threshold raised by body effect,
  about 0.51, 0.45 and 0.60 V at tt, slow and fast, so at slow every band was flat above about 0.6 V
  and the upper end of every band's share lay beyond its reach. A replacement of PMOS slices with
  source, drain and well on vdda and their gates biased from vctrl was designed, whose transition sits
  at vdda less |Vth| with no body effect, so the gain keeps its sign (doc/attempts/band_reach_attempt1.rst
  to attempt6.rst). On its own osc bench runs (attempt 6) it meets range, overlap, stress and the reach
  at every corner in both modes, but its low-power gain departs up to 47 % from its mean by 0.1 V
  segments, it was run with the earlier cml_div2 only, and it is not yet in the loop (the last note of
  this section).

Upper reach short with the hv PMOS alone
  In the replacement, the hv PMOS's inversion tail, spread by the tank swing, puts its gain peak near
  0.5 V, so the reach above 0.6 V fell short. An lv PMOS slice, coupled at about 0.35 so that its thin oxide stays within
  1.32 V, adds a transition near 0.8 V, and the full-resolution gain stays within 7 to 14 % of its
  mean from 0.35 to 0.85 V.

Lossy large PMOS instances
  Large hv PMOS instances have a q of 3 to 4 at 3.7 GHz, which nearly stopped the low-power tank at
  slow. The slices are built of 10 um units (q near 12 off the transition).

Top of the range lost to the new loads
  The varactor and the wire loads took the top of the range down to 3.80 GHz, and cml_div2 lost code
  15 at slow. The bank switches were narrowed and the capacitors resized, to steps of 0.6 to 0.9 %.

Band-switch gates below ground
  The tank pulled the off band-switch gates about 0.1 V below vss, which put 1.37 V on thin oxide at
  fast. The hold-down drivers are wider (24 um, 32 um for the mode switch).

Low-power drift twice that of full resolution
  At ss the low-power mode drifts 29.9 MHz from -40 to 125 C against 15.9 MHz in full resolution. A
  higher current code moved the hot frequency the wrong way, so the amplitude is not the cause. Smaller
  bank steps let the reach less the drift clear 0.75 of a spacing.

Varactor gates load the control node
  With their gates biased from vctrl, the PMOS slices load vctrl with their coupling capacitors and
  their own capacitance, about 5 pF in all, where the NMOS channel loaded it with well under 1 pF.
  With the filter of the time (R3 of 4.75 kohm) and 5 kohm gate resistors the transimpedance from the
  pump to vctrl lost 20 degrees of phase at 1 MHz, and the model's third-order fit missed it by 31 %
  (model bench at tt, schematic). The node that tunes the tank is the gate, not vctrl. The gate
  resistors are now 2 kohm on the hv slice and 4.4 kohm on the lv slice, so that both gates follow
  vctrl with one time constant, and the gates with their resistors are the filter's third pole. The
  filter is scaled for the new gain (R1 7.27 kohm, C1 137.3 pF, C2 0.8 pF, R3 500 ohm). The model reads
  the transimpedance at the hv slice's gate, and the third-order fit now meets it within 0.4 % up to
  20 MHz, with the two gates within 0.73 % of each other and a control load of 5.4 pF behind 707 ohm
  (model bench at tt on the schematic, commit of this change). The settling run's behavioural
  oscillator follows vctrl through the same measured load.

Detector trim pushed to its end by the pump's new code
  With the filter scaled for the two-slice varactor, the logic bench's case of a -17 ps detector offset
  ended in FAILED with the end flag set. The trim held at code 60 through the detector trim, LMS coarse
  and the loop-gain measurement, then ran to 63 within 0.2 us of the measurement's end, when the pump
  takes its new code and the loop's static offset and settling move. The trim now waits 512 cycles after
  the measurement, and the case reaches READY at code 60.

Pump trim aimed too low for the peaking at fast
  With the thresholds aimed at 1.41 MHz, the middle of the bandwidth row on a log scale, the trim
  chose code 1 at most share ends at fast, where the bandwidth came to 1.19 to 1.30 MHz and the peaking
  to 1.44 to 1.52 dB (model bench at fast, schematic). The code steps are up to 1.4 times apart, so the
  thresholds now aim at the middle of 1.3 to 2 MHz, and the share ends take 1.65 to 1.88 MHz with at
  most 1.24 dB at every corner.

Whole deck's start-up pulled vctrl through the varactor gates
  The held trial of the loop bench failed at fast, its frequency still moving 473 ppm over the window.
  The tank started at a mean of 0.80 V and settled at 0.53 V, its fall coupled through the varactors
  into their gates, and the gates pulled vctrl 55 mV down through their bias resistors, which R1 then
  restored over about 55 ns. The whole deck now starts the tank about the mean voltage that the
  oscillator runs measured, and the trial settles with a time constant of 7.35 ns at fast.

Monitor verdict late near an integer
  A channel within 1/64 of an integer moved its fraction and then waited 512 cycles before the
  monitor's two 4096-cycle windows began, so the verdict came 8701 to 8703 cycles after the request.
  The fraction now moves with the request and the first window blanks 768 cycles while the loop
  settles. With 512 cycles of blanking the first window's covariance at slow fell to 0.27 million from
  3.3 million, close to a wrong verdict, so 768 were taken. The verdict comes after 8191 cycles at
  every corner, with no missed or false flag (model with the RTL).

div_clk half never reset
  The div_clk half's reset synchroniser was clocked by div_clk, which stands still until the
  oscillator starts after rst_n has risen, and the reset test passed only because it clocked div_clk
  through reset. With the test stopping div_clk while idac is 0, 48 output bits were unknown. The reset
  now asserts at once from rst_n and from an oscillator-on flop, releases on the second div_clk edge,
  and every div_clk flop takes it asynchronously; the blocks that loaded variable values in reset hold
  them through a synchronous run input instead. The test counts 0 unknown bits.

Jitter row counted random jitter only
  The linear model summed device noise alone, and the phase that the modulator's residue leaves after
  the DTC (its measured INL and the gain error that LMS leaves) never reached the row, although the
  cycle model's spur runs carried it. It is 1.0 to 1.1 ps at the worst channel, 15 plus or minus
  1/256, two to three times the random part. The quantization term also lacked the first-order
  shaping of the DTC code, which overstated it about ten times inside the loop bandwidth. The row is
  now the largest root sum of both parts over the share ends and the sweep's channels.

Impulse sensitivity from one polynomial drift fit
  The phase step of each kick was first read against one polynomial fitted to the whole run, and its
  artefacts (1.5 mrad) were as large as the signal, because start-up drift and about 5 fs of numerical
  period jitter follow no polynomial. Each step is now a local line fit around its kick, and kicks come
  in pairs of opposite sign, whose odd part is the sensitivity. Against an unkicked reference run the
  steps agree within 16 fs rms on 87 fs rms steps (tt, full resolution).

Band curves from added capacitance alone
  Curves of other bands derived by adding the bank's capacitance to the reference band were off by up to
  2 MHz four codes away, because the swing falls from 1.04 V (band 0) to 0.92 V (band 15) and the
  varactor's large-signal capacitance follows it. Each half of the control range is now scaled linearly
  in the code towards a far band measured at both ends, within 0.3 MHz of a survey of all 16 bands at tt.

Low-power flicker corner (open)
  The 1/f^3 corner of low-power mode is 0.2 to 1.5 MHz, and its phase noise at 100 kHz is about 15 dB
  worse than full resolution's at tt. The cause is the 0.13 um thin-oxide pmos pair. Twice the minimum
  length, as for other flicker-limited devices, has not been tried.

Two-part varactor tried and not taken (open)
  The nmos varactor's transition sits at vdda less a threshold raised by body effect, so at the slow
  corner the channel stops inverting above about 0.7 V and band 8 ran 68, 75, 63, 34, 7 and 2 MHz/V
  from 0.25 to 0.95 V (model bench's oscillator runs and a gain sweep, schematic). A design with two
  nmos a side for the lower half of the control range and fourteen lv pmos a side for the upper half
  (gates coupled to the tank and biased at vctrl, channel and well at 0.9 of vdda) held the gain within
  8.5, 20 and 10 % of its mean over the lock range at tt, slow and fast, at about 130 MHz/V, and covered
  3.6 to 5 bands. It was not taken, because at the fast corner the band-switch gate drivers then reach
  1.326 V against the thin-oxide limit of 1.32 V, the oscillator bench took 28.6 CPU minutes at fast
  against 13, the osc bench was not yet run at tt and slow, and the filter it needs has a C1 of 273 pF,
  three times the area planned. The loop keeps the first cut's varactor and filter.

Oscillator bench spent most of each run on start-up
  Cause: every run started the tank from a 0.3 pC kick at about 0.15 V and lasted 7.6 ns, with the
  frequency read over 12 periods from 3.5 ns and the swing compared over 4.6 to 6.1 ns and 6.1 to
  7.6 ns, and each of the 48 runs of a mode re-read the deck, because the bank bits and the control
  were set by alterparam and reset.
  Fix: in full-resolution mode the kick is 0.9 pC, still below every settled swing, and the windows
  start at 2.5 ns. Low-power mode keeps the 0.3 pC kick and starts at 3.5 ns, because its tank is
  still growing. The frequency is read over 8 periods, the swing is compared over two 1.6 ns windows,
  and the bank bits and the control are altered on their sources. Every run is kept, so the stress
  and divider rows cover the same 48 runs. Earlier windows were tried: from 1.5 ns the band reach at
  fast in full-resolution mode read 0.04 spacings high, and from 2.5 ns in low-power mode 0.025,
  because the frequency is still falling (see the last note of this section).
  The table compares signoff sim runs, one ngspice thread each, on the schematic and on a machine
  shared with other work. The runs before are of d9a0e1a. The runs after have the settings of
  3c9fa25 in their mode, and the tt run is of 624f793, which has those settings in full-resolution
  mode.

  .. list-table::
     :header-rows: 1

     * - Corner, mode
       - CPU s
       - fmin (GHz)
       - fmax (GHz)
       - Overlap (MHz)
       - Reach (spacings)
       - Thick oxide (V)
     * - tt, full resolution
       - 249 / 185
       - 3.42419 / 3.42415
       - 3.93883 / 3.93901
       - 77.28 / 77.33
       - 1.9474 / 1.9418
       - 1.5412 / 1.5412
     * - fast, full resolution
       - 271 / 199
       - 3.45605 / 3.45643
       - 3.91897 / 3.92007
       - 80.63 / 80.70
       - 2.2920 / 2.3148
       - 1.6898 / 1.6899
     * - slow, low power
       - 213 / 219
       - 3.36968 / 3.36960
       - 3.93163 / 3.93142
       - 75.96 / 75.89
       - 1.8675 / 1.8655
       - 1.3046 / 1.3039
     * - fast, low power
       - 284 / 246
       - 3.44896 / 3.44897
       - 3.91793 / 3.91809
       - 84.04 / 84.08
       - 1.8946 / 1.8993
       - 1.5149 / 1.5149

  The thin-oxide stress and the divider failures did not move in any of the four. Each frequency
  reads -15 to +72 ppm from before at tt and +96 to +415 ppm at fast in full-resolution mode, and
  -146 to -12 ppm at slow and +3 to +68 ppm at fast in low-power mode. The low-power runs are 6.7 ns
  long against 7.6 ns, so they gain little, and the slow run's CPU time went up with the load on the
  machine.

Band drift bench at 33 to 41 CPU minutes a corner
  Cause: the bench runs about 80 points a corner, each a 14 ns transient read over 8 to 14 ns, and
  two fifths of the devices evaluated at every step sat in the bias block and in ten tie cells whose
  nodes do not move.
  Fix: the bank and current bits are driven from sources, and cml_div2 takes its bias from a current
  source set to the bias block's output at the operating point (56.0 uA at -40 C and 54.2 uA at
  125 C at fast, 46.0 and 44.7 uA at slow). Each point reads within 4 ppm of the full deck (fast,
  -40 C, band 5). A band that the search measured at 0.61 V takes that point in place of 0.6 V, which
  leaves 68 points at fast and moved the margin by 0.02 mV at most when applied to the points of
  the runs before. The table compares signoff sim runs on the schematic, two decks at a time, on a
  machine shared with other work; CPU is the bench's own count of ngspice time.

  .. list-table::
     :header-rows: 1

     * - Corner, commit
       - Margin (V)
       - Lock voltages (V)
       - CPU (min)
       - Wall (min)
     * - fast, d9a0e1a
       - 0.0593
       - 0.3093, 0.8007
       - 19.3
       - 10.8
     * - fast, 0fecf3a
       - 0.0592
       - 0.3092, 0.8006
       - 9.5
       - 4.8
     * - fast, 3c9fa25
       - 0.0592
       - 0.3092, 0.8006
       - 9.0
       - 4.7
     * - slow, 0fecf3a
       - 0.2033
       - 0.7261, 0.4533
       - 7.9
       - 4.1
     * - slow, fb9b663
       - 0.2033
       - 0.7261, 0.4533
       - 6.6
       - 3.5

  The CI run of a0f76bd gave 0.203 V at slow. The aim of 8 CPU minutes a corner in CI, where the bench
  took 33 and 41, is not met: the 14 ns run that each point needs is left as it was (next notes).

The lowpower line is part of the tank
  With lowpower driven from a source in place of its tie cell, band 5 at fast and -40 C ran 340 ppm
  slower at every control voltage (8 to 14 ns window), while the bank and current bits made no
  difference. The line drives the gates of the collapse switch and the pmos ties directly, so the
  output resistance of whatever drives it moves the frequency. The band drift bench keeps the tie cell.
  In the top the line is driven by the logic, and the benches have not compared that driver.

Oscillator frequency still falling when the benches read it
  In a 30 ns run of band 5 at 0.6 V (fast, -40 C, started at the tank's mean voltage under the swing),
  the frequency fell 100 ppm a nanosecond at 8 to 14 ns and was still falling at 30 ns, 675 ppm below
  the reading of the 14 ns runs over 8 to 14 ns. The tank's mean rises about 40 mV once it swings,
  which the coupling capacitors carry onto the varactor and pair gates, and part of the drift lasts
  tens of nanoseconds, longer than the 4.4 ns of the varactor gates (not traced to a node). A band
  drift bench that started each point at the tank's mean
  and read it over 3 to 6 ns took 7.9 CPU minutes at fast, but its points differed from the 14 ns
  ones by -490 to +130 ppm, smoothly with the code, and the margin moved from 0.0593 to 0.0648 V, so
  it was not taken. The loop bench reads its oscillator points with the same 14 ns runs, so its
  readings carry the same settling.

Band reach at the crossings (open)
  The crossing runs (make crossings at e518341) read a band reach of 0.958 spacings in
  full-resolution mode and 0.914 in low-power mode at ss, -40 C and 1.14 V, and 1.406 in low-power
  mode at ff, 125 C and 1.14 V, against rows of 1.45 and 1.85. The varactor's transition lies near vdda less the PMOS threshold, and the locked
  corners pair the slow process with the hot end and the fast process with the cold end, whose
  threshold shifts partly cancel. At the crossings they add. A small-signal C-V at 3.7 GHz of one
  slice of each kind (hand run, control swept 0.2 to 1.0 V, no tank swing) puts the midpoint of
  the hv slice at 0.40 V at ss and -40 C, against 0.54 V at slow and 0.57 V at tt, and that of the
  lv slice at 0.65 V against 0.74 and 0.79 V. At ss and -40 C the 0.6 V frequency therefore lies
  near the top of each band (band 2 reaches 0.96 spacings above it and 2.41 below). At ff, 125 C
  and 1.14 V the midpoints are 0.66 and 0.83 V, and in low-power mode band 11 reaches 32 MHz below
  its 0.6 V frequency and 70 MHz above. The band drift bench at slow already takes ss from -40 to
  125 C at 1.14 V and met its row with 0.203 V in the CI run of 4943b13, and at ff and 1.14 V it
  met the row with 0.1915 V (signoff sim with --at vdd=1.14 at 177a9b3). It runs full-resolution
  mode only. A varactor bias that
  follows the PMOS threshold would centre the transition, but it changes the oscillator and every
  row that reads it, so the case is listed in signoff/pending.

CML divider and CML-to-CMOS buffer
----------------------------------

Divider stuck at its balanced point
  The first transients showed both outputs equal for the whole run. The netlist and stimulus are
  exactly symmetric and ngspice has no noise in a transient, so the balanced state never breaks.
  Fixed in the benches with an initial condition on both latches that matches a legal state.

Tail current starved under the clock pair
  A version with an NMOS tail under each latch left the tail at 0.1 V at 1.2 V, and the latch
  current fell to 0.75 mA of the 1.2 mA intended. Raising the clock bias to give the tail headroom
  puts the clock gates above 1.32 V at the full tank swing. The clock pairs were made tail-less,
  biased from the ibias diode through 20 kohm, which fits 1.14 V.

Latch collapse at the low-power swing
  The tail-less divider with 324 ohm loads divided at 0.78 V per side but settled to the balanced
  point at 0.4 V per side, because the clock pairs only partly steer and the hold loop gain fell
  below one. Loads were raised to 550 ohm and the coupling ratio to about 0.75.

Low-power failure with ss devices on bcs resistors
  The crossing run (ss, 125 C, 1.14 V, resistors and capacitors at bcs) divided with only 0.1 V of
  output swing at 0.4 V per side. The 10 % lower load resistance took the hold gain below one.
  Loads were raised to 680 ohm (w=2u l=5u), which served until the low-power tank at slow was found
  to need much less (next note).

Divider collapsed at the low-power swing at slow
  With 680 ohm loads and about 0.45 mA a latch, the hold loop's gain stayed below one, so a tank of
  about 0.1 V a side could not hold the latch state and the divider sat at its balanced point (22 of
  32 low-power osc runs at slow). The loads are now 1.7 kohm, the divider free-runs at 2.0 to 2.3 GHz
  output with no input, and it divides 0.05 V a side over 3.4 to 4.0 GHz. The bench's low swing is now
  0.09 V a side, 26 % below the smallest low-power tank at slow, and the osc bench counts no undivided
  run at tt, slow or fast in either mode. More bias instead (a 1 um diode) made the divider free-run at
  3.5 to 4.8 GHz and not lock to 0.1 V, and 16 um pairs with 1.2 kohm read 1.319 V across thin oxide at
  fast, so neither was taken. The cml2cmos bench now runs its low-power case at 0.09 V a side too, and
  its skew grew to 3 to 10 ps (no row holds it).

Stress check over the clock pairs only
  The divider bench checked only the clock pairs' terminals, and the earlier 680 ohm divider read 1.33 V
  (tt) and 1.40 V (fast) across latch devices in full-resolution mode. The bench now takes every
  terminal pair of every device.

Clock gate above 1.32 V at slow and cold
  At ss, -40 C and 1.14 V the diode voltage is highest, and a tank amplitude of 0.86 V per side
  put the clock gates at 1.35 V with 108 fF coupling capacitors. They were reduced to 84 fF
  (ratio about 0.7), which gives 1.31 V there and keeps the low-power margin above.

Slow self-biased inverter
  The first self-biased inverter (1u/2u) saw only 0.38 V from the amplifier and slewed for 130 ps,
  adding about 100 ps of delay and making its output a triangle. The amplifier swing was raised
  to 0.65 V (1.35 kohm at 0.5 mA) and the inverter to 3u/6u.

Duty cycle drifting within the run
  With 50 kohm feedback and 100 fF coupling the bias of the inverter settles in about 5 ns, so an
  8 ns run reported 55/45 % duty and a wrong frequency. The feedback was cut to 19 kohm with 54 fF,
  and the bench measures after 12 ns.

Model warnings from the bias resistors
  At the fast corner the operating point printed r3_cmc vmax warnings for the clock bias resistors,
  whose nodes float on the coupling capacitors. A nodeset on the clock gates and ibias removes them.

Bench measurement hazards
  In a control block, "let x = a > b" writes a file named b; comparisons use gt and lt. A measure
  with fall=last and to= at an edge time missed the coincident edge, so the skew is measured from
  a quarter period before the edge.

Stale figures after a failed run
  A transient that fails leaves the previous plot current, so every measure silently reads the last
  case, and a failed measure keeps its old value. A run of the buffer bench with a real prescaler
  load failed its operating point and still printed plausible worst-case figures. The benches now
  clear all plots before each case, build each pass flag only from vectors of the new run, and
  print the worst-case figures only when all cases were measured.

ADC clock duty at the slow process and cold end (open)
  At ss, -40 C and 1.14 V the ADC clock's duty reads 40.7 to 42.3 % in full-resolution mode and
  45.6 to 46.1 % in low-power mode, with 48 ps of skew between the phases, against 49.4 to 51.6 %
  and 10 ps or less at the other crossings (make crossings at e518341). A hand run of the same deck
  at 3.78 GHz and full swing shows the amplifier's differential output at 49.8 % duty, while the
  self-biased inverter swings only from 0.28 to 0.99 V and the second stage from 0.03 to 1.04 V
  (0.16 to 1.05 V and 0.01 to 1.14 V at slow). With both devices near threshold at 1.14 V and
  -40 C, the first two inverters no longer reach the rails within a half period, and their unequal
  edges move the duty. In the same hand run a second copy of each first-stage inverter raised the
  duty only to 41.8 %, and a second copy of each second-stage inverter lowered it to 34.8 %, so
  resizing one stage does not mend it. No row holds the duty, and the buffer is not changed yet
  (signoff/pending).

Multi-modulus divider
---------------------

Failures met while designing circuits/mmd.spice and benches/mmd.sp, each with its cause and fix.

Retiming setup at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 2u/1u inverter on the counter clock, j1 arrived 315 ps after the clk edge at the slow
corner and 2.27 GHz, leaving little of the 441 ps cycle for the retiming flop. The inverter had to
drive the clocks of four counter flops. The inverter was raised to 4u/2u and the evaluate and
output devices of counter flop 1 were widened, which brought j1 to 285 ps. At the slow corner the
divider now counts correctly up to 2.7 GHz and fails at 2.8 GHz, where j1 reaches the retiming
flop at its clock edge (hand sweep, schematic).

Swallow register droop at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first swallow register was two TSPC flops. Their output node floats while the register clock
is low, which lasts most of an output period. At ff, 125 C and 1.26 V with a 1.8 GHz clock the
stored high level of l1_n sagged to 0.59 V, close to the threshold of the decode (hand run,
schematic). The register was replaced by a static master-slave flop with transmission gates and
clocked keepers, after which l0 and l1 hold the rails. The other dynamic nodes hold for at most two
clk periods, and the divider still counts correctly at 0.8 GHz at ff and 125 C.

Operating point without initial conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TSPC stages leave nodes held only by leakage at either clock level, so a deck without .ic on
the divider's state nodes reports failed gmin stepping before the operating point converges by
source stepping. The testbench sets .ic on q1_n, q2, j1, j2_n, j3, j4_n, slave0, slave1 and
out_n of every divider, which also fixes the start state.

Testbench control flow
~~~~~~~~~~~~~~~~~~~~~~

Vectors made with let belong to the current plot, so after reset and a second tran the loop
counter of the first run was no longer visible. The pass counter is a shell variable (set pass)
instead. A control-mode meas also cannot take an indexed vector as a from= value, so the edge
times are copied to plain vectors first. A failed meas keeps its old value, so each measured time
is set to -1 before its meas and a negative result counts as an error.

Bench time
~~~~~~~~~~

Both transients ran with a 10 ps step limit, 50 steps a clock cycle, and saved every node. The
figures are cycle counts with a quarter-cycle tolerance, so the limit is now half the 40 ps clock
edge (20 ps at 1.89 GHz, 17.6 ps at 2.27 GHz) and only the measured nodes are saved. The bench then
takes 106 CPU s at tt and 124 s at the slow corner, against 188 and 196 s, with the same count and
toggle results (signoff sim, schematic, of d9a0e1a before and 3db58e3 after). The delay figures
printed beside them read 1 to 2 ps later (87.6 against 85.7 ps for the rising output and 154.4
against 151.2 ps for the falling one at tt), because the output edge is interpolated between coarser
points. No row reads them.

DTC and reference buffer
------------------------

INL bow of the capacitor bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first bank (ramp resistor 500 ohm, unit capacitor 8.5 fF, restoring inverter
at 0.26 um) gave an end-point INL of 5.6 LSB at tt, a smooth concave bow. The ramp
itself was linear in the bank capacitance (crossing times at 0.3, 0.6 and 0.9 V
within 0.9 LSB of a line); the bow came from the restoring inverter and the latch,
whose delay is not linear in the inverse ramp slope, and the slope varied 7:1 over
the codes. Tried and rejected: a CMOS Schmitt trigger (6.8 LSB, higher threshold
on the slow part of the RC ramp), a PMOS positive-feedback device on the ramp
(6.5 LSB), skewed restoring inverters (5.9 and 7.6 LSB), switches at a quarter
and half width (4.4 and 4.7 LSB, so switch resistance is not the cause). Kept:
restoring inverter at 0.13 um (4.6 LSB) and a fixed 0.3 pF cap_cmim on the ramp,
which narrows the slope spread to about 3:1 (2.1 LSB on a nine-code check at tt)
at the cost of about 280 ps more offset. The INL is still at or just above 2 LSB;
a constant-slope ramp would be the next step.

Bottom plate below ground
~~~~~~~~~~~~~~~~~~~~~~~~~
With the bank on a falling ramp, a switch opened while the ramp is high leaves the
capacitor charged, and the next active edge drives the floating bottom plate below
ground so the switch conducts. Fix: the ramp rises on the active edge (one more
inversion at the input), and every bottom plate is grounded by a reset NMOS while
in is low, so each active edge starts with ramp and plates at 0 V whatever the
previous code.

Charge dump when a bit is switched in after the edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Switching a capacitor in while the ramp is high pulls the ramp down by up to half
the supply, which would give a second output edge through a plain restoring
inverter. Fix: an SR latch set by the restored ramp and cleared only by in going low.

Bench
~~~~~
- ngspice's meas has no deriv in this build; the reference buffer slope is taken
  from two crossings 20 mV apart.
- max() of two control vectors is not element-wise; explicit if blocks are used.
- Vectors made in one transient plot are lost after reset; they live in the const plot.
- Two 2 us transients took 8.5 min CPU with every node saved and a 10 ps step;
  saving in, out and vdda with a 20 ps step limit brings it to 2.7 min, and the
  nine-code INL check moved by 0.1 LSB.
- A control-mode meas hands its result to the vector as a printed number with seven
  digits, so an edge time near 2 us was rounded to 1 ps, and the code history figure
  read exactly 1 ps at tt. Each delay is now one trig-targ interval. With that change
  alone the figure reads 0.705 ps and the full scale 816.96 against 817.04 ps (signoff
  sim at tt of d9a0e1a with the measure changed).
- Nearly every step of the run sits at the 20 ps limit, and a wider limit is not
  usable. At 50 ps the offset moved by 9.4 ps (hand run at tt), and with trtol=1 the
  delays of the first 64 codes in bit-reversed order still moved by up to 5.2 ps. At
  30 ps the code history doubled to 1.44 ps and the DNL rose to 1.43 LSB. The
  input period was cut from 8 ns to 5 ns instead. The counting-order code still comes
  2 ns after the edge and the bit-reversed code 0.8 ns before the next one, in stays
  low 1.7 ns before that change, and the bank resets within 1 ns. The bench takes
  142 CPU s at tt against 200 s, or 221 s with the new measure. The full scale reads
  816.93 against 816.96 ps, the code history 0.726 against 0.705 ps, the INL 2.23 LSB
  and the DNL 0.86 LSB in both (signoff sim at tt of 14ebe15, and of d9a0e1a with the
  measure changed). At the slow corner the run takes 154 against 240 CPU s, the full
  scale reads 1023.02 against 1023.08 ps, the code history 0.225 against 0.281 ps and
  the INL 2.39 against 2.45 LSB.

Code history at the slow process and cold end
  The crossing run at ss, -40 C and 1.14 V (make crossings at e518341) read a code history of
  2.769 ps against the 2.5 ps row. The differences were scattered over the codes (82, 121, 83, 218
  and 232 worst) with a mean of 0.34 ps. A hand run that applied the bit-reversed code 1.5 ns before
  the edge in place of 0.8 ns read 2.686 ps, so the late code was not the cause. With a 10 ps step
  limit in place of 20 ps the same deck read 0.14 ps and the full scale 1034.15 against 1034.17 ps,
  so the figure was the step's error on the slower ramp and restoring edge at that corner. Both
  transients now take a 10 ps limit, and the row dtc_code_history_cold holds the slow corner at
  -40 C. Each run takes about 270 CPU s against 140 to 155 s. The full scale now reads 818.01,
  1023.07 and 649.07 ps, the code history 0.089, 0.214 and 0.070 ps and the INL 2.32, 2.45 and
  2.07 LSB at tt, slow and fast, and at the slow corner at -40 C 1034.2 ps, 0.14 ps and 3.74 LSB
  (signoff sim of the dtc bench on the schematic at 177a9b3).

PFD, charge pump and loop filter
--------------------------------

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at the corner named.

PFD reset pulse of 410 ps (tt)
  Four inverters of twice the minimum length in the reset path, on top of the flop and output delays.
  Cut to a NOR and two minimum-length inverters; the overlap is now 209 ps at tt, 286 ps slow and 149 ps fast.

up and up_b 16 ps apart (tt)
  The transmission gate that stands in for an inverter was faster than the inverter.
  Resized to 0.4/0.8 um; the skew is now 6 ps (tt).

Single balance loop through the dummy node
  A first pump held the dummy node only through the loop that sets the source bias. A 2 ns up pulse pulled the
  dummy to 0.03 V, and the Miller capacitor between dummy and bias raised the up current to 380 uA during the pulse.
  Split into a replica branch with its own balance amplifier (sets the source bias) and a unity-gain buffer that
  holds the dummy node at out.

Replica at a quarter scale
  Quarter-size replica legs had narrower fingers than the main legs (1.25 um against 5 um), so the replica did not
  match and the dummy buffer ran out of current 60 mV off out. The replica is now at half scale with the same
  finger widths (one finger for every two).

Resistor filter on the bias gate
  A 49 kOhm and 2 pF filter on the sink gates added the resistor's own noise below its 1.6 MHz corner. Removed.

No operating point for the locked-state noise run
  With both output switches on and both dummy switches off, the dummy node floats and .noise fails. The noise run
  holds the dummy switches on as well; at 1 MHz the dummy passes its current on to out, so the output noise is that
  of the locked state.

Static charge of +5 fC a cycle at zero phase error (tt, 0.6 V)
  For equal up and down pulses the down switch delivered about 5 fC less than the up switch (25 ps of static phase
  offset at 200 uA; 2.9 fC at 100 uA and 7.6 fC at 338 uA, so it behaves like a time). Skewing the output drivers
  for make-before-break switching did not remove it. The down flop is now cleared by a weaker copy of the last reset
  inverter, so the down pulse is 23 ps longer (tt). The remaining charge depends on the output voltage: at the slow
  corner it runs from +3.0 fC at 0.25 V to -2.6 fC at 0.95 V, because the switch that is left without overdrive
  (pmos at low output, nmos at high output) opens a short gap in which its source or sink node is pulled away.

Trapezoidal ringing in the measured pump current
  With the output held directly by a voltage source, trapezoidal integration rang from step to step, and the
  average current over 1 ns came out 16 % high at ss, -40 C, 1.14 V (4.3 % false mismatch). Gear integration and a
  10 ohm resistor in series with the hold source agree within 0.7 %; the benches keep trap and use the resistor.

Amplifier offset of 7 to 11 mV
  Both amplifiers had a gain of only about 40, and their natural output level (0.37 V) sat far from the 0.6 V
  that the source bias needs, so the replica settled 7 mV (tt) to 11 mV (ff, 125 C, 1.14 V) above out. With the
  source legs in triode at 0.95 V this gave 3.4 % mismatch at that crossing. The nmos mirror at the amplifier
  output now has a gate near 0.55 V (1/2 um), so push and pull see equal drains; the offset is now below 1.2 mV
  for the balance amplifier and below 2.5 mV for the dummy buffer over most of the range.

pmos source in triode at 0.95 V
  At the slow corner an 8 um up switch dropped 90 mV, leaving the source legs 0.11 V, and the up current fell 1.9 %
  below the down current. The up switches are now 16 um (50 mV drop); the mismatch there is 1.3 %.

Band search hold of 149 mV
  The pre switch (4 and 8 um) let a 200 uA pulse lift out by 149 mV above pre_ref. Widened four times, the error is
  now 51 mV (tt).

Shared bench drivers
  One kit inverter drove ref into five to ten detectors, so ref edges were slower than div edges and the up pulses
  20 ps narrower. Every detector in the benches now has its own ref and div drivers.

Ripple capacitor larger than C2
  A 4 pF C3 behind R3 loaded the filter input, pulled the first ripple pole down to 3 MHz and left 63 degrees of
  phase margin. C3 is now 0.5 pF in all and C2 0.6 pF in all.

Right-half-plane zero in the balance loop
  The balance amplifier's 2 pF Miller capacitor went straight from pbias to the replica node, so the replica
  legs' transconductance over that capacitor put a zero in the right half plane near 31 MHz at code 0, beside a
  crossing near 18 MHz. With the resistor below shorted, the double injection described in the next note gave
  31.4 degrees at tt (code 0, 0.6 V, crossing at 18.0 MHz) and 19.2 degrees at fast (27.3 MHz). A 4 kOhm rppd (w
  1 um, l 15 um), about 1.5/gm of the replica legs at code 0, now sits in series with the capacitor, so the zero
  stays in the left half plane at every code and corner. The smallest margin over codes 0, 3 and 7 and outputs
  0.25, 0.6 and 0.95 V is 76.9, 78.0 and 73.0 degrees at tt, slow and fast (bench pump_balance on the extracted
  pump at 62f8ba8), with crossings from 1.3 to 31 MHz and at least 21 dB of loop gain at 100 kHz.

Loop gain read from the held output
  The replica node lies inside the cell, so the bench holds out with the ac stimulus and takes the loop gain as
  h / (1 - h) from the replica's response h. That reading assumes the amplifier's two inputs are alike, and they
  reach pbias through different mirrors. It was compared at tt, slow and fast with Middlebrook's double
  injection at the amplifier's replica gates, in a copy of the schematic cut there (not kept in the project).
  The held-output reading gives the margin at most 0.6 degree high and up to 6.5 degrees low, the largest
  difference at fast, code 7, 0.6 V, where it also puts the crossing at 38 MHz against 30 MHz.

Band-search run carrying every measurement pump
  The charge pump bench ran its 16 us band-search run at steps of up to 20 ns with the ten measurement pumps and
  their detectors still in the circuit, and took 317 s of CPU at tt alone (about 14 minutes of wall time a
  corner in CI). The search pump, its bias block and filter now run alone in bench pump_search, with levels of
  4.5 us, which still cover the 4096 ns of a count window, in place of 5 us. That bench takes 20.5, 23.5 and
  20.3 s at tt, slow and fast, and hold_settling reads 1573 ns at tt against 1601 ns before. With trim codes 0,
  3 and 7 at the three output levels the bench holds 18 pumps, and on the old timing (test pulse on the fourth
  edge pair, 27 ns at 10 ps steps) it took 400 s at tt and 358 s at slow. The test pulse now comes on the second
  edge pair and the run stops at 11 ns, which takes 259 s at tt and 270 s at slow. Against the old timing no
  mismatch moved by more than 0.025 percentage points at tt and 0.028 at slow (the row's figure by 0.003). Steps
  of 20 ps were tried as well and refused, because they moved the mismatch at code 0, 0.25 V by 0.24 points at
  slow, 12 % of the limit. By the three run lengths about 210 s of each run does not scale with its length, and
  the log shows that the operating point needs dynamic gmin stepping, which is where the rest of the time lies.
  The charge at zero phase error is no longer read in this bench. The PFD bench reads it at code 3, 0.6 V.

Up-down mismatch past 2 % at slow, codes 0 and 7
  With every code at every level, the matching row missed at slow: 2.55 % at code 0, 0.25 V, -2.03 % at code 0,
  0.95 V and -2.53 % at code 7, 0.95 V (bench charge_pump on the extracted PFD and pump at 7fc560b). The three
  points had two causes, taken in the next two notes. With both fixes the row reads 1.817, 0.755 and 0.417 % at
  slow, tt and fast, worst at code 0, 0.25 V at slow and at code 7, 0.25 V at tt and fast (bench charge_pump at
  151d182, extracted). Both attempts are recorded in Pump matching at the slow corner, attempts 1 and 2. Against
  40e9863 at tt, slow and fast, the locked-state noise at 1 MHz moves by at most 0.03 %, hold_settling is unchanged
  (1573, 1949 and 1211 ns), and the PFD bench's charge at zero phase error falls from 1.11, 1.76 and 1.55 fC to
  0.65, 1.10 and 1.25 fC (benches charge_pump_noise, pump_search and pfd, extracted).

Switched nodes slowed by their wiring
  At code 0 the row missed only with the extracted pump. At slow the switch edge comes 0.56 ns after the
  reference edge, so the bench's window opens 0.24 ns after it. The switch that is left without overdrive (pmos
  at 0.25 V, nmos at 0.95 V) lets its source or sink node swing by 57 to 80 mV during the edge, and the node
  then drains into out through that switch, with a time constant of 0.11 to 0.14 ns in the extracted pump. At
  the window's start the up current at code 0, 0.25 V was still 18.5 uA high. The extraction gave source and
  sink 62.5 and 70.4 fF of wiring, most of it from neighbouring tracks
  (replica_source 15.5 fF, replica_sink 17.9 fF, vdda 23.1 fF, vss 28.9 fF). dummy, which ramps during every up
  pulse (about 70 mV in 2 ns at code 0), also lay beside replica (14.8 fF) and at code 0, 0.25 V pulled the up
  current 0.8 % higher late in a pulse. Without those capacitors in a copy of the extracted netlist, code 0 read
  +0.94 and -0.94 %, as in the schematic. sink and source now take the outermost tracks, and dummy no longer
  lies beside replica. The wiring is now source 29.3 fF and sink 22.7 fF, and code 0 reads 1.64 and -1.21 % at
  slow (attempt 1).

Replica below out at slow
  At code 7, 0.95 V the source legs keep about 0.115 V and change their current by 0.65 % for each mV of drain
  voltage. The balance amplifier held the replica 1.6 to 2.1 mV below out there at slow, because its nmos turn
  diode sat about 0.1 V above pbias, so the pull device carried less than its mirror input. During a pulse
  the main source node then sat above the replica's and the up current fell 0.85 % short, on top of the 1.4 %
  that the bench's 3.2 mV lift costs. Turn and pull are now 2 um wide (were 1 um, l 2 um). The replica's offset
  at slow moves from -1.87 to -0.91 mV over codes 0 and 7 and the three levels to +0.07 to +1.06 mV, and code 7
  at 0.95 V reads -1.74 % (attempt 2). At tt and fast the offset grows to +3.0 and +4.4 mV at most, where the
  source legs have headroom, and the balance loop's smallest margin is 75.8, 77.0 and 71.0 degrees at tt, slow
  and fast (bench pump_balance at 151d182, extracted), against 76.9, 78.0 and 73.0 before.

Make-before-break switch drivers
  Local drivers that turn the incoming switch on before the outgoing one turns off were tried on the schematic
  at slow (probe deck at codes 0 and 7, not kept), as asymmetric inverters and as cross-coupled nor and nand
  pairs. Code 0 at 0.25 V rose from +0.99 % to between +1.35 and +4.60 %. The gate edges of the two switches
  no longer coincide, so the outgoing switch's feedthrough reaches the source node uncancelled and later, and
  each driver's delay moves the edge closer to the window. Not kept.

Wider up switches and source legs
  On the schematic at slow (probe deck, not kept), up switches of twice the width (with the replica's switch)
  took code 7 at 0.95 V from -2.21 to -1.72 % but code 0 at 0.25 V from +0.99 to +1.64 %, because they load the
  source node, and raised the locked-state noise at 1 MHz by 7 %. Source legs of twice the width as well gave
  -0.65 % at code 7, but +4.17 % at code 0, 0.25 V and 12 % more noise. Neither is kept.

Reference spur bench
~~~~~~~~~~~~~~~~~~~~

The spur bench (``benches/spur.py``) holds the PFD and pump at their own lock point between the reference buffer
and the DTC. A 0.8 V peak-to-peak sine from 50 ohm drives the reference buffer, and a pulse source through a kit
buffer drives the DTC at code 128. The detector loads both PFD inputs, the bias block feeds the pump, and the
filter's output is loaded by the oscillator's control network, as the series pair that the loop bench reads from
the oscillator at rest at 5 MHz. The pump runs at trim code 7, every unit on, which gives the largest current
and the most switched units of any code, so with the largest oscillator gain it bounds the spur of whatever code
the logic's trim picks. No offset trim is applied.

The filter is preset at the control voltage where the highest channel (1.89 GHz) meets the curve of the band
that band search keeps for it. In one transient the first compared cycle aligns the divider's edge with the
reference's at the PFD, the next four move it by their own net charge over 300 uA, and every later cycle moves
it by the deviation of the last reference period, as the loop follows a slow drift of the reference. The
ripple's 125 MHz phasor is taken at the tuning node in each of the last six periods, after a cubic through the
periods' means is removed, and is scaled to the hv slice's gate by the two transfers at 125 MHz from an .ac run
of the oscillator at rest. The gain is the largest slope between neighbouring points 0.1 V apart from 0.25 to
0.95 V on that band, from 2 ns oscillator points as the model bench takes them. The varactor is the same in
every band and its gain grows about as the cube of the frequency, so the band of the highest channel bounds
every band that a channel uses, and the pump's range holds every lock point. A run fails when the phasor changes
by more than a fifth from one period to the next, when the tone of the residual net charge exceeds a fifth of
the ripple's, or when the series pair and the gate differ by more than 10 % at 125 MHz.

At slow the five mismatch samples give -99.14 to -90.04 dBc against the limit of -45 dBc, with a largest gain of
107.3 to 107.8 MHz/V between 0.65 and 0.75 V on band 3, 25.7 to 73.2 uV at 125 MHz on the hv slice's gate, lock
offsets from -23.5 to +7.3 ps, residual charges of -0.13 to +0.05 fC a cycle (tones 1.4 to 6.9 % of the
ripple's) and period-to-period changes of 2.2 to 13.9 %. Both configurations give the same figures, since their
netlists are the same, and a sample takes 1.9 to 2.3 CPU minutes, 1.2 to 1.8 of them in the transient
(``signoff sim`` of the spur bench at slow in both configurations at 0967226).

Without mismatch the bench gives -96.29 dBc at slow. With the schematic PFD and pump in place of the extracted
cells the five samples give -96.85 to -91.26 dBc, with lock offsets from -35.1 to -10.5 ps
(``signoff sim signoff/icefield.toml spur --corner slow`` with ``--samples 0``, and with ``--schematic``, at
0967226). A first cut run by hand on the schematic cells gave -81.1 dBc; its deck was not kept, so the 10 dB
between the two is not traced.

Reference edges 86 ps apart at the default tolerance
  The first transients ran without a reltol option, at ngspice's default of 1e-3. The reference buffer's edges,
  sampled from the sine at steps of up to 200 ps, moved by up to 86 ps from one period to the next, and one run
  stopped on a time step too small at ref_in. Every deck of the bench now runs at reltol 1e-4.

Divider edge scattered by 0.5 ps
  At reltol 1e-4 with the default trtol, the steps through the DTC's ramp and the pump's pulses moved the
  divider edge by about 0.5 ps from one period to the next with its source held. At code 7 that is 0.2 fC of net
  charge, and the ripple's tone moved by 6 % and 5 degrees a period. With trtol=1 the edge moves by 0.1 to 0.25
  ps, at about 8 CPU seconds a cycle against 3.4 (nominal slow, schematic of the rest, extracted PFD and pump).
  The tone then moves by 4 to 14 % a period in the mismatch samples at slow, the most where the ripple is
  smallest, and the periodicity limit is a fifth.

Forced time points
  A source of zero value with corners every 20 ps over each edge and pulse forces the same time points in every
  period, and it held the tone within 1 % a period. Every corner restarts the time step, so the run took 860
  time points a cycle and 187 CPU seconds for 16 cycles. Not kept.

Divider edge moved by the charge in every cycle
  With the charge feedback kept on through the read window, the bench's own loop answered the simulator's edge
  scatter with a two-period alternation of 0.3 ps, and the tone changed by 17 % a period. The charge now moves
  the edge in the four search cycles only.

Reference buffer drifting after its preset
  The buffer's coupling node is preset from the reference_bias run of the loop bench, and with the divider held
  after the search the reference periods still came 0.26 ps long at first and 0.06 ps long ten cycles later
  (slow, mismatch sample 4, signoff sim at c62c42d). The residual net charge grew to -0.24 fC, a tone 22 % of
  the ripple's, and the phasor changed by 11 % a period. The divider edge now follows the last reference period
  in every cycle.

Tone from a decaying drift
  The filter's slow mode (R1 against the 7 pF of C2, C3 and the gates, about 50 ns) still settles through the
  read window after the search's first charges. A straight line through the periods' means left the change of
  its slope from one period to the next, which shows as a tone of about that change over pi, and in mismatch
  sample 4 at slow the phasor grew from 18 to 33 uV over nine periods while vctrl's moved by 6 % (signoff sim at
  5cafabd). A cubic through the means is removed now, and the last six of those periods read 25.6 to 28.4 uV.

Series pair against the gate at 125 MHz
  The control load's series pair, read at 5 MHz on band 3, passes 0.262 to 0.264 of vctrl to the tuning node at
  125 MHz, where the hv slice's gate takes 0.250 to 0.252 (slow, nominal and mismatch samples). The ripple is
  scaled by the ratio of the two, and the lv slice's gate takes 0.246 to 0.247.

Layout of the PFD and pump
--------------------------

The PFD and charge pump are drawn by layout/pfd_pump.py from the kit's transistor and MIM PCells. Each
cell has an nmos row and a pmos row on either side of one metal 3 channel. Figures are from
``signoff run signoff/pfd_pump.toml --only drc,lvs,pex`` at 8945a84.

Metal 1 islands under the minimum area (M1.d)
  The kit's PCell draws the source and drain strip of a 0.3 um finger as 0.16 by 0.30 um, and twelve of
  them in the PFD fell under 0.09 um2. Every strip that leaves a device now gets a 0.21 by 0.45 um pad.

Short metal 3 tracks (M3.d)
  A track whose terminals shared one x was 0.5 um long, under 0.144 um2. Tracks are at least 0.8 um long.

Contacts off grid (cont_drw_Offgrid)
  Contacts centred in a strip fell on 2.5 nm, 264 of them in the pump's rails and guard rings. Contact
  rows and the pmos row's offset are snapped to the 5 nm grid.

Wire loads refused by LVS
  The schematics' estimated wire loads (cw_) are ideal elements that cannot be drawn. They are removed,
  and the extraction gives the wiring.

Pump output coupled to pre_ref
  Every strip of the 12-finger pre switch went to the channel on its own wire, drains and sources
  interleaved, so out carried 74 fF of wiring, 30 fF of it to pre_ref. A metal 3 bar now joins the
  strips of one net over each device, and out fell to 52 fF, 12 fF of it to pre_ref.

Pump wiring far above the estimate
  The pump's inner nodes carry source 55 fF, sink 62 fF, out 52 fF and pbias 106 fF of extracted
  wiring, against 5, 5, 10 and 5 fF estimated in the schematic. In the PFD each up net shares a track
  with its down twin, and the extracted loads match within 0.2 fF.

Replica units apart from the main units
  The pump's 14 replica units followed its 14 main units in each row, so the replica's centroid sat 47.5 um from
  the sink units' and 43.7 um from the source units', and a threshold gradient along the row came out as up-down
  mismatch that a capacitance-only extraction cannot show. Each replica unit now sits beside its main unit, on
  the side away from the row's centre. Both groups share one centroid, and each trim group's replica lies within
  3.1 um of its main units (the single t0 unit; t1 1.0 um, base and t2 0). The distances are taken from the
  placements that layout/pfd_pump.py makes, before and after the change.

Rails of metal 1 fed from one end
  Both rails were 0.5 um metal 1, about 200 um long and fed from the left end, so about 44 Ohm end to end at 110
  mOhm/sq. Each rail now carries 2.5 um straps of metal 2, 3 and 4 on its outer side, joined by a via row at
  every level each 1 um, and both supplies are labelled at both ends on metal 3. By the same estimate the rail
  is about 2.2 Ohm end to end. DRC and LVS of both cells pass with it (``signoff run signoff/pfd_pump.toml`` at
  97fc44d, the planted layout fault still caught).

Model agreement past its limit with the extracted cells (open)
  With the extracted PFD and pump in every bench, the model's step response misses the settling run's by
  20.25 % at tt and 20.76 % at slow, and meets it at fast with 14.15 % (clean-clone CI run of ab6255d),
  against 11.91, 14.88 and 4.86 % with the schematic cells (CI run of 6ed94d6). The model takes its pump
  from runs of the same extracted cells, so the cause lies in what the pump runs and the settling run see
  differently, and it is not found yet. The bandwidth moved toward its row at the same time (2.09 to
  2.41 MHz for the worst channel, against 2.46 to 2.79 MHz) and the jitter rose to 0.546 ps at slow.

Bang-bang detector and bias
---------------------------

Bang-bang detector
~~~~~~~~~~~~~~~~~~

Trim step twice too large
  With a 1.5 um pull-down driving the bank, one unit cap (minimum cap_cmim, about 2.1 fF) moved
  the ref path by 2 ps. The pull-down was widened to 5.6 um, which gives 0.85 ps at tt.

Threshold 50 ps off centre
  The StrongARM decides about 100 ps after its clock crosses mid-rail, so with four inverters on
  both paths the threshold sat near +50 ps. The ref path was cut to the bank stage and one clock
  driver, and the div path keeps four stages, widened until the threshold at code 16 is within
  about 5 ps of zero at every corner.

Latch hanging near mid-rail
  When the div edge arrived inside the evaluation, the side that started first lost its input
  device and its discharge path, and one sense node stayed at 0.55 V for over 500 ps. End
  switches from both integration nodes to the tail, driven a few gate delays after the clock,
  let the latch finish.

Floating plates in the trim bank
  The first bank switched each cap's bottom plate to ground with an NMOS. When off, the plate
  floated and clamped through the switch junction, so the first cycle after the operating point
  and later cycles had thresholds 2 to 3 ps apart. The caps were moved behind CMOS pass gates
  with their bottom plates on vss. The taps of unselected bits then floated, and the operating
  point failed at ss and -40 C (slow process, cold, 1.14 V). An nmos now clamps each unselected
  tap to vss, so an unselected cap carries no charge and every node has a DC path.

Hysteresis from the nand latch
  The nand set-reset latch loaded the sense nodes with a capacitance that depended on the held
  state, and the threshold moved 3 ps with the previous decision. Inverters now isolate the sense
  nodes (0.04 ps between the two histories at tt in the final design). The ratioed latch that
  followed rose 60 ps slower than it fell, so a pmos pull-up driven from the sense node now works
  alongside the opposite pull-down.

Tail precharge set by the div duty
  Without a tail reset the tail crept up through the input devices during the reset phase, and
  the threshold depended on how long div had been low (2.5 ps between the first cycle and steady
  state). A pmos resets the tail every cycle.

Slow evaluation with reset integration nodes
  Resetting the integration nodes to the supply gave 344 ps to resolve 1 ps at tt. Dropping that
  reset gave about 300 ps. The integration nodes then rest at a level that the operating point
  does not reproduce, so the testbench decides every threshold on the second of two cycles.

Time step error in the threshold
  With the default trtol and a 100 ps maximum step the threshold moved by 3 ps against 2 ps steps.
  With trtol=1 and a 30 ps maximum step it agrees within 0.02 ps.

Bench time
  The bench took 127 CPU s at tt with every node saved. The coarse sweeps only place the bracket,
  so they now take steps of up to 300 ps between edges, still with trtol=1, and only the measured
  nodes are saved. The bench takes 109 CPU s at tt and 117 s at the slow corner, against 127 and
  125 s, and every threshold, the resolve time and the hold result read as before (signoff sim,
  schematic, of d9a0e1a before and a99e299 after). A 100 ps step in the bisection as well moved the
  threshold at trim code 0 by 0.5 ps at the slow corner, and relaxing trtol to 7 in the coarse sweep
  moved it by 1.8 ps at tt and gave six sweep errors (hand run), so neither is used.

Resolve time at the slow corner (open)
  At 1 ps from the threshold the decision takes about 300 ps at tt, 430 ps at the slow corner and
  520 ps slow and cold, against the plan's 300 ps. Wider tail, input pair, cross pair, end
  switches and clock driver, and removing the tail reset, each changed it by 30 ps or less, most
  of them for the worse. Even a 30 ps input takes 285 ps at the slow corner, and the cross pair
  regenerates with a time constant of 35 to 45 ps there because its metastable point at 1.14 V
  leaves little overdrive on either device. The output latch opens 4 ns after the edge, so the
  held output is not affected.

Bias
~~~~

No headroom for an nmos-input amplifier
  At 1.14 V and -40 C the core sits near 0.8 V, too high for an nmos pair with a tail. The
  amplifier has a pmos pair on taps at 0.4 of the core voltage.

Systematic amplifier offset
  With the amplifier driving the mirror gate line directly, the line sat 0.11 V above the
  amplifier's own mirror diode once the mirror pmos were widened for headroom, and the taps
  differed by 4.3 mV (8 % in current). A separate gate-line driver at the current density of the
  amplifier load brought the offset to 0.2 mV.

Current drawn while disabled
  The pull-up on the gate line fed the amplifier tail backwards through an input device, 56 uA
  in all. A footer switch on the amplifier's nmos now opens with en.

Slow start-up
  The first start-up pulled the gate line against the reference diode and left the core at
  15 uA for 4 us. The start-up now lifts the amplifier output, and the currents settle within
  1 % within 0.4 us after the supply ramp ends at every corner run.

Trim range short of the pump's offset
  The five-bit trim reached 13.2 ps either side, against the pump's -17 ps static phase offset at the
  slow corner. A sixth bit of 32 unit caps was added, code 32 is the mid code, and the div path's
  replica bank is tied to code 32. The step is 0.86, 1.31 and 0.60 ps and the smaller reach 24.6, 33.8
  and 18.4 ps at tt, slow and fast (detector bench, schematic). With 16 more unit caps on the ref path
  at the mid code, a decision 1 ps from the threshold takes 326 ps at tt and 604 ps at slow, against
  299 and 429 ps before. The output latch still holds early through the next divider edge.

Trim carry at code 31 (open)
  A two-cycle scan at tt flipped between 2.25 and 2.5 ps at code 31 and between 1.25 and 1.5 ps at
  code 32, so code 31 may delay ref about 1 ps more than code 32 and the trim may step backwards at
  the carry, where the sign loop could dwell. Two bisections placed code 31 at 0.48 and 2.02 ps, so
  the bench no longer reports a carry step. The scan deck was not kept.

Hold levels from 12 kohm
  The pump's pre switch held the filter at 0.6 V only, from 50 uA into 12 kohm, which with C1 settled
  with about 2 us. The bias block now gives three levels through a two-stage buffer whose feedback
  divider is tapped by pre_level, 43 to 160 ohm at DC, and vctrl settles within 2 mV in 1.48 us at
  most after a step between levels (charge pump bench with the real filter, slow). The first buffer,
  with 1 um devices and a 20 uA tail, gave 230 ohm at the high level at slow, because its DC output
  impedance is 1/(gm2 A1 beta) and its first stage's gain was only 35. Longer devices and a 40 uA tail
  halved it.

Hold levels on the edges of their window
  Levels of exactly 0.35 and 0.85 V left no room inside the band search's window. They are 0.38, 0.61
  and 0.82 V, within 3 mV at every corner, and the band choice in the logic bench, the model and the
  band drift bench takes these values.

A shared hold spoiled the pump's current measurement
  With one bias block feeding the band-search pump and the measurement pumps of the charge pump bench,
  the search pump's pulses drove pre_ref to 0.78 V, and the kicks coupled through the open pre switches
  into the held outputs (mismatch 1.17 % against 0.54 % at tt). The measurement pumps have a quiet bias
  block of their own. With the PFD running against the hold, which band search never does, the hold
  error is 173 to 217 mV, against 51 mV from an ideal source. No row uses that figure.

Loop logic and co-simulation
----------------------------

Product truncated to 16 bits
   ``{1'b0, residue * gain}`` sizes the product inside the concatenation by its
   operands, so it kept 16 bits. Fixed by assigning the product to a 32-bit net
   before the rounding constant is added. Found by reading the RTL before the
   first bench run.

Icarus and ``$isunknown`` of a concatenation
   Icarus 13 returned 1 for ``$isunknown({code, swallow})`` although both were
   known, both in an automatic task after a delay and in a plain always block.
   Every bench case but the first reported unknown outputs, and the wrapper's
   reset warning fired on a clean run. Each output is now tested on its own.

``$urandom(i)`` wrote the loop index
   The seed argument is written back, so the converter sweep ran one vector and
   passed. A separate seed variable is used, and the check asserts that all
   20000 vectors ran.

Residual from absolute time
   Reconstructing the edge residual from simulation time lost precision once the
   run was past half a millisecond, and the 2^-16 case read a spread of exactly
   one LSB. The residual is now reconstructed from the integer sum of the issued
   moduli and the codes, as the contract states. The limit has a tolerance of
   1e-6 LSB for rounding in double precision.

Plusargs in d_cosim sim_args
   ``sim_args=["x.vvp" "+fraction=32768"]`` stops ngspice's parameter parser
   (``Undefined parameter``). The settings are compile-time parameters only.

Crossing count in the example deck
   Counting samples in which any control line crossed gave 22 at tt and 39 at
   fast, because bits of one update crossed in different samples. The deck now
   counts crossings line by line (103 at every corner, equal to the bit changes
   in the edge log).

Double clocking through a banded adc_bridge
   With in_low and in_high apart (0.4 and 0.6 of the supply), the bridge passes
   div_clk through x, and Verilog counts 0 to x and x to 1 as two rising edges.
   The edge log showed two edges 10 ps apart for every div_clk edge and the
   accumulator advanced twice. The wrapper now reads an unknown input as low.

Bit order of the d_cosim vectors
   The Icarus shim puts the first node of a bracket on the leftmost bit of the
   vector. With ``[9:0]`` vectors the bracket had to list swallow1 first, while
   the loop bench lists code0 first. The wrapper's vectors are now ascending
   (``[0:9]``), so the k-th node is bit k, and the example deck prints sums of
   the code and swallow count that depend on the order (2244 and 9, equal to
   the edge log). A permutation would not have shown in the crossing count.

No reset edge
   With rst_n released before the first div_clk edge the registers stay x and
   the dac_bridge drives every control line to mid-supply. The wrapper prints
   ``loop_cosim: outputs unknown after div_clk edge 0`` in that case.


Band window one cycle short
   The first cut of the reach windows ended at settle + 511 cycles, so every count came out one edge
   low (0.19 %). That moved the reach offsets by two counts and kept bands whose lock point sat near
   0.36 V at 6 of 219 sweep channels. The window now ends at settle + 512.

Detector trim run to its end after the gain steps
   The trim loop resumed right after the eighth crossing while the loop still rang, moved several
   codes and reached code 63 with the -17 ps offset, which failed calibration. The trim stays held for
   256 cycles after the last step.

Lock declared on a slipping loop
   A 0.1 % frequency error passes four lock windows, and the loop then calibrated while slipping. Loss
   of lock from TRIM to CHECK now takes the same retry as a LOCK time-out, and a retry puts cp_trim back
   at the measuring code.

Retry bench divider
   The retry case first set its free-running divider from the ADC frequency over Nint, which is 4 % fast
   once the modulator runs, so both retries went up. The bench scales the reference period by the
   band's error instead.

Timing
~~~~~~

A synthesis with yosys and abc against the kit's slow library at 1.08 V and
125 C, timed by OpenSTA with an ideal clock and no wires, gives a worst
register-to-register path of 6.09 ns plus 0.21 ns setup, through the 16 by 16
multiplier into the code register. That is 1.70 ns of slack at 8 ns and about
0.7 ns at 7 ns. Outside lock the div_clk period can be shorter than N ADC
periods by the change in DTC delay from one edge to the next, so the flow's
constraint should use the shortest period, about 7 ns, rather than 8 ns.

Converter product longer than div_clk's shortest period
  The first run of the stock OpenROAD flow with the slow Liberty (1.08 V, 125 C) and the 5 %
  derate timed the path from the LMS gain through the monitor's offset adder, the 16 by 16 product,
  the leftover's add and the clip at 11.65 ns against the 6.38 ns period at synthesis, and -5.75 ns
  of slack after the clock tree. The offset gain is now registered, and the converter takes the
  residue one edge ahead (the modulator's next accumulator value), reduces the partial products to
  a sum and a carry row at that edge, and adds them with the leftover at the next. The code is the
  same function of the residue as before, and the gain reaches it two edges later. ``make -C tb
  test``, the reset test and the logic bench passed on the change (commit 214ccc6). Not kept: with
  the gain two edges late, cold start at 14 + 52454/65536 ended at 1.032 ppm at slow in the
  clean-clone CI run of 4edd68a, against 0.764 ppm with the one-edge converter on the same model
  parameters, so the converter and regressor went back to their one-edge form (c1d65e5). The path
  is open (signoff/pending, logic_setup_slack).

Regressor recursion longer than div_clk's shortest period
  The running mean, x0 and the second difference lay in the same cycle as the recursion, and the
  dead-zone compare came after the clip: -2.64 ns of slack at synthesis. x0 is now taken from the
  values that residue_paired and the mean take at the same edge, the difference is held one edge so
  that the recursion runs one edge behind its input, a2 y2 is formed one edge early from y1, and
  active and negative come from y1 one edge later, with the decision held two edges to stay paired.
  The filter's arithmetic and its pairing with the decision are unchanged, and the logic bench passed
  on it. The products were written as Booth rows reduced in a carry-save tree, but abc maps the
  whole cone again, so the path stayed at 8.36 ns at synthesis (8.37 ns before). Keeping the tree's
  levels with keep attributes gave 25,400 cells and 8.75 ns. Not fixed: after the clock tree the
  recursion still misses by about 3.3 ns (Place and route in doc/logic.rst). The pipelined
  regressor went back with the converter (c1d65e5).

Gray count's top bit merged with the binary count
  Synthesis merges the top bit of the edge counter's Gray code with the top bit of its binary count,
  so an exception from the Gray flops missed edge_crossing.first[11] and timed it as a synchronous
  path to ref_clk. The constraint now names only the receiver's first stage.

Timing repair ground on a hopeless path
  With TNS_END_PERCENT at 100, repair after the clock tree worked for over five minutes on the
  converter's path at -5.27 ns without gain. It is now 5, so only the worst endpoints are worked on.

Flow too long for CI's share (open)
  The logic maps to about 20,700 cells, and the whole flow on two cores took 36.0 minutes and 69.4 CPU
  minutes, of which detailed routing took 25.8 minutes (from 6,042 violations to none in five
  iterations, then a second pass of four), against about 15 core-minutes planned. It stays in signoff/pending (flow_time).

Status read in the cycle that READY was entered
  The bench stops a calibration case when the state reads READY, but ready follows the state one
  reference cycle later. With the converter's gain two edges later, lms_gain_step_band7_high_end
  read the status inside that cycle and missed ready. The bench now reads the status four divider
  edges after the state.

Regressor synthesis took over 8 minutes
  With all five coefficients of the loop replica as registers, the 16 by 18 and 16 by 22 bit
  multipliers kept yosys's mapping busy for over 8 minutes. The numerator is now fixed at the error
  transfer's double zero at dc, leaving the two pole coefficients, and synthesis takes 24 s.

Pump-gain windows read 12 % low
  A new hold level settles through the filter's own time constant of about 1 us, so with 16 settling
  cycles the count difference read about 12 % low. Each pump window now settles for 512 cycles and
  counts 1024.

Monitor verdict at the cycle limit
  With the verdict registered, done set a cycle later, and both synchronisers, the status reached the
  register block at the 8192-cycle limit. The last sample now enters the covariance combinationally and
  the sequencer passes the request on in the same cycle, so the bench reads the status 8189 cycles
  after the write.

Band-search case ended in a cocotb error
  The oscillator follower task was cancelled on the same edge as its pending wake-up, so cocotb ended
  the test in an error, which the bench's runner did not read. The follower now ends on a stop event
  and is awaited, and any cocotb test in error fails the run.

Hand-made band ladder ran the wrong way
  The hand-made parameter file made the band frequency rise with the code, while the bank and band
  search take a higher code as a lower frequency. Cases that set the band override hid it. Found by
  reading the file before any cold start ran. The ladder now falls with the code.

Pump trim from the gain count widened the bandwidth
  band_search counts divider edges at the 0.35 V and 0.85 V hold levels, so its gain count follows the
  band's average gain, while the gain at the lock point falls by up to 1.6 to 1 across one band's share.
  Both ends of a share get one trim, and the reset thresholds, which put code 3 at 58 to 72 MHz/V of
  average gain, chose codes 4 to 7. With the model following that trim the bandwidth ran 1.67 to 3.51 MHz
  at tt and up to 4.69 MHz at slow, against 1.22 to 2.79 MHz with code 3 (model on the schematic blocks of
  the CI run of f2bbe7d, doc/attempts/bandwidth_attempt3.rst). No threshold set serves both ends of a
  share. The register block now resets with the pump override set at code 3, and the count's choice is
  left to firmware. A trim from the gain near the lock voltage, or a flat gain, is still needed.

Reference clock not brought out of the top
  The logic's ref_clk domain is clocked by the reference buffer's output, but the top kept that node
  internal, so the routed logic could not be connected to it from circuits/icefield.spice. Found by
  reading the top's ports against the logic's. The top now has a ref_clk port, and every bench that
  drives the reference path loads it with one sg13g2_buf_1 as the root of the logic's clock tree,
  beside the PFD and detector inputs. The loop bench at tt with the port (signoff sim at cf1420b) gave
  a lock error of 32.4 ps, model agreement of 3.88 % and no count or sign error, and the power bench
  20.40 and 11.90 mW.

Power bench
-----------

Start-up longer than the measurement
  The bench held the logic in reset for 15 ns and averaged from 20 to 60 ns with a 4 ps step limit and
  every node saved, 688 CPU s at tt for both modes. The logic now leaves reset at 5 ns, between the
  first and second divider edges, which is the earliest release that still loads the modulator. The
  step limit is 5 ps, about 50 steps a tank cycle, only the supplies and the ADC clock are saved, and
  the run ends at 36 ns. Both modes take 373 CPU s together (signoff sim at tt of d9a0e1a before and
  943a4bd after). The first reference cycle after the release still carries the reset's modulus of 14,
  and in a hand run from 12 to 20 ns it drew 20.554 mW at full resolution against 20.493 mW for the
  same cycle of the pattern in the old run, so the window starts one cycle later, at 20 ns. The next
  two cycles drew 20.389 and 20.419 mW against 20.402 and 20.442 mW.

Two cycles do not span the modulator's pattern
  At the 4/5 fraction the code and swallow pattern repeats every five reference cycles, and the window
  holds two of them. Single cycles of the old five-cycle run (committed deck of d9a0e1a with one
  measure added per 8 ns window, signoff sim at tt) drew the following.

  ==========  ====  =======  ===================  ==============
  Window      Code  Swallow  Full resolution, mW  Low power, mW
  ==========  ====  =======  ===================  ==============
  20 to 28    134   1        20.493               11.990
  28 to 36    102   1        20.402               11.873
  36 to 44    67    1        20.442               11.893
  44 to 52    34    1        20.390               11.851
  52 to 60    0     0        20.424               11.910
  Mean                       20.430               11.903
  ==========  ====  =======  ===================  ==============

  Code and swallow are those in force at the divider edge inside the window. Any two adjacent cycles
  average within 0.03 mW (0.14 %) of the five-cycle mean at full resolution and within 0.05 mW
  (0.39 %) in low-power mode. The new bench reads 20.403 and 11.902 mW against 20.431 and 11.903 mW
  before, with the two cycles printed as cycle_first_mw and cycle_second_mw.

Loop bench
----------

Modulus change 52 ps late in the behavioural chain
  The behavioural divider took its modulus from a latch clocked through the output buffer, so the
  new modulus acted 52 ps after the edge and each change of modulus moved the next edge by 3.4 ps.
  The latch is now clocked by the behavioural edge itself, before the buffer, and the periods agree
  with the modulus within 0.6 ps (tt, open loop).

Settling run at 3.3 CPU seconds a reference cycle
  About 470 time points a cycle at 3.8 iterations each, with model evaluation taking nine tenths of
  the time. A 100 ps step limit and reltol of 2e-3 bring it to about 1.9 s a cycle on an idle
  machine and 3.5 to 5.8 s with every core busy. The run now ends 1.2 us after the release, with no
  separate reference step, since the start error is the step (12 to 14 CPU minutes a corner in CI).

Reference buffer still centring in the first cycles
  The sine started at an arbitrary phase, so the AC-coupled buffer began 0.4 V off its threshold
  and its delay drifted by over 1 ns through the first cycles. The source now starts at a falling
  zero crossing, so the buffer starts centred.

Phase jump of 500 ps after the logic's reset
  The logic was reset by the first divider edge, so that edge carried the reset modulus and code
  while the next one carried the running sequence. A bench clock pulse now resets the logic before
  the first divider edge, and every edge carries a consistent modulus and code.

Ten cycles started far from the lock point
  The reference was placed from a first run in which it was quiet. There the PFD pumped down after the
  first divider edge, and the control voltage, taken from the behavioural fit, left the whole deck about
  0.2 % off frequency, so the run started 85 to 140 ps from the lock point and crossed it. The PFD now
  has a rst input that holds both flops cleared until just after a reference edge, so the runs before
  the release are the same whatever the reference does, and the control voltage comes from a held
  trial of the whole deck.

Whole deck still settling after 20 ns
  With the PFD held, the whole deck's frequency fell by about 0.2 % between 4 and 24 ns, with a time
  constant of 7 to 11 ns, at every corner. The tank's swing pumps charge into the varactor network, and
  the filter's small capacitors and then R1 replace it. A trial's frequency averaged over a window was
  therefore 0.05 to 0.1 % above the settled one. The trial now fits an exponential to each cycle's
  frequency and takes the final value, and the same fit gives the drift that the ten cycles still see.

Reference buffer not centred after a held start
  Holding the source 2 mV below its mean until a rising crossing left the buffer's delay 91 ps longer at
  the second edge than at the first, and it fell by 86 ps over the next ten edges, so the first compared
  pair came 134 ps from the lock point instead of 40 ps. The transistor run now starts the source at a
  falling zero crossing, as the settling run does, and takes each edge's delay from the settling run.

Lock point taken at another control voltage
  The settling run locked where the oscillator bench's curve meets the target, 65 mV above the whole
  deck's own voltage at fast. The pump's static offset moves with its output voltage, so the ten
  cycles at fast, measured from that offset, moved toward zero by about 4 ps a cycle and reached
  8 ps although the deck's own drift was below 0.3 ps a cycle. The behavioural curve now takes the
  whole deck's offset from the trial, so the settling run locks within about 11 mV of the whole deck's
  voltage. The rest is the trapezoidal rule, which runs the behavioural oscillator 0.03 to 0.04 % slow
  at the settling run's steps.

Early divider pulled back within ten cycles
  With the lock point right, the ten cycles still came within 0.04 ps (tt, band 8) and 14 ps (fast)
  of it when started 48 and 52 ps early, as the errors moved toward zero by 5 to 6 ps a cycle with
  the pump's charge proportional to the error throughout. Started 38 to 51 ps late, the decks of every
  corner moved by 1.4 ps a cycle or less. The settling run, whose oscillator has no
  varactor, pulls both sides back alike at 3 to 6 % a cycle. The cause in the whole deck's
  varactor network is not found yet. The ten cycles now start with the divider late at every corner,
  and the start grows from 40 ps up to 60 ps where the settling run's own pull is faster.

Pump charge read from the filter capacitors
  Charge that the filter passes on to the varactor network returns in later cycles, so the charge of the
  capacitors alone could take the wrong sign near the lock point. The charge is now the sum of the
  currents that leave the pump's node into R1, C2 and R3 (the cap_cmim's series resistor and the rppd's
  own current), which is what the pump delivers.

A rst gate that lengthened the reset pulse
  The first rst input made the reset driver a nor gate. Its series pmos and the larger load on the reset
  node lengthened the reset pulse from 207 to 243 ps at tt, against the shorter pulse that the detector
  trim needs. rst now gates each flop's precharge and pulls its internal node low, off the reset path,
  and the pulse is 208 ps.

Frequency from a dead tank
  The loop bench's oscillator runs had no start-up kick, and at vctrl = 0.95 V in band 9 at tt the tank
  never started. Zero crossings of its numerical noise read as 24.2 GHz. Every frequency measurement now
  takes a swing floor and refuses a cycle that swings less, and the oscillator runs get the osc bench's
  kick.

Loop bench past CI's time on a busy machine
  In the clean-clone CI runs of 774b721 and f2bbe7d the loop bench took 26 to 36 minutes of wall time a
  corner, and it starts about 10 minutes in, after the benches whose rows come first, so CI took 48
  minutes. Its runs were strictly in sequence: oscillator, DTC, trial, settling run, pump runs and the ten
  cycles. A step limit of 10 ps in place of 5 ps on the whole-deck runs, and of 10 ps in place of 4 ps on
  the power bench, saved no time (trial 221 s against 211 s at tt, power 543 s a mode either way), since
  the truncation error at the edges sets the step. The ten cycles now run beside the settling run, placed
  from the pump's own lock point (the static offset of the pump runs, which are made beside the
  oscillator's), in a folder of their own because the logic writes its edge log where it runs. The DTC
  and pump runs go beside the oscillator's. At slow the bench then took 17 minutes of wall time for 29
  CPU minutes with other work on the machine (signoff sim of 7d2ccda), with the same lock figures.

Behavioural oscillator 330 ppm slow
  The settling run's oscillator was a quadrature pair integrated by the trapezoidal rule with steps of up
  to 100 ps, which turns it by slightly less than its frequency each step. It ran 324 to 352 ppm below
  its curve, so each run started off frequency as well as off phase, and its edge, which turns within
  one step, scattered by up to 8 ps rms at slow. The chain now carries its phase as a ramp, which the
  trapezoidal rule integrates exactly, with steps of at most 20 ps, and the bench refuses a run whose
  chain strays more than 20 ppm from its curve. To keep the run's time, its window is 0.6 us. The model's
  mismatch with the run fell from 54, 76 and 50 % to 11.2, 15.4 and 4.8 % (tt, slow, fast), with the
  model's pump law mended as well (Model against the settling run, below). The run's lock point moved from
  about -9 ps to about -25 ps at tt and fast and -32 ps at slow, and its cause is not found yet.


Reference buffer drifted through the settling run
  The settling run started the reference buffer from its operating point at the source's mean. Under the
  sine its input node settled with a time constant of about 36 ns, and the buffer's delay with it, so
  the reference edges came 11 ps earlier at tt and 14 ps earlier at slow over the first twenty cycles,
  and 1.6 ps later at fast, on the loop bench's runs in the CI clone of 40e9863. The model's reference
  is ideal, so the run's error fell more slowly than the model's. The settling run and its second held
  run now preset that node to its value at the source's start, taken from a 400 ns run of the buffer
  alone (4.4 CPU seconds at tt). The edges then drift by 1.2 ps (tt) and 0.5 ps (slow) over the first
  twenty cycles, and no period differs from 8 ns by more than 0.4 and 0.8 ps (loop bench runs of
  de7f7a9). The first held run leaves the node free, as the ten cycles do, so their reference is still
  placed from a run that starts as they do.

Figures split by simulator notes
  At slow the pump's trim deck needed gmin stepping, and ngspice's notes on stderr, which is not
  buffered, landed inside a printed current (down_4 = 0, then the notes, then the digits), so the model
  bench read no value. ngspice's stderr now goes to a file of its own beside the log, and both are
  searched for errors.

Phase-domain model and its bench
--------------------------------

Step agreement as first stated missed a 20 % gain error
  The largest difference of the two normalised step responses as a share of the step moves only 8 to
  10 % when Icp times Kvco moves by 20 %. The measure also takes the difference as a share of the
  model's response wherever that is at least 0.3 of the step, which gives 25 to 31 % at 20 % off and
  13 to 15 % at 10 % off (model on the hand-made tt parameters).

Share of the response magnified the DTC's error
  The share of the model's response, taken wherever that response was at least 0.3 of the step,
  divided the DTC's few picoseconds of per-cycle error by a small response in the tail and failed good
  runs. The difference is now taken as a share of the step only, from a start of about 100 ps, with the
  DTC's measured delay table in the model.

Step agreement cannot resolve the near-lock gain
  Moving the near-lock pump gain alone by 20 % moves the largest difference of the normalised step
  responses by only 6.2 % of the step at tt and 7.0 % at slow (model against itself on the loop bench's
  step parameters at 9830126), below the 9.06 and 13.71 % that the model missed the settling run by. No
  limit on that figure can catch a 20 % gain error, so the bench also fits the near-lock gain by least
  squares (row model_gain_fit). On the loop bench's runs in the CI clone of 40e9863 the fit gave 0.81
  (tt), 0.67 (slow) and 0.88 (fast) of the model's gain, so the settling run responded more slowly than
  the model. Two causes were found, each with a note of its own: the reference buffer's delay drifted
  through the run's first cycles (Reference buffer drifted through the settling run), and the model
  overstated the pump's charge beyond the near-lock range (Pump currents beyond the near-lock range
  overstated). With both mended the fit gives 1.029 (tt) and 0.957 (slow), and model_agreement 3.01 and
  3.12 % (loop bench runs of de7f7a9). On the same two runs the model with the held runs' static
  currents (the step parameters of the CI clone, which differ only in the pump) gives 0.916 and 0.783,
  so the reference buffer's drift and the pump's currents each account for about half of the gap at tt,
  and for about 40 and 60 % of it at slow.

  The settling run's tolerance was not a cause either. The tt settling deck of de7f7a9 at reltol 1e-4 in
  place of 2e-3 took 681 CPU seconds against 340. Its charge per cycle was 0.2 to 0.6 fC lower over the
  first ten cycles, its errors differed by 0.98 ps rms (2.4 ps at most, the start included, which the
  held runs at 2e-3 set 2.4 ps apart), and it gave a fit of 0.983 and model_agreement 3.43 %.

  The filter's reduction was not a cause. Its third-order fit misses the .ac run by 0.6 % up to 20 MHz,
  and its capacitances add up to 144.2 pF, against 143.9 pF for the nominal values of the filter, wires
  and control load without the pump's own output (tt, loop bench run of 9830126). The run's vctrl only
  seemed to move by 83 to 86 % of the model's in each of the first cycles. The run's file holds vctrl
  ahead of the control load at each reference edge, while the model's vctrl stands for the node behind
  that load at the divider edge, and the model started 12 ps further from the lock point. Behind the
  control load and at the divider edge the run moved by 2.42, 2.32 and 2.02 mV in cycles one to three,
  against the model's 2.68, 2.36 and 2.01 mV (same run).

Pump currents beyond the near-lock range overstated
  Beyond 30 ps from its offset the model adds the static current of the side that is on, which the pump
  runs read in the middle of a 2 ns pulse (199 and 207 uA at tt). A pulse of 40 to 110 ps delivers less
  per picosecond, 186 uA between 40 and 60 ps with the output held. With the output on the settling
  run's filter, which lifts and sags by some millivolts with each pulse, the charge at 60 ps is a
  further 4 % lower and at -60 ps 9 % lower (hand-run pump decks at 0.6 V, tt and reltol 1e-4, on the
  netlist of the CI clone of 40e9863). The step parameters now take each side's current beyond the
  near-lock range from a pump run with the output on the settling run's filter and control load, with
  errors out to 110 ps, fitted in the model's own form from the held runs' near-lock gain and offset.
  That gives 175 and 178 uA at tt and 145 and 146 uA at slow, against static currents of 199 and 207 uA
  and of 179 and 173 uA (loop bench runs of de7f7a9). The near-lock gain stays the held runs', 209 uA at
  tt, while the loaded run's is 204 uA. The model bench's own pump section still takes the static
  currents and the held output.

  The settling run's own charge agrees with the loaded curve. Summed over the currents that leave the
  pump's node into R1, C2 and R3 from half a period before each reference edge, it rises by 188 uA a
  picosecond of error between 30 and 110 ps and by 191 uA between -45 and -15 ps, where the loaded pump
  run gives 187 and 188 uA (tt, the settling deck of de7f7a9 run again with those currents saved). The
  run's charge crosses zero near -13 ps, though, against -3.5 to -4 ps in both pump runs, which moves
  its lock point but not its response.

Near-lock charge slope of the settling run (open)
  Within 30 ps of its own zero the settling run's charge rises by 193 uA a picosecond at reltol 2e-3 and
  by 188 uA at 1e-4, straight to within 0.06 fC rms, and by the same 188 uA beyond (tt, the settling
  deck of de7f7a9 run again with the pump's output currents saved). The pump runs are steeper near their
  zero, 209 uA held and 204 uA loaded, with most of the excess between -10 and 10 ps. The model takes the
  held runs' 209 uA, 11 % above the run's, yet the fit of the near-lock gain gives 1.029, so it does not
  resolve a difference of this size on these runs.

  The pump runs' near-lock gain rests on five single cycles within 20 ps of zero, and it moves with the
  PFD's input loads, which the pump runs leave out. Added one at a time to the loaded pump deck, the
  bbpd on both inputs gives 200 uA, 12 fF of wire on each 205 uA and a buffered rst 206 uA, and the
  three together 193 uA, while every variant gives 188 uA over -110 to 60 ps.
  With its reference also taken from the reference buffer, the deck's charge crosses zero near -13 ps,
  as the settling run's does (hand-run decks at tt, from the loop bench's loaded pump deck of de7f7a9).
  The model bench's pump runs, whose near-lock gain sets the model's bandwidth, are made the same way,
  and no change is made to them yet.

A mismatch sample beyond the detector trim (open)
  In the model bench's third mismatch sample at tt the PFD and pump settle +34.2 ps off at 0.6 V
  (+47.4 and +54.4 ps at 0.25 and 0.95 V), beyond the pump runs' sweep of 40 ps and then beyond the
  detector trim's reach of about 27 ps, so the cold start ends FAILED (model bench on the tree of
  40e9863). The sample's up and down currents differ by 5.4 % over the pulsed sweep but by 0.8 % when
  held, so the offset is the pump's dynamic mismatch across its 405 ps reset pulse. The pump runs now
  sweep 80 ps at the ends of the range. The trim's reach or the pump's dynamic matching still has to
  grow.

Near-integer spurs follow the DTC gain
  At fraction 1/256 the residue's sawtooth (488 kHz) lies inside the loop bandwidth, and a 2 % gain
  error gives -30.8 dBc against -41.6 dBc at the exact gain (hand-made tt parameters). The spur row is
  therefore taken at the gain that the logic's LMS leaves at the same corner, never at an assumed one.

Pump charge scattered at the default tolerance
  The net charge per cycle is a small difference of switching spikes, and at the default reltol it
  scattered by about 2 fC (roughly 10 ps) and was not monotonic in the phase error. The pump runs at
  reltol 1e-4.

DTC delays moved with the time step
  Against a 20 ps, reltol 1e-4 reference run, the DTC bench's deck scatters by 0.52 ps rms with a 3 ps
  common offset, a 50 ps step by 2.3 ps and a 100 ps step by 7 ps. The model bench uses trtol=1 with a
  100 ps step (0.8 ps scatter). At tt the delay at code 255 is 1.47 ns, so a code change 1.6 ns after
  the input edge left 0.1 ns of margin. The model bench's DTC run has a 6 ns period with the code
  changed 1.2 ns after the falling input edge, and fails any output edge within 0.3 ns of it.

The oscillator loads the loop filter
  The oscillator's control input loads vctrl with 0.41 pF at tt (0.52 pF at fast), about C3, and its
  coupling network adds a pole and a zero at 25 to 40 MHz that the third-order form cannot follow, so a
  fit over 1 kHz to 1 GHz missed by 5.2 % at tt and 10.4 % at fast. The fit now stops at 20 MHz, ten
  times the widest bandwidth allowed, where it misses by 0.9 % at tt.

Reference slope window at fast
  The slope window began mid-edge at the fast corner and the run failed. It now opens and closes away
  from the bias level.

Model against the settling run
  On the loop bench's runs of f2bbe7d the model's step response missed the settling run's by 54, 76 and
  50 % (tt, slow, fast). The cycle model scaled its pump currents to the near-lock gain (244 uA at tt) for
  every error, while past about 30 ps a pulse adds only the static current (201 uA a picosecond's worth in
  the settling run at tt). The model now takes the near-lock gain within 30 ps and the static currents
  beyond, which gave 37.6, 45.6 and 33.8 % on the same runs. The rest was the settling run's own
  oscillator (Behavioural oscillator 330 ppm slow, above). Model agreement, attempt 1, has the analysis.


Three tuning points a band
  The model takes each band's curve from 0.25, 0.6 and 0.95 V. With the first-cut varactor the curve
  bends at 0.6 V (about 56 MHz/V below and 40 MHz/V above at tt), so the gain steps there and a band's
  two share ends fall on different segments. The loop-gain measurement of a channel locked just above
  0.6 V sees both slopes while the loop rings, and its trim misses the bandwidth (2.40 MHz at tt at the
  low end of band 12's share, model bench of this change). Thresholds derived from that run's own
  parameters instead of the hand-made tt case gave 1.07 to 2.10 MHz over its 87 lock points
  (``python3 -m model.gain_step`` with ``--check``), so new thresholds alone do not close the row.

Cold start measured on channels that no bench named
  With the channel set widened to both ends of a band's share, a near-integer channel, a short-period
  fraction and a retry, two channels at tt stayed just above 1 ppm over the last 256 edges (1.004 ppm
  at 14.7779 and 1.002 ppm at 14 + 3/7, frequency averaged over 1 us), with the DTC gain left 0.8 %
  low by LMS. Their cold-start figure is withheld, so the row fails there.

Cold start just above 1 ppm
  A 1 us window reads 1 ps of phase movement as 1 ppm. The first-order modulator slides a channel's
  residues slowly over the DTC's codes near a simple fraction, so any error that depends on the code
  came back as slow phase wander inside the loop bandwidth. Two such errors were found on the corner
  parameters of the CI run of e3eb550: the rounding of the DTC code, and 0.7 to 1.0 ps rms of
  code-to-code scatter in the model's DTC table, which came from the transient's tolerance rather than
  the circuit. The gain that LMS left 0.3 to 1.5 % below the end-point line was the DTC's bow, correct
  for the codes in use. The code is now rounded with first-order shaping, the leftover fraction carried
  from edge to edge in the logic and in the model, and the model bench runs the DTC at a relative
  tolerance of 1e-4, which brings the scatter to 0.17 to 0.31 ps. On the two-slice oscillator every
  channel at tt and fast ends within 0.45 ppm, and one channel at slow, 14.8004, still ends at 1.063 ppm.

mmd noise deck without an operating point
  With its clock held high for ``.noise`` the mmd's dynamic nodes have no path to dc, and the operating
  point failed through gmin and source stepping with NaN on every node. The divider noise deck now sets
  ``rshunt=1e9``, whose noise lies far below the transistors'. A copy of the chain with the mmd but
  without the DTC on its output failed the same way.

mmd noise taken on the wrong edge
  With ``rshunt`` the mmd's floating evaluate node settled at ground, which turns on the output stage's
  pull-up, and the bench sink that held the output inverter at its trip point drew against that pull-up.
  The deck thus measured the falling output edge's pull-up, with the node held by an ideal sink at its
  pull-up's output resistance alone: 1.28 ps per edge at tt and 7.5 ps at slow, most of it below
  100 kHz. A bench source now holds the evaluate node high, so the clocked pull-down of the rising edge
  conducts (616 fs at tt and 1.06 ps at slow). At slow the coarse sweep for the hold current also left
  the output 26 mV off its trip point, and a fine sweep follows it.

The bench's own name hides the model package
  benches/model.py runs as a script with benches/ first on the path, so ``from model import run`` inside
  it found the bench itself, and the full-resolution run stopped after the oscillator section. The loop's
  jitter at the PFD now comes from ``python3 -m model.detector_noise`` in its own process, as the model
  and the logic already do.

Divider chain transient
  The first divider chain deck ran cml_div2, cml2cmos, the mmd and the DTC from a 3.7 GHz tank source for
  14 ns at 1.35 ps, so that one settled mmd edge came after the start, and took 58 CPU s at tt. The
  slopes of cml_div2 and cml2cmos settle within 1 % by 2 ns. The chain now stops at 4.5 ns with the mmd's
  clock gates as a capacitor, and the mmd runs alone from an ideal clock for 5.5 ns, 15 CPU s together.

First edge of the DTC run
  In the counting-order DTC run the delay of code 0, the run's first edge, sat 0.89 ps below a fit of
  bit weights and a bow through all 256 codes, while no other code missed it by more than 0.16 ps. A
  48-code run that repeats its first code and drops that edge puts code 0 within 0.1 ps of the fit, so
  the early edge belonged to the start of the run. At tt the counting-order table gave a full scale of
  817.8 ps and an INL of 2.23 LSB, and the fitted table gives 816.9 ps and 2.06 LSB.

Low-power residue flattered by the DTC's first edge
  The low-power run computes the residue at the DTC's true gain, which the model takes from the delay
  table's end points. The counting-order DTC run's first edge, code 0, came 0.9 ps early at tt and 1.5 ps
  at slow, which moved the end-point line and lowered the residue near an integer. At slow that table
  gives 2.33 ps at N = 14.996, and the same table with code 0 taken from a fit of the other 255 codes
  2.53 ps, with the low-power row at 2.47 and 2.66 ps against its 2.5 ps stretch limit. The 48-code run
  drops its first edge and gives 2.54 ps, so the row now misses at slow.

Sampled noise below the reference's Nyquist frequency
  Spreading each sampled source's per-edge variance flat over f_ref/2 treats every edge as independent.
  At tt 14 % of the DTC's variance and 71 % of the mmd's estimate lie below f_ref/2, 39 % and 51 % of it below 1 MHz,
  where the loop passes it to the ADC clock. The model keeps the density below f_ref/2 as measured and
  spreads only the rest.

Measurement library and sizing tables
-------------------------------------

Failures met on the way, each with its cause and fix.

PSP gate capacitance
~~~~~~~~~~~~~~~~~~~~
The operating-point value ``cgg`` of the PSP model excludes the gate overlaps, which the model reports
apart as ``cgsol`` and ``cgdol`` (at L = 0.13 um they are about three quarters of the total). The
tables use cgg + cgsol + cgdol. Checked once against an AC run (sg13_lv_nmos, w 5 um, l 0.13 um,
vgs 0.7 V, vds 0.6 V, tt): Im(i(vg)) / (2 pi f) gave 8.427 fF against 8.427 fF from the sum. The
model's own ``fug`` equals gm / (2 pi (cgg + cgsol + cgdol)) as well.

wrdata column order
~~~~~~~~~~~~~~~~~~~
``wrdata file all`` sorts the vectors by name and appends the sweep vector again as the last column.
The sweep lists its vectors explicitly and the parser checks the header against that list.

Truncated numbers still parse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A text output cut inside its last number ("2.1000000e+0") still parses as a float with the right
field count. The sweep parser now requires every field to have the full numdgt=7 format, and the raw
reader requires the newline that ngspice writes after every ascii value.

Trailing blank line of ascii raw files
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
ngspice ends an ascii raw file with an empty line. Cutting that single byte leaves the data whole,
so the truncation tests cut 2, 7 and 300 bytes (2 is the smallest cut that reaches a value).

Raw test files
~~~~~~~~~~~~~~
Waveforms are not committed. The raw-file tests run tests/cases/rc_pulse.sp with ngspice into a
temporary folder at test time (about 50 ms) instead of reading a committed .raw file.
