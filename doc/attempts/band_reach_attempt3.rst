Band reach, attempt 3
=====================

Circuit
-------

The hv PMOS varactor alone, resized after attempt 2 for its loss. Each side has six instances of w = 50 um,
l = 0.4 um, ng = 5, rfmode = 1, coupled through 1.41 pF. The wire loads of attempt 2 stay. Two smaller-unit
variants were also tried on single bands: 40 and 48 units a side of w = 10 um, l = 0.4 um, ng = 2, each coupled
through 1.88 pF.

Figures
-------

All figures come from the schematic, with ngspice 45. The oscillator bench itself (benches/osc.sp as changed for
reach, 0.25, 0.6 and 0.95 V a code) ran at the slow corner in both modes on the deck that
`signoff sim signoff/icefield.toml osc --corner slow` wrote, and was stopped after the first codes once the
upper reach was known. The variants ran on the scratch single-band deck of attempt 1.

Slow corner, the first codes, reach and the spacing to the neighbours at 0.6 V (MHz):

.. list-table::
   :header-rows: 1

   * - Mode, code
     - f at 0.25, 0.6, 0.95 V (GHz)
     - Reach up
     - Reach down
     - Spacing above
     - Spacing below
   * - full resolution, 1
     - 3.8055, 3.8569, 3.8896
     - 32.7
     - 51.4
     - 40.4
     - 39.8
   * - full resolution, 2
     - 3.7671, 3.8170, 3.8492
     - 32.1
     - 49.9
     - 39.8
     - 38.2
   * - low power, 2
     - 3.7467, 3.7972, 3.8346
     - 37.3
     - 50.5
     - 39.0
     - 37.4
   * - low power, 3
     - 3.7107, 3.7599, 3.7965
     - 36.6
     - 49.2
     - 37.4
     - 37.5

Code 15 in low-power mode at the slow corner, the weakest tank, swings 0.38, 0.35 and 0.47 V peak to peak
differential at 0.25, 0.6 and 0.95 V. The 40-unit and 48-unit variants swing 0.32, 0.29, 0.48 V and 0.29,
0.25, 0.45 V there. At band 8, slow, full resolution, the 40-unit variant reaches 38.1 MHz up and 57.3 MHz down.

Result
------

Not held. The upper reach near the top of the bank is 0.8 of a spacing in full-resolution mode, short of 0.75 plus
the drift. The smaller units have a higher Q in depletion and inversion, but the loss in the transition, where the
channel is weakly inverted, stays at a Q of 6 to 7 even in the smallest units, and that is where the low-power tank sits at
0.6 V. Their capacitance ratio is lower, so they also reach less.

The single hv slice spends most of its range below 0.6 V, because its inversion tail is long and the tank swing
spreads it. Growing it for the upper reach gives 1.5 times that reach below 0.6 V, with the loss and the gain that
go with it. A second slice whose transition sits above 0.6 V is needed.
