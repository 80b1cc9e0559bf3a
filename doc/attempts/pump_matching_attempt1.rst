Pump matching at the slow corner, attempt 1
===========================================

Cause
-----

At code 0 the row missed at both ends of the output range, and only the extracted pump missed there. In a
probe run of the extracted pump at slow (the charge pump bench's stimulus at codes 0 and 7, with the up pulse
lengthened to 3.5 ns so that the current could also be read later in the pulse), the switch edge came 0.56 ns
after the reference edge, so the measurement window started 0.24 ns after it. At 0.25 V the up switch has
little overdrive, and the source node rose by 80 mV while both up switches were partly off. Its charge then
drained into out with a time constant near 0.11 ns, and at the start of the window the up current was still
18.5 uA high. The down switch does the same at 0.95 V, where the sink node fell by 57 mV and drained with a
time constant near 0.14 ns.

The extracted netlist gave source 62.5 fF and sink 70.4 fF of wiring. The largest parts came from neighbouring
tracks in the channel: source to replica_source 15.5 fF and to vdda 23.1 fF, sink to replica_sink 17.9 fF and to
vss 28.9 fF. The track beside replica was dummy (14.8 fF), which ramps during every up pulse (about 70 mV in 2
ns at code 0), so at code 0, 0.25 V the replica was dragged down by 4 mV and the up current rose by another 0.8
% later in the pulse. In a copy of the extracted netlist without the wiring capacitors of source and sink and
the one between dummy and replica, code 0 read +0.94 % at 0.25 V and -0.94 % at 0.95 V, as in the schematic.

Change
------

The layout generator's track order was changed, and nothing else. sink and source take the outermost tracks
of the channel, so their risers are the shortest and their only neighbours are the short tracks of the
switch gates. replica_sink and replica_source no longer lie beside them, and dummy no longer lies beside
replica. The cell's size is unchanged.

After the change the extracted wiring is source 29.3 fF, sink 22.7 fF and dummy 50.0 fF (59.8 fF before).
``signoff run signoff/pfd_pump.toml`` passes DRC and LVS on both cells and catches the planted layout fault.

Figures
-------

Mismatch in percent of the mean current, from the charge pump bench on the extracted PFD and pump at slow.
The first column is the bench run of 7fc560b, whose pump and layout equal those of 40e9863. The second is
``signoff sim`` of this change on 40e9863. tt and fast were not run, because the row still misses at slow.

.. list-table::
   :header-rows: 1

   * - Code, output
     - Before (%)
     - After (%)
   * - 0, 0.25 V
     - 2.554
     - 1.636
   * - 0, 0.6 V
     - 0.383
     - 0.495
   * - 0, 0.95 V
     - -2.031
     - -1.213
   * - 3, 0.25 V
     - 1.206
     - 0.749
   * - 3, 0.6 V
     - 0.260
     - 0.207
   * - 3, 0.95 V
     - -1.743
     - -1.452
   * - 7, 0.25 V
     - 1.060
     - 0.852
   * - 7, 0.6 V
     - 0.278
     - 0.164
   * - 7, 0.95 V
     - -2.528
     - -2.456

Result
------

The row still misses at slow, at 2.456 % (code 7, 0.95 V). Codes 0 and 3 now hold at every level. Code 7 at
0.95 V is set by the source legs in triode and by the balance amplifier, which the next attempt treats.
