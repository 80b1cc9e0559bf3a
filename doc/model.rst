Phase-domain model
==================

The phase-domain model in ``model/`` gives the rows that the specification assigns to the model:
integrated jitter, closed-loop bandwidth and peaking, and the worst fractional spur after
calibration. Cold start and the monitor need the logic as well, and the RTL runs them around the
cycle part of this model (see Cold start, LMS and the monitor). The model takes every figure from
block benches run at the same corner (``parameters.json``, written by the model bench) and has
two parts: a linear part in the frequency domain and an event-driven part that steps the loop one
edge at a time.

Phase noise and random jitter from this model are estimates from simulated sensitivities and
device noise. ngspice has no periodic noise analysis and its devices are silent in a transient,
so no noiseless transient is ever read as random jitter. The jitter row adds the deterministic
phase that the modulator's residue leaves after the DTC, which the noiseless cycle model gives
(see Jitter row).

Parameters
----------

``model/parameters.py`` reads ``parameters.json`` and refuses a file that is missing, truncated,
not JSON, or has a missing, non-numeric, non-finite or wrongly sized entry. Every value is in SI
units.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Symbol in the model
     - Source
   * - pump gain near lock at 0.25, 0.6 and 0.95 V
     - Icp(v)
     - slope of the PFD and pump's net charge per cycle against phase error within 30 ps of zero
       (``pump.charge_curves``, one charge curve at each output voltage), because the PFD bench
       (schematic) shows the gain near lock 9 to 14 % above its large-signal value
   * - up and down currents, reset pulse, static offset at 0.25, 0.6 and 0.95 V
     - Iup(v), Idn(v), t_rst, t_os(v)
     - pump and PFD transient runs
   * - pump output noise and its duty at 0.25, 0.6 and 0.95 V
     - i_n^2(v), d(v)
     - pump ``.noise`` with both sources on at each output voltage, and the fraction of the cycle
       they conduct
   * - pump DC current at every trim code, and the code of the runs above
     - I(code), c_0
     - operating points of the pump fed by the bias block, up or down on, output held at 0.6 V
       (``pump.current_by_trim`` and ``pump.trim_code``)
   * - filter
     - R1, C1, C2, R3, C3
     - fitted to the ``.ac`` transimpedance from the pump to the hv varactor slice's gate, with the
       filter loaded as in the top, up to 20 MHz (ten times the widest bandwidth allowed), and
       refused when it misses any point there by more than 5 %. The gates follow vctrl through their
       bias resistors with one time constant, so the gates and their resistors are R3 and C3. The
       transimpedance fixes four combinations of the five values, so the fit keeps the one left near
       the drawn values; the loop's response does not depend on it, and only the pre hold's settling
       does
   * - filter noise at the varactor gates
     - v_n^2
     - ``.noise`` of the filter resistors and the gates' bias resistors
   * - reference buffer, mmd and DTC jitter
     - S_ref, S_div, S_dtc (s^2/Hz, one-sided), and σ_ref, σ_div, σ_dtc per edge
     - ``.noise`` at the switching point divided by the slew rate, σ^2 its integral from 1 kHz to
       20 GHz
   * - cml_div2 and cml2cmos jitter per edge
     - σ_div2, σ_c2c
     - the same, each block at its trip point in a copy of the chain as in the top
   * - DTC delay of every code, step, INL
     - t_dtc(code), t_lsb
     - DTC transient through 48 codes, every code fitted from them (see the model bench)
   * - detector input noise
     - σ_bb
     - the detector's input stages, as the sources above, added in power to the loop's random phase
       error at the PFD from the linear model
   * - tuning curve and gain of each band
     - f(band, vctrl), Kvco
     - oscillator bench near the lock point, ADC clock (half the tank)
   * - oscillator phase noise, power, FoM in each mode
     - L_osc
     - impulse sensitivity and device noise (see Oscillator phase noise)
   * - bang-bang detector offset, trim step and bits
     - t_bb, t_trim
     - detector offset sweep

The pump's slope, currents and noise are interpolated linearly in the voltage at each lock
voltage, and a voltage outside 0.25 to 0.95 V is refused. The slope and currents are kept as ratios
to their values at 0.6 V, the charge curve's voltage, so that a scaled pump gain (the trim, the
agreement's self-check) scales them at every voltage. The loop bench's step parameters may carry the
charge curve alone, which then stands for every voltage. The cycle model takes the pump at the
control voltage it starts from, which is the lock voltage wherever a channel starts locked.

A divider or DTC noise entry may be null or absent when its bench did not measure it. The
source is then left out of the root sum, and the output says so. A mismatch sample (a file whose
seed is set) carries only what mismatch moves, so its pump noise, reference noise, detector
trim step and detector input noise may be missing, and the model computes only the fractional spur
from it. Its LMS therefore runs with a noiseless detector. A low-power file may lack the detector,
which only the logic reads. The pump's
currents by trim code must be there, eight of each direction and rising with the code, except in
the loop bench's step parameters. Every noise
table must span 10 kHz to 100 MHz, and the model refuses to extend one.

Linear model
------------

``model/linear.py`` works with phases in radians. The open loop at the ADC clock is

.. math::

   G(s) = \frac{I_{cp}}{2\pi} \, Z_t(s) \, \frac{2\pi K_{vco}}{s} \, \frac{1}{N}

where Icp/2π (A/rad) is the pump's charge per cycle per radian of reference phase, Z_t (ohm) the
filter's vctrl over its input current, 2πKvco/s (rad/V s) the oscillator with Kvco in Hz/V at the
ADC clock, and 1/N the divider from the ADC clock to the reference. The closed loop from
reference phase to ADC-clock phase is N G/(1 + G), and the oscillator's own noise sees the
high-pass 1/(1 + G). The bandwidth is the highest frequency where G/(1 + G) crosses -3 dB and the
peaking its largest gain in dB.

No sampling delay is added for the PFD. The pump's charge arrives at the start of each reference
period rather than spread across it, so the cycle model's sampled error follows the continuous
response taken half a period later, within 0.7 % of a 20 ps step on the test case. Without that
alignment the two differ by 3 % of the step, and with a delay of half a period in G by 6 %.

Each source is referred to the ADC clock's phase as a one-sided density S_φ, and
L(f) = S_φ/2:

.. list-table::
   :header-rows: 1

   * - Source
     - S_φ at the ADC clock
   * - reference buffer, DTC, mmd (sampled once a reference period)
     - (2π f_adc)^2 (S_x(f) + σ_x,high^2 / (f_ref / 2)) |G/(1+G)|^2
   * - cml_div2, cml2cmos (outside the loop)
     - (2π f_adc)^2 σ_x^2 / (f_adc / 2)
   * - DTC quantization
     - (2π f_adc)^2 (t_lsb^2 / 12) / (f_ref / 2) · 4 sin^2(π f / f_ref) |G/(1+G)|^2
   * - pump
     - d(v) i_n^2(v) |Z_t|^2 (2π Kvco / ω)^2 |1/(1+G)|^2, at the lock voltage v
   * - filter resistors
     - v_n^2 (2π Kvco / ω)^2 |1/(1+G)|^2
   * - oscillator
     - 2 · 10^((L_osc - 6.02)/10) |1/(1+G)|^2

A block that switches once a reference period samples its noise at each edge. The part of its
noise above f_ref/2 aliases into the band and is spread flat, σ_x,high^2 / (f_ref/2), where
σ_x,high^2 is the per-edge variance above f_ref/2. The measured density below f_ref/2 stays as it
is, because it is correlated from edge to edge. White alone, σ^2/(f_ref/2), would spread a
source's flicker over the whole band and understate it inside the loop bandwidth. At tt on the
schematic 7 % of the reference buffer's σ^2 lies below f_ref/2, 14 % of the DTC's and 71 % of the
mmd's, and 39 % and 51 % of those shares of the DTC and the mmd lie below 1 MHz. Above f_ref/2 the density repeats
about each multiple of f_ref. cml_div2 and cml2cmos also clock the mmd, but they are taken outside the loop and
unfiltered, each white at σ^2 over the ADC clock's Nyquist band, which overstates them inside the
bandwidth.

The DTC quantization is the rounding of each code, uniform over one step and white over the
reference's Nyquist band. ``dtc_code`` carries each edge's rounding into the next, which shapes it
to first order and multiplies its density by 4 sin^2(π f / f_ref). Inside the loop bandwidth the
term is therefore small. The DTC's INL and the gain error that LMS leaves are periodic, not random,
and the cycle part carries them (see Jitter row). The bang-bang detector drives only the LMS sign, so its jitter does not enter the
ADC clock. Its input noise enters the cycle model's decisions instead. Each source is integrated from 10 kHz to 100 MHz by ``measure.jitter.rms_jitter``, and
the sources are summed in power. A noise table that does not span the offsets asked for is
refused rather than extended.

Cycle model
-----------

``model/cycle.py`` holds ``LoopModel``, which follows the loop's state from one event to the next:

- reference edge k at k/f_ref, with an optional phase step and seeded white jitter;
- the oscillator's phase, which integrates f(band, vctrl) of the tuning curve plus an optional
  offset. Inside one interval the curve is taken as its tangent at the interval's starting
  voltage, so the phase is exact for a piecewise-linear curve;
- the divider edge, when the phase has advanced by the modulus (14, 15 or 16 ADC cycles) from the
  last divider edge, and the DTC output, delayed by t_dtc(code) of the code issued for that edge;
- the tri-state PFD, whose first edge sets its flop and whose second starts a reset pulse of
  t_rst, after which both clear. The pump sees the reference edge moved by t_os(vctrl), so that a
  cycle's net charge is zero at the measured static offset. While one flop alone is set, the pump
  drives its static current, Iup or Idn. Through the reset pulse it drives the current that brings
  the cycle's net charge to Q(e), with e the time from the moved reference edge to the DTC edge
  and w = 30 ps, the span of the gain's fit:

  .. math::

     Q(e) = \begin{cases}
     I_{cp} \, e & |e| \le w \\
     I_{cp} \, w + I_{up} (e - w) & e > w \\
     -I_{cp} \, w + I_{dn} (e + w) & e < -w
     \end{cases}

  Near lock the charge follows the slope that the linear model takes, and a wider pulse adds only
  the static current (see Step-response agreement);
- the filter, whose state x = (v_zero, v_in, v_out) advances exactly under the piecewise-constant
  pump current, from the eigenvectors of its state matrix. The integral of vctrl over each
  interval comes out of the same solution and gives the phase;
- the pre switch, which ties the filter input through 1 kOhm to one of two hold voltages, and the
  PFD reset, which holds both flops cleared;
- the bang-bang decision, early = (t_dtc - t_ref) + n_k < t_bb + (trim - 32) t_trim, where n_k is a
  seeded normal draw of σ_bb for reference edge k, the same draw when an edge is replayed. σ_bb is
  the detector's own noise and the loop's random phase error at the PFD in power sum. The latter
  integrates the sampled sources through 1/(1 + G) and the ADC clock's jitter from the pump, filter
  and oscillator from 10 kHz to f_ref/2, and the bench takes its largest value over both ends of
  every band's share and every pump trim code. The DTC's rounding and the residue are left out of it,
  since the cycle model carries them. A file without σ_bb (a mismatch sample, the hand-made case)
  gives a noiseless detector;
- ``scale_dtc(factor)``, which makes every DTC step factor times the measured one from the next
  edge on and keeps the delay of code 0, for a DTC that drifts after calibration.

The logic bench runs ahead of its simulator by one divider period: after each divider edge it asks
for the next one with the modulus and code that the logic issued. A control that changes later in
that period rolls the model back to the last edge taken and runs it forward again, and the
pending edge's time is returned anew.

``model/driver.py`` closes the loop without LMS: an ideal first-order modulator, paired with the
residue of each edge as the RTL does, and a fixed DTC gain in codes per ADC period. It serves for
the step response, for the fractional spurs and for the comparison with the transistor loop.
Its ``DtcCode`` takes each code as ``dtc_code`` does. The product is truncated to 1/256 of a
code, the fraction left over from the previous edge is added, and the integer part is the code.
A sum beyond code 255 gives 255 and clears the leftover. Each run creates one ``DtcCode`` and
calls it once an edge, so runs share no leftover.

Locked figures
--------------

``python3 -m model.run PARAMETERS --dtc-gain-error E`` prints ``name = value`` lines.

The model keeps bands as band search does (``model/driver.py``, ``choose_band``). A binary search of
the bank at the mid hold of 0.61 V, where a higher code is lower in frequency, ends on the band just
above the target and compares it with the band just below, keeping the nearer one and the higher
frequency on a tie. The kept band's reach is the span between its frequencies at the low and high holds
(0.38 and 0.82 V, the bias block's taps). A target in the middle half of that reach keeps the band.
Otherwise the neighbour on the target's side is taken when its reach puts the target nearer its middle in frequency. A target
outside every reach still goes to the nearer middle. The model compares frequencies where the logic
compares counts of 512 reference cycles, so it leaves out the count's quantisation of about 0.19 %.

A band's share of 1.80 to 1.89 GHz is the span of targets for which it is kept, found on a 250 kHz
grid and bisected to 100 Hz at each change. Each share has two ends, and each end is the channel with
a 16-bit fraction nearest the share's boundary on its inside. At every end the model takes the lock
voltage from the band's curve, the oscillator gain there and the pump's slope and noise there. An end
that its band does not reach within the control range is a channel where the loop cannot lock. It is
printed as ``bandN_END_unreached_adc_ghz`` and counted in ``unreached_channel_ends``, and it fails the
rows: the bandwidth is then printed as 0, the peaking and the jitter as inf, and a line names the end
that sets each row.

The pump trim at each end is the logic's own choice. ``model/gain_step.py`` states the loop-gain
measurement as the logic makes it after lock, the detector trim and LMS coarse: eight one-cycle steps
of the modulus at the lock voltage, the reference cycles to each first change of the bang-bang sign
summed, and cp_trim from that total against seven thresholds whose reset values are in regs. The
measurement runs at the pump code that band search leaves (code 3, ``START_TRIM``), and the run
stops if the module states another. The chosen code scales the pump gain and the pump's noise density
by I(cp_trim)/I(c_0); the noise is measured at c_0 alone and taken to grow with the current, as legs of
equal units add in power. Each end's band, lock voltage, oscillator gain, pump gain, crossing total,
cp_trim, bandwidth, peaking and jitter are printed. A missing ``model.gain_step`` fails the run.

As an analysis, and not as a row, the model also prints for every end the trim that a choice from
the local gain would take (``..._ideal_cp_trim`` with its bandwidth and peaking): the code whose
bandwidth lies furthest inside 1.0 to 2.0 MHz, on a log scale, among the codes with peaking of at most
1.5 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken as
   * - ``bandwidth_mhz``
     - the end's bandwidth nearest to a limit of 1.0 or 2.0 MHz, or furthest beyond one, at the
       logic's trim; 0 when an end is not reached
   * - ``peaking_db``
     - the largest over the ends, at the logic's trim; inf when an end is not reached
   * - ``jitter_ps``
     - the largest root sum of random and residue jitter over the ends and the fractional sweep's
       channels, at the logic's trim; inf when an end is not reached or a channel has no lock
   * - ``frac_spur_dbc``
     - the largest spur over the sweep of fractions

The fractional sweep takes 35 fractions (32 multiples of 1/256 from 1/256 to 1/2, and 1/3, 1/5 and
2/5), each at every channel of 14.40 to 15.12 that lies that far above or below an integer, 57
channels in all. Each channel runs the cycle model with the DTC's delay table and a gain of
(1 + E) times the end-point gain, which the caller gives as the value LMS settles to. After 768
reference cycles the ADC clock's phase at each of 4096 reference edges, less the locked ramp,
goes through ``measure.spur.worst_spur`` from 300 kHz up. A fraction of 1/256 puts its first spur
at 488 kHz. The fractions that are not multiples of 1/256 (1/3, 1/5 and 2/5) repeat only every
65536 cycles, and their spurs below 300 kHz are not searched.

Jitter row
----------

The jitter row is the total jitter of the ADC clock from 10 kHz to 100 MHz at the worst channel.
At each channel it is the root sum of two parts:

- the random jitter, the root sum of the linear model's sources at that channel's lock voltage and
  the logic's trim;
- the residue jitter, the phase that the modulator's residue leaves after the DTC. It comes from the
  cycle model's run of the channel, with the DTC's delay table (its measured INL) and the gain that
  LMS leaves, (1 + E) times the end-point gain, after the same 768 cycles of settling as the spurs.
  ``residue_jitter`` takes the ADC clock's phase at each recorded reference edge, removes its mean
  and straight-line drift, and sums the power of the bins from 10 kHz to 100 MHz of its Hann-windowed
  spectrum. Sampled once a reference period, the phase holds nothing above 62.5 MHz, so the band ends
  there.

The record is 4096 reference cycles, whose lowest bin lies at 30.5 kHz. A share end whose fraction
lies within 1/512 of an integer puts its residue's first tone below 244 kHz, so its record is
lengthened to eight periods of that tone, up to 131072 cycles with bins of 954 Hz.

The channels are every share end, each with a run of its own, and the 57 channels of the fractional
sweep, whose runs also give the spurs. Every sweep channel takes its band from band search and its
trim from the loop-gain measurement, as a share end does. A sweep channel whose measurement misses has
no lock, is printed as ``nRATIO_unmeasured_adc_ghz`` and counted in ``unlocked_sweep_channels``, and the
row is then inf. Fractions nearer an integer than 1/256 are not run.

The run prints both parts and the total of every channel (``band4_high_jitter_residue_ps``,
``n15p003906_jitter_total_ps`` and so on), the largest random and largest residue part over all
channels with their channels, and for the row's channel ``jitter_random_ps``, ``jitter_residue_ps``,
``jitter_ps``, ``jitter_worst_channel_ghz``, ``jitter_worst_ratio`` and the random part of each source.
The cycle model rounds each code as ``dtc_code`` does, so the shaped quantization appears in both
parts. At the row's channel its random share is below 0.03 ps in the runs below, so counting it twice
changes the total by less than 0.001 ps.

The low-power stretch row follows the same rule. The model bench runs its low-power mode with
``--jitter-only``, which skips the spur rows but still runs the sweep for the residue, and it passes a
gain error of 0 there, since the logic is not run in that mode.

The model bench's parameter files at tt, slow and fast (schematic block runs, from a tree before
a0f76bd whose commit the files do not record) give the figures below, from ``python3 -m model.run
PARAMETERS --dtc-gain-error E`` at 831607c (model). E is the gain error that the logic around the model
left at that corner, -1.012 % at tt, -1.550 % at slow and -0.317 % at fast, and 0 in low-power mode
with ``--jitter-only``, as the model bench passes it. The row before is the random jitter alone, with
the unshaped quantization.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - Random (ps)
     - Residue (ps)
     - Total (ps)
     - Channel
     - Row before (ps)
   * - tt, full resolution
     - 0.370
     - 1.089
     - 1.150
     - 15 + 1/256
     - 0.414
   * - slow, full resolution
     - 0.549
     - 1.140
     - 1.265
     - 15 + 1/256
     - 0.730
   * - fast, full resolution
     - 0.293
     - 1.018
     - 1.059
     - 15 - 1/256
     - 0.326
   * - tt, low power
     - 0.393
     - 1.367
     - 1.422
     - 15 + 1/256
     - 0.433
   * - slow, low power
     - 0.511
     - 2.335
     - 2.390
     - 15 - 1/256
     - 0.742
   * - fast, low power
     - 0.314
     - 1.179
     - 1.220
     - band 3's low end, 14.997818
     - 0.371

The residue sets every row, and the worst channel lies 1/256 from 15, or at a share end within 1/458
of it. The largest random part over all channels is 0.376, 0.696 and 0.295 ps in full resolution,
at other channels. In low-power mode a gain error of 0 leaves more residue than the gain that LMS
settles to: with the full-resolution mode's E at the same corner the low-power totals are 1.159 ps
(tt), 1.259 ps (slow) and 1.091 ps (fast). LMS settles where the error no longer follows the residue,
on a slope fitted through the INL rather than on the end-point line, which is the likely reason.

The share ends' own runs and the sweep channels' gain measurements add to the model's CPU time. On
the model bench's parameters at tt, slow and fast, a full-resolution run takes 66 to 86 s where it took
45 to 47 s, and a low-power run with ``--jitter-only`` 70 to 77 s where it took 5 to 8 s.

``loop_settling_us`` is the loop's own settling at N = 14.8 without LMS: the control starts at
the 0.6 V hold voltage, the PFD is released 0.5 ns after a reference edge, and the time runs to
the last edge after which the frequency stays within 1 ppm. The frequency is taken from the
voltage on C1, which carries the loop's average control, because each pump pulse leaves a ripple
on vctrl that alone moves the frequency by more than 1 ppm. The run takes 4000 divider edges and
fails when the last 64 are not within 1 ppm.

Cold start, LMS and the monitor
-------------------------------

``python3 tb/logic/model_runs.py PARAMETERS`` runs the RTL in Icarus under cocotb around the
cycle model built from the corner's parameters, with the logic bench's closed loop and
firmware code, and prints ``name = value`` lines. Nothing is preset. Each channel starts from
reset with the control at 0.6 V. Firmware writes the channel and the replica's poles from the
model's linear loop, then enable and start, and the logic runs band search, the pump-current
windows, release, lock, detector trim, LMS and the freeze by itself. The gain starts from its
reset value of 170 codes. The model's oscillator runs from the start, so its own start-up is
taken to end within the sequencer's 1 us OSCILLATOR phase.

The oscillator bench measures only the bands that reach the tank range, while band search
tries codes on either side. A code that the parameters lack takes the curve of the nearest
measured band, moved by the spacing at 0.6 V of the two outermost measured bands on that side
for each code. Such a band lies outside the range, so it decides only the direction of the
search.

Four channels are run: N = 14.41 and 15.11 near the ends of the range, 14.80 in the middle and
14.93 just below an integer. Every fraction lies at least 0.07 from an integer.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken as
   * - ``coldstart_us``
     - the largest over the channels of the later of two times from the release of reset: the
       sequencer reaching READY, and the divider edge from which the average frequency (from the
       voltage on C1) stays within 1 ppm of the channel and the gain within 2 % of the frozen gain
   * - ``lms_gain_error_pct``
     - frozen gain against the DTC's true end-point gain, signed, the channel of the largest
       magnitude, in percent
   * - ``dtc_gain_error``
     - the same as a fraction, the form that ``model.run --dtc-gain-error`` takes
   * - ``monitor_missed``
     - cases with a gain error above 5 % that ended without a flag, including no verdict
   * - ``monitor_false``
     - cases with a gain error below 2 % that ended with a flag
   * - ``monitor_cycles``
     - the most reference cycles from the request's register write to the first STATUS read that
       shows done
   * - ``monitor_margin_min``
     - the smallest margin over the cases that ask for a verdict (below), with its channel
       (``monitor_margin_min_ratio``) and gain error (``monitor_margin_min_error_pct``)
   * - ``coldstart_cpu_s``, ``monitor_cpu_s``, ``model_runs_cpu_s``
     - CPU time of each part and of the whole command, the build included

After READY the loop runs 2048 more divider edges. A start whose frequency or gain still misses
in the last 256 of them has no figure, and the command fails. Each channel's own figures are
printed as well (``coldstart_n14p8000_us``, ``lms_gain_error_n14p8000_pct`` and so on).

The monitor reuses each channel's calibration. ``LoopModel.scale_dtc`` then scales every DTC step
so that the frozen gain lies +5.5 %, -5.5 %, +1.5 % or -1.5 % from the new true gain, one case
at a time. A positive error is a DTC that became slower a code. After each verdict the measured
DTC is restored and the loop runs 256 edges before the next request. A request that brings no
verdict within 12,000 divider edges counts as 12,000 cycles, and as missed where it should flag.
The monitor flags when the covariances of its two windows have one sign, so the smaller magnitude
of the two decides how far a verdict is from turning. Each case prints both sums
(``monitor_n14p8000_plus5p5_sum_plus`` and ``_sum_minus``) and its margin (``_margin``), that smaller
magnitude over 3960^1.5, positive when the verdict is the one asked for and negative otherwise.
3960^1.5 is about the spread of a window's covariance when decisions and regressor signs are uncorrelated,
so a margin of 3 is about three such spreads. The ±1.5 % cases ask for no flag and the ±5.5 % cases
for one.

The command fails with ``model runs: ...`` on stderr when the parameter file is missing or
garbled, the build or a cocotb test fails, or a case has no result. ``--reduced`` runs the
middle channel alone for the tests.

On the hand-made test case (model with the RTL, no transistors, ``python3 tb/logic/model_runs.py
tests/cases/parameters_tt.json``, 60 CPU seconds, of which 21 for the cold starts and 37 for the
monitor):

.. list-table::
   :header-rows: 1

   * - Channel
     - Band
     - READY (us)
     - Settled (us)
     - Frozen gain against true (%)
   * - 14.41
     - 9
     - 112.30
     - 80.96
     - -0.66
   * - 14.80
     - 7
     - 112.32
     - 107.46
     - -0.96
   * - 14.93
     - 5
     - 112.35
     - 82.43
     - -0.58
   * - 15.11
     - 4
     - 112.34
     - 82.32
     - -0.63

The cold start is therefore 112.35 us, set by the sequencer's fixed phases. All 16 monitor cases
gave their verdict as expected, 8188 to 8190 cycles after the request. The hand-made case carries
no detector input noise, so its detector is noiseless, and the covariances' magnitudes lie between
9.9 and 14.8 million, of at most 15.7 million (3960 squared). The model bench's parameters carry
σ_bb, and its margins are in the model bench's results.

Step-response agreement
-----------------------

The loop bench's settling run starts from a preset phase error of about 100 ps and records the
phase error after each reference edge for 0.6 us (74 cycles). A larger start would compare the pump's
large-signal currents more than its gain near lock, and a start of 20 to 30 ps would leave only a few
picoseconds above the pump's interpolated offset and the DTC's INL. Each response is normalised as
(e - e_s)/(e_0 - e_s), with e_s the mean of its last 32 cycles. The model and the run settle at errors
some picoseconds apart, because each sees the pump's offset in its own way, and the pump's charge law
bends at a fixed distance from the settled point. The model therefore starts as far from its own
settled error as the run starts from the run's. The model's reference is ideal, so the settling run
presets the reference buffer's input node to the value it holds under the running sine, from a run of
the buffer alone. Its reference edges then drift by about 1 ps over the first twenty cycles, where
they drifted by 11 to 14 ps at tt and slow.

``model/agreement.py`` gives two figures:

- the largest difference of the two normalised responses over the window, as a share of the step
  (row model_agreement);
- the scale of the near-lock pump gain at which the model best fits the run, by least squares over
  every cycle, and its distance from 1 (project row model_gain_fit, at most 10 %).

The second exists because the first cannot resolve a 20 % error in the near-lock gain. Moving that
gain alone by 20 % moves the largest difference by only 3 to 4 % of the step on the tt test case
and by about 7 % on the slow corner's parameters, less than the DTC's and the pump's small errors
do. The fit uses every cycle, so it recovers a gain moved by 20 % to within 1 % (tests), and a
10 % gain error moves the bandwidth by less than the margin that the pump trim's aim leaves inside
the bandwidth row. The bench also prints the largest difference that a near-lock gain 20 % low and
20 % high would give (``step_gain_check_pct``).

The loop bench writes the parameters for this comparison itself, as ``step_parameters.json`` with
``"purpose": "step"``, which the reader accepts without noise, detector or phase noise sections. The
pump comes from the model bench's pump runs, except for its currents beyond the near-lock range. Those
are fitted, in the model's own form and from the held runs' near-lock gain and offset, to a charge
curve out to 110 ps taken with the pump's output on the settling run's filter and control load, since
pulses of that length deliver less per picosecond than the static current and the output's lift lowers
them further (``loaded_charge_curve`` in the file). The filter comes from an ``.ac`` run loaded as the
settling run loads it (the idle pump, the wire capacitors and the oscillator's control load, a series
resistance and capacitance measured at 5 MHz, behind which the behavioural oscillator reads its tuning
voltage), the oscillator from the behavioural chain's own curve, and the DTC as its measured delay at
every code from the model bench's DTC run at the same corner.

``python3 -m model.agreement PARAMETERS --measured step_response.csv`` prints both figures
(``step_mismatch_pct``, ``step_gain_fit``, ``step_gain_fit_error_pct``) for the settling run's file
(N = 14.8 unless ``--nint`` and ``--fraction`` say otherwise). A file that is missing, ends inside a
line, lacks its header or holds a field that is not a number is refused, and so is a fit whose best
scale lies at an end of 0.5 to 2.

On the loop bench's runs (schematic with a behavioural oscillator, and the extracted PFD and pump, one
corner a run with ``signoff sim -j 2``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - model_agreement (%)
     - 20 % gain error alone (%)
     - fitted near-lock gain
     - model_gain_fit (%)
   * - tt
     - de7f7a9
     - 3.01
     - 6.09
     - 1.029
     - 2.94
   * - slow
     - de7f7a9
     - 3.12
     - 7.21
     - 0.957
     - 4.34
   * - fast
     - de7f7a9
     - 2.53
     - 5.95
     - 0.947
     - 5.28

Before the reference buffer's preset and the loaded pump currents, the three corners gave 8.64, 13.57
and 4.85 % and fitted gains of 0.812, 0.667 and 0.877 (CI clone of 40e9863). The fit does not resolve
the 11 % by which the settling run's own charge slope near lock lies below the held runs' gain at tt
(design notes, near-lock charge slope of the settling run), so a met model_gain_fit does not yet
confirm the near-lock gain to within its limit.

Cross-checks
------------

The tests in ``tests/test_model_*.py`` hold the model against known answers and against itself.
The figures below come from the model on the test case, with no transistors.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - bandwidth and peaking of a loop with R1 and C1 alone, against the closed forms of a
       second-order loop at damping 0.5 to 2
     - within 0.01 % and 0.002 dB
   * - white time noise through that loop, against its noise bandwidth
     - within 1 %
   * - cycle model's response to a 20 ps step, against the linear step response half a period
       later
     - largest difference 0.70 % of the step
   * - 1 ps rms of white reference jitter (seed 5, 8192 cycles at N = 15), the cycle model's ADC
       clock against the linear low-pass
     - 0.221 ps against 0.218 ps
   * - the worst spur at N = 15 + 1/256 with the INL of the case, doubled, and none
     - -41.7, -35.6 and -65.7 dBc

Oscillator phase noise
----------------------

The oscillator's L(f) reaches the model as measured in ``parameters.json``. The model bench's
oscillator section (``benches/model_oscillator.py``, with the equations in ``measure/isf.py``) follows
the impulse sensitivity function of Hajimiri and Lee (A General Theory of Phase Noise in Electrical
Oscillators, IEEE Journal of Solid-State Circuits, 1998). A kick of charge q at phase x of the cycle
that shifts the phase by Δφ radians gives

.. math::

   \Gamma(x) = q_{max} \, \Delta\phi / q

from 20 kicks in pairs of opposite sign, with q_max the tank's charge swing. The device noise is
cyclostationary: its white density w(x) and flicker coefficient k(x), taken at 12 bias points across
the cycle, weight the ISF where the current flows, and the stationary losses (coil, varactor and bank
networks) add with Γ_rms^2. For the two tank nodes

.. math::

   L(\Delta f) = 10 \log_{10} \frac{2 \left( \overline{\Gamma^2 w} + S \, \Gamma_{rms}^2
   + \overline{\Gamma \sqrt{k}}^2 / \Delta f \right)}{2 \, q_{max}^2 \, (2\pi\Delta f)^2}

with S the stationary density (and its cross term between the nodes). The figure of merit is

.. math::

   \mathrm{FoM} = -L(\Delta f) + 20 \log_{10}(f_0/\Delta f) - 10 \log_{10}(P / 1\,\mathrm{mW})

as in equation 3 of A Power-Scalable DCO for Multi-Standard GSM/WCDMA Frequency Synthesizers
(Section III), so a better oscillator has a larger figure.

Phase noise by source
---------------------

``python3 model/plots.py PARAMETERS --run RUN`` draws L(f) at the ADC clock for each source and
their sum, at the noisiest channel, into ``doc/phase_noise.png``. The plot's title names the run
that made the parameters and says that it is a model estimate. The committed plot is drawn from the
model bench's parameters at tt.

Test case
---------

``tests/cases/parameters_tt.json`` is a hand-made parameter set, not a measurement, written by
``tests/cases/make_parameters.py``. It uses the drawn filter values with the varactor gates as the third pole
(R1 7.27 kOhm, C1 137.3 pF, C2 1.2 pF, R3 1.2 kOhm, C3 6.4 pF), a pump whose near-lock slope is 180, 200 and 150 uA at 0.25, 0.6
and 0.95 V with its noise 1.2, 1 and 1.5 times that at 0.6 V, an oscillator gain of 69 MHz/V at the ADC
clock at 0.6 V falling by 30 % a volt, seven bands 16.6 MHz apart that fall with the code as the bank's
do, and a DTC of 817 ps full scale with an INL bow of 1.2 steps and a ripple of 0.4 steps. The unequal
pump slopes let a test see that the slope is taken at the lock voltage. On this case band search's rule
ends each band's share where the target leaves the middle half of its reach, 7.98 MHz above the band's
0.6 V frequency and 8.62 MHz below it, so every end is reached.

The model's figures on this case depend on the thresholds of the loop-gain measurement, and they are
not recorded here until ``model/gain_step.py`` is part of the tree. The case's figures from before the
pump trim came from that measurement (cp_trim 3 at every channel, 2.02 to 2.28 MHz) no longer hold.
