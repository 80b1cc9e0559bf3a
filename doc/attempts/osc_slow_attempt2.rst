Oscillator at the slow corner, attempt 2
========================================

Loss budget
-----------

The design of attempt 1 was analysed with a hand-written small-signal .ac deck of the cell at its operating point,
driven differentially between tank_p and tank_n with the coil left out. The deck is not one of the project's
benches. Each element's share is the change in the real
part of the admittance when that element's capacitors are removed. The figures below come from the schematic at
the slow corner, in full-resolution mode, band 15, at 3.7 GHz.

.. list-table::
   :header-rows: 1

   * - Element
     - Conductance (mS)
   * - whole cell
     - -3.08
   * - bank, bits 3, 2, 1, 0
     - 0.57, 0.29, 0.14, 0.07
   * - collapsed PMOS coupling path
     - 0.48
   * - varactor
     - 0.24
   * - mode capacitor, PMOS pair drains, fixed capacitor
     - below 0.02 each
   * - coil at 3.6 GHz and 3.4 GHz, from its series resistance
     - 4.1 and 4.6

By hand, the 27 kohm a side of the cml_div2 input adds 0.02 mS. The pair and its gate network alone gave -6.6 mS at 1 GHz
and -4.9 mS at 3.7 GHz, so the pair lost more with frequency than the whole passive tank did. In low-power mode
the cell reached -2.0 mS in band 15, and the mode capacitor added 0.56 mS to the passive losses.

The loss of the pair was traced with the two-port parameters of one sg13_hv NMOS at the slow bias (VGS 1.09 V,
VDS 0.85 V, 3.7 GHz). The kit model places its gate and substrate loss on each instance whatever its finger
count.

.. list-table::
   :header-rows: 1

   * - Device
     - Re y11 (mS)
     - Re y21 (mS)
     - Re y22 (mS)
   * - one instance, 200 um, 20 fingers
     - 2.15
     - 15.4
     - 1.40
   * - one instance, 200 um, 40 fingers
     - 2.07
     - 16.0
     - 1.65
   * - four instances of 50 um, 5 fingers
     - 0.72
     - 16.5
     - 0.74

A higher DAC code cannot make up the difference. At code 63 the NMOS gate level reaches the supply, the lift
collapses, and the 200 um pair holds the current near 10.3 mA with the centre tap at 1.02 V.

Change
------

- The NMOS pair is eight separate instances of 50 um a side (400 um in all).
- The NMOS coupling capacitors are 4.8 pF instead of 2.4 pF, so that the gate swing stays 0.9 of the tank.
- The fixed tank capacitor is 40 fF instead of 269 fF, which gives back the capacitance that the wider pair adds.
- DAC code 40 in both modes, as before.

The small-signal conductance of the cell at the slow corner, band 15, 3.45 GHz, went from -3.53 to -7.21 mS in
full-resolution mode and from -2.42 to -4.10 mS in low-power mode.

Figures
-------

The figures come from the schematic. They were made by the oscillator bench (benches/osc.sp) with the kit's
corner models in ngspice 45, one run for each corner and mode. The swing is the smallest differential peak over
the 32 runs.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (MHz)
     - Dead runs
     - Thin oxide (V)
     - Thick oxide (V)
     - Swing (V)
     - Supply (mA)
   * - tt, full resolution
     - 3.4308
     - 3.9625
     - 30.3
     - 0
     - 1.227
     - 1.668
     - 0.91
     - 10.28
   * - tt, low power
     - 3.4492
     - 3.9824
     - 31.8
     - 0
     - 1.223
     - 1.440
     - 0.46
     - 2.46
   * - fast, full resolution
     - 3.4766
     - 3.9597
     - 39.3
     - 0
     - 1.303
     - 1.804
     - 1.06
     - 12.86
   * - fast, low power
     - 3.4989
     - 3.9863
     - 39.5
     - 0
     - 1.289
     - 1.544
     - 0.59
     - 3.07
   * - slow, full resolution
     - 3.3879
     - 3.9578
     - 18.5
     - 0
     - 1.175
     - 1.528
     - 0.70
     - 8.62
   * - slow, low power
     - fails
     - fails
     - fails
     - 11
     - 1.159
     - 1.303
     - 0.04
     - 1.95

In low-power mode at the slow corner, bank codes 0 to 9 ran (3.554 to 3.966 GHz). Code 10 ran only at
0.95 V control, and codes 11 to 15 did not run. The bench CPU time was 182 to 204 s a run.

Result
------

Full-resolution mode met every oscillator row at every corner. Low-power mode still failed the range and overlap
rows at the slow corner. The 50 um sections were written with the junction areas of an even finger count
(as 12.5p, ad 9.5p), which attempt 3 corrects. This attempt was not copied into the project, because attempt 3
supersedes it.
