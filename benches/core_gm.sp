* ldo_core alone: Gm1 and systematic offset with the gate held at the pass device's level
.include ../spice/ldo_core.spice
.param vdd=3.3

* The pass gate sits about 1.3 V below VIN at light load, so the gate is held there.
vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
vgate gate 0 {vdd - 1.3}
vout vout 0 1.8
vfb fb 0 dc 1.2 ac 1
vtap pg_tap 0 1.32
xcore vin 0 vref fb pg_tap gate vout pg ldo_core
vpgsupply pgsupply 0 1.8
rpg pgsupply pg 100k

.control
save fb vgate#branch
ac dec 10 100 10k
let gm1_f = real(vgate#branch/v(fb))
meas ac gm1 find gm1_f at=1e3
let gm1_micro = gm1*1e6
echo "gm1_us = $&gm1_micro"

* offset: fb that nulls the gate current
dc vfb 1.15 1.25 0.1m
meas dc fb_null when vgate#branch=0
let offset_mv = (fb_null - 1.2)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
