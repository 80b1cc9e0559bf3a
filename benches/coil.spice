.subckt coil tank_p tank_n tank_ct
* each half 0.5 nh, 1.057 ohm gives q of 11 at 3.7 ghz
lhalf_p tank_p mid_p 0.5n
rhalf_p mid_p tank_ct 1.057
lhalf_n tank_n mid_n 0.5n
rhalf_n mid_n tank_ct 1.057

* winding capacitance to the substrate
cpi_p tank_p 0 20f
cpi_n tank_n 0 20f
cpi_ct tank_ct 0 10f
.ends coil
