* dawn_rail regulation: VOUT over VIN 2.5 to 3.6 V at no load and 5 mA
.include ../spice/dawn_rail.spice
.param vdd=3.3

vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load, 0 and 5 mA from the second sweep (iset 0 and 100 uA)
iset bench nload 0
.include load.inc

.param vin_op=2.5
.include op_guess.inc

.control
save vout
dc vin 2.5 3.6 10m iset 0 100u 100u
let high = vecmax(v(vout))
let low = vecmin(v(vout))
echo "vout_max = $&high"
echo "vout_min = $&low"

* line and load, from the two halves of the sweep
let points = length(v(vout))/2
let light = v(vout)[0,points - 1]
let heavy = v(vout)[points,2*points - 1]
let line_light = vecmax(light) - vecmin(light)
let line_heavy = vecmax(heavy) - vecmin(heavy)
let line = line_light*1e3
if line_heavy > line_light
  let line = line_heavy*1e3
end
let load = vecmax(abs(light - heavy))*1e3
echo "line_mv = $&line"
echo "load_mv = $&load"
.endc
.end
