Whole-transistor settling run
=============================

The settling run of the loop bench replaces the oscillator, the CML divider, the clk_fb path of the CML-to-CMOS
buffer and the multi-modulus divider by a behavioural phase integrator fitted to the oscillator's measured tuning
curve. The same run was made once with every block as transistors, to decide whether that replacement is needed.

The run is ``make whole-settle`` (bench ``whole_settle``, schematic, tt), which starts the transistor loop at the
locked control voltage with a phase error of about 200 ps. It was run for 0.2 us (25 reference cycles) with
``WHOLE_STOP=0.2e-6``, before the oscillator's pair was split into separate instances (doc/attempts), so
the figures are of that netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ngspice CPU time for 0.2 us
     - 589 s
   * - CPU time per microsecond of loop time
     - 2950 s
   * - estimated CPU time of the 2.4 us settling run that the loop bench then made
     - about 118 min a corner
   * - estimated CPU time of the 1.2 us settling run that it makes now
     - about 59 min a corner
   * - phase error at the first cycle, and after 25 cycles
     - 169 ps, then -159 ps (still settling from the oscillator's start)

Both estimates are over the 30 minutes that a corner may take, so the loop bench keeps the two runs: the
settling run with the behavioural chain (1.2 us, 12 to 14 CPU minutes a corner in CI), and ten reference cycles
with every block as transistors after one or two held trials of the whole deck (16 to 30 CPU minutes together).
