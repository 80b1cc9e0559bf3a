.subckt loop_filter in out vss

* values for 200 uA and 72 MHz/V at the ADC clock, and the pump trim takes the oscillator's
* 60 to 110 MHz/V; for another gain k times this, multiply c1 and c2 by k and divide r1 by k
* The oscillator's varactor gates load vctrl with about 6 pF through their bias resistors (2 and
* 4.4 kohm a gate, 0.69 kohm together), so they are the third pole's capacitor and the gates are
* the node that tunes the oscillator; r3 is small to keep that pole near 25 MHz.
.param r1=7.27k c1=137.3p c2=0.8p r3=500 c3=0.4p
.param sheet=260 density=1.5e-3
.param c1_side={sqrt(c1/8/density)}

* zero
xr1 in zero vss rppd w=2u l={r1/sheet*2u} b=0  ; wide for matching, zero at a seventh of the crossover
xc1_1 zero vss cap_cmim w={c1_side} l={c1_side}  ; c1 in eight equal plates
xc1_2 zero vss cap_cmim w={c1_side} l={c1_side}  ; c1 in eight equal plates
xc1_3 zero vss cap_cmim w={c1_side} l={c1_side}  ; c1 in eight equal plates
xc1_4 zero vss cap_cmim w={c1_side} l={c1_side}  ; c1 in eight equal plates
xc1_5 zero vss cap_cmim w={c1_side} l={c1_side}  ; c1 in eight equal plates
xc1_6 zero vss cap_cmim w={c1_side} l={c1_side}  ; c1 in eight equal plates
xc1_7 zero vss cap_cmim w={c1_side} l={c1_side}  ; c1 in eight equal plates
xc1_8 zero vss cap_cmim w={c1_side} l={c1_side}  ; c1 in eight equal plates

* ripple poles
xc2 in vss cap_cmim w={sqrt(c2/density)} l={sqrt(c2/density)}  ; with the pump's 0.1 pF and the gates' 6 pF below 25 MHz, ripple pole near three times the crossover
xr3 in out vss rppd w=2u l={r3/sheet*2u} b=0  ; with the gates' resistors and capacitance, the third pole near 25 MHz
xc3 out vss cap_cmim w={sqrt(c3/density)} l={sqrt(c3/density)}  ; holds vctrl when the oscillator is not connected

.ends loop_filter
