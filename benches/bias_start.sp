* dawn_rail bias_start: core VIN current after a VIN ramp from zero, against a core forced on
.include ../spice/ldo_core.spice
.param vdd=3.3 tramp=10u
.csparam tramp={tramp}

* common terminations
* fb sits on VREF and each gate rests through 1 MOhm at the pass device's light-load level, so the
* pair runs near balance, where the amplifier's slew enhancement draws nothing, and no gate is left
* slewing Cc while the reference filter recharges after start-up. Each copy then draws its bias and the
* tail from VIN. The resistor keeps a held-off core's gate pull-up to under 1.5 uA, so a dead core
* still reads as nearly no current.
vref vref_src 0 1.2
vfb fb 0 1.2
vout vout 0 1.8
vtap pg_tap 0 1.32
vpgsupply pgsupply 0 1.8

* ramped copy, every node but the reference input at zero at the operating point
* Its gate's rest level follows the ramp in proportion, so that it never sits above VIN.
vramp vin_ramp 0 pwl(0 0 {tramp} {vdd})
rref_ramp vref_src vref_ramp 10k
xcore_ramp vin_ramp 0 vref_ramp fb pg_tap gate_ramp vout pg_ramp ldo_core
egate_ramp level_ramp 0 vin_ramp 0 {(vdd - 1.3)/vdd}
rgate_ramp gate_ramp level_ramp 1meg
rpg_ramp pgsupply pg_ramp 100k

* forced copy, at VIN from the operating point
vrun vin_run 0 {vdd}
rref_run vref_src vref_run 10k
xcore_run vin_run 0 vref_run fb pg_tap gate_run vout pg_run ldo_core
vgate_run level_run 0 {vdd - 1.3}
rgate_run gate_run level_run 1meg
rpg_run pgsupply pg_run 100k

* The guesses sit near the running state at every corner and are released after the operating point.
* A guess alone can lose to the zero-current state, for example when the operating point falls back to
* a transient from zero at the slow corner, so the copy is also kicked on by 20 uA drawn from pbias for
* the first microsecond. Its running state holds by itself after that, with or without a start-up branch.
.nodeset v(xcore_run.nbias)=0.7 v(xcore_run.pbias)={vdd - 1}
ikick xcore_run.pbias 0 pulse(0 20u 0 10n 10n 1u 1)

.control
save vramp#branch vrun#branch
* The currents are taken 80 to 90 us after the ramp, once the ramped copy's reference filter has
* recharged and its pair is back near balance.
let step = tramp/200
let stop = tramp + 91u
let sample_start = tramp + 80u
let sample_end = tramp + 90u
tran $&step $&stop 0 $&step
meas tran supply_ramp avg i(vramp) from=$&sample_start to=$&sample_end
meas tran supply_run avg i(vrun) from=$&sample_start to=$&sample_end
let current_ramp = -supply_ramp*1e6
let current_run = -supply_run*1e6
let ratio = current_ramp/current_run
echo "start_ratio = $&ratio"
echo "current_ramp_ua = $&current_ramp"
echo "current_run_ua = $&current_run"
.endc
.end
