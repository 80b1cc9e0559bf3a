Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification and the plan and working
concrete cases through them by hand and with small models of the plan's own equations. Nothing was simulated at
that stage. Each fault below was shown with a failing case, and the plan was changed as the table says. A second
reading of the plan later added the cases R1 to R6.

Status is one of: covered (the named test or run exists and passes), partly covered (the part that exists is
tested, the rest is on the pending list), or pending (not built yet, listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - A 64-cycle band search window counts about 67 divider edges, so one count is 1.5 % of frequency against
       bands about 0.9 % apart. The search can stop 1.45 % off and the control voltage rails.
     - high
     - Gated 512-cycle windows (0.2 %), then a comparison of the chosen band with its neighbour. The varactor covers
       at least 1.6 bands at every corner.
     - Logic bench sweep of N from 14.40 to 15.12 in steps of 0.01 against the band tables of the oscillator bench,
       and the cold-start row.
     - pending (band search not built)
   * - 2
     - A 60 degree phase margin peaks 1.7 dB at the centre and up to 2.3 dB with the oscillator gain 25 % low and
       the passives at their corner.
     - high
     - The loop is designed for peaking. The zero is at a seventh of the crossover and the third pole at ten times
       it or more, for 1.3 dB worst case with about 90 pF at 200 uA.
     - Model rows bandwidth and peaking at every corner, and the crossings run.
     - partly covered. The model bench records phase noise and FoM in both modes (182.5 and 179.9 dBc/Hz
       at tt). The current sweep puts the edge of the voltage-limited region near code 31 (full resolution)
       and 58 (low power), but the codes stay at 40 and 56, because cml_div2 needs about 1.2 V at slow and
       low-power mode at slow already fails to divide in 22 of 32 runs (pending row osc_divided)
   * - 3
     - Two 4096-cycle monitor windows already take 8192 cycles, and the synchronisers add about six, so the
       verdict came late.
     - high
     - 128 blanked and 3960 correlated cycles in each window, with the verdict posted before the second offset
       ends.
     - Row monitor_cycles, and a logic bench assertion from the register write to the status bit.
     - pending (monitor not built)
   * - 4
     - The pump's static phase offset (7.5 ps at the slow corner with 5 % mismatch) leaves the bang-bang sign
       constant for gain errors below 2.8 %, so LMS stops there and 1/256 gives a -31 dBc spur.
     - high
     - A 5-bit delay trim of plus or minus 12 ps on the detector's reference input, set by a sign loop. Up and
       down currents matched within 2 %. Correlations taken as covariances.
     - Row frac_spur_mismatch, a model run at each corner with the measured pump mismatch, and a logic bench case
       with a 5 ps static offset.
     - partly covered (detector trim in the circuit and its bench, project row pump_matching; logic and model
       pending). The pump's static offset at the slow corner with the output at 0.95 V is about -17 ps, beyond the
       trim, which the model runs must show.
   * - 5
     - The regressor sign(residue - 1/2) is neither zero-mean nor in phase. At an integer channel it is always -1,
       at 2/5 it averages -1/5, and at 1/256 the loop tracks the residue so LMS drifts.
     - high
     - The regressor is the residue less its running mean through a second-order replica of the loop's error
       transfer, with a dead zone. A window with too few active cycles gives no verdict.
     - Logic bench cases at 2^-16, 1/256, 2/5, 1/2 and N = 15.12, a case where calibration cannot succeed, and the
       rows frac_spur, coldstart, monitor_missed and monitor_false.
     - pending (LMS and monitor not built)
   * - 6
     - The divider clock read the bang-bang decision while it resolved, so LMS paired a decision with the wrong
       residue at some corners.
     - high
     - The detector holds early in a latch that opens on the falling edge of the reference. The logic pairs each
       decision with the residue of the edge that produced it. The flow's SDC gives early its input delay.
     - The ten-cycle transistor run prints each decision with its residue index. Logic bench pipeline check and
       flow slack row.
     - partly covered (ten-cycle print; logic and flow pending)
   * - 7
     - A thin-oxide varactor at a coupling ratio of 0.85 sees 1.43 V (1.47 V at 1.26 V supply), above the 1.32 V
       allowed.
     - medium
     - A thick-oxide varactor, or a thin-oxide one at a coupling ratio of 0.65 or less.
     - Project rows osc_stress_lv and osc_stress_hv on the oscillator bench, both modes, every corner.
     - covered (thick-oxide varactor; 1.30 V thin oxide and 1.81 V thick oxide at fast)
   * - 8
     - Keeping the ADC drivers as transistors in the settling run held the step at 5 ps, so CI would have taken 70
       to 100 minutes.
     - medium
     - The settling run uses a behavioural chain from the tank to the divider output, and its start error serves
       as its phase step. The ADC drivers are exercised in the ten-cycle run and the power bench.
     - CPU time of each bench in the README's results table, and the whole-transistor settling run recorded in
       doc/whole_settling.rst (about 118 CPU minutes a corner).
     - covered
   * - R1
     - A band chosen at -40 C on a channel midway between bands runs out of varactor range when the die warms to
       125 C, because the band stays fixed after start-up.
     - high
     - Size the varactor for the band selection error plus the full drift from -40 to 125 C, and add a bench that
       selects the band at one extreme and checks the control voltage at the other, in both directions.
     - Oscillator drift bench (band chosen cold, control voltage checked hot, and the reverse).
     - pending (not built yet)
   * - R2
     - The lock detector reports lock while the loop slips at 0.3 % frequency error, because each 256-cycle
       window reads at most one count of error.
     - high
     - Carry the count difference from window to window, so any lasting frequency error reaches two counts.
     - Logic bench case with a 0.1 % frequency error.
     - pending (lock detector not built)
   * - R3
     - The monitor uses a detector trim taken at start-up, so after drift the static offset blinds it and its
       covariance sign is arbitrary.
     - high
     - Keep the trim loop running after the gain freezes, and hold it only while the monitor correlates.
     - Monitor cases in which the static offset has moved since calibration.
     - pending (monitor not built)
   * - R4
     - On near-integer channels (N = 15 + 1/4096) LMS sees one or two wraps, ready is set with the gain 25 % off,
       and the monitor gives no verdict that firmware can tell from a pass.
     - high
     - Calibrate and monitor at a temporary fraction about 1/64 away, then return. Status bits for failed
       calibration and for no monitor verdict, and ready withheld when calibration fails.
     - Logic bench case at N = 15 + 1/4096 with a 25 % initial gain error.
     - pending (LMS, monitor and registers not built)
   * - R5
     - At N = 14.5 with the gain 25 % off and a 10 ps detector offset, a trim set before LMS finds nothing, and
       LMS freezes the gain 7 % wrong.
     - high
     - Run the trim loop together with LMS, and check the frozen gain against the DTC's true gain.
     - Logic bench cases at fractions 1/2 and 1/3 with an initial offset.
     - pending (LMS not built)
   * - R6
     - The DTC code may change while the divider output is still high, and a bit turned off with its plate at 0 V
       can load the next edge, so the delay depends on the previous code.
     - high
     - The divider's high time is specified, the code arrives before the DTC's next active edge, and the DTC is
       run with the latest code arrival and with codes out of order.
     - Project row dtc_code_history on the DTC bench (counting order against bit-reversed order, the code changing
       7.2 ns after the input edge), the divider's high time of six clock periods (3.24 ns at tt) and the logic's
       update window of 0.3 to 6.5 ns after the divider edge.
     - covered (1.0 to 1.1 ps at every corner, limit 2.5 ps)

Review of the first landing
---------------------------

The loop as first landed was read block by block and run on a clean clone, and a second reading of the changed
plan added its own cases. The faults below were shown with a failing case, and the table keeps the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - The ten-cycle transistor run was not started in lock. At slow its errors from the lock point ran +10.7,
       -84.5, -77.3 ... +3.4, +16.2 and +24.8 ps, because the first divider edge set the PFD's down flop with no
       reference edge to clear it, and the control voltage, fitted on an oscillator with other loads, left the whole
       deck 0.19 % off frequency. The error crossed zero inside the run, and the cycle at +3.4 ps took the wrong
       sign. The pump's charge, read from the filter capacitors alone, missed what the varactor network took and
       returned.
     - high
     - The PFD has a rst input that holds both flops cleared, released just after a reference edge. The ten-cycle
       run takes its control voltage from one or two held trials of the whole deck, the settling run locks at that
       voltage, and the PFD is released so that the first compared pair is 40 to 60 ps from the lock point with the
       divider late, the side that the whole deck pulls back slowly. The charge is the sum of the filter's input
       branches (R1, C2 and R3).
     - Rows lock_typical_sign and lock_sign, with the start error, the drift and the smallest error printed; the
       loop bench fails when the smallest error is below 15 ps. Project row pfd_rst on the PFD bench.
     - covered (lock_typical_sign and lock_sign met at tt, slow and fast, smallest errors 35.0, 28.0 and 32.6 ps)
   * - L2
     - The filter was designed for 45 MHz/V at the ADC clock, and the oscillator measures 69 MHz/V at the lock
       point at tt and 82 MHz/V at slow. Inside one band the gain runs from 140 down to 25 MHz/V at tt, and from
       197 down to 0 MHz/V at slow above about 0.55 V.
     - high
     - A gain flat over the control range that lock points reach, a varactor covering 1.6 bands, the filter scaled
       from the measured gains, and the pump current set from the gain at the lock point.
     - Model rows bandwidth and peaking at every corner, at both ends of every band's share of the range.
     - out of reach after three attempts (doc/attempts/bandwidth_attempt1.rst to bandwidth_attempt3.rst).
       The model bench measures the gain at every lock voltage and the pump's current at every trim code,
       and the model evaluates both ends of every band's share at the trim in use. A two-part varactor
       (nmos and lv pmos) held the gain within 20 % over the lock range at every corner but was not taken
       (thin-oxide stress 1.326 V at fast, oscillator bench twice as long, C1 three times the area). The
       logic's gain count, taken at two hold levels, gives both ends of a share one trim and widened the
       bandwidth to 3.51 MHz at tt, so the pump override is set at code 3 at reset. The bandwidth at code 3
       is 1.22 to 2.79 MHz over the corners. The model also finds that at slow the upper end of every band's
       share lies beyond that band's reach, and in low-power mode most of them (pending row band_reach)
   * - L3
     - The pump's static phase offset reaches -17 ps at slow with the output at 0.95 V, while the 5-bit detector
       trim reaches 13.2 ps, so LMS is blind below about 1.4 %. The reset overlap is 286 ps at slow against
       150 ps intended.
     - high
     - Six trim bits, or a shorter reset overlap at slow, or both.
     - Row frac_spur_mismatch and the monitor rows with the offset at both ends of the pump's range; logic bench
       cases at -17 and +17 ps.
     - covered in the detector and the logic. Six trim bits with code 32 as the mid code reach 24.6,
       33.8 and 18.4 ps at tt, slow and fast (project row bbpd_trim_reach, at least 17 ps), and the logic
       bench trims offsets of -17 and +17 ps. The model bench measures the pump's offset at 0.25, 0.6 and
       0.95 V. The reach at fast leaves 8 % over 17 ps, not 20 %, and the trim's carry at code 31 is not
       placed consistently (design notes)
   * - L4
     - The oscillator is voltage-limited in full-resolution mode (2.07 V peak to peak differential at tt with
       10.3 mA), and low-power mode draws a third of the full current rather than a quarter.
     - medium
     - Each mode's current code at the edge of the voltage-limited region, with phase noise and FoM recorded in
       both modes.
     - The model's oscillator phase noise and FoM in both modes, and the osc rows.
     - partly covered. The model bench records phase noise and FoM in both modes (182.5 and 179.9 dBc/Hz
       at tt). The current sweep puts the edge of the voltage-limited region near code 31 (full resolution)
       and 58 (low power), but the codes stay at 40 and 56, because cml_div2 needs about 1.2 V at slow and
       low-power mode at slow already fails to divide in 22 of 32 runs (pending row osc_divided)
   * - L5
     - The oscillator bench loads the tank with two 60 fF capacitors in place of the CML divider.
     - medium
     - The tank loaded by cml_div2 itself.
     - Osc rows at every corner.
     - covered (the osc bench loads the tank with cml_div2 and counts runs it does not divide)
   * - L6
     - CI failed on a clean clone. The loop bench at tt had not finished after its 45 minutes, with the other
       benches sharing the cores, and the whole run took 53 minutes and 251 core-minutes.
     - high
     - The start error of the settling run serves as its phase step, over a window of 1.2 us. The oscillator is
       measured near the lock point only, and every command's time-out is at least twice its measured time.
     - CI on a clean clone, and the CPU time of each bench in the README.
     - not met. The settling run's start error is the step compared with the model, over 0.6 us, the oscillator
       is measured near the lock point, one held trial serves, and the ten transistor cycles run beside the
       settling run. The clean-clone CI runs of 6ed94d6 and ab6255d passed the loop at every corner but took 57
       and 64 minutes and 285 and 359 CPU minutes, since the loop bench starts about 20 minutes in, after the
       benches whose rows come first, and took 38 to 48 CPU minutes a corner with every core busy (pending row
       ci_time)
   * - L7
     - The loop bench measured a frequency on a dead tank. With no start-up kick the tank did not start within
       24 ns in band 9 at tt, and its numerical noise read as 24.2 GHz.
     - high
     - Every frequency measurement takes a swing floor and refuses a cycle below it, and the tank is started
       with a kick as in the osc bench.
     - Tests of a dead and of a decaying tank, which must fail (tests/test_measure_edges.py).
     - covered
