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

* VREF lost at 120 us and back at 160 us
  .include vref_loss_measure.inc
else
  let vout_max = vecmax(v(vout))*1e3
  let supplied = v(vin) ge 1.2
  let pg_max = vecmax(v(pg)*supplied)
  echo "no_vref_vout_mv = $&vout_max"
  echo "no_vref_pg_v = $&pg_max"
end
.endc
.end
