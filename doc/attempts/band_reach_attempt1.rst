Band reach, attempt 1
=====================

Circuit
-------

The inversion-mode hv NMOS varactor is replaced by sg13_hv_pmos with source, drain and n-well on vdda. Its gate is
AC-coupled to the tank and biased from vctrl through 5 kohm of rppd, so the device inverts when vdda - vctrl exceeds
|Vth| and the capacitance falls as vctrl rises. The oscillator gain stays positive.

Each side has four instances of w = 50 um, l = 0.45 um, ng = 10, rfmode = 1 (the first cut's geometry), coupled
through 0.94 pF of cap_cmim. No wire loads were added in this attempt.

The kit's hv PMOS takes rfmode = 1 (sg13g2_hv_pmos_psp_rf in the kit's hv model library).

Figures
-------

All figures come from the schematic. They were made with ngspice 45 on a scratch single-band deck: the tree at
465391a with the varactor changed as above, the oscillator bench's loads (cml_div2 fed 50 uA, the coil model),
band 8, the mode's preset current code, a 7.6 ns transient per point and the frequency from 12 periods after 3.5 ns.
The deck was not committed. Its drift points used the ss and ff libraries with the temperature set in the deck.

Band 8 around 0.6 V:

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - f(0.6 V) (GHz)
     - Reach up (MHz)
     - Reach down (MHz)
     - Gain at 0.6 V (MHz/V)
     - Gains of the 0.1 V segments, 0.35 to 0.85 V (MHz/V)
   * - tt, full resolution
     - 3.7120
     - 25.4
     - 41.0
     - 114
     - 126, 130, 114, 91, 67
   * - slow, full resolution
     - 3.6779
     - 26.1
     - 36.4
     - 118
     - 108, 126, 118, 95, 69
   * - fast, full resolution
     - 3.7407
     - 28.9
     - 41.4
     - 124
     - 125, 133, 124, 101, 76
   * - tt, low power
     - 3.6966
     - 30.9
     - 40.9
     - 154
     - 113, 158, 154, 123, 80
   * - slow, low power
     - 3.6614
     - 28.8
     - 37.2
     - 175
     - 87, 148, 175, 130, 60
   * - fast, low power
     - 3.7178
     - 39.0
     - 36.3
     - 165
     - 90, 152, 165, 141, 105

The gains are those of the tank. Bands 7 and 9 at 0.6 V, tt, full resolution, sit 31.8 MHz above and 31.4 MHz below
band 8.

From -40 to 125 C at 0.6 V in full-resolution mode, band 8 moved by -4.4 MHz with the ss libraries at 1.14 V and by
+19.5 MHz with the ff libraries at 1.26 V, that is up to 0.62 of a spacing.

Result
------

Not held. The transition now sits near 0.5 V in the large signal at every corner, and in low-power mode the
reach is 29 to 41 MHz on each side, against the first cut's 0.09 to 0.39 % above its 0.6 V point. The upper reach in
full-resolution mode, 25 to 29 MHz, is about 0.8 of a spacing, and the limit with the drift is 0.75 + 0.62 = 1.37
spacings. The device has to grow by about 1.7 times.

The small-signal C-V of one w = 5 um, l = 0.45 um instance at 3.7 GHz falls from 13.0 to 6.0 fF at tt, with its
midpoint near 0.58 V and a long inversion tail below it. The tank swing spreads that tail, so the large-signal gain
peaks near 0.5 V and falls by half towards 0.85 V. The gain over 0.35 to 0.85 V departs 32 to 50 % from its mean by
0.1 V segments, and 0.4 to 19.6 % by the two halves either side of 0.6 V.
