* dawn_rail dc: VOUT at the corner's VIN and 5 mA
.include ../spice/dawn_rail.spice
.param vdd=3.3 iload=5m

vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load: hv NMOS sink mirrored 1:50 from a bench current
iset bench nload {iload/50}
.include load.inc

.param vin_op={vdd}
.include op_guess.inc

.control
op
let vout_v = v(vout)
echo "vout = $&vout_v"
.endc
.end
