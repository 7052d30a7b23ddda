* dawn_rail bias_start: reference current after a VIN ramp from zero, against a copy already running
.param vdd=3.3 tramp=10u
.csparam tramp={tramp}

* substrate tie, as in the core
xtap 0 sub! ptap1 r=262.8 w=0.78e-6 l=0.78e-6

* ramped copy, every node at zero at the operating point
vramp vin_ramp 0 pwl(0 0 {tramp} {vdd})
xramp vin_ramp 0 nbias_ramp start_ramp ldo_bias
vsense_ramp sense_ramp 0 {vdd/2}
xmcopy_ramp sense_ramp nbias_ramp 0 0 sg13_hv_nmos w=50u l=2u ng=5

* copy running from the operating point
vrun vin_run 0 {vdd}
xrun vin_run 0 nbias_run start_run ldo_bias
vsense_run sense_run 0 {vdd/2}
xmcopy_run sense_run nbias_run 0 0 sg13_hv_nmos w=50u l=2u ng=5

.control
save vsense_ramp#branch vsense_run#branch start_ramp
let step = tramp/200
let stop = 3.1*tramp
let sample = 3*tramp
tran $&step $&stop 0 $&step
meas tran current_ramp find i(vsense_ramp) at=$&sample
meas tran current_run find i(vsense_run) at=$&sample
meas tran start_end find v(start_ramp) at=$&sample
let ratio = current_ramp/current_run
echo "start_ratio = $&ratio"
echo "start_v = $&start_end"
.endc
.end
