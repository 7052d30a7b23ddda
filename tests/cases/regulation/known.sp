* regulation measures on a known sweep: VOUT rises 1 mV/V with VIN at no load from 1.8 V and 0.5 mV/V at
* 5 mA from 1.797 V, so the line is 1.1 mV and the load 3.55 mV (at 3.6 V), between 1.797 and 1.8011 V
vsweep sweep 0 0
bvout vout 0 v = v(sweep) < 1.1 ? 1.8 + 0.001*v(sweep) : (v(sweep) < 1.2 ? 1.8011 - 0.0355*(v(sweep) - 1.1) : 1.797 + 0.0005*(2.3 - v(sweep)))
.control
dc vsweep 0 2.3 10m
.include ../../../benches/regulation_measure.inc
.endc
.end
