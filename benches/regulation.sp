* dawn_rail regulation: VOUT over VIN 2.5 to 3.6 V at no load and 5 mA
.include ../spice/dawn_rail.spice
.param vdd=3.3

* One DC sweep of a control voltage runs VIN up from 2.5 to 3.6 V at no load, raises the load to 5 mA
* at 3.6 V, and runs VIN back down at 5 mA, so that the whole sweep needs one operating point.
vsweep sweep 0 0
bvin vin 0 v = v(sweep) < 1.1 ? 2.5 + v(sweep) : (v(sweep) < 1.2 ? 3.6 : 3.6 - (v(sweep) - 1.2))
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load, set at the mirror input (100 uA for 5 mA)
bset bench nload i = v(sweep) < 1.1 ? 0 : (v(sweep) < 1.2 ? 1m*(v(sweep) - 1.1) : 100u)
.include load.inc

.param vin_op=2.5
.include op_guess.inc

.control
save vout
dc vsweep 0 2.3 10m
.include regulation_measure.inc
.endc
.end
