* ldo_loop: the regulator with its loop open between fb_div and fb_amp
.include ldo_core.spice

.subckt ldo_loop vin vss vref_in vout fb_div fb_amp pg
xcore vin vss vref_in fb_amp pg_tap gate vout pg ldo_core
xpass vin gate vout ldo_pass
xdiv vout fb_div pg_tap vss ldo_divider
xcout vout vss ldo_cout

* substrate tie of the divider's rppd bodies, which the extracted core does not reach
xtap vss sub! ptap1 r=262.8 w=0.78e-6 l=0.78e-6
.ends ldo_loop
