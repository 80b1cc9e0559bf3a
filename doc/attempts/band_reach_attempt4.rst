Band reach, attempt 4
=====================

Circuit
-------

Two slices, both with source, drain and well on vdda and their gates biased from vctrl through 5 kohm, so the
oscillator gain stays positive:

- an hv slice of 32 units a side of sg13_hv_pmos, w = 10 um, l = 0.4 um, ng = 2, coupled through 1.5 pF, whose
  transition sits near 0.5 V under the tank swing;
- an lv slice of 20 units a side of sg13_lv_pmos, w = 10 um, l = 0.2 um, ng = 2, coupled through 280 fF, whose
  transition sits near 0.8 V. Its coupling ratio of about 0.3 keeps the thin-oxide gate within 1.32 V of vdda.

The wire loads of attempt 2 stay. The band switch drivers and the mode switch driver are wider (24 um and 32 um),
because at the fast corner the tank coupled their gates 0.1 V below vss and the thin-oxide figure reached 1.37 V.
This is the circuit of commit 2cdc30a.

Figures
-------

All figures come from the schematic, with ngspice 45. The slow corner ran as
`signoff sim signoff/icefield.toml osc --corner slow` on commit 2cdc30a, in both modes. The fast corner ran in
full-resolution mode only, as ngspice on the deck that signoff wrote for the slow corner with the ff header in its
place (ff libraries, bcs passives, 1.26 V, -40 C). Band 8 around 0.6 V ran on the scratch single-band deck of
attempt 1, before the drivers were widened.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (MHz)
     - Reach (spacings)
     - Gain spread (%)
     - Thin oxide (V)
     - Divider fails
   * - slow, full resolution
     - 3.2555
     - 3.8105
     - 57.5
     - 1.46
     - 3.7
     - 1.193
     - 2
   * - slow, low power
     - 3.2375
     - 3.7970
     - 60.1
     - 1.60
     - 2.8
     - 1.195
     - 45
   * - fast, full resolution
     - 3.3422
     - 3.8056
     - 67.3
     - 1.91
     - 6.2
     - 1.310
     - 0

The gain spread here is the bench's figure, the two halves either side of 0.6 V. By 0.1 V segments from 0.35 to
0.85 V, band 8 departs at most 12.8, 16.7 and 10.1 % from its mean at tt, slow and fast in full-resolution mode.
Band 8 at 0.6 V moved by -14.6 MHz (ss) and +12.9 MHz (ff) from -40 to 125 C in full-resolution mode, about half a
spacing.

Result
------

The reach holds with room in both modes: the smallest figure, 1.46 spacings, is above 0.75 plus the drift. The two
slices make the gain nearly flat. Two things did not hold. The top of the range sits at 3.80 to 3.81 GHz at every
corner, 20 to 30 MHz above the fmax row and far below the 3.95 GHz that the tuning range budget asks at tt. Code 15
at the slow corner in full-resolution mode fell to 3.26 GHz at 0.25 V, and cml_div2 did not divide it at 0.25 and
0.6 V. The varactor and the wire loads add about 270 fF a side at the top of the bank, so the bank is re-centred in
attempt 5.
