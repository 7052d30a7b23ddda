* dawn_rail startup: VIN ramps from 0 to 3.3 V in 10 us with VREF already up
.include ../spice/dawn_rail.spice
.param iload=5m tvref=0
* PG's falling threshold in VOUT, as designed (pg bench, typical corner)
.param vout_pgfall=1.61
.csparam vout_pgfall={vout_pgfall}

* The ramp ends at 3.3 V at every corner, so vdd is not used here.
vin vin 0 pwl(0 0 10u 3.3)

* VREF is up at the operating point, or rises at tvref when tvref is positive
.param vref_start={tvref > 0 ? 0 : 1.2}
.param vref_edge={max(tvref, 1n)}
vref vref_src 0 pwl(0 {vref_start} {vref_edge} {vref_start} {vref_edge + 1u} 1.2)
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load
iset bench nload {iload/50}
.include load.inc

.control
save vin vout pg
* The run starts from the operating point at VIN = 0, so the reference filter is charged.
tran 10n 100u 0 50n

let vfin = v(vout)[length(v(vout)) - 1]
let outside = abs(v(vout) - vfin) gt 0.01*vfin
let settle = vecmax(time*outside)*1e6
let peak = vecmax(v(vout))
let overshoot = (peak - vfin)/vfin*100
echo "settle_us = $&settle"
echo "overshoot_pct = $&overshoot"

* largest fall of VOUT below its running peak
let vout_run = v(vout)
let points = length(vout_run)
let running_peak = vout_run[0]
let fall = 0
let index = 1
while index lt points
  if vout_run[index] gt running_peak
    let running_peak = vout_run[index]
  end
  if running_peak - vout_run[index] gt fall
    let fall = running_peak - vout_run[index]
  end
  let index = index + 1
end
let fall_mv = fall*1e3
echo "monotonic_fall_mv = $&fall_mv"

* PG from VIN 1.2 V until VOUT first passes PG's falling threshold
let supplied = v(vin) ge 1.2
let passed = v(vout) ge vout_pgfall
let t_passed = vecmin(time + (1 - passed))
let window = supplied * (time lt t_passed)
let pg_window = vecmax(v(pg)*window)
echo "pg_startup_v = $&pg_window"
.endc
.end
