* dawn_rail plot_psrr: rejection from VIN to VOUT against frequency, written out for the datasheet
.include ../../spice/dawn_rail.spice
.param vdd=2.5 iload=0

vin vin 0 dc {vdd} ac 1
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include ../pg.inc

* load
iset bench nload {iload/50}
.include ../load.inc

.param vin_op={vdd}
.include ../op_guess.inc

.control
save vout
ac dec 20 1 10meg
let rejection = -vdb(vout)

set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection

meas ac rejection_100k find rejection at=100k
echo "psrr_100k_db = $&rejection_100k"
.endc
.end
