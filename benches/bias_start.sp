* dawn_rail bias_start: core VIN current after a VIN ramp from zero, against a core forced on
.include ../spice/ldo_core.spice
.param vdd=3.3 tramp=10u
.csparam tramp={tramp}

* common terminations
* fb sits 200 mV above VREF, so the whole tail runs through the mirror's diode side and the gate
* rests at VIN. Each copy then draws its bias and the tail from VIN, and no gate is left slewing
* Cc while the reference filter recharges after start-up.
vref vref_src 0 1.2
vfb fb 0 1.4
vout vout 0 1.8
vtap pg_tap 0 1.32
vpgsupply pgsupply 0 1.8

* ramped copy, every node but the reference input at zero at the operating point
vramp vin_ramp 0 pwl(0 0 {tramp} {vdd})
rref_ramp vref_src vref_ramp 10k
xcore_ramp vin_ramp 0 vref_ramp fb pg_tap gate_ramp vout pg_ramp ldo_core
rpg_ramp pgsupply pg_ramp 100k

* forced copy, at VIN from the operating point
vrun vin_run 0 {vdd}
rref_run vref_src vref_run 10k
xcore_run vin_run 0 vref_run fb pg_tap gate_run vout pg_run ldo_core
rpg_run pgsupply pg_run 100k

* The guesses sit near the running state at every corner and are released after the operating point.
* A guess alone can lose to the zero-current state, for example when the operating point falls back to
* a transient from zero at the slow corner, so the copy is also kicked on by 20 uA drawn from pbias for
* the first microsecond. Its running state holds by itself after that, with or without a start-up branch.
.nodeset v(xcore_run.nbias)=0.7 v(xcore_run.pbias)={vdd - 1}
ikick xcore_run.pbias 0 pulse(0 20u 0 10n 10n 1u 1)

.control
save vramp#branch vrun#branch
let step = tramp/200
let stop = 3.1*tramp
let sample_start = 2.9*tramp
let sample_end = 3*tramp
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
