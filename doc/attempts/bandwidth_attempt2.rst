Loop bandwidth, attempt 2
=========================

Design
------

The oscillator's varactor was split in two parts so that the gain stays flat over the control range. Two
nmos varactors a side cover the lower half of the range, and fourteen lv pmos varactors a side, with their
gates coupled to the tank and biased at the control voltage and their channel and well at 0.9 of vdda, cover
the upper half. The loop filter was rescaled for 130 MHz/V at the ADC clock, with the oscillator's control
input in the loop. The design is kept on the branch varactor of the project's repository.

Figures
-------

The figures come from the schematic, from the model bench's oscillator runs and a gain sweep over the control
range. The model was not run on this design, so there is no bandwidth figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain spread over the lock range
     - Bands covered by the control range
   * - tt
     - 8.5 % of its mean
     - 3.6 to 5
   * - slow
     - 20 % of its mean
     - 3.6 to 5
   * - fast
     - 10 % of its mean
     - 3.6 to 5

The gain was about 130 MHz/V. At the fast corner the band-switch gate drivers reached 1.326 V against the
thin-oxide limit of 1.32 V, and the oscillator bench took 28.6 CPU minutes there against 13. The oscillator
bench was not run at tt and slow. The rescaled filter needs a C1 of 273 pF, three times the area planned.

Cause
-----

The pmos part needs its channel held near vdda, which raises the drive of the band switches' gates beyond the
thin-oxide limit at the fast corner. The higher gain calls for a larger C1 at the same bandwidth.

What it shows
-------------

A flat gain is reachable on the kit's devices, but not within the stress limit and the planned area with
this arrangement. The design was not taken, and the first cut's varactor and filter stay.
