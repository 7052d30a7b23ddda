* dawn_rail op_direct: VOUT from a plain operating point, with the transient fallback turned off
.include ../spice/dawn_rail.spice
.param vdd=3.3 iload=5m

vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load
iset bench nload {iload/50}
.include load.inc

.control
* A step of 0 turns the transient operating point off, so a point that gmin and source stepping
* cannot find fails here instead of coming back half settled.
optran 1 1 1 0 1u 0
op
let vout_v = v(vout)
echo "vout_direct = $&vout_v"
.endc
.end
