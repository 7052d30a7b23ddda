* dawn_rail dip: VIN falls from 3.3 V to {vdip} in 5 us, stays 20 us and returns in {tret}
.include ../spice/dawn_rail.spice
.param iload=0 vdip=1.6 tret=10u
* PG's falling threshold in VOUT, as designed (pg bench, typical corner). Where a sample trips
* lower, VOUT's further fall counts against the delay, so the figure errs on the strict side.
.param vout_pgfall=1.61
.csparam vout_pgfall={vout_pgfall}

* The dip starts at 20 us and VIN turns back up at 45 us, at every corner.
.param tback={45u + tret}
.csparam tret={tret}
vin vin 0 pwl(0 3.3 20u 3.3 25u {vdip} 45u {vdip} {tback} 3.3)
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load
iset bench nload {iload/50}
.include load.inc

.param vin_op=3.3
.include op_guess.inc

.control
save vout pg xdut.fb xdut.xloop.xcore.vref
tran 10n 160u 0 50n
let tback = 45u + tret

* overshoot above the settled VOUT, which is taken just before the dip
meas tran vout_settled find v(vout) at=20u
meas tran vout_peak max v(vout) from=20u to=160u
let overshoot = (vout_peak - vout_settled)/vout_settled*100
echo "dip_overshoot_pct = $&overshoot"

* recovery: last time VOUT is more than 1% from its settled value, after VIN is back at 3.3 V
let late = time ge tback
let outside = abs(v(vout) - vout_settled) gt 0.01*vout_settled
let last_out = vecmax(time*outside*late)
let recovery = (last_out - tback)*1e6*(last_out gt tback)
echo "dip_recovery_us = $&recovery"

* restart level: the filtered reference against FB where VIN turns back up, so that the return
* starts from VOUT's own level rather than from a reference left at 1.2 V
meas tran vref_end find v(xdut.xloop.xcore.vref) at=45u
meas tran fb_end find v(xdut.fb) at=45u
let restart = abs(vref_end - fb_end)*1e3
echo "restart_mv = $&restart"

* PG delay: from VOUT falling below PG's falling threshold to PG below 0.4 V, before VIN turns back up
* A dip whose VOUT stays above the threshold prints nothing, and the rows name only dips that cross.
let in_dip = (time ge 20u) * (time le 45u)
let below = in_dip * (v(vout) lt vout_pgfall)
let t_below = vecmin(time + (1 - below))
if t_below lt 1
  let pg_low = (time ge t_below) * (v(pg) lt 0.4)
  let t_pg_low = vecmin(time + (1 - pg_low))
  if t_pg_low lt 1
    let delay = (t_pg_low - t_below)*1e6
    echo "pg_dip_us = $&delay"
  else
    echo "Error: PG never fell below 0.4 V after VOUT fell below $&vout_pgfall V"
  end
end
.endc
.end
