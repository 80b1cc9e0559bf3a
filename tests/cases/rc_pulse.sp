rc low-pass driven by a 500 MHz pulse, source of the raw-file reader tests
vin in 0 pulse(0 1 0.2n 50p 50p 0.95n 2n) ac 1
rsource in out 1k
cload out 0 100f
.option method=trap
.control
set num_threads=1
tran 10p 10n
write rc_pulse.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_pulse_ascii.raw v(in) v(out) i(vin)
set filetype=binary
ac dec 10 1e8 1e11
write rc_ac.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
.endc
.end
