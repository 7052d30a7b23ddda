* regulation measures with the larger line at 5 mA: 0.2 mV/V at no load and 2 mV/V at 5 mA, from 1.8 and
* 1.797 V, so the line is 2.2 mV and the load 3 mV, at VIN 2.5 V, the far end of the 5 mA half
vsweep sweep 0 0
bvout vout 0 v = v(sweep) < 1.1 ? 1.8 + 0.0002*v(sweep) : (v(sweep) < 1.2 ? 1.80022 - 0.0102*(v(sweep) - 1.1) : 1.797 + 0.002*(2.3 - v(sweep)))
.control
dc vsweep 0 2.3 10m
.include ../../../benches/regulation_measure.inc
.endc
.end
