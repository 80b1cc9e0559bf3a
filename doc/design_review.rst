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
     - partly covered. The logic bench sweeps (band_search cases at tt, slow and fast, 219 channels) pass in the
       clean-clone CI run of e3eb550. The cold-start row is pending on the widened channel set, and the first-cut
       varactor does not cover 1.6 bands at slow (band_reach)
   * - 2
     - A 60 degree phase margin peaks 1.7 dB at the centre and up to 2.3 dB with the oscillator gain 25 % low and
       the passives at their corner.
     - high
     - The loop is designed for peaking. The zero is at a seventh of the crossover and the third pole at ten times
       it or more, for 1.3 dB worst case with about 90 pF at 200 uA.
     - Model rows bandwidth and peaking at every corner, and the crossings run.
     - partly covered. Peaking is met at every corner (at most 1.29 dB at fast), and the bandwidth is met at slow
       and fast and missed at tt (2.40 MHz) in the clean-clone CI run of e3eb550 (pending bandwidth). With tt
       transistors and the passives at wcs and bcs the model gives 0.93 and 1.30 dB and 1.90 and 1.79 MHz
       (doc/crossings.rst)
   * - 3
     - Two 4096-cycle monitor windows already take 8192 cycles, and the synchronisers add about six, so the
       verdict came late.
     - high
     - 128 blanked and 3960 correlated cycles in each window, with the verdict posted before the second offset
       ends.
     - Row monitor_cycles, and a logic bench assertion from the register write to the status bit.
     - partly covered. The logic bench case ``monitor_verdict_cycles`` passes. Row monitor_cycles is 8702 to 8703
       on the near-integer channel in the CI run of e3eb550 and is pending (review S15)
   * - 4
     - The pump's static phase offset (7.5 ps at the slow corner with 5 % mismatch) leaves the bang-bang sign
       constant for gain errors below 2.8 %, so LMS stops there and 1/256 gives a -31 dBc spur.
     - high
     - A 5-bit delay trim of plus or minus 12 ps on the detector's reference input, set by a sign loop. Up and
       down currents matched within 2 %. Correlations taken as covariances.
     - Row frac_spur_mismatch, a model run at each corner with the measured pump mismatch, and a logic bench case
       with a 5 ps static offset.
     - covered. The six-bit detector trim reaches 18.4 ps or more either side (row bbpd_trim_reach), the logic
       bench cases ``offset_+5ps``, ``offset_-17ps`` and ``offset_+17ps`` pass, and frac_spur_mismatch is met
       (-40.86 dBc, worst of three samples at tt, CI run of e3eb550).
   * - 5
     - The regressor sign(residue - 1/2) is neither zero-mean nor in phase. At an integer channel it is always -1,
       at 2/5 it averages -1/5, and at 1/256 the loop tracks the residue so LMS drifts.
     - high
     - The regressor is the residue less its running mean through a second-order replica of the loop's error
       transfer, with a dead zone. A window with too few active cycles gives no verdict.
     - Logic bench cases at 2^-16, 1/256, 2/5, 1/2 and N = 15.12, a case where calibration cannot succeed, and the
       rows frac_spur, coldstart, monitor_missed and monitor_false.
     - partly covered. The logic bench cases ``lms_n15+2^-16``, ``lms_n15+1/256``, ``lms_n14+2/5``, ``lms_n14+1/2``,
       ``lms_n15.12`` and ``calibration_impossible`` pass, and rows frac_spur, monitor_missed and monitor_false are met at every corner
       in the CI run of e3eb550. The cold-start row is pending
   * - 6
     - The divider clock read the bang-bang decision while it resolved, so LMS paired a decision with the wrong
       residue at some corners.
     - high
     - The detector holds early in a latch that opens on the falling edge of the reference. The logic pairs each
       decision with the residue of the edge that produced it. The flow's SDC gives early its input delay.
     - The ten-cycle transistor run prints each decision with its residue index. Logic bench pipeline check and
       flow slack row.
     - partly covered. The ten-cycle run prints each decision, the logic pairs each decision with its edge's
       residue, and the planted fault ``lms_wrong_edge`` that pairs it with the next edge fails the logic bench
       (CI run of e3eb550). The flow's SDC gives early 3.5 to 4.8 ns after div_clk, and the row
       logic_setup_slack is pending at -2.683 ns at the slow Liberty (flow run of 51049c9)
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
     - partly covered. The band drift bench and its row exist and fail with the first-cut varactor (-1.91 V at
       slow and -0.24 V at fast in the CI run of e3eb550, pending band_drift)
   * - R2
     - The lock detector reports lock while the loop slips at 0.3 % frequency error, because each 256-cycle
       window reads at most one count of error.
     - high
     - Carry the count difference from window to window, so any lasting frequency error reaches two counts.
     - Logic bench case with a 0.1 % frequency error.
     - covered (logic bench cases ``lock_0.1%_error`` and ``lock_no_error`` pass)
   * - R3
     - The monitor uses a detector trim taken at start-up, so after drift the static offset blinds it and its
       covariance sign is arbitrary.
     - high
     - Keep the trim loop running after the gain freezes, and hold it only while the monitor correlates.
     - Monitor cases in which the static offset has moved since calibration.
     - covered (logic bench case ``monitor_offset_moved_no_flag`` passes)
   * - R4
     - On near-integer channels (N = 15 + 1/4096) LMS sees one or two wraps, ready is set with the gain 25 % off,
       and the monitor gives no verdict that firmware can tell from a pass.
     - high
     - Calibrate and monitor at a temporary fraction about 1/64 away, then return. Status bits for failed
       calibration and for no monitor verdict, and ready withheld when calibration fails.
     - Logic bench case at N = 15 + 1/4096 with a 25 % initial gain error.
     - covered (logic bench case ``near_integer_n15+1/4096``, its return and its monitor case pass)
   * - R5
     - At N = 14.5 with the gain 25 % off and a 10 ps detector offset, a trim set before LMS finds nothing, and
       LMS freezes the gain 7 % wrong.
     - high
     - Run the trim loop together with LMS, and check the frozen gain against the DTC's true gain.
     - Logic bench cases at fractions 1/2 and 1/3 with an initial offset.
     - covered (logic bench cases ``gain_+25%_offset_10ps_n14+1/2`` and ``gain_-25%_offset_10ps_n14+1/3`` pass)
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
     - covered. The settling run's start error is the step compared with the model, over 0.6 us, the
       oscillator is measured near the lock point, one held trial serves, and the ten transistor cycles run
       beside the settling run. With the oscillator, model, DTC, power, band drift, pump and detector benches
       cut down, the clean-clone CI run of 4943b13 took 28 minutes and 189 CPU minutes on 8 cores, and the
       loop bench started 7 minutes in and took 16 to 18 minutes a corner (README)
   * - L7
     - The loop bench measured a frequency on a dead tank. With no start-up kick the tank did not start within
       24 ns in band 9 at tt, and its numerical noise read as 24.2 GHz.
     - high
     - Every frequency measurement takes a swing floor and refuses a cycle below it, and the tank is started
       with a kick as in the osc bench.
     - Tests of a dead and of a decaying tank, which must fail (tests/test_measure_edges.py).
     - covered

Review of the second landing
----------------------------

The project as landed after the logic, the model and the drawn PFD and pump was read as a design review reads
it, and run on a clean clone. Cold start and the monitor were also run at channels that no bench names. The
faults below were shown with a failing case, and a reading of the changed plan added N1 to N5, which are folded
into the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - The bands do not reach their shares. The inversion-mode NMOS varactor has its transition near 0.51, 0.45
       and 0.60 V at tt, slow and fast, so at slow every band is flat above about 0.6 V and the upper end of every
       band's share is out of reach. In low-power mode the bands reach 0.09 to 0.39 % above their 0.6 V frequency
       against a 0.9 % spacing, and cold start at two channels that no bench names ended in FAILED at slow.
     - high
     - A varactor centred in the pump's range at every corner, each band reaching 0.75 of a spacing either side of
       its mid-rail frequency plus its drift, and a band chosen from counts at the low and high hold levels so the
       target sits mid-reach.
     - Rows unreached_channel_ends, osc_band_reach and band_drift, and the logic bench's band choice cases.
     - covered. The oscillator carries the two-slice PMOS varactor, whose gates, behind 2 and 4.4 kohm,
       are the loop filter's third pole (design notes). Each band reaches 1.76 to 2.29 spacings either
       side of its 0.6 V frequency at every corner in both modes (rows osc_band_reach and
       osc_band_reach_lowpower, band reach attempt 7), band search chooses by reach at the bias block's
       0.38 and 0.82 V levels in the logic (logic bench sweeps on the measured curves) and in the model
       (row unreached_channel_ends), and a band chosen at one temperature extreme locks at the other
       inside the pump's range (row band_drift)
   * - S2
     - The bandwidth misses at every corner (2.09 to 2.41 MHz). One pump code serves gains of 25 to 65 MHz/V, the
       gain count is averaged over 0.35 to 0.85 V, and the pump's hold is 0.6 V only, from 12 kohm, which with the
       filter settles with about 2 us.
     - high
     - Three hold levels from the bias block with a low source impedance, the loop gain measured by the logic at
       the lock point after the detector trim and LMS coarse, and the pump's slope taken at each lock voltage.
     - Rows bandwidth and peaking with the logic's own trim at both ends of every band's share, every corner.
     - covered. Three hold levels come from the bias block (rows hold_levels and hold_settling),
       the logic measures the loop gain after the detector trim and LMS coarse and sets cp_trim from
       generated thresholds aimed at the middle of 1.3 to 2 MHz (logic bench), and the model takes the
       pump's slope at each lock voltage and the logic's trim. Rows bandwidth and peaking over both ends
       of every band's share at tt, slow and fast
   * - S3
     - The div_clk half of the logic is never reset on silicon, because its reset synchroniser is clocked by
       div_clk, which does not run until after rst_n rises.
     - high
     - Asynchronous reset of the div_clk flops from rst_n and while the oscillator is off, released synchronously.
     - Reset test that stops div_clk while idac is 0 (row logic_reset).
     - covered. The div_clk half is reset at once from rst_n and while the sequencer holds the
       oscillator off, released on the second div_clk edge, with every div_clk flop reset
       asynchronously; the reset test stops div_clk while idac is 0 and counts 48 unknown output bits
       on the former RTL and 0 on commit 47dbc79 (row logic_reset)
   * - S4
     - Outputs to the analog blocks and signals into div_clk are decoded from the binary state, so COARSE to FINE
       can pulse lms_load and LOCK to TRIM can pulse pfd_rst. bb_trim is read across domains while it moves.
     - medium
     - Registered outputs, and bb_trim read under a handshake.
     - Logic bench and the flow's check of the netlist.
     - covered. Every control to the analog blocks and every request into div_clk is a flop, and bb_trim
       and the gain reach the registers under a request and acknowledge (commit 509380b). The logic
       bench's netlist checks find 36 output bits, all from flops, and 33 synchroniser first stages, all
       fed by a flop of the other clock or an input, and its case over a whole calibration sees 60021
       changes of 21 controls, none off a clock edge (logic bench on 90a399d, row logic_bench)
   * - S5
     - LOCK has no time-out, retry or failure bit, so with the control voltage railed the sequencer waits in LOCK
       forever, and with a 0.1 % error lock is declared on a slipping loop.
     - medium
     - Time-out, one retry on the neighbouring band in the direction of the count's error, and a failure bit.
       READY needs loss clear.
     - Logic bench cases for a railed loop and a 0.1 % error.
     - covered. LOCK times out after 20 us, retries once on the neighbouring band and then sets
       lock_failed. Logic bench cases for a retry up, a retry down, a failure after the retry, a 0.1 %
       error and READY with loss set pass (row logic_bench)
   * - S6
     - Model agreement compares the 200 ps start transient and scales each cycle's difference by the model's
       response, so a 20 % error in the near-lock pump gain moves the figure about 3 % while the DTC's INL costs
       12 to 17 % of the budget.
     - high
     - A start of about 100 ps, each response taken from its own settled value, the difference as a share of the
       step, the DTC's delay table in the model, and a self-check that a 20 % gain error fails.
     - Row model_agreement at every corner.
     - covered. The settling run starts about 100 ps off, each response is taken from its own settled
       value, the model starts as far from its settled error as the run, and the model takes the DTC's
       measured table. A 20 % near-lock gain error alone moves model_agreement by only 6.0 to 7.0 % of the
       step, so it cannot fail that row, and the project row model_gain_fit fits the near-lock gain by
       least squares instead (at most 10 %). With the reference buffer preset to its settled bias and the
       pump's charge beyond 30 ps taken on the loop's own filter, the loop bench gives model_agreement 3.01,
       3.12 and 2.53 % and model_gain_fit 2.94, 4.34 and 5.28 % at tt, slow and fast (loop bench at
       de7f7a9). The pump's charge slope near lock in the model is 11 % above the settling run's own
       (pending near_lock_slope)
   * - S7
     - Rows are taken over the share ends that are reached, and cold start and the monitor ran on four channels
       that happen to be reachable. The C1 voltage wobbles past 1 ppm at each residue wrap of a near-integer
       channel.
     - high
     - An unreached end fails the rows, and cold start and the monitor cover both share ends, a near-integer
       channel and a short-period fraction at every corner, with the 1 ppm averaged over a stated window.
     - Row unreached_channel_ends, and the cold start and monitor rows over the wider channel set.
     - covered. An unreached end fails the bandwidth, peaking and jitter rows, and cold start and the
       monitor run at every corner on five channels (both ends of a share, within 1/64 of an integer,
       3/7 and a retry), with the frequency averaged over 1 us. Every channel reaches 1 ppm at every
       corner, the one near 4/5 with 0.901 ppm at slow, and READY comes after 129.7, 133.8 and 138.2 us
       at tt, slow and fast (model bench in the clean-clone CI run of 40e9863)
   * - S8
     - The jitter row is random jitter alone, while the residue left after the DTC at the worst channel carries
       about 0.82 ps, twice the 0.417 ps reported.
     - high
     - The row is the total of random and residue jitter at the worst channel, both printed.
     - Rows jitter and lowpower_jitter.
     - covered. The jitter row is the root sum of the random jitter and the residue after the DTC at
       the worst of the share ends and the fractional sweep's channels, both parts printed, with the
       DTC code's shaped quantization (model at 831607c on the block runs of the two-slice
       oscillator: 1.150, 1.265 and 1.059 ps at tt, slow and fast)
   * - S9
     - Sources sampled once a reference period enter as their continuous .noise density near dc, 4 to 6 times
       below sigma^2/(fref/2), and the divider, cml_div2 and cml2cmos noise is missing.
     - medium
     - sigma^2/(fref/2) for the reference buffer, DTC and divider, with cml_div2 and cml2cmos added outside the
       loop's low-pass.
     - Row jitter.
     - covered. The reference buffer, DTC and mmd enter as sources sampled once a reference period,
       and cml_div2 and cml2cmos, now measured on transistors, enter outside the loop. The measured
       density below fref/2 is kept, since most of it is flicker and correlated from edge to edge (14 %
       of the DTC's per-edge variance and 71 % of the mmd's at tt), and only the part above fref/2 is
       folded in as white. At tt the DTC term is 192 fs against 131 fs for pure white, and the jitter row
       reads 1.207, 1.384 and 1.070 ps at tt, slow and fast (model bench at 2293404, 10bedc6 and d0d0ccd,
       schematic parameters with the extracted PFD and pump). The low-power stretch row reads 2.671 ps at
       slow (pending lowpower_jitter_stretch)
   * - S10
     - The model's bang-bang detector is noiseless, so LMS and the monitor verdicts show no noise margin.
     - medium
     - Detector input noise from the loop's random jitter at the PFD and the detector's own.
     - Monitor rows with each case's margin printed.
     - covered. The detector's input noise is its own measured noise plus the loop's random error at
       the PFD, drawn with a fixed seed every reference edge, and LMS, the cold start and the monitor run
       with it. Every monitor case prints its window sums and margin. No verdict is missed or false at
       any corner, and the smallest margins are 17.8, 10.5 and 5.96 at tt, slow and fast (model bench
       runs named under S9). Mismatch samples have no noise runs, so their LMS runs noiseless
   * - S11
     - The pump's 14 replica units follow its 14 main units in layout, so their centroids sit 44 to 47 um apart,
       and both rails are 0.5 um metal 1 fed from one end.
     - medium
     - Replica interleaved in the common-centroid order, rails fed from both ends on upper metal, matching at
       codes 0, 3 and 7.
     - Row pump_matching at three codes, DRC and LVS.
     - covered. The replica units sit in the main units' common-centroid order (centroids within
       3.1 um of the main ones, against 43 to 49 um), and both rails run under metal 2 to 4 straps fed
       from both ends (about 2.2 ohm end to end by hand estimate), with DRC, LVS and extraction clean and
       the layout fault caught. The matching row runs at codes 0, 3 and 7. It missed at slow with 2.554 %
       until the switched source and sink nodes moved to the outer tracks and the balance amplifier's
       turn and pull devices were widened (design notes), and now reads 0.755, 1.817 and 0.417 % at tt,
       slow and fast (charge_pump at 151d182, extracted PFD and pump, doc/attempts/pump_matching_attempt1
       and 2)
   * - S12
     - The balance amplifier has a Miller right-half-plane zero near 31 MHz at code 0 and about 30 degrees of
       margin by hand estimate, and no bench checks it.
     - medium
     - A nulling resistor, and a loop-break .ac bench at codes 0, 3 and 7 and outputs 0.25, 0.6 and 0.95 V.
     - A project row of at least 45 degrees at every corner.
     - covered. A nulling resistor sits in series with the Miller capacitor, and the loop-break bench
       gives at least 75.8, 77.0 and 71.0 degrees at tt, slow and fast over codes 0, 3 and 7 and outputs
       0.25, 0.6 and 0.95 V (pump_balance at 151d182, extracted pump, row pump_balance_margin). With
       the resistor shorted, a two-injection measurement gave 31.4 degrees at tt
   * - S13
     - The oscillator carries no estimated wire loads, and 50 fF a side of tank routing lowers every band by about
       0.7 %.
     - medium
     - Wire loads on the tank, the gates and the centre tap.
     - Oscillator rows at every corner.
     - covered. The oscillator carries the wire loads (cw_* in its netlist), and every oscillator row
       is met at every corner in both modes (osc bench at 9b8cff7)
   * - S14
     - cml_div2 does not divide the low-power tank at slow (22 of 32 runs).
     - high
     - Divider sensitivity or low-power swing.
     - Row osc_divided.
     - covered. cml_div2's loads are 1.7 kohm, its bench divides 0.09 V a side at every corner, and
       the osc bench counts no undivided run at tt, slow or fast in either mode (row osc_divided)
   * - S15
     - A monitor request within 1/64 of an integer gets its verdict after about 8700 cycles, beyond 8192.
     - medium
     - The fraction moves at the request, inside the first window's blanking.
     - Row monitor_cycles with a near-integer channel.
     - covered. The fraction moves with the request and the first window blanks 768 cycles, so the
       verdict comes 8191 cycles after the request at tt, slow and fast on the channel 15 + 512/65536
       (model with the RTL at 2bd2f31), with no missed or false verdict; the logic bench's near-integer
       case requires 8192 cycles at most
   * - S16
     - The review tables still said "not built" for rows whose logic and bench cases had landed.
     - low
     - Statuses restated with the covering case and its result.
     - Reading at review.
     - covered. The statuses of the first table and of this one are restated from the logic bench, the
       benches named in each row and the clean-clone CI run of 4943b13
   * - S17
     - A register write on the first or second ref_clk edge after rst_n rises is dropped, so the start
       runs on the reset channel.
     - medium
     - Firmware waits three ref_clk cycles.
     - Reading at review.
     - covered. Datasheet, section Start-up sequence
