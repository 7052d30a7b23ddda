* ldo_core: bias, error amplifier, Cc with Rz, reference filter
.global sub!

.subckt ldo_core vin vss vref_in fb gate vout
xbias vin vss nbias start ldo_bias
xfilt vref_in vref start vss ldo_reffilt
xamp vin vss nbias vref fb gate ldo_erramp
xcomp gate vout ldo_comp

* substrate tie, as drawn beside the bias
xtap vss sub! ptap1 r=262.8 w=0.78e-6 l=0.78e-6

* estimated wire loads, removed once the core is extracted
xwire_gate gate vss cparasitic c=60f
xwire_fb fb vss cparasitic c=20f
xwire_vref vref vss cparasitic c=20f
xwire_nbias nbias vss cparasitic c=30f
xwire_vout vout vss cparasitic c=40f
.ends ldo_core
