Model bench
===========

The model bench (``benches/model.py``, bench ``model``) measures every block that the phase-domain model
needs on transistors at the run's corner, writes them to ``parameters.json`` in the run's folder, and then runs
the model on that file. Every block run is a separate ngspice deck built from the corner's header and netlist,
and each prints its CPU time as ``cpu_NAME_s``.

Block runs
----------

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Figures
   * - ``bias``
     - bias block into the pump's input, operating point
     - the pump's bias current at the corner
   * - ``pump``
     - one PFD and pump, output held at 0.25, 0.6 and 0.95 V in turn, driven by kit inverters; one
       reference cycle at each phase error, then a 2 ns late and a 2 ns early divider edge
     - net charge per cycle against phase error and its slope near lock, static offset, up and down
       currents, reset pulse, on time, each at every output voltage
   * - ``pump_trim``
     - pump and its bias block, output held at 0.6 V, an operating point for each trim code with
       up alone and with down alone on
     - up and down current at every trim code, by which the model scales the charge curve
   * - ``pump_noise``
     - pump with both sources on and its bias block, output held at 0.25, 0.6 and 0.95 V in turn,
       ``.noise``
     - output current noise density at each output voltage
   * - ``filter``
     - loop filter with the idle pump and the oscillator (band 8, the run's mode) on it as in the top,
       ``.ac`` and ``.noise``
     - transimpedance from the pump current to the hv varactor slice's gate, the lv slice's gate against
       it, the pump's load at 1 MHz and the oscillator's control load at 5 MHz, resistor noise
   * - ``reference``
     - reference buffer from 0.8 V peak to peak through 50 ohm, transient and ``.noise``
     - first stage's noise at its trip point over its falling slope, for the rising edge of ref_clk
   * - ``detector``
     - bang-bang detector, threshold bisected in two-cycle transients at the middle trim code and both
       ends, not run in low-power mode, where no logic reads it
     - untrimmed offset and trim step
   * - ``detector_noise``
     - the detector's two input stages, each held at its trip point by its input source, ``.noise``,
       and one transient for their falling slopes
     - input noise over each stage's slope, the two added in power
   * - ``dtc``
     - DTC through the 48 codes of ``dtc_inl.sampled_codes`` in one transient, the first code twice
     - delay of every code from a fit (below), full scale, end-point step and INL (measure/dtc_inl.py)
   * - ``dtc_noise``
     - DTC at code 255 with in high and a bench sink that holds the ramp at the restoring inverter's
       trip point, ``.noise``
     - noise over the restoring inverter's falling slope
   * - ``divider_noise``
     - cml_div2 fed by the tank's common level, where it rests balanced; a second cml2cmos fed by
       noiseless sources at cml_div2's output level, its first stage at its trip point; an mmd with its
       clock and its evaluate node held high, so that the pull-down of its rising output edge conducts,
       and a bench current holding its output inverter at the trip point; ``.noise``
     - output noise of each block at its switching point
   * - ``divider_chain``
     - cml_div2 and cml2cmos driven by a 3.7 GHz sine through 100 ohm, loaded as in the top, 4.5 ns
     - cml_div2's and cml2cmos's first-stage slopes after 2 ns
   * - ``divider_mmd``
     - mmd from an ideal 1.85 GHz clock with 30 ps edges, into the DTC, 5.5 ns
     - slope of the mmd's rising output edge

The oscillator section (``benches/model_oscillator.py``) measures the tuning points and the phase noise in
the run's mode alone. Two bands at mid control give the ladder, and the band nearest the middle of the
range is measured at 0.25, 0.6 and 0.95 V for the shape by which the others are predicted. Every band whose
predicted curve comes within half a band step of 1.80 to 1.89 GHz is then measured at 0.6 V, and the bands
just outside the range that band search may count as neighbours are among them. The lowest and highest of
these bands are measured at 0.25 and 0.95 V as well. Every other band takes its own point at 0.6 V and the
swing of 1/f^2 from 0.6 V to each end, interpolated linearly in the code between the measured bands. The
varactor adds the same capacitance in every band, but its large-signal capacitance follows the band's
swing, so the swing changes slowly with the code. At tt (schematic, run of d9a0e1a with every band at
every voltage, and one mismatch sample) the interpolation misses by 81 ppm at most and the end segments'
gain by 0.5 %, where the reference band's swing alone missed by up to 794 ppm and 5.1 %. A band step is
about 7600 ppm. Each point is a 2 ns transient after a start kick. The curves between the points are
straight, and the gain at each point is the central difference inside and the end segment's slope at
either end.

A phase error is the divider edge's time less the reference edge's, positive when the divider is late, and
a late divider pumps up. The detector's offset is the phase error at which early turns, and early is high
below it.

The filter's noise is taken from a copy of the filter loaded by the measured loads, so that it holds the
filter's resistors and the varactor gates' bias resistors alone. The oscillator's control input loads vctrl
with 5.4 pF behind 707 ohm at tt, and the idle pump loads the filter's input with 0.13 pF. The two slices'
gates stay within 0.73 % of each other up to 20 MHz (model bench at tt on the schematic). The oscillator's
load is taken at its operating point, with the tank at rest, and the noise takes both slices' gates as one
node, which weights their resistors by capacitance rather than by tuning gain.

The reference buffer's, the DTC's, the dividers' and the detector's noise are estimates: ``.noise`` at a
fixed bias divided by the slope of the edge in a transient takes the noise as stationary through the edge,
and the estimates integrate wideband noise beyond the bandwidth that a switching edge samples. The mmd's
and the DTC's estimates hold a node with an ideal current, so the node's impedance at low frequencies is
that of the conducting devices alone, and the flicker of a device that an edge turns on only briefly is
taken at a steady current. Both make the low-frequency part of these estimates likely pessimistic. The
mmd's deck adds 1 Gohm from every node to ground (``rshunt``), because with the clock held the mmd's
dynamic nodes have no path to dc and the operating point fails. The shunt pulls the floating evaluate node
low, which turns on the output's pull-up, so a bench source holds the evaluate node high as it is at a
rising output edge. The mmd's slope comes from an ideal clock, and at tt it is 21.9 V/ns against
21.4 V/ns in a run of the whole chain from the tank. The cml_div2 and cml2cmos slopes from the 4.5 ns
chain lie within 1 % of those at 14 ns.

The detector's input noise in the parameters (``detector.input_noise_rms_s``) adds the detector's own to
the loop's random phase error at the PFD, the largest from the linear model over both ends of every band's
share and every pump trim code.

Mismatch samples
----------------

In a mismatch sample only the fractional spur row asks, so the bench runs what mismatch moves (pump,
detector at its middle and end codes, DTC), the filter and the oscillator's tuning curves, which the model
needs for the loop, and leaves the noise runs and the oscillator's phase noise out. The logic's cold start
runs at the middle channel alone, for the gain that LMS leaves with that sample's detector and DTC. The
sample has no noise figures, so its LMS runs with a noiseless detector. The pump's currents and offsets all come from one instance, whose output voltage is changed between
transients. Different blocks come from different decks and so from different draws of the same seed, which
is a fair sample since the blocks' devices are independent.

Numerical settings
------------------

The pump's charge per cycle is the small difference of large switching spikes. At ngspice's default
tolerance it scatters by about 2 fC from cycle to cycle, ten picoseconds' worth, and the charge curve is not
monotonic; the pump run therefore uses ``reltol=1e-4``, which makes it smooth.

The DTC is an RC ramp onto a binary bank, so its delay is close to an offset, a weight for each bit and a
smooth bow in the code. The bench measures 48 codes (both ends, each power of two, the code below it and full
scale less it, and codes 16k and 16k + 7) and fits every code by least squares from an offset, eight bit
weights and a bow of degree 2 to 4 in the code. At tt on the schematic the fit misses its own codes by
0.035 ps rms and 0.095 ps at most. Against the run of all 256 codes in counting order (model bench of
d9a0e1a) it differs by 0.043 ps rms and 0.14 ps at most, apart from code 0, the first edge of that run,
which came 0.95 ps early. A fit of all 256 codes of that run left 0.07 ps rms. The first edge of the
48-code run repeats its first code and is dropped. A mismatch sample moves each bit's capacitors and
switches, which the bit weights follow. The printed INL and DNL are those of the fitted table, and
``dtc_fit_residual_rms_ps`` and ``dtc_fit_residual_max_ps`` give the fit's miss at the measured codes.

The DTC's delays depend on the time step by a common offset of a few picoseconds and a scatter from code to
code. These runs were made at tt on the schematic while the bench was designed. Against a run with a 20 ps
step and ``reltol=1e-4`` (243 CPU s), the scatter is 0.52 ps rms for the counting order of the DTC bench's
deck at its own 20 ps step (257 CPU s), 2.3 ps with a 50 ps step, and 0.8 ps with ``trtol=1`` and a 100 ps
step, which the bench uses. The codes come every 6 ns and change while in is low; runs with edges every 4
and every 8 ns agree within that scatter.

Results
-------

Figures of ``signoff sim signoff/icefield.toml model --corner CORNER --samples 0`` (schematic) at each
corner, full-resolution mode. The run in low-power mode gives the same block figures. The slow and fast runs
swept the pump's crossing at 0.25 and 0.95 V over +-20 ps; it now spans +-40 ps, as in the tt run, which
moved tt's offsets there by 0.04 and 0.34 ps and the fast corner's by less than 0.1 ps in a pump run alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - up and down current at 0.25 V, uA
     - 180.5, 189.0
     - 157.7, 165.1
     - 203.3, 211.9
   * - up and down current at 0.6 V, uA
     - 199.2, 202.0
     - 174.8, 179.8
     - 229.0, 233.6
   * - up and down current at 0.95 V, uA
     - 202.4, 203.6
     - 175.8, 181.3
     - 234.4, 235.5
   * - static offset at 0.25, 0.6 and 0.95 V, ps
     - -0.33, -2.99, 7.49
     - -10.65, -6.88, 12.55
     - 1.07, -2.75, 4.36
   * - reset pulse, ps
     - 208
     - 286
     - 148
   * - sources' duty at lock, %
     - 2.76
     - 3.79
     - 1.98
   * - pump noise at 1 MHz, pA/rtHz
     - 17.1
     - 16.8
     - 17.8
   * - filter transimpedance at 1 MHz, kohm
     - 11.46
     - 12.78
     - 10.30
   * - filter resistor noise at 1 MHz, nV/rtHz
     - 16.1
     - 19.6
     - 13.4
   * - idle pump's and oscillator's load, fF
     - 111, 406
     - 151, 408
     - 109, 518
   * - reference buffer jitter, rising edge, fs rms
     - 197
     - 268
     - 156
   * - detector offset at the middle code, ps
     - 1.60
     - 4.65
     - 0.20
   * - detector trim step, ps
     - 0.867
     - 1.311
     - 0.645
   * - DTC full scale, ps
     - 817.6
     - 1020.3
     - 648.3
   * - DTC step, ps
     - 3.206
     - 4.001
     - 2.542
   * - DTC INL and DNL, LSB
     - 2.31, 1.24
     - 2.60, 1.39
     - 1.96, 0.88
   * - DTC jitter estimate at code 255, fs rms
     - 670
     - 1101
     - 444

CPU time
--------

CPU seconds of the same runs, full-resolution mode. The oscillator section is benches/model_oscillator.py's,
run in this tree for these figures.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - bias
     - 1.9
     - 1.2
     - 1.7
   * - pump
     - 55.8
     - 46.0
     - 54.3
   * - detector
     - 52.8
     - 56.1
     - 48.8
   * - dtc
     - 90.0
     - 89.8
     - 86.5
   * - filter
     - 12.6
     - 14.4
     - 15.0
   * - pump_noise, reference, dtc_noise
     - 6.2
     - 5.7
     - 4.9
   * - block runs in all
     - 219.3
     - 213.2
     - 211.2
   * - oscillator section
     - 172.4
     - 180.0
     - 194.4
   * - total
     - 391.7
     - 393.2
     - 405.6

With the oscillator section and the logic in place, a run at slow (signoff sim of ae08815, every
core busy) took 328 CPU s for its block runs and oscillator, 90 s for the logic around the model and 43 s for
the model at full resolution; 296 s in low-power mode, where the logic and the spurs are not run; and 270 s,
27 s and 37 s in a mismatch sample, which skips the noise runs and the oscillator's phase noise and runs the
logic at one channel. CI runs it at three corners in both modes and in three mismatch samples at tt, nine
runs that took 48 CPU minutes in the clean-clone run of 774b721, far beyond the 5 CPU minutes a corner first
planned, mostly through the DTC's 256 codes, the pump's and detector's transients and the oscillator's tuning
points, which every run repeats. The ``pump_trim`` run came later and took 6.4, 7.8 and 8.3 CPU s at tt, slow and
fast in full-resolution mode (signoff sim, every core busy).

Run kinds
~~~~~~~~~

Each run measures only what the rows of its kind read.

.. list-table::
   :header-rows: 1

   * - Kind
     - Rows
     - Left out
   * - full resolution
     - jitter, bandwidth, peaking, frac_spur, coldstart, the monitor rows, unreached_channel_ends
     - the low-power phase noise
   * - low power
     - lowpower_jitter, unreached_channel_ends
     - the detector, its noise and the logic, the full-resolution phase noise
   * - mismatch sample
     - frac_spur_mismatch
     - every noise run, the phase noise and the detector's input noise; the logic at the middle channel
       alone

Figures and CPU time before and after the reduction, at tt on the schematic, ``signoff sim -j 2`` with five
runs (both modes and three samples) two at a time on a shared machine. Before is d9a0e1a, which measured
all 256 DTC codes, every kept band at every control voltage and the phase noise of both modes in the
full-resolution run, and had no divider or detector noise. After is 2293404. CPU seconds are those the bench
prints, ngspice, the logic around the model and the model. The machine's load moved them from
run to run (the pump run, unchanged, took 38 to 52 s).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - jitter_ps (random, residue)
     - 1.171 (0.369, 1.111)
     - 1.207 (0.522, 1.088)
   * - lowpower_jitter, ps (random, residue)
     - 1.680 (0.392, 1.633)
     - 1.856 (0.540, 1.775)
   * - bandwidth_mhz, peaking_db
     - 1.821, 1.069
     - 1.822, 1.069
   * - frac_spur_dbc
     - -41.66
     - -41.81
   * - frac_spur_mismatch, dBc, worst of three samples
     - -41.51
     - -41.46
   * - coldstart_us
     - 135.77
     - 135.77
   * - monitor_missed, monitor_false, monitor_cycles
     - 0, 0, 8191
     - 0, 0, 8191
   * - monitor_margin_min
     - not printed
     - 17.8 (N = 15.0078, +5.5 %)
   * - unreached_channel_ends (both modes)
     - 0, 0
     - 0, 0
   * - DTC full scale, ps, INL and DNL, LSB
     - 817.8, 2.23, 0.82
     - 816.9, 2.06, 0.79
   * - full-resolution run, CPU s (ngspice, logic, model)
     - 402 (319, 52, 32)
     - 341 (244, 63, 34)
   * - low-power run, CPU s (ngspice, model)
     - 322 (295, 27)
     - 234 (201, 33)
   * - mismatch samples, CPU s each
     - 291, 277, 312
     - 191, 193, 201
   * - the five runs, user CPU s and wall time
     - 1605 s, 16 min 22 s
     - 1164 s, 10 min 31 s

The full-resolution run's ngspice time by block went from 72.7 to 15.9 s for the DTC, from 93.8 to 56.1 s for
the tuning points and from 33.0 to 20.7 s for the phase noise, and the new noise runs added 49.7 s
(``divider_noise`` 22.1, whose fine hold sweep has since been cut from 1000 to 100 points, ``divider_chain``
7.4, ``divider_mmd`` 12.1 and ``detector_noise`` 8.1). The logic's share grew from 52 to 63 s with the
detector's noise. Under CI's load the same runs take about 1.7 to 2 times these seconds, so the
full-resolution and low-power runs are still above 6 CPU minutes there and the samples near 5.5.

The random jitter grew through the mmd (0.34 ps at the full-resolution run's worst channel) and the DTC
(0.19 ps against 0.15 ps before), and the residue moved with the fitted DTC table. At the share end of
15.09 with the pump at its measured trim code, the random terms at tt are 192 fs for the DTC and 344 fs for
the mmd as the model takes them, against 131 fs and 123 fs if each per-edge variance were spread flat over
f_ref/2, and 523 fs against 388 fs in all.

At slow (schematic, ``signoff sim --samples 0`` of 10bedc6, both modes, 5 min 17 s and 532 user CPU s for the
two runs) against the CI run of 842d319 on the same code as d9a0e1a:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - jitter_ps (random, residue)
     - 1.265 (0.549, 1.140)
     - 1.384 (0.838, 1.101)
   * - lowpower_jitter, ps (random, residue)
     - 2.390
     - 2.671 (0.815, 2.543), above its 2.5 ps stretch limit
   * - bandwidth_mhz, peaking_db
     - 1.88, 0.93
     - 1.879, 0.929
   * - frac_spur_dbc
     - -41.31
     - -41.78
   * - coldstart_us
     - withheld (14.8004)
     - withheld (14.8004)
   * - monitor_missed, monitor_false, monitor_cycles
     - 0, 0, 8191
     - 0, 0, 8191
   * - monitor_margin_min
     - not printed
     - 10.5 (N = 14.4286, +1.5 %)
   * - unreached_channel_ends
     - 0
     - 0
   * - full-resolution run, CPU s (ngspice, logic, model)
     -
     - 309 (202, 63, 45)
   * - low-power run, CPU s (ngspice, model)
     -
     - 220 (184, 36)

At slow the mmd adds 0.60 ps and the DTC 0.29 ps to the random jitter, and the detector's input noise is
1.53 ps. The low-power residue rose from about 2.3 to 2.54 ps through the DTC table's code 0. In the
counting-order run that code is the first edge and comes 1.5 ps early at slow against a fit of the other
255 codes. The model takes the DTC's true gain from its end points, so that edge moved the end-point line,
and the low-power run, which assumes the true gain, saw a smaller residue. The before run's 256-code table
on the after run's parameters gives a residue of 2.33 ps, and the same table with code 0 replaced by the fit
of the other codes gives 2.53 ps, against 2.54 ps from the 48-code fit (model.run --jitter-only, slow).

At fast (schematic, ``signoff sim --samples 0`` of d0d0ccd, both modes, 5 min 17 s and 525 user CPU s) against
the CI runs of 842d319 and a0f76bd: jitter_ps 1.070 (random 0.354, residue 1.010) against 1.058 (0.293, 1.017),
lowpower_jitter 1.322 against 1.220 ps, bandwidth 1.799 against 1.81 MHz, peaking 1.239 against 1.24 dB,
frac_spur -42.51 against -42.46 dBc, coldstart 129.94 against 129.9 us, the monitor 0, 0 and 8190 cycles as
before, unreached_channel_ends 0 in both modes, and monitor_margin_min 5.96 (N = 15.0078, +5.5 %). The
detector's input noise is 0.63 ps and the mmd's jitter 0.33 ps an edge. The runs took 309 CPU s at full
resolution (217 ngspice, 57 logic, 35 model) and 213 s in low-power mode (181, 31).
