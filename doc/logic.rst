Logic
=====

The logic of icefield-sampler is synthesisable SystemVerilog in ``rtl/``, one module a
file, with ``icefield_logic`` as its top. It runs in two clock domains. The ref_clk
domain holds the register block, the sequencer, band search and lock detection. The
div_clk domain, clocked by the DTC output that the PFD sees, holds the modulator, the
DTC code, the regressor, LMS, the detector trim loop and the monitor. Every div_clk
register changes right after an edge has passed, so neither the DTC code nor the swallow
count changes while an edge is in flight.

Ports
-----

=================  =====  =========  =====================================================
Port               Width  Direction  Function
=================  =====  =========  =====================================================
ref_clk            1      in         reference from ref_buffer, 125 MHz
div_clk            1      in         DTC output
rst_n              1      in         reset, low active, synchronised into each domain
early              1      in         bang-bang decision, held by the detector's output latch
reg_write          1      in         register write strobe, taken on a ref_clk rising edge
reg_address        5      in         register address
reg_write_data     32     in         register write data
reg_read_data      32     out        register read data, combinational from reg_address
code               8      out        DTC code (div_clk)
swallow            2      out        divider count less 14 (div_clk)
band               4      out        oscillator bank code
idac               6      out        oscillator current code of the running mode, 0 while off
lowpower           1      out        low-power oscillator mode
cp_trim            3      out        pump current trim
bb_trim            6      out        detector delay trim, 32 adds no delay (div_clk)
pre                1      out        pump output held at a hold voltage
pre_level          2      out        hold voltage: 0 mid-rail, 1 low, 2 high
pfd_rst            1      out        both PFD flip-flops held cleared
bias_en            1      out        bias on
ready              1      out        calibrated and in lock
=================  =====  =========  =====================================================

Modulator and DTC code
----------------------

``dsm`` accumulates the 16-bit fraction once per div_clk edge. Its carry is the swallow
count and its residue the DTC code of the same edge, one cycle ahead of the divider.
``dtc_code`` multiplies the residue by the gain, which is in DTC codes per ADC period with
8 fractional bits, and keeps the product to 1/256 of a code. It adds the fraction of a code
left over from the previous edge, takes the integer part of the sum as the code and keeps the
new fraction for the next edge. The rounding error of each edge then lies between -1 and +1
code, but its running sum stays within one code, so the error is first-order shaped and has
no slow drift inside the loop bandwidth. A sum beyond code 255 gives 255 and clears the
leftover. While the sequencer holds the modulator, both are in reset, so swallow is Nint
less 14, the code is 0 and the leftover is empty.

Regressor, LMS and detector trim
--------------------------------

The detector's output latch opens on the falling edge of ref_clk, so div_clk reads each
decision one edge after the edge that produced it. ``regressor`` therefore pairs the
decision read at edge e with the residue of edge e-1, two accumulator values back. It
subtracts a running mean of the residue (time constant 256 cycles) and passes the
difference through a second-order replica of the loop's error transfer. A type II loop's
error transfer has a double zero at dc, so the numerator is fixed at (1 - 1/z)^2 and the
two pole coefficients a1 and a2 are registers with 14 fractional bits. A cycle whose
filtered regressor lies within the dead zone is not active.

``lms`` adds the step to the gain on every active cycle where the decision and the sign
of the regressor agree (the edge is early and the residue above its mean), and subtracts
it otherwise. The coarse step serves the first phase and the fine step the second. The
gain saturates at 1 and 255 codes, which sets the clip flag. The gain counts as settled
when it moved less than 1/64 of itself over the last 1024 cycles of the fine phase.

LMS settles where the sign of the decision stops correlating with the residue, which is the
slope of the DTC's own delays over the codes the channel uses, not the line through codes 0 and
255. A DTC whose delay bows above that line therefore leaves a frozen gain below the end-point
gain. On the model bench's DTC tables of the clean-clone CI run of e3eb550 (schematic), a
least-squares line over codes 0 to the channel's gain lies 0.7 % below the end-point gain at tt,
1.5 % at slow and 0.3 % at fast. The frozen gains of that run's cold starts lay between 1.48 %
below and 0.01 % above the end-point gain, and within 0.25 % of such a line at each of the five
channels where the two were compared.

``trim_loop`` moves bb_trim one code down after 16 more early than late decisions, and one
code up after 16 more late ones, so early ends up high half the time. It runs from the end
of lock acquisition onwards, through LMS and after the freeze. It is held while the monitor
correlates, while the loop gain is measured, and for 512 cycles after that measurement, since the
pump then takes its new code, which moves the loop's static offset. Without that wait a detector
offset of -17 ps, which the trim holds at code 60, ran the trim to its end within 0.2 us of the
new code and failed calibration. A trim that would pass code 0 or 63 sets the end flag.

Monitor
-------

On request, ``monitor`` offsets the frozen gain by +9/256 (3.5 %) for 4096 cycles, then by
-9/256 for 4096 cycles. Each window blanks 128 cycles and correlates the next 3960. The
covariance n·Σds - Σd·Σs of the decision d and the regressor sign s (both ±1, active cycles
only) is kept by additions alone, one sample at a time. The flag is raised when the two
covariances share a sign. A window with fewer active cycles than the minimum register
gives no verdict and no flag. The verdict is taken with the last sample of the second
correlation, while the -3.5 % offset still holds, and the done bit follows one cycle later.
The gain is restored at the end of the second window, and both covariances stay readable.
The sequencer passes a request on only in READY, and ignores it in any other state.

A channel within 1/64 of an integer is monitored 1/64 further from it, as it is calibrated.
The sequencer moves the fraction with the request, and the monitor's first window then
blanks 768 cycles instead of 128 while the loop settles, and correlates the next 3320. The
verdict therefore comes as soon as on any other channel. The blanking was chosen on the
channel 15 + 512/65536 at slow with the frozen gain 5.5 % below the DTC's true gain, where
the first window should read positive (model with the RTL, on the parameter file of the
slow corner's model bench in full-resolution mode, with copies of the RTL differing only in
the blanking). Its covariance was 3.3 million at commit a0f76bd, which waited 512 cycles
before the request reached the monitor. With 512 cycles of blanking it fell to 0.27
million, with 640 it was 4.6 million, and with 768 and 1024 it was 4.9 and 4.2 million.

Band search
-----------

With pre asserted and the modulator held, the divider runs at Nint. A gray counter of
div_clk edges crosses into the ref_clk domain, and a window of 512 reference cycles reads
the number of edges that passed, to within one. The error count·Nint - 512·N decides each
step of a binary search of the bank at mid-rail (pre_level 0), from code 8 down, with a
higher code taken as a lower frequency. One more window on the neighbour of the result
keeps the nearer of the two bands at mid-rail.

The chosen band is then counted at the low and the high hold level (pre_level 1 and 2),
which gives its reach. With the errors e_low and e_high of those two windows, the target
lies in the middle half of the reach when 2·abs(e_low + e_high) ≤ e_high - e_low, and the
band is kept. Otherwise the neighbour on the target's side (one code up when
e_low + e_high is positive) is counted at the high level and then at the low level, and
the band with the smaller abs(e_low + e_high) is kept, which is the band whose reach puts the
target nearer its middle in frequency. A target outside every reach still gets the nearer
band. At code 0 or 15 there is no neighbour on the outer side, and the band is kept.

A window after a change of hold level waits 128 cycles (1 us) for the bias taps to settle
the filter, and one after a change of band 16 cycles. The search ends back at mid-rail
after another 128 cycles. It takes 4168 cycles (33.3 us) when the first band is kept and
5338 cycles (42.7 us) when the neighbour is counted. With the band override set the search
does not run.

A window's count is quantised to one edge in about 530 (0.19 %), so the sums e_low + e_high
of two bands are each known to within two counts. Where two bands' sums lie within four
counts of each other, either may be kept.

Loop-gain measurement and pump current
--------------------------------------

``gain_step`` measures the loop gain at the lock point after LMS coarse, with the detector
trimmed and the pump at code 3. A one-cycle change of the modulus moves the divider by one
ADC period. ``dsm`` takes the step on the first cycle whose modulus allows it, since the
divider takes 14, 15 or 16 only. The measurement counts divider edges from the step to the
first change of the bang-bang sign. The decision of an edge reaches the logic one edge
later and the step first moves the edge after next, so a decision counts only from the
third edge on. Steps alternate between +1 and -1, each after 64 settling cycles, and the
eight counts are summed, so the detector's remaining offset cancels. A count that reaches
255 without a sign change ends that step at 255 and sets the missed flag. The detector trim
loop is held during the measurement and for 256 cycles after the last step, while the loop
rings. The measurement takes about 1100 cycles (9 us).

``pump_trim`` sets cp_trim to 7 less the number of thresholds that the total is at or
below, so a larger gain, with its shorter crossing, gets less current. cp_trim is 3 from
the start of each band search until the measurement ends. The crossing time goes as
about the loop gain to the power -0.77.

The seven thresholds are registers whose reset values come from the model.
``python3 -m model.gain_step tests/cases/parameters_tt.json --write`` finds, on a straight
tuning curve at N = 14.76, the oscillator gain at which code k and code k+1 put the
closed-loop bandwidth equally far from 1.41 MHz (the middle of 1.0 to 2.0 MHz on a log
scale), and takes the total that the noiseless cycle model measures there at code 3. It
writes rtl/gain_table.svh, which regs and pump_trim include.

======  =========================  ============
Code    Oscillator gain (MHz/V)    Total at or
                                   below
======  =========================  ============
0       127.3 and above            207
1       96.4 to 127.3              254
2       76.0 to 96.4               312
3       63.6 to 76.0               368
4       54.2 to 63.6               428
5       47.6 to 54.2               480
6       42.1 to 47.6               535
7       below 42.1                 above 535
======  =========================  ============

These come from the model on the model's hand-made parameters (tests/cases/parameters_tt.json),
not from transistors. On the same file, ``python3 -m model.gain_step --check
tests/cases/parameters_tt.json`` measured the total at 79 lock points of bands 4 to 10
between 0.25 and 0.95 V. The table chose the best code at all 79, for a bandwidth of
1.209 to 1.664 MHz and peaking of at most 0.95 dB. No slow or fast parameter file exists
in tests/cases, so the table was not checked at those corners.

With the pump override set, cp_trim is the override value, and a missed crossing does not
fail calibration. The override resets clear.

Lock detection
--------------

``lock_detect`` reads the same edge count every 256 reference cycles. The difference from
256 is added to a carry, so a fractional channel whose count alternates reads as the
phase it is. Lock is declared after four windows with the carry within one count. Before
lock, a carry of two counts or more restarts the count and records its sign. After lock it
sets the loss of lock flag, which stays until the sequence is started again.

LOCK times out after 2500 cycles (20 us), which leaves about 1200 cycles for the filter to
settle before the four lock windows. The first time-out moves to the neighbouring band in
the direction of the count's last error (one code up, to a lower frequency, when the
divider counted too many edges), holds the pump at mid-rail for 128 cycles in RETRY, and
releases the loop again. Loss of lock from TRIM to CHECK, a loop that locked with a small
error and then slipped, takes the same path. A second time-out or loss sets lock_failed and
stops in FAILED. A retry puts cp_trim back at code 3 and reloads the initial gain. ready
needs lock with loss of lock clear.

Start-up sequence
-----------------

=================  =================================  ====================================
State              Cycles of ref_clk                  Outputs and action
=================  =================================  ====================================
IDLE               until start                        bias off, pfd_rst, pre
BIAS               625 (5 us)                         bias_en
OSCILLATOR         125 (1 us)                         idac of the selected mode, lowpower
BAND               4168 or 5338                       pfd_rst, pre, modulator held
RETRY              128, after a LOCK time-out         pfd_rst, pre at mid-rail, next band
RELEASE            16                                 modulator runs, PFD still held
LOCK               1280 to 2500                       pfd_rst and pre released together
TRIM               625 (5 us)                         detector trim loop
COARSE             1875 (15 us)                       LMS with the coarse step, trim loop
MEASURE            about 1100                         loop-gain measurement, trim held
FINE               3750 (30 us)                       LMS with the fine step, trim loop
CHECK              8                                  status flags cross from div_clk
RETURN             512, near-integer channels only    the channel's own fraction restored
READY                                                 ready while in lock without loss
FAILED                                                cal_failed or lock_failed
=================  =================================  ====================================

The state itself is a binary code, so a decode of it may pass through another state's code
while several bits change, as COARSE to MEASURE or CHECK to RETURN do. pfd_rst, pre, bias_en,
ready and every request into div_clk are therefore flops, loaded on each ref_clk rising edge
from the decode of the state, and follow the state one cycle later. idac and lowpower are
flops beside them, and band and cp_trim are the flops of band search and the pump trim, which
take the override value when the override is set. pfd_rst falls right after a reference rising
edge. A change of
the mode register runs the sequence again from BAND. Calibration fails, and ready is
withheld, when the gain clips, the trim reaches an end code, the gain has not settled by
the end of the fine phase, or the gain measurement missed a crossing with the pump
override clear. Ready also falls with loss of lock.

From the table, a start from IDLE reaches READY in 13,612 cycles (108.9 us) with lock
declared after its first four windows and the first band kept, and in 14,782 cycles
(118.3 us) when the neighbour is counted. A retry after a time-out adds 2644 cycles
(21.2 us), for up to about 139 us, which is within the 150 us limit but above the 120 us
target.

The registered outputs add a cycle where the sequencer waits on a block that its own
requests start. Band search starts one cycle after BAND is entered and its done bit comes a
cycle later, LOCK waits one cycle more for the lock detector, which starts with the released
PFD, and MEASURE one cycle more for the measurement. READY is therefore reached three cycles
later than before and ready rises one cycle after that, 32 ns in all, as read from the
logic.

The model runs (``python3 tb/logic/model_runs.py tests/cases/parameters_tt.json`` at
commit 1e37360, the model with the RTL on the model's hand-made parameters, not a
measurement) gave these cold starts. The settled time is the first edge after which the
frequency error averaged over 1 us stays within 1 ppm and the gain within 2 % of its frozen
value.

=======================  ====  =======  ======  ==========  ===========  ==========
Channel                  Band  cp_trim  Total   READY (us)  Settled      Worst 1 us
                                                            (us)         error over
                                                                         the last 256
                                                                         edges (ppm)
=======================  ====  =======  ======  ==========  ===========  ==========
14 + 43862/65536         8     1        296     108.6       119.0        0.89
14 + 52550/65536         7     1        294     108.5       not within   1.19
                                                            1 ppm
15 + 512/65536           5     1        289     112.6       113.8        0.51
14 + 3/7                 9     1        277     108.4       107.2        0.45
14.76, retried           6     1        300     133.8       131.3        0.38
=======================  ====  =======  ======  ==========  ===========  ==========

The channel at the high end of band 7's share did not hold 1 ppm over a 1 us window in the
last 256 edges (1.19 ppm), so that run printed no cold-start figure and exited with an
error. Its frozen gain lay 0.57 % below the DTC's true gain, and the residue it leaves
beats slowly at this fraction. The monitor gave its verdict after 8702 cycles at
15 + 512/65536, beyond 8192, and after 8188 to 8189 cycles elsewhere, with no missed or
false flag in 20 cases.

Since the monitor's first window blanks while a near-integer channel moves its fraction
(Monitor), its verdict comes as soon as elsewhere. The table gives the slowest verdict of
20 cases a corner, from ``python3 tb/logic/model_runs.py PARAMETERS`` on the parameter file
of each corner's model bench in full-resolution mode (model with the RTL), before the change
at commit a0f76bd and after it. The slowest verdict was at 15 + 512/65536 in every run.
Cold start, band, pump trim and LMS figures were the same before and after, since the change
acts only on a monitor request.

======  ===========================  ==========================  ===========================
Corner  Slowest verdict, before and  Missed and false flags,     Cold start (us), worst of
        after (cycles)               before and after            five channels
======  ===========================  ==========================  ===========================
tt      8703, 8191                   0 and 0, 0 and 0            135.768 (14.76, retried)
slow    8702, 8191                   0 and 0, 0 and 0            none, 14 + 52454/65536 held
                                                                 1.063 ppm over the last 256
                                                                 edges
fast    8702, 8191                   0 and 0, 0 and 0            129.936 (14.76, retried)
======  ===========================  ==========================  ===========================

A channel whose fraction lies within 1024/65536 (1/64) of an integer gives the DTC almost
nothing to cancel. It calibrates 1/64 further from the integer, then returns to its own
fraction for 512 cycles before READY. A monitor request moves the fraction the same way
and starts the monitor at once, whose first window blanks while the loop settles (Monitor).
The fraction returns for 512 cycles after the verdict, with the busy bit still set.

Monitor timing
--------------

A monitor request written on ref_clk edge 0 reaches the monitor's request flop on edge 1
and the monitor about three div_clk edges later, through the request synchroniser. The verdict is registered 4096 + 4088 edges after
the start and done one edge after that, and the status synchroniser adds two ref_clk
edges. In the logic bench at commit 509380b the status register showed the verdict 8190 and
8191 cycles after the write, and 8190 at 15 + 1/4096, whose fraction moves with the request.
Before the request became a flop, a channel away from an integer started its monitor in the
cycle of the write and showed its verdict one cycle sooner, 8189 and 8190 cycles at commit
5647b55. A near-integer channel already started on the following edge, with its fraction.

Clock domains and crossings
---------------------------

==================================  ==================  ====================================
Signal                              Direction           Crossing
==================================  ==================  ====================================
rst_n                               into ref_clk        two-flop synchroniser
rst_n and oscillator on             into div_clk        asserted at once, released through
                                                        two div_clk flops
modulator run, LMS load, LMS run,   ref_clk to div_clk  two-flop synchroniser each
fine phase, trim run, monitor
request, near-integer channel
fraction                            ref_clk to div_clk  word held steady, taken on the
                                                        synchronised edge of a toggle
Nint, gain, steps, dead zone,       ref_clk to div_clk  quasi-static, written only while
replica, minimum active, trim and                       the sequencer holds the modulator
gain overrides
edge count                          div_clk to ref_clk  gray code, two-flop synchroniser
gain clip, gain settled, trim end,  div_clk to ref_clk  two-flop synchroniser each
monitor busy, done, flag, no
verdict, measurement done and
missed
measurement run                     ref_clk to div_clk  two-flop synchroniser
gain, bb_trim                       div_clk to ref_clk  copied under a request and
                                                        acknowledge, each through a
                                                        two-flop synchroniser
monitor sums, loop-gain total       div_clk to ref_clk  read when static (after done)
early                               into div_clk        stable for 4 ns on either side of
                                                        the div_clk edge, no synchroniser
==================================  ==================  ====================================

bb_trim and the gain move in div_clk while firmware may read them, and the trim's step from
31 to 32 changes all six bits, so a read straight from the div_clk flops could catch a word
that never existed. ``readback`` takes both into a holding register on div_clk when a new
request arrives and then toggles its acknowledge. The ref_clk side copies the holding register
once the acknowledge has crossed, which leaves it two div_clk edges to stand still, and asks
again at once. The copy is therefore a few reference cycles old, while the trim moves at most
once in 16 div_clk cycles. While the oscillator is off, the div_clk half is in reset, and the
registers read its reset values, trim 32 and gain 43520.

div_clk comes from the oscillator, so it stands still through reset and until the sequencer
turns the oscillator on in OSCILLATOR. The div_clk half is therefore reset asynchronously,
whenever rst_n is low or the sequencer holds the oscillator off, and the reset is released
on the second div_clk edge after both are high. The oscillator-on signal is a sequencer
flop rather than a decode of the state, since a glitch on it would reset the div_clk half.
Each time the sequence is disabled, the div_clk half starts again from its reset values.
Every div_clk flop takes this reset asynchronously. The modulator, DTC code and regressor
load variable values (the fraction, the base modulus) when they are idle, which an
asynchronous reset cannot, so they reset to constants and hold their idle values through a
separate synchronous run input.

Registers
---------

Every register is 32 bits wide. Writes are taken on a ref_clk rising edge with reg_write
high. Start and monitor request read as 0 and act once.

=======  =============  ======  ===========================================================
Address  Name           Access  Fields (reset value)
=======  =============  ======  ===========================================================
0x00     CONTROL        rw      [0] enable (0), [1] low-power mode (0), [2] start, [3]
                                monitor request
0x01     DIVIDER        rw      [3:0] Nint (14), [31:16] fraction (26214)
0x02     BAND           rw      [3:0] band override value (8), [4] override (0); read
                                [11:8] band in use
0x03     IDAC           rw      [5:0] full-resolution current code (40), [13:8] low-power
                                current code (56)
0x04     PUMP           rw      [2:0] cp_trim override value (3), [3] override (0); read
                                [10:8] cp_trim in use, [26:16] measured loop-gain total
0x05     TRIM           rw      [5:0] bb_trim override value (32), [6] override (0); read
                                [13:8] bb_trim in use, as last copied from div_clk
0x06     GAIN           rw      [15:0] initial or override gain (43520, 170 codes), [16]
                                override (0)
0x07     GAIN_NOW       r       [15:0] gain in use, 8 fractional bits, as last copied from
                                div_clk
0x08     LMS            rw      [7:0] coarse step (48), [15:8] fine step (6), [31:16] dead
                                zone (512, in 2^-16 of an ADC period)
0x09     REPLICA        rw      [15:0] a1 (-31644), [31:16] a2 (15271)
0x0a     MONITOR        rw      [11:0] minimum active cycles of a monitor window (1024)
0x0c     PUMP_TABLE0    rw      [10:0] threshold 0 (207), [26:16] threshold 1 (254)
0x0d     PUMP_TABLE1    rw      [10:0] threshold 2 (312), [26:16] threshold 3 (368)
0x0e     PUMP_TABLE2    rw      [10:0] threshold 4 (428), [26:16] threshold 5 (480)
0x0f     PUMP_TABLE3    rw      [10:0] threshold 6 (535)
0x10     STATUS         r       see below
0x11     MONITOR_PLUS   r       covariance of the +3.5 % window, signed
0x12     MONITOR_MINUS  r       covariance of the -3.5 % window, signed
=======  =============  ======  ===========================================================

The reset coefficients are the poles of the error transfer of a loop with a crossover of
1.4 MHz and its zero at a seventh of it, sampled at 125 MHz. Firmware writes the poles of
the channel's own loop. Far inside the crossover the open loop G(s) times s^2 is close to
a·s + b, so the error transfer is s^2/(s^2 + a·s + b), and its poles map to z = exp(s·8 ns).

=====  ===========================================================
Bit    STATUS field
=====  ===========================================================
0      lock
1      loss of lock (sticky)
2      ready
3      calibration failed
4      monitor busy
5      monitor flag
6      monitor gave no verdict
7      monitor done
8      gain clipped
9      gain settled
10     trim at an end code
11     lock failed after the retry
12     gain measurement missed a crossing
20:16  sequencer state (0 IDLE to 17 FAILED, in the order of the start-up table, with
       MONITOR_RUN 15 and MONITOR_RETURN 16; code 14 is not used)
=====  ===========================================================

Place and route
---------------

The logic is taken through the kit's stock OpenROAD flow for ihp-sg13g2 by
``make flow`` (``python3 flow/run.py``), which runs the flow in build/flow, or in the run
folder that signoff gives the flow bench. flow/config.mk reads the SystemVerilog through
yosys's read_slang and times and repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty in one session. Note that the slow Liberty's supply lies below the 1.14 V of the
project's slow corner. The core is placed at 45 % utilisation, the clock tree keeps to the
Liberty's fanout of 8 (clusters of 8, a buffer every 100 um from the root), and the tracks
lie on the cells' 0.48 by 0.42 um grid. Timing is repaired after the clock tree with the SDC
read again, so its port budgets count from the registers' mean clock arrival. Fill cells
carry no decaps. flow/final_report.tcl adds each corner's worst slack, the cell count, the
areas and the power to the flow's final report, and measure/flow_report.py reads them.

Constraints
~~~~~~~~~~~

flow/icefield_logic.sdc derates every cell and net delay by 5 %, early and late, so setup
and hold both see it. Inputs are driven by sg13g2_buf_4 and outputs load 10 fF.

=================================  ==========================  ==================================
Constraint                         Value                       Reason
=================================  ==========================  ==================================
ref_clk                            8 ns                        125 MHz reference
div_clk                            6.38 ns                     modulus 14 at 1.89 GHz (7.407 ns)
                                                               less the DTC's full scale at slow
                                                               (1.023 ns) between two edges
clock uncertainty                  0.1 ns setup, 0.05 ns hold
reg_write, reg_address,            2.0 ns max, 0 min after     host clocked by ref_clk
reg_write_data                     ref_clk
reg_read_data                      2.0 ns max, 0 min           read by the host on ref_clk
early                              4.8 ns max, 3.5 min after   the detector's latch opens on
                                   div_clk                     ref_clk's falling edge, which in
                                                               lock lies 3.6 to 4.4 ns after the
                                                               div_clk edge (duty cycle 45 to
                                                               55 %), plus 0.08 to 0.3 ns
                                                               through the latch and 0.1 ns of
                                                               phase error
band, idac, lowpower, cp_trim,     3.0 ns max, 0 min           settled within 5 ns of ref_clk
pre, pre_level, pfd_rst, bias_en,
ready
code, swallow, bb_trim             1.38 ns max, 0 min          settled within 5 ns of div_clk
=================================  ==========================  ==================================

The two clocks are unrelated outside lock, so no crossing is timed as a synchronous path.
Each kind of crossing is held to one shortest div_clk period (6.38 ns) of data path by
set_max_delay -ignore_clock_latency, and its hold check is removed.

==========================================  ==================================================
Crossing                                    Why one period of data path holds
==========================================  ==================================================
rst_n                                       asserted at once, released through two flops in
                                            each domain
oscillator_on to the div_clk reset pair     the same, into div_clk
requests, status bits, readback handshake   two-flop synchronisers
edge count into band search and lock        Gray code, so a skew below one div_clk period
detection                                   reads the old or the new count
readback word (gain and bb_trim)            held from before its acknowledge crosses
Nint, fraction, replica poles, dead zone,   written only while the sequencer holds the
initial gain, LMS steps, minimum active     modulator; the fraction is taken on its
cycles, trim override                       synchronised toggle
loop-gain total, monitor covariances        read only after their done bit has crossed
==========================================  ==================================================

Results
~~~~~~~

The figures below come from ``python3 flow/run.py --out build/flow --cores 2`` at commit
51049c9 on a trial RTL (commit 214ccc6) that formed the converter's product over two div_clk
edges and pipelined the regressor, whose final report step was run again with
flow/final_report.tcl in place (commit 2bf8955). They are taken on the routed layout with
the flow's OpenRCX extraction. Power is the routed block's with both clocks at 125 MHz, as
in lock, and every input toggling once in ten clock cycles (activity 0.1), propagated
through the logic by OpenSTA. The run took 36.0 minutes and 69.4 CPU minutes. The flow
bench under signoff (``signoff sim signoff/icefield.toml flow --corner tt`` at commit ea7a836)
gave the same figures in 34.6 minutes and 66.5 CPU minutes.

=======================================  ==============  ==============
Figure                                   slow            fast
=======================================  ==============  ==============
worst setup slack (ns)                   -2.683          0.406
worst hold slack (ns)                    0.194           0.047
power (mW)                               16.3            25.1
=======================================  ==============  ==============

The block holds 20,709 cells (fill excluded) in 260,397 um2 of cell area, on a core of
495,756 um2 (die 548,718 um2). Detailed routing ends with no DRC violation and no antenna
violation.

Setup misses at the slow corner on 167 endpoints. The worst are the regressor's
recursion (35 endpoints, -2.68 ns), band search's comparison of the window count with the
target (12, -2.62 ns), the monitor's covariance and verdict (29, -2.10 ns), the converter's
two product stages (56, -1.27 ns), the detector trim loop (9, -1.20 ns) and the gain
measurement (21, -0.82 ns). The recursion, a 16 by 22 bit product, a 40-bit sum and the clip
in one cycle, cannot meet 6.38 ns at that corner by repair alone, since the one-edge
recursion leaves no place for a register. A two-step look-ahead of the filter, which makes
it a two-cycle recursion, and a register stage after each of the other long sums are needed.

The trial RTL is not kept. With the gain reaching the code two edges after LMS sets it, cold
start at 14 + 52454/65536 ended at 1.032 ppm at slow, against 0.764 ppm with the one-edge
converter on the same parameters (``python3 tb/logic/model_runs.py`` on the slow parameter file
of the clean-clone CI run of 4edd68a), past the cold-start row's 1 ppm. The kept RTL has not
been through the flow, and its setup slack at slow is worse than the figure above. Any register
stage added for timing must be run through the model's cold start at every corner first.

.. image:: logic_layout.png
   :width: 480

The picture is the flow's final_all image of that run, scaled down by ``make
flow-picture``.

Verification
------------

``python3 tb/logic/run.py`` runs the logic bench in cocotb and Icarus and then the reset
test, and prints ``failures = N`` and ``unknown_outputs = M``. A failed check is printed
by name as a miss and counted. A case that cannot run (a build error, a crash, a case
without a result) makes the command exit non-zero with no totals. ``make -C tb synth``
synthesises the logic in yosys and checks the netlist.

The logic bench also synthesises the logic in yosys and reads the flattened netlist. It
checks that every output bit but reg_read_data is the output of a flip-flop with no gate
after it (registered_outputs), that the first flop of every two-flop synchroniser takes its
data straight from a flop of the other clock or from an input pin (registered_crossings),
and that the read bus reaches no div_clk flop but the monitor sums and the loop-gain total,
which stand still from before their done bit crosses (register_reads_in_reference_domain).
A zero-delay simulation updates all bits of a state register at once, so a decode of the
state never glitches in it, and these three checks stand in for a simulated glitch. The
case controls_change_on_clock_edges follows the analog controls, the requests into div_clk
and the div_clk outputs through a calibration and three monitor runs, and fails on a change
off a clock edge or two changes in one time step. It passed on the decoded outputs as well.

==================================  ==========================  ===========================
Check                               Commit 5647b55, decoded     Commit 509380b, registered
                                    outputs                     outputs and handshake
==================================  ==========================  ===========================
registered_outputs                  miss, band, idac, cp_trim,  pass, 36 bits
                                    pre, pfd_rst, bias_en and
                                    ready from gates
registered_crossings                miss, 8 of 31 stages from   pass, 33 stages
                                    gates on the state, the
                                    fraction or an override
register_reads_in_reference_domain  miss, bb_trim and gain      pass
                                    read straight from div_clk
controls_change_on_clock_edges      miss, bias_en unchanged,    pass, 60,021 changes
                                    no change off an edge or
                                    twice in a time step
==================================  ==========================  ===========================

Each column is ``python3 tb/logic/run.py``. The edge case missed at commit 5647b55 only
because it asked for a change of bias_en, which rises before the closed loop starts, and
commit 67b4f8c dropped that request. All other cases passed in both runs. The band search
sweep chose another band than the exact rule at 12 and 11 of 219 channels, each within the
count quantisation, since each search now starts one reference cycle later against the
free-running divider. The lock cases read the release one cycle later and the time-out as
2499 cycles, because they count from the registered pfd_rst to the state.

The reset test (``make -C tb reset``) runs div_clk only while idac is set, as the
oscillator does, so div_clk stands through reset and whenever the sequencer turns the
oscillator off. It counts every output bit that is neither 0 nor 1, at every register
address. They are counted eight ref_clk cycles into reset, eight cycles after the release,
in each of the first 64 cycles after start turns the oscillator on, and eight cycles after
enable is cleared. It prints the count of each phase and the largest as unknown_outputs,
and no total when div_clk never ran.

==================================  =======  =================  ===========  ===========
RTL                                 In       After the release  Oscillator   Oscillator
                                    reset                       started      stopped
==================================  =======  =================  ===========  ===========
commit c43efb4, div_clk reset by a  48       48                 48           38
two-flop synchroniser on div_clk
commit 8f65441, div_clk half reset  32       32                 4            0
at once from rst_n and oscillator
off
commit 47dbc79, every div_clk flop  0        0                  0            0
reset asynchronously
==================================  =======  =================  ===========  ===========

Each row is ``make -C tb reset`` in Icarus. In the last row the modulator, DTC code,
regressor, LMS, trim loop, gain measurement and edge counter take the reset asynchronously,
and the modulator, DTC code and regressor hold their idle values through a synchronous run
input.

The closed-loop cases run the phase-domain model (``model.cycle``) edge by edge around the
RTL. After every div_clk edge the bench reads swallow, code, bb_trim and the analog
controls, hands them to the model, and drives the next div_clk edge at the time the model
gives. The decision of each edge reaches early at the next falling edge of ref_clk. The
model takes the hand-made parameter file of its own tests (tests/cases/parameters_tt.json,
bands 4 to 10, DTC step 3.2 ps, detector trim step 0.65 ps), which is not a measurement.
These cases set the band override from the band that the reach rule gives on the model's
curves, so band search is checked on its own against the oscillator bench. Firmware's
part is written by the bench: the channel, the band, the initial gain and the replica's
poles computed from the model's linear loop at the channel.

The band search case runs the divider from a free-running clock whose period follows the
band and hold level in use, from the tank frequencies at 0.25 V and 0.95 V of the
oscillator bench on the schematic in full-resolution mode at tt, slow and fast (``signoff
sim signoff/icefield.toml osc --corner CORNER --at lowpower=0``, the circuits of commit
465391a, with the first-cut varactor), with a straight line between the two ends. The
bench keeps these curves in one table. The expected band comes from the same rule written
in Python (``tb/logic/band_choice.py``) on the exact frequencies. A channel passes when the
logic chose that band, or a band whose reach offset lies within four counts of it, and
the control voltage that reaches the channel in the chosen band lies within 0.25 to 0.95 V.

The lock cases run a free-running divider. In the retry cases band search runs on the tt
curves, and after the release the divider runs off the reference by an error set for each
band relative to the one found.

=========================================  ================================================
Case                                       Passes when
=========================================  ================================================
band search, N = 14.40 to 15.12 by 0.01    band as the reach rule gives, within the count
at tt, slow and fast (219 checks)          quantisation, and lock voltage in the chosen
                                           band within 0.25 to 0.95 V
oscillator's positive gain                 in every search the count at 0.82 V exceeds
                                           the count at 0.38 V
LMS at N = 15 + 2^-16, 15 + 1/256,         ready, no calibration failure, frozen gain within
14 + 2/5, 14 + 1/2 and 15.12               2 % of the DTC's true gain
static offsets of +5, -17 and +17 ps       as LMS
+25 % and -25 % initial gain with a        as LMS, at N = 14 + 1/2 and 14 + 1/3
10 ps offset
pump trim from the gain, N = 14 + 2/5      measured total within 5 % of the noiseless
                                           model's at the same lock point, cp_trim as the
                                           table gives, no missed crossing
gain measurement at both ends of band 7's  as the pump trim case, and the band is 7
share under the reach rule
pump held at reset                         PUMP reads override clear and code 3, cp_trim 3
                                           up to the gain measurement
N = 15 + 1/4096                            as LMS, calibrated at fraction 1040 and returned
                                           to 16, monitor at 1040 with a verdict within
                                           8192 cycles
monitor, offset moved 4 ps after           verdict without a flag, within 8192 cycles of the
calibration                                request, gain restored
monitor, DTC 1.5 % faster than calibrated  verdict without a flag, within 8192 cycles
monitor, DTC 8 % faster than calibrated    flag, within 8192 cycles
DTC four times too fine                    cal_failed, ready withheld
detector offset of +30 ps                  cal_failed with the trim at code 0, ready
                                           withheld
divider 0.1 % off the reference            lock and then loss of lock, one retry, FAILED
                                           with lock_failed
divider on the reference                   lock, no loss of lock
mode change after the release              sequence back at the band search in low-power
                                           mode
divider 0.5 % fast, then on the reference  time-out after 2500 cycles, retry one code up,
in the next band up                        lock
divider 0.5 % slow, then on the reference  time-out, retry one code down, lock
in the next band down
divider off by 0.2 % to 0.4 % in every     one retry, then FAILED with lock_failed, no
band                                       lock and no ready
locked divider moved by 0.1 % in READY     ready before, loss of lock and ready low after
no sign change at any step, pump override  READY with the missed flag; FAILED with
set, then clear                            cal_failed when the override is clear
=========================================  ================================================

In the run of ``python3 tb/logic/run.py`` at commit 1e37360, all 256 checks passed
(failures = 0, unknown_outputs = 0), in 154 s of CPU. With the planted fault
tb/faults/logic/lms_wrong_edge.patch applied to a copy of that commit, the same command
gave failures = 14. The frozen gains lay 0.57 % to
0.88 % below the DTC's true gain, and the trims ended at 8 and 60 for the +17 ps and
-17 ps offsets. The measured loop-gain totals were 272, 286 and 294 at N = 14.669 (band 7
at 0.477 V), 14.4 (band 10 at 0.711 V) and 14.802 (band 7 at 0.717 V), against 271, 287
and 292 from the noiseless cycle model, and each chose cp_trim 1. In the band search
sweep the logic chose another band than the exact rule at 9 of 219 channels, each within
the count quantisation. These figures come from the model with the RTL and from
straight-line curves between two points of the oscillator bench, not from transistors.

In the run of ``python3 tb/logic/run.py`` at commit 47dbc79, all 256 checks passed
(failures = 0), and the reset test gave unknown_outputs = 0.

In the run of ``python3 tb/logic/run.py`` at commit 509380b, all 260 checks passed
(failures = 0, unknown_outputs = 0), in 188 s of CPU, of which the netlist checks took about
20 s.

In the run of ``python3 tb/logic/run.py`` on the trial converter and regressor of commit
214ccc6, which is not kept (Place and route), all checks passed (failures = 0,
unknown_outputs = 0) in 301 s of CPU.

``python3 tb/logic/model_runs.py PARAMETERS`` closes the same loop from reset without any
override, for the cold start, LMS and monitor figures of a corner (Phase-domain model, section
Cold start, LMS and the monitor). There firmware writes DIVIDER, then REPLICA, then CONTROL with
enable and start, and nothing else. Band search, the gain measurement and the pump trim then
run in the model's loop, and LMS starts from the gain's reset value. It runs five channels a
corner: both ends of the share of the band that holds N = 14.76 under the reach rule,
15 + 1/128 (within 1/64 of an integer), 14 + 3/7 (a short period), and 14.76 with the
oscillator moved down after band search so far that the chosen band stops 0.1 % short of
the channel at 0.95 V, which takes the LOCK retry to the next band up. The frequency error
of the cold-start figure is the oscillator's phase advance over a window of 125 reference
periods (1 us) against the channel's. The channel of each worst figure is printed beside it.

A window of 1 us reads a move of 1 ps in the oscillator's phase as 1 ppm, so the figure is set
by the deterministic phase pattern that the DTC's remaining error leaves inside the loop
bandwidth. With a first-order modulator the residues of a channel near a fraction p/q slide
slowly over the codes, and any error that depends on the code comes back as a slow phase
wander. Two such errors matter, the rounding of the code to an integer and the DTC's
code-to-code delay error. On the parameters of the clean-clone CI run of e3eb550 (model with
the RTL), one channel a corner ended just above 1 ppm over the last 256 edges, with its gain
settled and its loop in steady state. At 14 + 50982/65536, tt, 8192 more edges after READY
gave the same spread of window errors, 0.35 ppm rms and 1.0 to 1.2 ppm at most in each 1024.

Most of the code-to-code error of those DTC tables is numerical. Against binary-weighted steps
with a quadratic bow, the tables scatter by 0.73, 0.97 and 0.27 ps rms at tt, slow and fast.
The same DTC decks run with a relative tolerance of 1e-4 at the same 100 ps largest step
scatter by 0.22, 0.31 and 0.17 ps rms, and took 153 s of CPU at tt against 65 s. The rounding
is first-order shaped when the fraction left over from the last edge is added to the product
before the integer part is taken as the code, which moves its slow drift out of the band. The
rounding and the shaped code are compared below. ``dtc_code`` now takes the code this way
(Modulator and DTC code), and its logic is that of the copy behind the shaped rows, but the
rows were not run again on it.

==========  ==========================  =======================  =======================
Corner      DTC table and code          Worst tail (ppm) and     Cold start (us)
                                        its channel
==========  ==========================  =======================  =======================
tt          CI table, rounded           1.004, 14.7779           withheld
tt          CI table, shaped            1.040, 14.7779           withheld
tt          tolerance 1e-4, rounded     0.742, 14.7779           144.552
tt          tolerance 1e-4, shaped      0.458, 14.7779           144.552
slow        CI table, rounded           1.044, 14.8114           withheld
slow        CI table, shaped            0.880, 14.8114           143.208
slow        tolerance 1e-4, rounded     0.803, 15.0078           143.208
slow        tolerance 1e-4, shaped      0.641, 15.0078           143.144
fast        CI table, rounded           1.149, 14.6620           withheld
fast        CI table, shaped            0.643, 14.7691           133.896
fast        tolerance 1e-4, rounded     1.133, 14.6620           withheld
fast        tolerance 1e-4, shaped      0.689, 14.6620           133.896
==========  ==========================  =======================  =======================

Each row is ``python3 tb/logic/model_runs.py PARAMETERS`` on the five channels of the corner
(model with the RTL, full-resolution oscillator parameters), the worst 1 us frequency error
over the last 256 edges. The rounded rows on the CI tables are the CI run's own, and the RTL
and model of commit 9b8cff7 gave the same 1.004 and 1.002 ppm at tt when run again. The
shaped rows ran a copy of the RTL whose converter takes the code as above. The tolerance rows
replaced only the DTC delays, step and INL of each corner's parameter file with those of the
finer run. Every one of these runs kept the monitor without a missed or false flag, and the
frozen gains lay within 1.7 % of the end-point gain.

The cycle model's pump current does not follow cp_trim, so the closed-loop cases check the
measured total and the table's choice, not the bandwidth that results. The linear model's
bandwidth, peaking and jitter follow the trim that the table gives (Phase-domain model,
section Locked figures). The model's detector is noiseless, so nearly every active cycle of
a monitor window agrees and the covariances come close to their largest values. The
monitor's thresholds were checked at 1.5 % and 8 % only, and the replica's poles are
always written by the bench, never left at their reset values.
