Oscillator at the slow corner, attempt 3
========================================

Starting point
--------------

After attempt 2 the low-power mode reached -4.10 mS at the slow corner in band 15 at 3.45 GHz, against 4.5 to
4.6 mS that the coil takes there. Its passive losses were the bank (0.93 mS), the mode capacitor (0.49 mS) and the
varactor (0.22 mS). These figures come from the schematic, through the hand-written small-signal deck of attempt 2
with the coil left out.

Every structural change that was tried in that deck bought low-power conductance with tank capacitance or with
full-resolution conductance:

.. list-table::
   :header-rows: 1

   * - Change
     - Low power (mS)
     - Full resolution (mS)
     - Tank capacitance
   * - PMOS coupling capacitors 730 fF instead of 500 fF
     - +0.38
     - -0.49
     - +110 fF in full resolution
   * - mode switch of twice the width
     - +0.24
     - 0
     - +56 fF in full resolution
   * - PMOS pair of 192 um instead of 128 um
     - +0.11
     - 0
     - +17 fF, +46 fF in low power
   * - half of the NMOS pair switched off in low-power mode
     - -1.37
     - -0.15
     - -56 fF in low power
   * - a larger gate lift (PMOS diode of 8 um, L = 1 um)
     - -0.44
     - -0.50
     - +51 fF in low power

The first three together reach -4.96 mS. They add 180 fF in full-resolution mode, which lowers its bands by about
4 %, raises the coil's loss and leaves the slow corner's top band near 3.80 GHz. The two modes would also need a new
mode capacitor.

The DAC code is a register, so the low-power mode takes its own preset. The small-signal conductance at the slow
corner, low-power mode, band 15, 3.42 GHz, is -4.14, -4.78, -5.06, -5.31 and -5.71 mS at codes 40, 48, 52, 56
and 63.

Change
------

- The low-power preset is code 56 (idac3, idac4 and idac5 set). The full-resolution preset stays at code 40.
  The oscillator bench drives idac4 from the mode input, so each mode runs at its own preset.
- The fixed tank capacitor is removed, which moves every band up by about 1 %.
- The eight 50 um sections of the NMOS pair carry the junction areas of an odd finger count
  (as = ad = 11p, ps = pd = 62.2u).

The circuit is otherwise that of attempt 2.

Figures
-------

The figures come from the schematic. They were made by the oscillator bench (benches/osc.sp) with the kit's
corner models in ngspice 45, one run for each corner and mode. The swing is the smallest differential peak over
the 32 runs, and the gain is that of the band that holds 3.70 GHz nearest its middle.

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
     - Gain (MHz/V), band
     - CPU (s)
   * - tt, full resolution
     - 3.4597
     - 4.0067
     - 31.1
     - 0
     - 1.227
     - 1.670
     - 0.91
     - 10.28
     - 96.9, 8
     - 174
   * - tt, low power
     - 3.4524
     - 3.9848
     - 31.1
     - 0
     - 1.222
     - 1.512
     - 0.63
     - 3.33
     - 96.8, 7
     - 181
   * - fast, full resolution
     - 3.5036
     - 3.9984
     - 40.2
     - 0
     - 1.304
     - 1.807
     - 1.06
     - 12.85
     - 102.7, 9
     - 193
   * - fast, low power
     - 3.4939
     - 3.9819
     - 39.5
     - 0
     - 1.289
     - 1.615
     - 0.74
     - 4.13
     - 103.3, 8
     - 186
   * - slow, full resolution
     - 3.4188
     - 4.0070
     - 19.0
     - 0
     - 1.175
     - 1.530
     - 0.70
     - 8.62
     - 82.8, 7
     - 169
   * - slow, low power
     - 3.3991
     - 3.9872
     - 22.8
     - 0
     - 1.159
     - 1.384
     - 0.30
     - 2.69
     - 86.3, 7
     - 167

The smallest DAC drop is 0.53 V, at the slow corner in full-resolution mode.

The largest thin-oxide figure, 1.304 V at the fast corner, is the lowpower line against vdda. The devices whose
gates sit on that line couple the tank onto it, and it dips 44 mV below ground while the kit buffer holds it low.

The NMOS gates now settle more slowly, because the 2 kohm bias resistors see twice the capacitance. In a 30 ns run
of the attempt 2 netlist (same gate network) at the slow corner, band 8, full-resolution mode, the frequency
measured over 25 to 29 ns was 1.1 MHz below the one measured over 4.5 to 9 ns, and the swing fell from 1.585 to
1.566 V peak to peak.

Result
------

Every oscillator row is met at every corner in both modes. The sign-off tool's osc bench, run at the slow corner
on a copy of the project with this attempt's circuit and bench, gave the same figures and met the five oscillator
rows in both modes. The circuit and the oscillator bench of this attempt were copied into the project.

The typical coarse range in full-resolution mode starts at 3.460 GHz, 10 MHz above the 3.45 GHz of the tuning
range budget. The low-power mode reaches it (3.452 GHz).

The low-power mode now draws a third of the full-resolution current at the typical corner (3.33 mA against
10.28 mA), not the quarter that the architecture gives. The gain bench, the power bench and the loop bench still
use code 40 in low-power mode, and they must take code 56 to match this design. The register preset of the logic
must do the same.
