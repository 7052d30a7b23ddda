* dawn_rail dropout: VIN - VOUT where VOUT falls 1% below its value at VIN 3.3 V, 5 mA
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
save vin vout xdut.xloop.xcore.hold
dc vin 3.3 1.7 -2m
let vout_top = v(vout)[0]
let vout_limit = 0.99*vout_top
meas dc vin_drop find v(vin) when v(vout)=vout_limit fall=1
let headroom = (vin_drop - vout_limit)*1e3
echo "dropout_mv = $&headroom"

* hold: the highest VIN of the sweep at which it is up, or the sweep's end where it never rises
let hold_up = v(xdut.xloop.xcore.hold) gt 0.5*v(vin)
let vin_hold = vecmax(v(vin)*hold_up)
if vin_hold lt 1.7
  let vin_hold = 1.7
end
let margin = (vin_drop - vin_hold)*1e3
echo "hold_margin_mv = $&margin"
.endc
.end
