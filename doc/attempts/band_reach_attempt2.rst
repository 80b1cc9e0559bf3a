Band reach, attempt 2
=====================

Circuit
-------

The varactor of attempt 1 is doubled: eight instances a side of w = 50 um, l = 0.45 um, ng = 10, coupled through
1.88 pF, which keeps the coupling ratio near 0.7. The estimated wire loads are added as capacitors named cw_* in the
oscillator's netlist: 50 fF on each tank node, 20 fF on the centre tap, 15 fF on each NMOS pair gate and varactor
gate, 5 fF on each PMOS pair gate.

Figures
-------

All figures come from the schematic, made with ngspice 45 on the scratch single-band deck of attempt 1 (band 8,
same loads and measurement), the tree at 465391a with this circuit.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - f(0.6 V) (GHz)
     - Reach up (MHz)
     - Reach down (MHz)
     - Gain at 0.6 V (MHz/V)
     - Gains of the 0.1 V segments, 0.35 to 0.85 V (MHz/V)
   * - tt, full resolution
     - 3.5768
     - 47.7
     - 71.7
     - 217
     - 219, 241, 217, 172, 126
   * - slow, full resolution
     - 3.5438
     - 49.0
     - 63.7
     - 231
     - 178, 235, 231, 185, 127
   * - fast, full resolution
     - 3.5978
     - 53.2
     - 72.1
     - 232
     - 217, 245, 232, 187, 138

The oscillator bench at tt in both modes was started on this circuit and stopped after 21 of its 48 runs a mode, once
the low-power result below was known. Its first seven codes at 0.6 V, full resolution, lie 29 to 35 MHz apart, and
code 0 reaches 3.888 GHz at 0.95 V.

Band 8 at 0.6 V from -40 to 125 C moved by -23.0 MHz (ss, full resolution), +2.2 MHz (ff, full resolution),
-44.3 MHz (ss, low power) and -8.1 MHz (ff, low power). At ss and 125 C in low-power mode the swing fell to
0.46 V peak to peak differential, and it was still growing at the end of the run. In attempt 1 it was 0.84 V.

Result
------

Not kept. The reach in full-resolution mode is about 1.6 spacings up and 2.3 down, but the larger varactor takes
the low-power tank at the slow corner to the edge of starting. Its frequency then follows the amplitude, so the drift
at ss in low-power mode reaches 1.5 spacings. The gain at 0.6 V doubles to about 110 MHz/V at the ADC clock.

The hv PMOS is a lossy varactor. At 3.7 GHz and 125 C (ss), one w = 50 um, l = 0.45 um, ng = 10 instance has a Q of
8.6, 3.5 and 3.2 with its gate at 0.1, 0.6 and 0.9 V. Five fingers and l = 0.4 um raise that to 8.3, 4.7 and 6.3 for about a fifth
less swing of capacitance. The loss added to the tank for a given tuning range hardly depends on the coupling
capacitor, only on the device, so the next attempt takes the better geometry and sizes the varactor to the reach the
drift needs, rather than above it.
