* ldo_core: bias, error amplifier, Cc with Rz, reference filter
.global sub!

.subckt ldo_core vin vss vref_in fb gate vout
xbias vin vss nbias start pbias ldo_bias
xfilt vref_in vref start vss ldo_reffilt
xamp vin vss nbias vref fb gate ldo_erramp
xcomp gate vout ldo_comp

* substrate tie, as drawn around the core
xtap vss sub! ptap1 r=262.8 w=0.78e-6 l=0.78e-6
.ends ldo_core
