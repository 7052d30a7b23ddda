* ldo_divider alone: ratio against its nominal 2/3 at VOUT 1.8 V
* cells from the sign-off netlist

vout vout 0 1.8
xdiv vout fb pg_tap 0 ldo_divider

* substrate tie of the rppd bodies, as in ldo_loop
xtap 0 sub! ptap1 r=262.8 w=0.78e-6 l=0.78e-6

.control
op
let ratio_error = (v(fb)/v(vout)*1.5 - 1)*100
let bleed = -i(vout)*1e6
echo "ratio_error_pct = $&ratio_error"
echo "bleed_ua = $&bleed"
.endc
.end
