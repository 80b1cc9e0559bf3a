Closed-loop bandwidth, attempt 3
================================

Design
------

The loop is that of commit f2bbe7d. The oscillator keeps its first-cut varactor, and the loop filter keeps its
drawn values (R1 11.63 kOhm, C1 85.8 pF, C2 0.5 pF, R3 4.75 kOhm, C3 0.4 pF), sized for 45 MHz/V at the ADC
clock and a pump of 200 uA. The charge pump is built of 25 uA units, four always on and trim bits of one, three
and six units, so cp_trim codes 0 to 7 give 4, 5, 7, 8, 10, 11, 13 and 14 units.

This attempt lets the pump current follow the trim that the logic chooses. After band search, band_search holds
the pump at 0.35 V and then at 0.85 V through the pre switch, lets each level settle for 512 reference cycles
and counts divider edges over the next 1024, with the modulator off. The difference of the two counts is the
gain count, and cp_trim is 7 less the number of thresholds that it reaches. The thresholds are registers whose
reset values are 12, 13, 15, 17, 21, 26 and 33.

The model now takes the charge curve measured at code 3 and scales it by the pump's DC current at the chosen
code over that at code 3. The model bench measures those currents in an operating point of the pump and its
bias block at every code, with the output held at 0.6 V. For every channel of the bandwidth row, at both ends of
every band's share of 3.60 to 3.78 GHz (1.80 to 1.89 GHz at the ADC clock), the model forms the gain count from the chosen band's tuning curve and
takes cp_trim from it. As an analysis, it also takes the trim that a choice from the local gain at the lock
voltage would make, the code whose bandwidth lies furthest inside 1.0 to 2.0 MHz with peaking of at most 1.5 dB.

Figures
-------

The figures come from the model (``python3 -m model.run PARAMETERS --dtc-gain-error 0 --jitter-only``) on the
parameters that the model bench wrote at each corner in full-resolution mode in the clean-clone CI run of commit
f2bbe7d, whose blocks are schematics. That run had no pump currents by trim code. They were added to each
corner's file from the model bench's ``pump_trim`` run of this tree at the same corner (schematic, 6 to 8 CPU
seconds a corner). The model bench of this tree, run at the three corners in full-resolution mode
(``signoff sim signoff/icefield.toml model --corner tt,slow,fast --samples 0``), wrote the same parameters as
the CI run apart from those currents and the CPU times, and the model printed the same figures from them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pump current at codes 0 to 7 (uA)
   * - tt
     - 102.8, 127.6, 176.5, 200.7, 248.3, 271.9, 318.5, 341.5
   * - slow
     - 90.1, 111.8, 154.5, 175.5, 216.9, 237.4, 277.6, 297.4
   * - fast
     - 118.1, 146.8, 203.3, 231.1, 286.2, 313.4, 367.3, 393.9

The gain is the local gain at the channel's lock voltage at the ADC clock. The gain count is printed before
rounding, and the logic's trim comes from the nearest whole count. The ideal trim is an analysis, not a row.

At tt:

.. list-table::
   :header-rows: 1

   * - Channel end
     - Gain (MHz/V)
     - Gain count
     - cp_trim
     - Bandwidth (MHz)
     - Peaking (dB)
     - Ideal cp_trim
     - Bandwidth (MHz)
     - Peaking (dB)
   * - band 12 low, 1.8000 GHz
     - 47.7
     - 14.11
     - 5
     - 2.76
     - 0.56
     - 1
     - 1.23
     - 1.01
   * - band 11 low, 1.8053 GHz
     - 59.0
     - 14.48
     - 5
     - 3.51
     - 0.48
     - 1
     - 1.52
     - 0.86
   * - band 12 high, 1.8053 GHz
     - 30.3
     - 14.11
     - 5
     - 1.67
     - 0.80
     - 4
     - 1.52
     - 0.86
   * - band 11 high, 1.8200 GHz
     - 32.7
     - 14.48
     - 5
     - 1.79
     - 0.76
     - 3
     - 1.31
     - 0.96
   * - band 10 low, 1.8200 GHz
     - 60.2
     - 14.86
     - 4
     - 3.21
     - 0.51
     - 1
     - 1.53
     - 0.85
   * - band 9 low, 1.8350 GHz
     - 61.5
     - 15.26
     - 4
     - 3.25
     - 0.50
     - 1
     - 1.55
     - 0.84
   * - band 10 high, 1.8350 GHz
     - 34.1
     - 14.86
     - 4
     - 1.69
     - 0.79
     - 3
     - 1.35
     - 0.93
   * - band 8 low, 1.8503 GHz
     - 62.7
     - 15.68
     - 4
     - 3.30
     - 0.50
     - 1
     - 1.57
     - 0.83
   * - band 9 high, 1.8503 GHz
     - 36.4
     - 15.26
     - 4
     - 1.79
     - 0.76
     - 3
     - 1.43
     - 0.89
   * - band 7 low, 1.8659 GHz
     - 64.0
     - 16.11
     - 4
     - 3.35
     - 0.49
     - 0
     - 1.28
     - 0.97
   * - band 8 high, 1.8659 GHz
     - 38.3
     - 15.68
     - 4
     - 1.87
     - 0.73
     - 3
     - 1.50
     - 0.87
   * - band 7 high, 1.8819 GHz
     - 40.1
     - 15.03
     - 4
     - 1.95
     - 0.71
     - 2
     - 1.36
     - 0.93
   * - band 6 low, 1.8819 GHz
     - 65.4
     - 15.45
     - 4
     - 3.40
     - 0.49
     - 0
     - 1.30
     - 0.96
   * - band 6 high, 1.8900 GHz
     - 64.2
     - 15.45
     - 4
     - 3.31
     - 0.50
     - 1
     - 1.58
     - 0.83

At slow the upper end of every band's share lies beyond that band's reach, so the loop cannot lock there, and
those six ends are left out:

.. list-table::
   :header-rows: 1

   * - Channel end
     - Gain (MHz/V)
     - Gain count
     - cp_trim
     - Bandwidth (MHz)
     - Peaking (dB)
     - Ideal cp_trim
     - Bandwidth (MHz)
     - Peaking (dB)
   * - band 11 low, 1.8000 GHz
     - 24.8
     - 11.10
     - 7
     - 1.80
     - 0.65
     - 5
     - 1.41
     - 0.77
   * - band 10 low, 1.8063 GHz
     - 58.9
     - 11.41
     - 7
     - 4.69
     - 0.35
     - 1
     - 1.58
     - 0.71
   * - band 9 low, 1.8229 GHz
     - 60.5
     - 11.75
     - 6
     - 4.46
     - 0.36
     - 0
     - 1.28
     - 0.83
   * - band 8 low, 1.8399 GHz
     - 61.6
     - 12.09
     - 6
     - 4.50
     - 0.36
     - 0
     - 1.29
     - 0.82
   * - band 7 low, 1.8572 GHz
     - 63.1
     - 12.45
     - 6
     - 4.56
     - 0.35
     - 0
     - 1.31
     - 0.81
   * - band 6 low, 1.8751 GHz
     - 64.5
     - 11.97
     - 6
     - 4.63
     - 0.35
     - 0
     - 1.33
     - 0.80

At fast:

.. list-table::
   :header-rows: 1

   * - Channel end
     - Gain (MHz/V)
     - Gain count
     - cp_trim
     - Bandwidth (MHz)
     - Peaking (dB)
     - Ideal cp_trim
     - Bandwidth (MHz)
     - Peaking (dB)
   * - band 13 low, 1.8000 GHz
     - 57.4
     - 15.21
     - 4
     - 3.02
     - 0.62
     - 1
     - 1.49
     - 1.04
   * - band 12 low, 1.8056 GHz
     - 50.7
     - 15.50
     - 4
     - 2.62
     - 0.69
     - 1
     - 1.32
     - 1.14
   * - band 13 high, 1.8056 GHz
     - 53.6
     - 15.21
     - 4
     - 2.79
     - 0.66
     - 1
     - 1.39
     - 1.10
   * - band 11 low, 1.8185 GHz
     - 51.4
     - 15.80
     - 4
     - 2.64
     - 0.68
     - 1
     - 1.32
     - 1.14
   * - band 12 high, 1.8185 GHz
     - 54.9
     - 15.50
     - 4
     - 2.84
     - 0.65
     - 1
     - 1.41
     - 1.08
   * - band 11 high, 1.8316 GHz
     - 56.2
     - 15.80
     - 4
     - 2.90
     - 0.64
     - 1
     - 1.43
     - 1.07
   * - band 10 low, 1.8316 GHz
     - 52.1
     - 16.11
     - 4
     - 2.66
     - 0.68
     - 1
     - 1.33
     - 1.13
   * - band 9 low, 1.8449 GHz
     - 52.9
     - 16.43
     - 4
     - 2.68
     - 0.68
     - 1
     - 1.34
     - 1.12
   * - band 10 high, 1.8449 GHz
     - 57.6
     - 16.11
     - 4
     - 2.95
     - 0.63
     - 1
     - 1.46
     - 1.05
   * - band 8 low, 1.8585 GHz
     - 53.6
     - 16.77
     - 3
     - 2.14
     - 0.79
     - 1
     - 1.35
     - 1.12
   * - band 9 high, 1.8585 GHz
     - 59.0
     - 16.43
     - 4
     - 3.01
     - 0.63
     - 1
     - 1.48
     - 1.04
   * - band 7 low, 1.8721 GHz
     - 54.7
     - 17.09
     - 3
     - 2.17
     - 0.78
     - 1
     - 1.37
     - 1.11
   * - band 8 high, 1.8721 GHz
     - 60.5
     - 16.77
     - 3
     - 2.42
     - 0.73
     - 1
     - 1.51
     - 1.03
   * - band 7 high, 1.8861 GHz
     - 61.9
     - 15.96
     - 4
     - 3.12
     - 0.61
     - 1
     - 1.53
     - 1.02
   * - band 6 low, 1.8861 GHz
     - 55.1
     - 16.29
     - 4
     - 2.74
     - 0.67
     - 1
     - 1.37
     - 1.11
   * - band 6 high, 1.8900 GHz
     - 61.2
     - 16.29
     - 4
     - 3.08
     - 0.62
     - 1
     - 1.51
     - 1.03

Over the channels:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - bandwidth at cp_trim 3 for every channel (before this attempt), MHz
     - 1.22 to 2.66
     - 1.03 to 2.79
     - 2.08 to 2.46
   * - bandwidth at the logic's trim, MHz
     - 1.67 to 3.51
     - 1.80 to 4.69
     - 2.14 to 3.12
   * - largest peaking at the logic's trim, dB
     - 0.80
     - 0.65
     - 0.79
   * - jitter at the noisiest channel with the logic's trim, ps rms
     - 0.359
     - 0.503
     - 0.272
   * - bandwidth at the ideal trim, MHz
     - 1.23 to 1.58
     - 1.28 to 1.58
     - 1.32 to 1.53
   * - largest peaking at the ideal trim, dB
     - 1.01
     - 0.83
     - 1.14
   * - largest jitter at the ideal trim, ps rms
     - 0.350
     - 0.455
     - 0.266

The jitter is a model estimate from simulated sensitivities and device noise. The pump's noise was measured
at code 3 alone and is scaled with the current.

Cause
-----

The gain count is taken over 0.35 to 0.85 V and not at the lock point. Both ends of one band's share have the
same count unless the share straddles N = 15, so the logic gives them one trim. Inside a band the local gain at
the lock voltage falls from about 62 MHz/V at the lower end to about 38 MHz/V at the upper end at tt, because
the varactor's gain falls steeply above about 0.6 V. No single pump current puts both ends inside 1.0 to
2.0 MHz. In band 8 at tt the count is 15.68 at both ends. The lower end (62.7 MHz/V) meets the row only at
codes 0 and 1 (1.26 and 1.57 MHz), and the upper end (38.3 MHz/V) only at codes 2, 3 and 4 (1.31, 1.50 and
1.87 MHz). Bands 9, 10 and 11 at tt are alike.

Across bands the count does not follow the local gain either. At slow, band 10's lower end (58.9 MHz/V) and
band 11's lower end (24.8 MHz/V) have counts of 11.41 and 11.10, both 11 as whole counts. The first meets the
row only at codes 0 and 1, the second only at codes 3 to 7.

No threshold set can therefore make the logic's choice meet the row, at any corner but fast, and not at all three
together. At fast every channel meets the row at code 1, with counts from 15.2 to 17.1, but tt needs codes 0 or
1 and codes 2 to 4 at the same count of 15.68.

The reset thresholds also aim at a higher loop gain than the filter was sized for. Code 3 (200 uA) covers
counts of 17 to 20, which at nint 14 are average gains of 58 to 72 MHz/V over the two levels, against the
45 MHz/V at 200 uA that the filter was sized for. The measured curves give counts of 14.1 to 16.1 at tt, and
the logic raises the current to codes 4 and 5, which takes the steep lower ends of bands 6 to 11 to 3.2 to
3.5 MHz.

The ideal trim, from the local gain at each lock voltage, meets the row at every corner over the ends that are
reached, with 1.23 to 1.58 MHz and at most 1.14 dB of peaking. A trim rule can therefore meet the row with this
oscillator only if it follows the gain near the lock voltage, not the average over the two hold levels.

The charge pump's pre switch holds mid-rail alone and not the low and high levels that band_search asks for.
In the circuit both counts are taken at about 0.6 V, so the gain count is near zero and the logic would choose
code 7 (342 uA at tt) at every channel. The figures above assume the two levels that the model takes.

Result
------

The bandwidth row is missed at every corner with the logic's trim, by more than with code 3 at every channel.
The peaking and jitter rows are met. The reset thresholds were left as they were, since no set of them meets the
row.

Since the count's choice widens the bandwidth at every corner, the register block now resets with the pump
override set at code 3, and the model runs every channel at the trim in use, code 3, with the count's choice
printed beside it. The row's figures are then those of attempt 1, and the count's choice stays available to
firmware that clears the override.
