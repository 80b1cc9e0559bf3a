Band reach, attempt 5
=====================

Circuit
-------

The two-slice varactor of attempt 4 with the bank re-centred. The varactor and the wire loads had taken the top of
the range down to 3.80 GHz, and most of the fixed load at the top of the bank is the off-state load of its switches.
The switches are 0.6 of their former width (144, 288, 576 and 1152 um), and the capacitors are resized to keep the
steps (104, 208, 415 and 830 fF). A switch that is on now has a Q near 28 instead of 40. This is the circuit of
commit 7cbe08a.

Figures
-------

All figures come from the schematic, with ngspice 45, on commit 7cbe08a. The osc bench ran as
`signoff sim signoff/icefield.toml osc --corner tt`, `--corner slow` and `--corner fast`, both modes each. The drift ran as
`python3 benches/band_temp.py --band 8 --jobs 1`. The nine-point gains ran as ngspice on benches/osc_kvco.sp with
the header that signoff writes for the tt corner.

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
     - 3.3873
     - 3.9443
     - 68.5
     - 1.56
     - 9.9
     - 1.248
     - 1.557
     - 0
   * - tt, low power
     - 3.3793
     - 3.9321
     - 72.5
     - 1.84
     - 4.8
     - 1.251
     - 1.429
     - 0
   * - slow, full resolution
     - 3.3496
     - 3.9534
     - 63.2
     - 1.45
     - 3.8
     - 1.192
     - 1.423
     - 1
   * - slow, low power
     - 3.3296
     - 3.9376
     - 66.2
     - 1.61
     - 2.6
     - 1.195
     - 1.314
     - 40
   * - fast, full resolution
     - 3.4231
     - 3.9252
     - 72.5
     - 1.86
     - 7.8
     - 1.310
     - 1.711
     - 0
   * - fast, low power
     - 3.4157
     - 3.9227
     - 75.7
     - 1.67
     - 21.4
     - 1.313
     - 1.529
     - 0

Drift of band 8 at 0.6 V from -40 to 125 C:

.. list-table::
   :header-rows: 1

   * - Process, mode
     - Drift (MHz)
     - Drift (spacings)
   * - ss, full resolution
     - -14.6
     - 0.46
   * - ss, low power
     - -29.9
     - 0.95
   * - ff, full resolution
     - +13.4
     - 0.54
   * - ff, low power
     - +4.3
     - 0.17

At tt the nine-point gain of the code nearest 3.69 GHz at 0.6 V is 183 MHz/V in full-resolution mode (code 6) and
241 MHz/V in low-power mode (code 5), at the tank. By 0.1 V segments from 0.35 to 0.85 V it departs at most 15.2
and 25.5 % from its mean.

Result
------

Every row is met at tt and fast. The top of the range is back at 3.93 to 3.95 GHz. Two things did not hold at the slow
corner. In low-power mode the reach, 1.61 spacings, is short of 0.75 plus that mode's drift, 1.70. In
full-resolution mode code 15 at 0.25 V (3.35 GHz) gave a divider output of 0.293 V against the bench's 0.3 V floor,
the one failed run of that mode.

The drift in low-power mode at ss is twice that of full-resolution mode. A larger current code in low-power mode
moved the hot frequency the wrong way (3.5802 GHz at code 63 against 3.5843 GHz at code 56, ss, 125 C, band 8), so
it is not the amplitude. What counts is reach less drift, 20.8 MHz here against 0.75 of a 31.5 MHz spacing, so the
next attempt makes the spacing smaller and the upper slice larger.
