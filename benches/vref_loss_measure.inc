* measures of VREF lost at 120 us and back at 160 us, on v(vref) (vref_in), v(pg) and v(vout)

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
