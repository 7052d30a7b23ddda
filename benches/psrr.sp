* dawn_rail psrr: rejection from VIN to VOUT
.include ../spice/dawn_rail.spice
.param vdd=3.3 iload=5m

vin vin 0 dc {vdd} ac 1
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load
iset bench nload {iload/50}
.include load.inc

.param vin_op={vdd}
.include op_guess.inc

.control
save vout
ac dec 20 1 10meg
let rejection = -vdb(vout)
meas ac rejection_dc find rejection at=10
meas ac rejection_100k find rejection at=100k
echo "psrr_dc_db = $&rejection_dc"
echo "psrr_100k_db = $&rejection_100k"
.endc
.end
