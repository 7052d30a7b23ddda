* ldo_core: bias, hold, error amplifier, Cc with Rz, reference filter, power-good comparator
.global sub!

.subckt ldo_core vin vss vref_in fb pg_tap gate vout pg
xbias vin vss nbias start pbias ldo_bias
xhold vin vss nbias pbias start vref_in gate vout hold absent ldo_hold
xfilt vin vss nbias pbias vref_in vref fb hold gate ldo_reffilt
xamp vin vss nbias vref fb gate ldo_erramp
xcomp gate vout ldo_comp
xpg vin vss nbias vref_in pg_tap hold pg absent ldo_pg

* substrate tie, as drawn around the core
xtap vss sub! ptap1 r=262.8 w=0.78e-6 l=0.78e-6
.ends ldo_core
