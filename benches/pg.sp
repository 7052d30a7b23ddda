* ldo_core PG thresholds against a VOUT ramp through ldo_divider alone, and PG's low level at 1 mA
.include ../spice/ldo_core.spice
.param vdd=3.3 sink=0
.csparam sink={sink}

* The core runs open loop, fb on VREF and the gate held at the pass device's light-load level.
vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref_in 10k
vfb fb 0 1.2
vgate gate 0 {vdd - 1.3}
vout vout 0 1.8

* pg_tap from the divider on a VOUT ramp, 1.5 to 1.75 V and back at 2.5 mV/us, or held at 1.5 V
* PG's delay, with the 1 us of its pull-up, reads about 5 mV of VOUT (0.3%) late on the rise at this
* rate, and about 2 mV on the fall.
vramp veq 0 pwl(0 1.5 20u 1.5 120u 1.75 220u 1.5)
xdiv veq fb_div pg_tap 0 ldo_divider
xtap 0 sub! ptap1 r=262.8 w=0.78e-6 l=0.78e-6
xcore vin 0 vref_in fb pg_tap gate vout pg ldo_core

* PG load: the next stage's 100 kOhm pull-up, or 1.4 kOhm, which draws 1 mA at 0.4 V
.param rpull={sink > 0.5 ? 1.4k : 100k}
vpgsupply pgsupply 0 1.8
rpg pgsupply pg {rpull}
cpg pg 0 10p

.control
save veq pg
if sink gt 0.5
  tran 10n 30u
  meas tran pg_low find v(pg) at=30u
  echo "pg_low_v = $&pg_low"
else
  tran 50n 220u 0 200n
* A PG that is already high where the ramp starts rises below the ramp, so its rising threshold is
* at most the ramp's starting level, and that bound is what is printed.
  meas tran pg_start find v(pg) at=20u
  if pg_start gt 0.9
    echo "PG is high at the ramp's start, 1.5 V"
    let vout_rise = 1.5
    meas tran vout_fall find v(veq) when v(pg)=0.9 fall=1
  else
    meas tran vout_rise find v(veq) when v(pg)=0.9 rise=1
    meas tran vout_fall find v(veq) when v(pg)=0.9 fall=1
  end
  let rise_pct = vout_rise/1.8*100
  let fall_pct = vout_fall/1.8*100
  let hysteresis_pct = rise_pct - fall_pct
  echo "pg_rise_pct = $&rise_pct"
  echo "pg_fall_pct = $&fall_pct"
  echo "pg_hysteresis_pct = $&hysteresis_pct"
end
.endc
.end
