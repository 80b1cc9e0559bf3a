Model agreement, attempt 1
==========================

Design
------

The row compares the phase-domain model's response to a 200 ps phase step with the loop bench's
settling run. The settling run has the reference buffer, PFD, bang-bang detector, charge pump, loop
filter, DTC and bias as transistors, the oscillator and dividers as a behavioural chain on the
measured tuning curve, and the logic through d_cosim. The model starts from the same error with the
parameters that the loop bench writes for the step. The measure is described in Phase-domain model,
Step-response agreement, and was not changed.

Before this attempt the cycle model's pump drove its up and down currents scaled to the charge curve's
slope within 30 ps of lock, for every error. At tt that slope is 244 uA against a static current of
200.6 uA, so a wide pulse carried 21 % more charge a picosecond than the static current gives.

Figures
-------

Every measured response, waveform and charge below comes from the loop bench's settling runs at commit
f2bbe7d, in its clean-clone CI run (schematic, with the behavioural oscillator and dividers). Every
mismatch is computed by the model from those runs' own ``step_parameters.json`` and
``step_response.csv``.

.. list-table:: Mismatch (%), model against the settling runs of f2bbe7d
   :header-rows: 1

   * - Corner
     - Model before
     - Model with the charge law
     - Model with the charge law and the run's oscillator deficit as a frequency offset
   * - tt
     - 54.03
     - 37.61
     - 10.79
   * - slow
     - 76.01
     - 45.63
     - 17.46
   * - fast
     - 49.68
     - 33.76
     - 7.83

The last column is a diagnosis, not a figure for the row: it moves the model's oscillator by the
deficit that each run's own chain shows (324, 329 and 352 ppm), which a correct run does not have.

.. list-table:: What the pump runs and settling runs show (schematic, except where the model is named)
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - static pump current, pump runs at 0.6 V (uA)
     - 200.6
     - 177.3
     - 231.3
   * - charge curve's slope within 30 ps of lock, pump runs at 0.6 V (uA)
     - 244.1
     - 224.1
     - 274.2
   * - charge per picosecond of error that the model before gave a wide pulse (model, uA)
     - 242.4
     - 221.0
     - 271.5
   * - charge per picosecond in the settling run, cycles with errors of 60 ps and more (uA)
     - 201.0
     - 194.1
     - 225.8
   * - the chain's ADC cycles a divider period below the curve's count (ppm)
     - 324
     - 329
     - 352
   * - lock voltage of the curve and settled vctrl of the run (V)
     - 0.4438, 0.4523
     - 0.5971, 0.6115
     - 0.5207, 0.5312
   * - reference buffer delay at the first compared edge and settled (ps)
     - 143.7, 135.1
     - 246.6, 234.0
     - 51.1, 52.5

The charge of each reference cycle was taken from v(cp_out) and v(vctrl) with the filter's elements as
fitted to the settling run's own ``.ac`` table: v(zero) follows from v(cp_out) through R1 and C1, and
the charge is the change of C1 v(zero) + C2 v(cp_out) + C3 v(vctrl) from the middle of one reference
period to the middle of the next. The chain's deficit is the count of ADC cycles that the curve gives
from the saved v(vctrl) over each divider period, against the modulus of that period.

Cause
-----

Two causes were found, one in the model and one in the settling run.

The model gave every picosecond of a wide pulse the near-lock slope. In the pump runs at 0.6 V and tt
the slope is 253 to 263 uA within 10 ps of zero and 217 to 219 uA from 20 to 60 ps either side, and in
the settling run the charge grows by 201 uA a picosecond for errors of 60 ps and more. The response
above 0.3 of the step, where the measure divides by it, lies at errors above about 60 ps. The model
now gives the near-lock slope within 30 ps of its zero and the static current of the side that is on
beyond it (Phase-domain model, Cycle model), which brings the mismatch to 37.6, 45.6 and 33.8 %.

The settling run's behavioural oscillator is a quadrature pair, x' = -ω y and y' = ω x, integrated by
the trapezoidal rule. Each step of length h turns the pair by 2 atan(ωh/2) instead of ωh, so the chain
runs slow by (ωh)^2/12, which is 513 ppm at the run's largest step of 100 ps. The chain alone, held at
a fixed vctrl with steps of at most 100, 50, 20 and 10 ps, ran 530, 129, 20 and 5 ppm slow. In the
settling runs the chain delivered 324 to 352 ppm fewer ADC cycles than its curve, and (ωh)^2/12
averaged over the run's own time steps gives 335 ppm at tt. The run therefore starts about 0.6 MHz
below the target as well as 200 ps late, and locks 8 to 14 mV above the curve's lock voltage. Its
response carries the loop's answer to that frequency step, which the model, started on its curve, does
not have. Given the same deficit as a frequency offset, the model's error rises by up to 25 ps (tt),
42 ps (slow) and 29 ps (fast) of the 200 ps step.

The other checks found nothing that explains the gap:

- the filter starts at the same voltage in both (the curve's lock voltage, on every filter node);
- the curve's local slope over the voltages that the run passes (68.5 and 69.4 MHz/V at tt) is the
  same piecewise-linear curve in both;
- the chain issued 30 moduli of 14 and 119 of 15 in 149 periods, and the DTC's delay steps of about
  110 ps and 440 ps follow the residue of each edge, so the modulus and code are paired;
- the measured DTC delays of the five codes in use lie within 2.4 ps of a straight line;
- both responses start at the first reference edge after the PFD's release, both take t_div - t_ref,
  and each is normalised by the mean of its own last 32 cycles (-8.8 ps in the run and -8.0 ps in the
  model at tt), so a difference of static offset drops out.

Three smaller differences remain. Against the curve's count, the chain's period scatters by 4.6 ps rms
from one divider period to the next at tt and by 9.4 ps at slow, which the trial below traces to the
chain's edge. The reference buffer's delay falls by 8.5 ps (tt) and 12 ps (slow) over the first 20
compared cycles while its coupling capacitor settles, which the model's ideal reference does not do.
The near-lock slope of the pump runs depends on the output voltage (213 uA at 0.25 V and 244 uA at 0.6
V at tt), and the settling run at tt shows 213 uA around its lock point at 0.45 V, while the model
takes the value at 0.6 V.

Trial of the run's fix
----------------------

The settle deck of each corner was first run again for 0.8 us with the chain's phase carried as a
ramp, phase' = f(vctrl)/N, which the trapezoidal rule integrates without a lag, and the edge taken
from sin(2π phase). Everything else in the deck was the run's own. Alone, that chain ran 0.08 ppm from
its curve at steps of 100 ps. These runs are trials made outside the loop bench, over 99 compared
cycles instead of the bench's 150, so their figures are not the row's. They took 492, 434 and 493 CPU
seconds at tt, slow and fast.

.. list-table:: Mismatch (%) over the first 99 cycles (model against schematic with a behavioural oscillator)
   :header-rows: 1

   * - Run
     - Model
     - tt
     - slow
     - fast
   * - quadrature chain (f2bbe7d)
     - before
     - 55.14
     - 64.41
     - 41.64
   * - quadrature chain (f2bbe7d)
     - charge law
     - 30.94
     - 37.32
     - 25.47
   * - ramp chain (trial)
     - before
     - 31.26
     - 34.03
     - 21.28
   * - ramp chain (trial)
     - charge law
     - 8.12
     - 37.94
     - 7.25

With the ramp the chain's deficit fell to 25, -53 and 16 ppm. At tt and fast the model with the charge
law then meets the 20 % limit, and the model as it stood before still misses it. At slow the edge of
the chain scatters instead. Its kit buffer's output lags the instant at which the phase reaches a
whole cycle by 113 ps with 8.0 ps rms from one edge to the next, against 3.1 ps at tt and 3.7 ps at
fast. The edge node turns within one time step, and at slow the steps around the edge are 73 ps long
(median) against 48 to 49 ps at the other corners, so the buffer's crossing depends on where the steps
fall. The DTC passes that scatter to the PFD, and at a response of 0.3 of the step (about 55 ps) 8 ps
rms is large against the limit. The same chain alone with its buffer scattered by 6.2, 0.57 and 0.06
ps rms at largest steps of 100, 20 and 10 ps. A step limit also bounds the instant at which the
chain's latch takes the new modulus, since its adc_bridge sees the edge only at a time point.

The tt and slow decks were then run for 0.6 us with the ramp and a largest step of 20 ps (496 and 395
CPU seconds, 74 compared cycles). The chain's deficit was -7.7 ppm (tt) and 7.1 ppm (slow), its period
scattered by 0.67 and 0.84 ps rms against the curve's count, and its edge followed the whole cycle by
87.2 ps and 114.8 ps with 0.73 and 0.57 ps rms. The same trial at fast reached 0.49 us in 591 CPU
seconds, where it was stopped, and gave no figure.

.. list-table:: Mismatch (%) over the first 74 cycles (model against schematic with a behavioural oscillator)
   :header-rows: 1

   * - Run
     - Model
     - tt
     - slow
   * - quadrature chain, steps up to 100 ps (f2bbe7d)
     - before
     - 48.39
     - 56.20
   * - quadrature chain, steps up to 100 ps (f2bbe7d)
     - charge law
     - 24.89
     - 31.36
   * - ramp chain, steps up to 100 ps (trial)
     - charge law
     - 8.98
     - 36.65
   * - ramp chain, steps up to 20 ps (trial)
     - before
     - 34.78
     - 30.58
   * - ramp chain, steps up to 20 ps (trial)
     - charge law
     - 11.72
     - 16.38

Result
------

With the charge law the model matches the settling runs of f2bbe7d no better than 33.8 % (fast) to
45.6 % (slow), and the row stays missed on those runs. The rest of the gap is the settling run's own
oscillator: the quadrature pair's lag at every corner, and the scatter of its edge, largest at slow.
In the trials with the chain's phase as a ramp and steps of at most 20 ps, the model with the charge
law came within 11.7 % (tt) and 16.4 % (slow) of the run over 74 cycles, and the model as it stood
before missed by 34.8 % and 30.6 %. Those trials are shorter than the bench's window and gave no
figure at fast, so the row has a figure that tests the model only once the loop bench takes both
changes and is run again at every corner. From the trials' CPU time, the settling run of 1.2 us is
expected to take about 990 CPU seconds at tt, 790 at slow and 1450 at fast, against 647, 619 and 688
now.
