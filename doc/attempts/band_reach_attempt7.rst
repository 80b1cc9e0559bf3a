Band reach, attempt 7
=====================

Circuit
-------

The varactor of attempt 6 in the oscillator itself, with two changes around it. Each slice's gates follow vctrl
through bias resistors of 2 kohm (hv slice) and 4.4 kohm (lv slice) in place of 5 kohm, so that both gates settle
with one time constant of about 4.4 ns, which the loop filter takes as its third pole. cml_div2 has the 1.7 kohm
loads of commit 8e61c77 in place of the 680 ohm loads that attempt 6 ran with. The oscillator carries its estimated wire
loads. This is the circuit of commit 9b8cff7.

Figures
-------

All figures come from the schematic, with ngspice 45, on commit 9b8cff7. The osc bench ran as
`signoff sim -j 2 --out build/osc_tt signoff/icefield.toml osc --corner tt`, and likewise with `--corner slow` and
`--corner fast`, both modes in each run. The drift ran as `python3 benches/band_temp.py --band 8 --jobs 1`. The
nine-point gains ran as ngspice on benches/osc_kvco.sp with the header that signoff wrote for the osc bench at that
corner, on the code nearest 3.69 GHz at 0.6 V in that run.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (MHz)
     - Reach up (spacings)
     - Reach down (spacings)
     - Gain spread (%)
     - Gain (MHz/V)
     - Thin oxide (V)
     - Thick oxide (V)
     - Divider fails
   * - tt, full resolution
     - 3.4242
     - 3.9388
     - 77.3
     - 1.95
     - 2.14
     - 5.7
     - 166.6
     - 1.249
     - 1.541
     - 0
   * - tt, low power
     - 3.4154
     - 3.9273
     - 81.5
     - 2.23
     - 2.09
     - 6.3
     - 174.5
     - 1.252
     - 1.417
     - 0
   * - slow, full resolution
     - 3.3893
     - 3.9475
     - 72.1
     - 1.76
     - 1.83
     - 1.7
     - 162.8
     - 1.193
     - 1.409
     - 0
   * - slow, low power
     - 3.3697
     - 3.9316
     - 76.0
     - 1.96
     - 1.87
     - 4.4
     - 176.2
     - 1.196
     - 1.305
     - 0
   * - fast, full resolution
     - 3.4560
     - 3.9190
     - 80.6
     - 2.38
     - 2.29
     - 4.8
     - 166.6
     - 1.311
     - 1.690
     - 0
   * - fast, low power
     - 3.4490
     - 3.9179
     - 84.0
     - 2.92
     - 1.89
     - 24.6
     - 173.3
     - 1.313
     - 1.515
     - 0

Each reach is the smallest over the codes whose range touches 3.60 to 3.78 GHz. The gain spread is the bench's
figure, the two halves either side of 0.6 V. The gain is the bench's kvco_mhz_per_v, the tank's straight-line gain
from 0.25 to 0.95 V of the code that holds 3.70 GHz nearest its middle (code 5 at slow in low-power mode, code 6
elsewhere). Each run took 17 to 18 CPU minutes (tt 17.3, slow 16.8, fast 18.0), 8.5 to 9.2 minutes of wall time
on two cores.

Tank frequency of each code at 0.6 V, in GHz:

.. list-table::
   :header-rows: 1

   * - Code
     - tt, full
     - tt, low
     - slow, full
     - slow, low
     - fast, full
     - fast, low
   * - 0
     - 3.8776
     - 3.8578
     - 3.8846
     - 3.8623
     - 3.8553
     - 3.8387
   * - 1
     - 3.8470
     - 3.8277
     - 3.8501
     - 3.8285
     - 3.8289
     - 3.8123
   * - 2
     - 3.8165
     - 3.7975
     - 3.8155
     - 3.7946
     - 3.8031
     - 3.7858
   * - 3
     - 3.7870
     - 3.7688
     - 3.7826
     - 3.7622
     - 3.7776
     - 3.7604
   * - 4
     - 3.7575
     - 3.7395
     - 3.7492
     - 3.7291
     - 3.7527
     - 3.7346
   * - 5
     - 3.7292
     - 3.7120
     - 3.7178
     - 3.6981
     - 3.7280
     - 3.7102
   * - 6
     - 3.7010
     - 3.6843
     - 3.6863
     - 3.6667
     - 3.7037
     - 3.6857
   * - 7
     - 3.6740
     - 3.6579
     - 3.6562
     - 3.6370
     - 3.6801
     - 3.6623
   * - 8
     - 3.6474
     - 3.6313
     - 3.6263
     - 3.6067
     - 3.6580
     - 3.6388
   * - 9
     - 3.6214
     - 3.6061
     - 3.5976
     - 3.5783
     - 3.6348
     - 3.6162
   * - 10
     - 3.5952
     - 3.5807
     - 3.5688
     - 3.5499
     - 3.6119
     - 3.5934
   * - 11
     - 3.5702
     - 3.5565
     - 3.5414
     - 3.5228
     - 3.5895
     - 3.5717
   * - 12
     - 3.5449
     - 3.5317
     - 3.5134
     - 3.4952
     - 3.5673
     - 3.5495
   * - 13
     - 3.5209
     - 3.5085
     - 3.4873
     - 3.4695
     - 3.5457
     - 3.5285
   * - 14
     - 3.4967
     - 3.4851
     - 3.4609
     - 3.4436
     - 3.5242
     - 3.5074
   * - 15
     - 3.4737
     - 3.4627
     - 3.4359
     - 3.4190
     - 3.5032
     - 3.4872

Drift of band 8 at 0.6 V from -40 to 125 C, and the reach it asks for (3.8 CPU minutes for the eight decks):

.. list-table::
   :header-rows: 1

   * - Process, mode
     - At -40 C (GHz)
     - At 125 C (GHz)
     - Drift (MHz)
     - Drift (spacings)
     - Reach needed (spacings)
   * - ss, full resolution
     - 3.64291
     - 3.62625
     - -16.7
     - 0.58
     - 1.33
   * - ff, full resolution
     - 3.65799
     - 3.67277
     - +14.8
     - 0.67
     - 1.42
   * - ss, low power
     - 3.63771
     - 3.60672
     - -31.0
     - 1.10
     - 1.85
   * - ff, low power
     - 3.63884
     - 3.64366
     - +4.8
     - 0.22
     - 0.97

Gain of the tank at 0.6 V and its spread over 0.35 to 0.85 V, nine-point bench (2 to 3 CPU minutes a run):

.. list-table::
   :header-rows: 1

   * - Corner, mode, code
     - Gain at 0.6 V (MHz/V)
     - At the ADC clock (MHz/V)
     - Spread by halves (%)
     - Spread by 0.1 V segments (%)
     - Segment gains, 0.35 to 0.85 V (MHz/V)
   * - tt, full resolution, 6
     - 190.6
     - 95.3
     - 1.4
     - 9.7
     - 184, 197, 191, 199, 170
   * - tt, low power, 6
     - 242.5
     - 121.3
     - 3.1
     - 26.8
     - 154, 232, 243, 228, 194
   * - slow, full resolution, 6
     - 206.2
     - 103.1
     - 1.4
     - 13.2
     - 164, 199, 206, 209, 166
   * - slow, low power, 5
     - 279.3
     - 139.6
     - 4.9
     - 35.4
     - 140, 234, 279, 249, 180
   * - fast, full resolution, 7
     - 184.9
     - 92.5
     - 0.2
     - 7.7
     - 168, 192, 185, 181, 184
   * - fast, low power, 6
     - 245.1
     - 122.5
     - 14.2
     - 48.3
     - 104, 204, 245, 228, 223

The oscillator core draws 10.29 mA at tt in full-resolution mode and 3.35 mA in low-power mode. The smallest tank
amplitude is 0.158 V (0.317 V peak to peak differential) at slow in low-power mode, which cml_div2 divides.
doc/tuning_curves.png is drawn from the tt run of this attempt by `python3 doc/plots.py tuning build/osc_tt`.

Result
------

The reach holds and the gain does not. Every oscillator row is met at every corner in both modes, and cml_div2
divides every run, including the 48 runs at slow in low-power mode where it failed 39 in attempt 6.

Each band reaches at least 0.75 of a spacing above and below its 0.6 V frequency plus its mode's larger drift at
every corner. In full-resolution mode the smallest reach is 1.76 spacings at slow against 1.42. In low-power mode it
is 1.87 at slow against 1.85, a margin of 0.02 spacing, and 1.89 at fast against 1.85 (against the ff drift alone,
0.97). Against the larger drift of both modes, 1.85, the slow full-resolution figure falls 0.08 short. The drift is
that of band 8 only.

The gain holds within 25 % of its mean over 0.35 to 0.85 V in full-resolution mode at every corner, 13.2 % at most
by 0.1 V segments. In low-power mode it does not hold at any corner: by segments the gain departs 26.8 % (tt),
35.4 % (slow) and 48.3 % (fast) from its mean, and at fast it falls to 104 MHz/V between 0.35 and 0.45 V against
245 MHz/V at 0.6 V. The bench's own figure, which compares the two halves either side of 0.6 V, stays within 25 %
everywhere, 24.6 % at fast in low-power mode, but it averages over the segments and hides the fall at the low end.
The cause is the one of attempt 6. The low-power swing is about two thirds of the full-resolution swing and widens
the slices' transitions less, so the hv slice's capacitance changes little below 0.45 V and the gain peaks where
the two transitions meet near 0.6 V.

The lock points themselves lie between 0.50 and 0.71 V: the model puts both ends of every band's share at 0.53 to
0.70 V at tt, and the logic bench's sweeps lock at 0.495 to 0.706 V over the three corners. Over the three segments
from 0.45 to 0.75 V that hold them, the low-power gain stays within 4 % (tt), 10 % (slow) and 10 % (fast) of its
mean, from the segment gains above, and the full-resolution gain within 3 % at every corner. The fall of the low-power gain
below 0.45 V is met only by a lock point that the band drift moves that far.

The thin-oxide figure at the fast corner, 1.313 V, is 7 mV inside its row, as in attempt 6. The top of the range is
3.92 to 3.95 GHz, short of the 3.95 GHz that the tuning range budget asks at every corner.
