* regulation measures on v(vout) over the sweep of benches/regulation.sp
* Points 0 to 110 run VIN up from 2.5 to 3.6 V at no load, 111 to 119 raise the load to 5 mA, and
* 120 to 230 run VIN back down at 5 mA.
let points = length(v(vout))
if points ne 231
  echo "Error: the sweep has $&points points, not 231"
else
  let high = vecmax(v(vout))
  let low = vecmin(v(vout))
  echo "vout_max = $&high"
  echo "vout_min = $&low"

* line from each load's half, load between the halves at the same VIN
  let light = v(vout)[0,110]
  let heavy = v(vout)[230,120]
  let line_light = vecmax(light) - vecmin(light)
  let line_heavy = vecmax(heavy) - vecmin(heavy)
  let line = max(line_light, line_heavy)*1e3
  let load = vecmax(abs(light - heavy))*1e3
  echo "line_mv = $&line"
  echo "load_mv = $&load"
end
