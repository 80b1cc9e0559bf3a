Pump matching at the slow corner, attempt 2
===========================================

Cause
-----

After attempt 1 the row missed only at code 7, 0.95 V (-2.456 % at slow). There the source legs keep about
0.115 V, and a 10u/1u source unit at 23.7 uA (slow) changes its current by 0.65 % for each mV of drain
voltage (DC sweep of one unit). Two things move that drain voltage against the replica's.

- The bench's 10 Ohm lifts out by 3.2 mV during the up pulse. The change in current is about
  lift / (I (r + Ron)), with r the output resistance of the legs in triode (about 470 Ohm) and Ron that of
  the up switch (about 215 Ohm), so about 1.4 %. A schematic probe at slow read -2.21 % with the 10 Ohm and
  -0.85 % with 1 mOhm in its place.
- The balance amplifier holds the replica 1.6 mV (operating point) to 2.1 mV (before the pulse in the
  transient) below out at slow, code 7, 0.95 V. During the pulse the main source node then sits about 1.3 mV
  above the replica's, which costs the remaining 0.85 %. With a 2.1 mV source in series with the
  amplifier's out input (a probe only), the schematic read -1.36 % there and -0.21 % at code 0, 0.95 V.

The offset follows from the amplifier's output mirror. At slow the nmos turn diode sat at 0.54 to 0.66 V while
pbias, the pull device's drain, sat at 0.44 to 0.55 V, so the pull device carried less than its mirror
input, and the replica settled below out to make up for it.

Change
------

Attempt 1's layout, and in the balance amplifier the turn and pull devices at w 2 um, l 2 um in place of
w 1 um, l 2 um (the dummy buffer is unchanged). The turn diode now sits at 0.43 to 0.52 V at slow, and the
replica's offset from out at the operating point is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (mV)
     - After (mV)
   * - slow
     - -1.87 to -0.91
     - +0.07 to +1.06
   * - tt
     - +0.15 to +1.34
     - +1.70 to +3.03
   * - fast
     - +1.75 to +2.72
     - +3.28 to +4.38

These come from an operating point of the pump at codes 0 and 7 and outputs 0.25, 0.6 and 0.95 V with every
switch off (a probe deck, not kept, on the extracted netlists of both layouts; the extraction adds only
capacitance, so the schematic reads the same). The wider diode moves the offset up by about 1.8 mV at every
level and corner. At tt and fast the source legs keep more headroom, so the larger offset costs little there. At
slow the low end pays for it, because the sink legs keep only about 0.22 V at 0.25 V, and code 0 at 0.25 V rises
by 0.18 points against attempt 1. ``signoff run signoff/pfd_pump.toml`` passes DRC and LVS on both cells and
catches the planted layout fault.

Figures
-------

Mismatch in percent of the mean current, from the charge pump bench on the extracted PFD and pump
(``signoff sim`` of this change on 40e9863). The before columns are the bench runs of 7fc560b, whose pump and
layout equal those of 40e9863 (a run of 40e9863 at slow reads the same 2.554 %).

.. list-table::
   :header-rows: 1

   * - Code, output
     - slow before
     - slow after
     - tt before
     - tt after
     - fast before
     - fast after
   * - 0, 0.25 V
     - 2.554
     - 1.817
     - 0.620
     - 0.420
     - 0.529
     - 0.301
   * - 0, 0.6 V
     - 0.383
     - 0.519
     - 0.241
     - 0.186
     - 0.420
     - 0.194
   * - 0, 0.95 V
     - -2.031
     - -0.567
     - 0.028
     - 0.220
     - 0.403
     - 0.254
   * - 3, 0.25 V
     - 1.206
     - 1.029
     - 0.419
     - 0.361
     - 0.314
     - 0.108
   * - 3, 0.6 V
     - 0.260
     - 0.228
     - 0.218
     - 0.056
     - 0.334
     - 0.018
   * - 3, 0.95 V
     - -1.743
     - -0.744
     - 0.006
     - 0.045
     - 0.324
     - 0.052
   * - 7, 0.25 V
     - 1.060
     - 1.248
     - 0.667
     - 0.755
     - 0.528
     - 0.417
   * - 7, 0.6 V
     - 0.278
     - 0.187
     - 0.289
     - 0.102
     - 0.354
     - 0.002
   * - 7, 0.95 V
     - -2.528
     - -1.744
     - -0.516
     - -0.452
     - -0.073
     - -0.409

Result
------

The row holds at every corner: 1.817 % at slow, 0.755 % at tt and 0.417 % at fast. The margin at
slow is small, and the worst point has moved to code 0 at 0.25 V, where the up current still carries the
tail of its switching edge into the window.
