* line step measures on v(vout): edges start at 20 us (up) and 60 us (down), each window 40 us long
* A run that stops early would leave a window short and its measures quietly wrong, so it prints no figure.
let stop = time[length(time) - 1]
if stop lt 99.9u
  echo "Error: the run stopped at $&stop s, before the end of the second window"
else

* VOUT's settled value for each edge is taken just before that edge starts
  meas tran settled_up find v(vout) at=20u
  meas tran high_up max v(vout) from=20u to=60u
  meas tran low_up min v(vout) from=20u to=60u
  meas tran settled_down find v(vout) at=60u
  meas tran high_down max v(vout) from=60u to=100u
  meas tran low_down min v(vout) from=60u to=100u
  let step_up = max(high_up - settled_up, settled_up - low_up)*1e3
  let step_down = max(high_down - settled_down, settled_down - low_down)*1e3
  echo "line_up_mv = $&step_up"
  echo "line_down_mv = $&step_down"

* recovery: from the start of each edge to VOUT's last exit from 1% of the value before that edge
  let window_up = (time ge 20u) * (time lt 60u)
  let outside_up = window_up * (abs(v(vout) - settled_up) gt 0.01*settled_up)
  let recovery_up = max(vecmax(time*outside_up) - 20u, 0)*1e6
  let window_down = time ge 60u
  let outside_down = window_down * (abs(v(vout) - settled_down) gt 0.01*settled_down)
  let recovery_down = max(vecmax(time*outside_down) - 60u, 0)*1e6
  let recovery = max(recovery_up, recovery_down)
  echo "line_recovery_up_us = $&recovery_up"
  echo "line_recovery_down_us = $&recovery_down"
  echo "line_recovery_us = $&recovery"
end
