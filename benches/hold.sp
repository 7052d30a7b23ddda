* dawn_rail hold: vref_in's loading under hold and in regulation, the regulator with VREF absent, and VREF lost and back
.include ../spice/dawn_rail.spice
.param iload=0 vref_on=1
.csparam vref_on={vref_on}

* VIN ramps to 3.3 V in 10 us. With vref_on, VREF is up from the start, falls at 120 us and
* returns at 160 us; without it VREF stays at 0 V.
vin vin 0 pwl(0 0 10u 3.3)
vref vref_src 0 pwl(0 {1.2*vref_on} 120u {1.2*vref_on} 121u 0 160u 0 161u {1.2*vref_on})
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load
iset bench nload {iload/50}
.include load.inc

.control
save vin vref vref_src vout pg xdut.xloop.xcore.hold
if vref_on gt 0.5
  tran 10n 300u 0 50n
else
  tran 10n 100u 0 50n
end
let hold = v(xdut.xloop.xcore.hold)
let error = abs(v(vref) - v(vref_src))*1e3

if vref_on gt 0.5
* under hold on the ramp, 0.2 us before hold is released
  let released = (hold lt 0.5*v(vin)) * (v(vin) ge 1) * (time lt 100u)
  let t_release = vecmin(time + (1 - released))
  if t_release lt 1
    let t_hold = t_release - 0.2u
    meas tran error_hold find error at=$&t_hold
    meas tran hold_level find hold at=$&t_hold
    meas tran vin_level find v(vin) at=$&t_hold
*   in regulation, under hold with VREF gone, and in regulation again
    meas tran error_run find error at=110u
    meas tran error_off find error at=150u
    meas tran error_back find error at=290u
    let worst = error_hold
    foreach name error_run error_off error_back
      if $name gt worst
        let worst = $name
      end
    end
*   A hold that was not up 0.2 us before its release leaves the first point unmeasured, so no
*   figure is printed then.
    if hold_level lt 0.5*vin_level
      echo "Error: hold was not high 0.2 us before its release"
    else
      echo "vref_in_error_mv = $&worst"
    end
  else
    echo "Error: hold was never released"
  end

* PG delay after VREF is lost, timed from vref_in passing 0.85 V. That is the VREF-present
* detector's quasi-static trip at the slow corner, the highest of the three, so the delay is never
* understated.
  let lost = (time ge 120u) * (v(vref) lt 0.85)
  let t_lost = vecmin(time + (1 - lost))
  if t_lost lt 1
    let pg_low = (time ge t_lost) * (v(pg) lt 0.4)
    let t_pg_low = vecmin(time + (1 - pg_low))
    if t_pg_low lt 1
      let delay = (t_pg_low - t_lost)*1e6
      echo "pg_vref_loss_us = $&delay"
    else
      echo "Error: PG never fell below 0.4 V after vref_in fell below 0.85 V"
    end
  else
    echo "Error: vref_in never fell below 0.85 V"
  end

* VOUT above its value before the loss, until VREF returns
  meas tran vout_before find v(vout) at=120u
  meas tran vout_lost_max max v(vout) from=120u to=160u
  let rise = (vout_lost_max - vout_before)*1e3
  echo "vref_loss_vout_rise_mv = $&rise"

* return: a soft start from near zero, back within 1% of the value before the loss
  meas tran vout_lost_min min v(vout) from=120u to=161u
  let vout_end = v(vout)[length(v(vout)) - 1]
  let vout_return_max = vecmax(v(vout)*(time ge 160u))
  if vout_lost_min gt 0.1*vout_before
    echo "Error: VOUT stayed above 10% of its settled value while VREF was gone"
  else
    if abs(vout_end - vout_before) gt 0.01*vout_before
      echo "Error: VOUT did not return within 1% of its settled value after VREF came back"
    else
      let return_overshoot = (vout_return_max - vout_end)/vout_end*100
      echo "vref_return_overshoot_pct = $&return_overshoot"
    end
  end
else
  let vout_max = vecmax(v(vout))*1e3
  let supplied = v(vin) ge 1.2
  let pg_max = vecmax(v(pg)*supplied)
  echo "no_vref_vout_mv = $&vout_max"
  echo "no_vref_pg_v = $&pg_max"
end
.endc
.end
