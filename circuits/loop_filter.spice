.subckt loop_filter in out vss

* values for 200 uA and 45 MHz/V at the ADC clock; for another oscillator gain k times this,
* multiply every capacitance by k and divide both resistances by k
.param r1=11.63k c1=85.8p c2=0.5p r3=4.75k c3=0.4p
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
xc2 in vss cap_cmim w={sqrt(c2/density)} l={sqrt(c2/density)}  ; with about 0.1 pF at the pump output, pole at ten times the crossover
xr3 in out vss rppd w=1u l={r3/sheet*1u} b=0  ; corner with c3 far above the crossover
xc3 out vss cap_cmim w={sqrt(c3/density)} l={sqrt(c3/density)}  ; with about 0.1 pF at the oscillator input

.ends loop_filter
