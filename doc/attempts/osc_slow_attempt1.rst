Oscillator at the slow corner, attempt 1
========================================

Design
------

The full-resolution mode used one sg13_hv NMOS instance of 200 um (20 fingers, L = 0.45 um) a side as the
cross-coupled pair. Its gates were coupled through 2.4 pF and lifted about 0.3 V above the centre tap by a weakly
inverted PMOS diode. The top-side PMOS current DAC ran at preset code 40 (10 mA typical) in both modes. The
low-power mode added the sg13_lv PMOS pair of 128 um a side at a quarter of that current. A 269 fF fixed capacitor
placed the top band.

Figures
-------

The figures come from the schematic. They were made by the oscillator bench (benches/osc.sp) with the kit's
corner models in ngspice 45, one run for each corner and mode. A run with a dead bank code prints the failing
values 99, 0 and -10000 for the range rows.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (MHz)
     - Dead runs
     - Thin oxide (V)
     - Thick oxide (V)
   * - tt, full resolution
     - 3.4502
     - 4.0149
     - 32.0
     - 0
     - 1.228
     - 1.555
   * - tt, low power
     - 3.4523
     - 4.0228
     - 34.2
     - 0
     - 1.229
     - 1.385
   * - fast, full resolution
     - 3.5310
     - 4.0637
     - 42.0
     - 0
     - 1.297
     - 1.696
   * - fast, low power
     - 3.5570
     - 4.0925
     - 42.9
     - 0
     - 1.297
     - 1.501
   * - slow, full resolution
     - fails
     - fails
     - fails
     - 23
     - 1.164
     - 1.286
   * - slow, low power
     - fails
     - fails
     - fails
     - 32
     - 1.164
     - 1.211

At the slow corner only bank codes 0 to 3 ran in full-resolution mode (3.76 to 3.96 GHz), and no code ran in
low-power mode. The DAC delivered 8.1 mA in full-resolution mode and 1.8 mA in low-power mode there.

Analysis
--------

A small-signal analysis of the cell at its operating point (coil excluded) gave the pair about -7.7 mS at
100 MHz and about -5.5 mS at 3.6 GHz at the slow corner. The whole cell reached -4.0 mS in band 0, -3.4 mS in
band 8 and -2.9 mS in band 15 at 3.8 GHz, against 3.7 to 4.6 mS that the coil takes between 3.8 and 3.4 GHz.
Low-power mode reached -1.9 to -2.9 mS.

The following changes were simulated and did not start the lower bands:

- a DC-coupled pair, which ran the DAC out of headroom at 6 to 7 mA,
- wider single-instance pairs of 300 um and 450 um with the same coupling capacitors,
- a resistor-divider lift of the NMOS gates, which could not serve the typical and slow corners together,
- a DAC with a lower saturation voltage,
- a larger collapse switch and larger NMOS coupling capacitors,
- bank switches of twice the width,
- DAC code 63.

Result
------

The typical and fast corners met every oscillator row in both modes. The slow corner failed the range and
overlap rows in both modes. The design was kept as it was.
