Loop bandwidth, attempt 1
=========================

Design
------

The first cut of the loop filter (circuits/loop_filter.spice, R1 11.63 kohm, C1 85.8 pF, C2 0.5 pF,
R3 4.75 kohm, C3 0.4 pF) was designed for 1.5 MHz with 200 uA of pump current and an oscillator gain of
45 MHz/V at the ADC clock. The charge pump runs at trim code 3 (200 uA) on every channel, and the oscillator
keeps the single hv nmos varactor of the first cut.

Figures
-------

The figures come from the model on parameters that the model bench measured on the schematic, in the
clean-clone CI run of commit f2bbe7d, full-resolution mode. Each channel end is the lowest (low) or highest
(high) ADC clock of a band's share of 3.60 to 3.78 GHz, with the gain taken at that channel's lock voltage.
The row asks for 1.0 to 2.0 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel ends reached
     - Gain at the lock voltage (MHz/V)
     - Bandwidth (MHz)
     - Largest peaking (dB)
   * - tt
     - 14 of 14
     - 30.3 to 65.4
     - 1.22 to 2.66
     - 1.01
   * - slow
     - 6 of 12
     - 24.8 to 64.5
     - 1.03 to 2.79
     - 0.97
   * - fast
     - 16 of 16
     - 50.7 to 61.9
     - 2.08 to 2.46
     - 0.81

At tt the low end of every band runs at 59 to 65 MHz/V and the high end at 30 to 40 MHz/V, so one band
alone spans 1.4 to 2.6 MHz. At the slow corner the upper end of every band's share lies beyond the band's
reach, and the model's figures are taken over the ends that are reached.

Cause
-----

The bandwidth follows the product of pump current and oscillator gain. The gain at the lock points is 1.3 to
1.5 times the 45 MHz/V that the filter was designed for, and it halves from one end of a band's share to the
other, because the varactor's channel empties as the control voltage rises (design review, repair L2). One
pump current for every channel can hold neither.

What it shows
-------------

The filter cannot be rescaled alone to meet the row, since the gain at the lock points of one corner spans a
factor of two and the row allows a factor of two with no margin. The pump current must follow the gain at
the lock point, or the gain must be made flat over the control range.
