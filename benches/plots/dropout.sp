* dawn_rail plot_dropout: VOUT against VIN at 5 mA, written out for the datasheet
.include ../../spice/dawn_rail.spice
.param vdd=3.3 iload=5m

vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include ../pg.inc

* load
iset bench nload {iload/50}
.include ../load.inc

.control
save vin vout
dc vin 3.3 1.7 -2m

set wr_singlescale
set wr_vecnames
wrdata dropout.txt vin vout

let vout_top = v(vout)[0]
let vout_limit = 0.99*vout_top
meas dc vin_drop find v(vin) when v(vout)=vout_limit fall=1
let headroom = (vin_drop - vout_limit)*1e3
echo "dropout_mv = $&headroom"
.endc
.end
