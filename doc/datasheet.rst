icefield-sampler datasheet
==========================

icefield-sampler is a fractional-N clock IP on IHP SG13G2 that drives the 1.80 to 1.89 GHz sampling
clock of an RF-sampling ADC. A 125 MHz reference locks a 3.60 to 3.78 GHz LC oscillator, and a CML
divide-by-two gives the ADC clock. A TSPC 14/15/16 divider under a first-order delta-sigma modulator
with a 16-bit fraction closes the loop, and an 8-bit digital-to-time converter (DTC) on the divider
output cancels the modulator's residue before the PFD sees it. A bang-bang detector beside the PFD
gives the sign from which LMS logic calibrates the DTC gain after start-up. On request, a monitor
tells the ADC firmware whether the frozen gain still matches the DTC.

The IP is delivered as two parts: the analog top ``icefield`` (``circuits/icefield.spice``, one
hand-written ngspice subcircuit a block) and the synthesisable logic ``icefield_logic``
(``rtl/``). The coil is outside the IP.

Every figure in this manual names the run that made it and says whether it comes from the
phase-domain model, a schematic or an extracted layout. Unless a table says otherwise, figures come
from the clean-clone CI run of 4943b13, whose results table is in the README. In that run the PFD
and charge pump are simulated from their drawn and extracted layout (capacitance only), and every
other block is its schematic. The corners are tt (1.20 V, 25 C), slow (ss, 1.14 V, 125 C, passives
wcs) and fast (ff, 1.26 V, -40 C, passives bcs).

Features
--------

- ADC clock of 1.80 to 1.89 GHz from a 125 MHz reference, divide ratio 14.40 to 15.12 with a
  16-bit fraction (1.9 kHz steps at the ADC clock).
- Two oscillator modes around one tank, selected by a register bit. Full-resolution mode uses a
  thick-oxide NMOS cross-coupled pair at a current code of 40 (10.3 mA at tt). Low-power mode uses a
  complementary pair at a code of 56 of a quarter-size unit (3.3 mA at tt).
- 16 bank codes with a two-slice PMOS varactor, band chosen by the logic at start-up.
- DTC residue cancellation with LMS calibration of its gain, and a detector delay trim that
  follows the loop's static phase offset.
- Loop-gain measurement at the lock point and pump current trim from it.
- Start-up sequencer with lock detection, one retry on the neighbouring band, and status bits for
  every failure.
- Deterministic-jitter monitor, with a verdict within 8192 reference cycles of its request.
- Complementary CMOS ADC clock on its own supply (vddo), apart from the divider's feedback path.

Operating conditions
--------------------

=============================  =================================================================
Quantity                       Value
=============================  =================================================================
Supply (vdda, vddd, vddo)      1.2 V, 1.14 to 1.26 V
Temperature                    -40 to 125 C
Reference (ref_in)             125 MHz sine or square, 0.4 to 1.2 V peak-to-peak from 50 ohm
Oscillator                     3.60 to 3.78 GHz in both modes
ADC clock (clk_adc_p, _n)      1.80 to 1.89 GHz, each phase loaded by one sg13g2_inv_16 and
                               0.3 pF of wire
Divide ratio N                 14.40 to 15.12 (Nint 14 or 15, fraction in 2^-16)
Coil                           pi model of 1.0 nH differential, Q of 11 at 3.7 GHz, centre tap
                               to tank_ct
=============================  =================================================================

The reference range is the one that the reference buffer bench sweeps (0.4, 0.8 and 1.2 V from
50 ohm with 100 fF of pad). The loop, power and model benches drive 0.8 V.

Block diagram
-------------

::

                   +----------------------------------- icefield -----------------------------------+
    ref_in ------->| ref_buffer --ref_clk--+--> pfd --> charge_pump --> loop_filter --vctrl--> vco   |<==> tank_p, tank_n,
                   |                       |                 ^                                 ||   |     tank_ct (coil)
                   |                       +--> bbpd --+    bias                           cml_div2 |
                   |                             ^     |                                       ||   |
                   |        +---- dtc <-- mmd <--|-----|---- clk_fb -- cml2cmos <==============++   |
                   |        |      ^       ^     |     |                  |                         |
                   |        +------|-------|-----+     |                  +--> clk_adc_p, _n -------|--> ADC
                   |        |      |       |           |                                            |
                   +--------|------|-------|-----------|--------------------------------------------+
                     div_clk|  code|swallow|      early|     band, idac, lowpower, trims, pre,  ^
                            v      |       |           v     pre_level, pfd_rst, en             |
                   +--------------------------------- icefield_logic -------------------------------+
    rst_n -------->| ref_clk: regs, sequencer, band_search, lock_detect, pump_trim                  |--> ready
    reg_* <------->| div_clk: dsm, dtc_code, regressor, lms, trim_loop, gain_step, monitor          |
                   +--------------------------------------------------------------------------------+

div_clk, the DTC's output, is the edge that the PFD and the detector compare with ref_clk and the
clock of the logic's div_clk half. The bias block feeds the pump, cml_div2 and cml2cmos with
currents and the pump with its hold level.

Pins
----

The first table lists the pins that the SoC connects. The pins between ``icefield`` and
``icefield_logic`` follow in the second.

=================  =========  ==========================================  ===================================
Pin                Direction  Level                                       Function
=================  =========  ==========================================  ===================================
ref_in             in         0.4 to 1.2 V peak-to-peak, AC-coupled on    125 MHz reference
                              chip (2 pF) into a self-biased inverter
clk_adc_p          out        CMOS, 0 to vddo                             ADC clock, true phase
clk_adc_n          out        CMOS, 0 to vddo                             ADC clock, complement
tank_p, tank_n     inout      tank swing, about 0.7 V peak differential   coil ends, every device on them is
                              at tt in full-resolution mode               thick-oxide, coupled through a
                                                                          capacitor or held off
tank_ct            inout      below vdda by the current DAC's drop        coil centre tap, fed by the
                                                                          oscillator's current DAC
rst_n              in         CMOS, vddd, low active                      logic reset, synchronised into
                                                                          each clock domain
reg_write          in         CMOS, vddd, ref_clk domain                  register write strobe
reg_address[4:0]   in         CMOS, vddd, ref_clk domain                  register address
reg_write_data     in         CMOS, vddd, ref_clk domain                  register write data, 32 bits
reg_read_data      out        CMOS, vddd                                  register read data, 32 bits,
                                                                          combinational from reg_address
ready              out        CMOS, vddd, ref_clk domain                  calibrated and in lock
vdda               supply     1.2 V                                       ref_buffer, charge_pump, vco,
                                                                          cml_div2, dtc, bias
vddd               supply     1.2 V                                       pfd, bbpd, mmd, and the logic's
                                                                          drivers in the benches
vddo               supply     1.2 V                                       cml2cmos and the ADC clock drivers
vss                ground     0 V                                         every block
=================  =========  ==========================================  ===================================

The register interface runs in the ref_clk domain, which is the reference buffer's output. The SoC
must drive reg_write, reg_address and reg_write_data synchronously to ref_clk, and rst_n must be
held low while ref_clk runs, since the register block resets synchronously. The logic bench and
reset test hold rst_n low for eight reference cycles. The top brings ref_clk out as a port for the
logic's clock tree. It is the node that the PFD and the detector compare, so it carries one root
buffer and nothing else, as the benches load it (one sg13g2_buf_1).

The analog top and the logic connect as follows. Every logic output is a flip-flop output with no
gate after it (checked on the synthesised netlist by the logic bench). In the benches each
control reaches its analog input through a kit buffer (sg13g2_buf_1) or tie cell on vddd, in place
of the routed logic's output cells.

===================  ==================  ==========  ========  =============================================
icefield_logic port  icefield port       Direction   Clock     Function
===================  ==================  ==========  ========  =============================================
ref_clk              ref_clk             to logic    ref_clk   reference from ref_buffer, 125 MHz
div_clk              div_clk             to logic    div_clk   DTC output, the edge that the PFD sees
early                early               to logic    div_clk   bang-bang decision, held for 4 ns either side
                                                               of the next div_clk edge
code[7:0]            code0 to code7      to analog   div_clk   DTC code
swallow[1:0]         swallow0, swallow1  to analog   div_clk   divider count less 14
band[3:0]            band0 to band3      to analog   ref_clk   bank code, 0 is the highest frequency
idac[5:0]            idac0 to idac5      to analog   ref_clk   oscillator current code of the running mode,
                                                               0 while the oscillator is off
lowpower             lowpower            to analog   ref_clk   low-power oscillator mode
cp_trim[2:0]         cptrim0 to cptrim2  to analog   ref_clk   pump current trim, more current at a higher
                                                               code
bb_trim[5:0]         bbtrim0 to bbtrim5  to analog   div_clk   detector delay trim, code 32 is the middle
pre                  pre                 to analog   ref_clk   pump output held at a hold level
pre_level[1:0]       pre_level0, 1       to analog   ref_clk   hold level: 0 mid-rail, 1 low, 2 high
pfd_rst              pfd_rst             to analog   ref_clk   both PFD flip-flops held cleared
bias_en              en                  to analog   ref_clk   bias on
===================  ==================  ==========  ========  =============================================

Every pin of this table is CMOS at 1.2 V. div_clk comes from the DTC on vdda and early from the
detector on vddd. code, band, idac, lowpower, cp_trim, pre, pre_level and en drive gates on vdda,
and swallow, bb_trim and pfd_rst drive gates on vddd.

Modes
-----

Both modes use the same tank, bank, varactor, dividers and loop. The mode bit of CONTROL selects
the oscillator's topology and current, and everything else follows from the band search and
calibration that the sequencer runs in that mode.

==========================================  =======================  =======================
Quantity                                    Full resolution          Low power
==========================================  =======================  =======================
oscillator core                             thick-oxide NMOS pair    complementary pair
current code (IDAC register)                40 of 0.25 mA units      56 of 62.5 uA units
oscillator power at tt (mW)                 12.34                    3.96
phase noise at 1 MHz from the ADC clock,    -127.7, -125.6, -128.2   -122.8, -120.3, -122.6
tt, slow, fast (dBc/Hz)
FoM, tt, slow, fast (dBc/Hz)                182.1, 181.0, 181.4      182.0, 180.7, 180.7
rms jitter, 10 kHz to 100 MHz, tt, slow,    1.182, 1.409, 1.077      1.854, 2.669, 1.322
fast (ps)
total power at tt (mW)                      20.40                    11.90
==========================================  =======================  =======================

The oscillator power is the per-block power run below (schematic, tt). Phase noise, FoM and
jitter are model estimates from simulated sensitivities and device noise, from the model bench in
the CI run of 4943b13 (FoM by equation 3 of the power-scalable DCO reference). Low-power mode
draws a third of the full-resolution oscillator current, not the quarter that the specification
describes, because its pair needs code 56 to start every bank code at the slow corner (Design
notes, section Most bands did not oscillate at the slow corner).

Writing the mode bit while the sequence is at BAND or later, and no monitor run is in progress,
runs it again from the band search in the new mode, so the loop unlocks for a full band search and
calibration. A mode written in IDLE
takes effect when the oscillator is turned on.

Electrical characteristics
--------------------------

The table holds every row of the specification and the rows that sign-off adds for lock on
transistors, the model's agreement and the logic. The run column names the bench of the CI run of
4943b13 unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 26 11 13 13 13 14 10

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Run
   * - lowest oscillator frequency, full / low power (GHz)
     - at most 3.60
     - 3.424 / 3.415
     - 3.390 / 3.370
     - 3.456 / 3.449
     - schematic
     - osc
   * - highest oscillator frequency, full / low power (GHz)
     - at least 3.78
     - 3.939 / 3.927
     - 3.947 / 3.931
     - 3.920 / 3.918
     - schematic
     - osc
   * - smallest overlap of adjacent bank codes, full / low power (MHz)
     - at least 1
     - 77.3 / 81.5
     - 71.8 / 75.9
     - 80.7 / 84.1
     - schematic
     - osc
   * - rms jitter at the ADC clock, 10 kHz to 100 MHz, full resolution: random, residue after the
       DTC, total (ps)
     - at most 1.5
     - 0.524, 1.059, 1.182
     - 0.841, 1.131, 1.409
     - 0.353, 1.017, 1.077
     - model estimate from simulated device noise, and the cycle model's residue
     - model
   * - reference spur at the ADC clock, untrimmed, worst of five mismatch samples (dBc)
     - at most -45, slow only
     -
     - -90.04
     -
     - extracted PFD and pump, schematic elsewhere, with the oscillator's largest gain measured at
       slow (107.8 MHz/V), ``signoff sim`` at 0967226 in both configurations
     - spur
   * - worst fractional spur, fractions 1/256 to 1/2, after LMS (dBc)
     - at most -35
     - -42.05
     - -41.47
     - -42.40
     - model with the logic's LMS gain and the DTC's INL
     - model
   * - the same with device mismatch, three samples at tt (dBc)
     - at most -35
     - -40.94, -42.08, no value
     -
     -
     - model
     - model, not met
   * - closed-loop bandwidth, the share end nearest or furthest beyond a limit, with the logic's
       pump trim (MHz)
     - 1.0 to 2.0
     - 1.79
     - 1.91
     - 1.82
     - model
     - model
   * - closed-loop peaking (dB)
     - at most 1.5
     - 1.08
     - 0.92
     - 1.23
     - model
     - model
   * - cold start to 1 ppm with the DTC gain within 2 % (us)
     - at most 150
     - 129.7
     - 133.8
     - 138.2
     - model with the RTL
     - model
   * - monitor: gain errors above 5 % missed, errors below 2 % flagged
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - model with the RTL
     - model
   * - monitor: reference cycles from request to verdict
     - at most 8192
     - 8191
     - 8191
     - 8191
     - model with the RTL
     - model
   * - power, full-resolution mode (mW)
     - at most 90, tt only
     - 20.40
     -
     -
     - extracted PFD and pump, schematic elsewhere
     - power
   * - stretch: rms jitter in low-power mode (ps)
     - at most 2.5
     - 1.854
     - 2.669
     - 1.322
     - model
     - model, not met at slow
   * - stretch: power in low-power mode (mW)
     - at most 45, tt only
     - 11.90
     -
     -
     - extracted PFD and pump, schematic elsewhere
     - power
   * - model against the settling run, largest difference of the phase-step responses (% of the
       step)
     - at most 20
     - 3.42
     - 3.88
     - 1.87
     - model and extracted PFD and pump
     - loop
   * - DTC full scale (ps)
     - at least 600
     - 817
     - 1023
     - 648
     - schematic
     - dtc
   * - lock: largest phase error over the last 32 cycles of the settling run (ps)
     - at most 100
     - 33.3
     - 35.4
     - 27.9
     - extracted PFD and pump, behavioural oscillator behind the measured control load
     - loop
   * - lock: divider periods that differ from the modulus issued, and cycles whose pump charge
       does not oppose the error, ten cycles on transistors
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - extracted PFD and pump, schematic elsewhere
     - loop
   * - logic bench failures, and outputs unknown after reset
     - 0, 0
     - 0, 0
     -
     -
     - RTL in Icarus with the model, no corner
     - logic
   * - worst setup slack with a 5 % derate, slow and fast Liberty (ns)
     - at least 0
     -
     - -2.683
     - 0.406
     - routed trial RTL (214ccc6, not kept), ``python3 flow/run.py --cores 2`` at 51049c9, outside CI
     - flow (make flow)
   * - worst hold slack with a 5 % derate, slow and fast Liberty (ns)
     - at least 0
     -
     - 0.194
     - 0.047
     - routed logic, the same run
     - flow (make flow)
   * - router DRC and antenna violations after detailed routing
     - 0
     - 0
     -
     -
     - routed logic, the same run
     - flow (make flow)

Rows not met, or not run in this tree:

- The logic misses setup by 2.683 ns at the flow's slow Liberty (1.08 V, 125 C), on the
  regressor's recursion, band search's window comparison, the monitor's covariance and the
  converter's product (doc/logic.rst). Hold and routing are met. These figures come from a trial
  RTL with a pipelined converter and regressor, which is not kept because it moved cold start at
  slow past 1 ppm. The kept RTL has not been through the flow, and its setup slack is worse. The flow takes 69 CPU minutes,
  so CI does not run it and its three rows are judged from ``make flow``.
- The fractional spur with mismatch gives no value for the third sample. That sample's
  calibration ends in FAILED with the detector trim at an end code (STATUS bits 15:0 read 0x0609:
  lock, calibration failed, gain settled, trim at an end code), because its PFD and pump settle
  +34.7 ps off at 0.6 V against a trim reach of about 27 ps.
- The low-power jitter stretch row reads 2.669 ps at slow against 2.5 ps. It is printed and gates
  nothing.

Other open items bear on the figures above. The model takes a near-lock pump gain 11 % above the
slope that the settling run shows at tt (loop bench runs of de7f7a9). In a 30 ns oscillator run at
fast the frequency is still falling at 30 ns, 675 ppm below the 8 to 14 ns reading that the
oscillator, band drift and loop benches take. The driver of the lowpower line in the top is not
checked yet, and the vco, dtc and ref_buffer have not been run at the crossings of the corners.
Each stands in signoff/pending with its reason.

Register map
------------

Every register is 32 bits wide and lies in the ref_clk domain. A write is taken on a ref_clk
rising edge with reg_write high, and reg_read_data follows reg_address combinationally. Bits not
listed read 0, writes to read-only fields and to unused addresses (0x0b and 0x13 to 0x1f) are
ignored, and unused addresses read 0. The reset values are those of ``rtl/regs.sv`` and of the
generated threshold table ``rtl/gain_table.svh`` that it includes.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 7 10 53

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Function
   * - 0x00
     - CONTROL
     - 0
     - rw
     - 0
     - enable. Clearing it returns the sequencer to IDLE, turns the oscillator off and resets the
       div_clk half of the logic
   * -
     -
     - 1
     - rw
     - 0
     - mode: 0 full resolution, 1 low power
   * -
     -
     - 2
     - w, reads 0
     - 0
     - start: 1 starts the sequence from IDLE, acts once
   * -
     -
     - 3
     - w, reads 0
     - 0
     - monitor request: 1 starts a monitor run in READY, acts once, ignored in any other state
   * - 0x01
     - DIVIDER
     - 3:0
     - rw
     - 14
     - Nint, the integer part of N (14 or 15)
   * -
     -
     - 31:16
     - rw
     - 26214
     - fraction of N in 2^-16 (26214 gives N = 14.4)
   * - 0x02
     - BAND
     - 3:0
     - rw
     - 8
     - band override value
   * -
     -
     - 4
     - rw
     - 0
     - band override: 1 skips band search and uses the override value
   * -
     -
     - 11:8
     - r
     - 8
     - band in use
   * - 0x03
     - IDAC
     - 5:0
     - rw
     - 40
     - oscillator current code in full-resolution mode
   * -
     -
     - 13:8
     - rw
     - 56
     - oscillator current code in low-power mode
   * - 0x04
     - PUMP
     - 2:0
     - rw
     - 3
     - cp_trim override value
   * -
     -
     - 3
     - rw
     - 0
     - pump override: 1 uses the override value, and a missed crossing of the gain measurement
       does not fail calibration
   * -
     -
     - 10:8
     - r
     - 3
     - cp_trim in use
   * -
     -
     - 26:16
     - r
     - 0
     - loop-gain total, the sum of the eight crossing counts of the gain measurement
   * - 0x05
     - TRIM
     - 5:0
     - rw
     - 32
     - bb_trim override value
   * -
     -
     - 6
     - rw
     - 0
     - trim override: 1 holds bb_trim at the override value
   * -
     -
     - 13:8
     - r
     - 32
     - bb_trim in use, as last copied from div_clk
   * - 0x06
     - GAIN
     - 15:0
     - rw
     - 43520
     - initial gain of LMS, or the gain used while the override is set, in DTC codes per ADC
       period with 8 fractional bits (43520 is 170 codes)
   * -
     -
     - 16
     - rw
     - 0
     - gain override: 1 holds the gain at the value above and runs no LMS
   * - 0x07
     - GAIN_NOW
     - 15:0
     - r
     - 43520
     - gain in use, as last copied from div_clk, 8 fractional bits
   * - 0x08
     - LMS
     - 7:0
     - rw
     - 48
     - coarse step, in 1/256 of a code
   * -
     -
     - 15:8
     - rw
     - 6
     - fine step, in 1/256 of a code
   * -
     -
     - 31:16
     - rw
     - 512
     - dead zone of the filtered regressor, in 2^-16 of an ADC period
   * - 0x09
     - REPLICA
     - 15:0
     - rw
     - -31644
     - a1, first pole coefficient of the loop's error transfer, signed, 14 fractional bits
   * -
     -
     - 31:16
     - rw
     - 15271
     - a2, second pole coefficient, signed, 14 fractional bits
   * - 0x0a
     - MONITOR
     - 11:0
     - rw
     - 1024
     - fewest active cycles of a monitor window that still give a verdict
   * - 0x0c
     - PUMP_TABLE0
     - 10:0
     - rw
     - 207
     - gain threshold 0
   * -
     -
     - 26:16
     - rw
     - 254
     - gain threshold 1
   * - 0x0d
     - PUMP_TABLE1
     - 10:0
     - rw
     - 312
     - gain threshold 2
   * -
     -
     - 26:16
     - rw
     - 368
     - gain threshold 3
   * - 0x0e
     - PUMP_TABLE2
     - 10:0
     - rw
     - 428
     - gain threshold 4
   * -
     -
     - 26:16
     - rw
     - 480
     - gain threshold 5
   * - 0x0f
     - PUMP_TABLE3
     - 10:0
     - rw
     - 535
     - gain threshold 6
   * - 0x10
     - STATUS
     - 15:0
     - r
     - 0
     - status bits, below
   * -
     -
     - 20:16
     - r
     - 0
     - sequencer state, below
   * - 0x11
     - MONITOR_PLUS
     - 31:0
     - r
     - 0
     - covariance of the +3.5 % window, 26 bits signed, sign-extended
   * - 0x12
     - MONITOR_MINUS
     - 31:0
     - r
     - 0
     - covariance of the -3.5 % window, 26 bits signed, sign-extended

Writing CONTROL writes enable, mode, start and the monitor request together, so a start or a
monitor request must carry enable and the mode in use (0x5 starts in full-resolution mode, 0x7 in
low-power mode, 0x9 and 0xb request the monitor in each mode). The pump trim is 7 less the number of
thresholds that the loop-gain total is at or below, so a larger loop gain, with its shorter
crossing, gets less current. The threshold reset values come from the model on the model's own
hand-made tt parameters (``python3 -m model.gain_step tests/cases/parameters_tt.json --write``), not
from transistors.

=====  ====================================================================================
Bit    STATUS
=====  ====================================================================================
0      lock
1      loss of lock, held until the sequence returns to IDLE, BAND or RETRY
2      ready, which is READY with lock and no loss of lock
3      calibration failed
4      monitor busy, from the request until the offset is removed (and through the return
       of a near-integer channel's fraction)
5      monitor flag
6      monitor gave no verdict
7      monitor done
8      gain clipped at 1 or 255 codes
9      gain settled
10     detector trim reached code 0 or 63
11     lock failed after the retry
12     gain measurement missed a crossing
20:16  sequencer state
=====  ====================================================================================

=====  ===============  =====  ===============
Code   State            Code   State
=====  ===============  =====  ===============
0      IDLE             9      MEASURE
1      BIAS             10     FINE
2      OSCILLATOR       11     CHECK
3      BAND             12     RETURN
4      RETRY            13     READY
5      RELEASE          15     MONITOR_RUN
6      LOCK             16     MONITOR_RETURN
7      TRIM             17     FAILED
8      COARSE
=====  ===============  =====  ===============

Start-up sequence
-----------------

Firmware writes the channel and, where it differs from the reset loop, the replica's poles, and
then CONTROL with enable and start. The sequencer then runs every step by itself on ref_clk
(8 ns a cycle). Times below are ref_clk cycles from ``rtl/sequencer.sv``, and the band search and
measurement lengths are those of the logic (Logic, sections Band search and Loop-gain measurement
and pump current).

===========  ====================================  ==========================================================
State        Length (ref_clk cycles)               Action
===========  ====================================  ==========================================================
IDLE         until start                           bias off, PFD held, pump on its hold level
BIAS         625 (5 us)                            bias on
OSCILLATOR   125 (1 us)                            oscillator on at the mode's current code, div_clk starts
BAND         4168 or 5338 (33.3 or 42.7 us)        PFD held, modulator held, divider at Nint. Binary search
                                                   of the bank at mid-rail in 512-cycle count windows, then
                                                   the reach at the low and high hold levels. With the band
                                                   override set, BAND lasts 6 cycles
RETRY        128 (1 us), after a time-out          neighbouring band, pump back at mid-rail
RELEASE      16                                    modulator runs, PFD still held
LOCK         1280 to 2500 (time-out, 20 us)        PFD released just after a reference edge. Lock after
                                                   four 256-cycle windows within one count
TRIM         625 (5 us)                            detector trim loop
COARSE       1875 (15 us)                          LMS with the coarse step, trim loop
MEASURE      about 1100 (9 us)                     loop-gain measurement by eight modulus steps, trim held.
                                                   The pump takes its code at the end
FINE         3750 (30 us)                          LMS with the fine step, trim loop
CHECK        8                                     calibration flags cross from div_clk
RETURN       512 (4.1 us), near-integer only       the channel's own fraction restored
READY                                              ready while in lock with no loss of lock
FAILED                                             cal_failed or lock_failed, until enable is cleared
===========  ====================================  ==========================================================

A LOCK that times out, or a loss of lock from TRIM to CHECK, moves one band in the direction of
the count's error through RETRY and releases the loop again. The cp_trim goes back to 3 and the
initial gain is reloaded. A second time-out or loss ends in FAILED with lock_failed. CHECK ends in
FAILED with cal_failed when the gain clipped, the trim reached an end code, the gain had not
settled by the end of FINE (with the gain override clear), or the gain measurement missed a
crossing (with the pump override clear).

A channel whose fraction lies within 1024/65536 (1/64) of an integer gives the DTC almost nothing
to cancel. Such a channel is calibrated 1/64 further from the integer, and RETURN restores its own
fraction for 512 cycles before READY.

By the sequencer's own counts (Logic, section Start-up sequence), a start reaches READY in
13,612 cycles (108.9 us) when lock comes in its first four windows and the first band is kept, and
in 14,782 cycles (118.3 us) when the neighbour is counted. A retry adds 2644 cycles (21.2 us), for
up to about 139 us. The cold start figures, from reset until both READY and the frequency within 1 ppm with
the gain within 2 % of its frozen value, are 129.7 us at tt, 133.8 us at slow and 138.2 us at fast
(model with the RTL, model bench in the CI run of 4943b13).

Firmware's start-up:

#. Hold rst_n low for at least eight ref_clk cycles with the reference running, then release it.
   Then wait at least three ref_clk cycles before the first write, because the registers leave
   reset through a two-flop synchroniser and drop any earlier write.
#. Write DIVIDER with Nint and the fraction of the channel (N = Nint + fraction/65536, from 14.40
   to 15.12).
#. Write REPLICA with the poles of the channel's loop error transfer. The reset values are the
   poles of a loop with a 1.4 MHz crossover and its zero at a seventh of it, sampled at 125 MHz.
   The logic bench and the model runs always write the channel's own poles, so no run has used the
   reset values.
#. Write CONTROL with 0x5 (full resolution) or 0x7 (low power).
#. Poll STATUS until ready (bit 2) is set or the state reads FAILED (17). Allow 150 us.

DIVIDER, GAIN, LMS, REPLICA, MONITOR and the trim and gain overrides are read by the div_clk
half without a synchroniser, so they must be written only in IDLE. A new channel is set by
clearing enable, writing DIVIDER, and starting again. After FAILED, or a loss of lock in READY,
firmware clears enable and starts again in the same way.

Calibration
-----------

The sequencer runs calibration on its own, and firmware only reads the result. The detector
trim loop moves bb_trim one code after 16 more early than late decisions (or the reverse), so that
early is high half the time, and it keeps running after the freeze except while the monitor
correlates. LMS then adjusts the gain on every active cycle by the sign of the decision times the
sign of the filtered regressor, with the coarse step and then the fine step, and freezes the gain
at the end of FINE. The loop-gain measurement between the two phases sets cp_trim from the table
of thresholds.

In READY, firmware can read:

- GAIN_NOW, the frozen gain in DTC codes per ADC period (divide by 256),
- TRIM bits 13:8, the detector trim in use (32 is the middle, 0 and 63 are the ends),
- PUMP bits 10:8 and 26:16, the pump trim and the loop-gain total that chose it,
- BAND bits 11:8, the band that band search kept.

A calibration that fails leaves STATUS bit 3 set, with the cause in bits 8 (gain clipped), 9
(clear when the gain did not settle), 10 (trim at an end) or 12 (missed crossing). The gain
override holds a firmware value in place of LMS, the trim override holds the detector trim, and
the pump override sets cp_trim and lets a missed crossing pass. Like the other settings, the
overrides are written in IDLE before the start.

Monitor
-------

The monitor checks that the frozen gain still matches the DTC. On request it offsets the gain by
+9/256 (3.5 %) for 4096 div_clk cycles and then by -9/256 for 4096 cycles. Each window blanks
128 cycles while the loop settles and then correlates the decision with the regressor's sign over
the next 3960 cycles, counting the active cycles only. The flag is raised when the two covariances
share a sign. Clock quality is not held during the monitor run, because the DTC gain is
deliberately wrong by 3.5 %.

Firmware's monitor run:

#. In READY, write CONTROL with the request bit and enable and mode as they are (0x9 in
   full-resolution mode, 0xb in low-power mode). A request in any other state is ignored.
#. Poll STATUS until done (bit 7) is set. The verdict arrives within 8192 reference cycles of the
   write. ready (bit 2 and the ready pin) is low from the request until the state is READY again.
#. Read flag (bit 5) and no verdict (bit 6), and MONITOR_PLUS and MONITOR_MINUS if the sums are
   wanted.
#. Wait for busy (bit 4) to clear. The -3.5 % offset holds until then, a few cycles after done,
   and through 512 more cycles on a near-integer channel while its fraction returns.

===================  ===================================================================
Outcome              Meaning
===================  ===================================================================
done, no flag        the gain is within the monitor's threshold of the DTC's own gain
done, flag           the gain is off, and a new calibration is needed (clear enable and start again)
done, no verdict     a window had fewer active cycles than MONITOR (1024), as on a
                     channel near an integer, where the DTC has little to cancel, and no flag
===================  ===================================================================

The specification's row asks for a flag at every gain error above 5 % and at none below 2 %. In
the CI run of 4943b13 (model with the RTL, the model bench at each corner) no error above 5 % was
missed, none below 2 % was flagged, and the verdict came 8191 reference cycles after the request
at every corner. The thresholds were exercised at ±1.5 % and ±5.5 % only. A channel within 1/64 of
an integer is monitored 1/64 further from it, as it is calibrated, and its first window blanks
768 cycles instead of 128. done, flag and no verdict hold until the next request or until enable
is cleared.

Power
-----

Power by block comes from the power bench with each block of the top fed through its own
zero-volt sense source (``benches/power_blocks.py``). The runs are ``signoff sim
signoff/icefield.toml power_blocks --corner tt --at lowpower=0`` at 28ebf2b and the same with
``--at lowpower=1`` at 24cde85, whose bench and circuits are those of 28ebf2b. They took 152 and
140 CPU seconds. Apart from the sense sources the deck is the power bench's, with every block as
transistors, the PFD and pump extracted and the rest schematic, two reference cycles at N = 14.8,
band 8, pump trim 3 and detector trim 32. Its totals equal the power bench's figures of the CI run
of 4943b13 (20.40 and 11.90 mW).

=================================  ======  ================  ================
Block                              Supply  Full resolution   Low power
                                           (mW)              (mW)
=================================  ======  ================  ================
vco                                vdda    12.335            3.960
cml_div2                           vdda    1.598             1.460
cml2cmos and ADC clock drivers     vddo    4.578             4.577
charge_pump                        vdda    0.516             0.516
bias                               vdda    0.421             0.421
ref_buffer                         vdda    0.246             0.246
dtc                                vdda    0.172             0.180
mmd                                vddd    0.171             0.170
pfd                                vddd    0.077             0.077
bbpd                               vddd    0.063             0.066
loop_filter                        none    0                 0
analog blocks                              20.176            11.672
icefield_logic (routed, see text)  vddd    16.3 to 25.1      16.3 to 25.1
bench cells (ADC load inverters    vddo,   0.227             0.227
and tie cells)                     vddd
power bench total                          20.403            11.898
=================================  ======  ================  ================

The bench's total, which the power rows judge, includes the ADC's two sg13g2_inv_16 load
inverters on vddo (0.223 mW) and the tie cells and code buffers on vddd, which are not part of
the IP. The logic's power is the routed block's power report (``python3 flow/run.py --cores 2``
at 51049c9), with both clocks at 125 MHz and every input toggling once in ten cycles, propagated
by OpenSTA: 16.3 mW at the slow Liberty and 25.1 mW at the fast one. The flow reports no typical
corner. With the logic, the IP draws about 36 to 46 mW in full-resolution mode and 28 to 37 mW in
low-power mode, inside the 90 mW limit and the 45 mW stretch. The logic alone is five to eight
times its 3 mW budget in the plan. In the power bench the modulator runs as RTL in d_cosim and draws nothing. By supply, the
bench draws 12.74, 0.26 and 4.00 mA from vdda, vddd and vddo in full-resolution mode, and 5.65,
0.26 and 4.00 mA in low-power mode.

Area
----

The PFD and charge pump are drawn, and their areas are the bounding boxes of the cells that
``make layout`` builds from layout/pfd_pump.py at 24cde85 (48.78 by 24.65 um and 299.56 by
46.30 um). The other blocks are not drawn yet, and their areas are estimated from their netlists.
Every device is generated as the kit's own pcell at its size and its bounding box is taken, with m
copies counted as m devices. MIM capacitors, resistors and bipolars are taken at their pcell
footprints. Transistor footprints are multiplied by the factor that the drawn PFD and pump show
together, which is their area less the footprints of their capacitors and resistors, over the
footprints of their transistors (9.57, against 9.40 for the PFD alone and 9.58 for the pump alone).
The loop filter's 138.5 pF of cap_cmim at 1.5 fF/um2 is 92,300 um2 of plate, and 94,600 um2 with
the pcells' edges. The logic's area is the routed block's: 20,709 cells in 260,397 um2 of cell
area on a core of 495,756 um2 at 45 % utilisation (die 548,718 um2, ``python3 flow/run.py
--cores 2`` at 51049c9), about ten times the 0.05 mm2 that the plan gives it. The
table is generated by ``make area`` (doc/area.py).

.. include:: area_table.rst

The factor comes from cells of small transistors, so it is likely high for the oscillator, whose
current DAC and pair are a few wide devices that fill most of their own footprint. With its
transistors at their footprints alone, the oscillator would take 31,400 um2 instead of
152,000 um2, and the analog blocks would take about 172,000 um2 in place of 292,800 um2. MIM is counted beside the devices, not
over them.

Plots
-----

.. figure:: tuning_curves.png

   Tuning range of every bank code in both modes, from vctrl of 0.25 to 0.95 V, with the 0.6 V
   frequency marked (schematic, oscillator bench at tt at 9b8cff7, whose oscillator and divider are
   those of this tree).

.. figure:: lock_transient.png

   Settling from a 200 ps phase error (loop bench at tt at 4eef308, schematic). The oscillator's
   varactor, the loop filter and the pump have changed since that run, so the plot shows the form
   of the transient, and the lock rows above are those of the current design.

.. figure:: phase_noise.png

   Phase noise at the ADC clock by source at tt, full-resolution mode, at the noisiest channel
   (model estimate from simulated device noise, on the parameters of ``signoff sim
   signoff/icefield.toml model --corner tt --at lowpower=0 --samples 0`` at 24cde85, with the PFD
   and pump extracted and the rest schematic, drawn by ``python3 model/plots.py``). That run gave
   the same jitter, bandwidth, peaking, spur, cold start and monitor figures at tt as the CI run of
   4943b13.

.. figure:: pfd_layout.png

   The drawn PFD (make layout-pictures at 9c4b4da, unchanged since).

.. figure:: charge_pump_layout.png

   The drawn charge pump (make layout-pictures at 8024ae4, unchanged since).
