* dawn_rail noise: output noise from 10 Hz to 100 kHz at 5 mA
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
noise v(vout) vin dec 20 10 100k
setplot noise2
let total = onoise_total*1e6
echo "vn_uvrms = $&total"
.endc
.end
