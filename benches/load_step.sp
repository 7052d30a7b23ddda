* dawn_rail load_step: VOUT for a 0.1 to 5 mA load step with 1 us edges
.include ../spice/dawn_rail.spice
.param vdd=3.3 ilow=0.1m ihigh=5m

vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load, stepped at the mirror input: up at 20 us, down at 60 us
iset bench nload pwl(0 {ilow/50} 20u {ilow/50} 21u {ihigh/50} 60u {ihigh/50} 61u {ilow/50})
.include load.inc

.param vin_op={vdd}
.include op_guess.inc

.control
save vout pg
tran 10n 100u 0 20n
meas tran vout_before_up find v(vout) at=20u
meas tran vout_low min v(vout) from=20u to=60u
meas tran vout_before_down find v(vout) at=60u
meas tran vout_high max v(vout) from=60u to=100u
let undershoot = (vout_before_up - vout_low)*1e3
let overshoot = (vout_high - vout_before_down)*1e3
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
meas tran pg_min min v(pg) from=20u to=100u
echo "pg_min_v = $&pg_min"
.endc
.end
