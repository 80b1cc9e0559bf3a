Band reach, attempt 6
=====================

Circuit
-------

Attempt 5 with two changes. The bank steps are 0.88 of their former size (capacitors of 95, 189, 378 and 756 fF on
the same switches), so a band spacing is 0.6 to 0.9 % (0.74 % on average at tt) and the reach, less a drift that does not depend on the
bank, clears 0.75 of a spacing. The lv slice grows to 24 units a side, coupled through 340 fF, which keeps its
coupling ratio. This is the circuit of commit 2677607; later commits change only its comments.

.. list-table::
   :header-rows: 1

   * - Slice
     - Device
     - Units a side
     - Coupling
   * - low (transition near 0.5 V)
     - sg13_hv_pmos, w = 10 um, l = 0.4 um, ng = 2, rfmode = 1
     - 32
     - 1.5 pF, ratio about 0.75
   * - high (transition near 0.8 V)
     - sg13_lv_pmos, w = 10 um, l = 0.2 um, ng = 2, rfmode = 1
     - 24
     - 340 fF, ratio about 0.35

Figures
-------

All figures come from the schematic, with ngspice 45, on commit 2677607. The osc bench ran as
`signoff sim signoff/icefield.toml osc --corner slow`, `--corner fast` and `--corner tt`, both modes each. The
drift ran as `python3 benches/band_temp.py --band 8 --jobs 1`. The nine-point gains ran as ngspice on
benches/osc_kvco.sp with the header that signoff writes for the osc bench at that corner, on the code nearest
3.69 GHz at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (MHz)
     - Reach (spacings)
     - Gain spread (%)
     - Thin oxide (V)
     - Thick oxide (V)
     - Divider fails
   * - tt, full resolution
     - 3.4234
     - 3.9369
     - 77.0
     - 1.92
     - 6.8
     - 1.249
     - 1.548
     - 0
   * - tt, low power
     - 3.4144
     - 3.9253
     - 81.3
     - 2.06
     - 7.5
     - 1.252
     - 1.421
     - 0
   * - slow, full resolution
     - 3.3888
     - 3.9459
     - 72.0
     - 1.77
     - 2.5
     - 1.193
     - 1.413
     - 0
   * - slow, low power
     - 3.3683
     - 3.9304
     - 76.5
     - 1.85
     - 5.7
     - 1.196
     - 1.308
     - 39
   * - fast, full resolution
     - 3.4558
     - 3.9178
     - 80.4
     - 2.28
     - 4.5
     - 1.311
     - 1.698
     - 0
   * - fast, low power
     - 3.4480
     - 3.9160
     - 83.6
     - 1.92
     - 23.3
     - 1.314
     - 1.519
     - 0

Drift of band 8 at 0.6 V from -40 to 125 C, and the reach it asks for:

.. list-table::
   :header-rows: 1

   * - Process, mode
     - Drift (MHz)
     - Drift (spacings)
     - Reach needed (spacings)
   * - ss, full resolution
     - -15.9
     - 0.56
     - 1.31
   * - ff, full resolution
     - +13.8
     - 0.63
     - 1.38
   * - ss, low power
     - -29.9
     - 1.06
     - 1.81
   * - ff, low power
     - +4.0
     - 0.18
     - 0.93

Gain of the tank at 0.6 V and its spread over 0.35 to 0.85 V, nine-point bench:

.. list-table::
   :header-rows: 1

   * - Corner, mode, code
     - Gain at 0.6 V (MHz/V)
     - At the ADC clock (MHz/V)
     - Spread by halves (%)
     - Spread by 0.1 V segments (%)
   * - tt, full resolution, 7
     - 186.2
     - 93.1
     - 2.1
     - 10.3
   * - tt, low power, 6
     - 241.5
     - 120.8
     - 3.6
     - 28.0
   * - slow, full resolution, 6
     - 205.7
     - 102.8
     - 1.9
     - 14.2
   * - slow, low power, 6
     - 274.4
     - 137.2
     - 6.4
     - 37.5
   * - fast, full resolution, 7
     - 182.8
     - 91.4
     - 2.5
     - 7.3
   * - fast, low power, 6
     - 246.4
     - 123.2
     - 12.4
     - 46.9

The reach is the smallest over the codes whose range touches 3.60 to 3.78 GHz, on either side of 0.6 V, and the
gain spread in the first table is the bench's figure, the two halves either side of 0.6 V.

The oscillator core draws 10.28 mA at tt in full-resolution mode (12.3 mW) and 3.35 mA in low-power mode.
doc/tuning_curves.png is drawn from the tt run of this attempt by `python3 doc/plots.py tuning`.

Result
------

Held, with the exceptions below. In each mode the reach at every corner clears 0.75 of a spacing plus that mode's
larger drift: the smallest figures are 1.77 spacings at slow in full-resolution mode against 1.38, and 1.85 at slow
in low-power mode against 1.81. Against the larger drift of both modes, 1.81, the slow full-resolution figure falls
0.04 short. Every oscillator row is met at every corner in both modes except osc_divided at the slow corner in
low-power mode, where cml_div2 fails 39 of 48 runs. There the tank swings 0.375 V (code 15) to 1.081 V (code 0)
peak to peak differential at 0.6 V, and 0.77 to 1.02 V in codes 2 to 8, which sit between 3.61 and 3.79 GHz at 0.6 V.
The divider divided every run of 1.05 V and above and none of 1.04 V and below.

The bench's gain spread stays within 25 % at every corner and mode, the largest being 23.3 % at fast in low-power
mode. By 0.1 V segments the full-resolution gain stays within 15 %, but
the low-power gain departs 28 to 47 % from its mean, because the smaller swing leaves the hv slice's transition
sharp and its gain falls below 0.45 V. The gain at 0.6 V is 91 to 103 MHz/V at the ADC clock in full-resolution
mode and 121 to 137 MHz/V in low-power mode.

The thin-oxide figure at the fast corner, 1.314 V, is the gate of an off band switch, which the tank pulls below
vss; it is 6 mV inside the row. The hv slice's bias resistor and capacitors form a pole near 16 MHz between the
control node and the varactor.

The top of the range at tt is 3.94 GHz, short of the 3.95 GHz that the tuning range budget asks, and the steps are
smaller than the budget's 1 %.
