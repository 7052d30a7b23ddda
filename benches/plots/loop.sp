* dawn_rail plot_loop: loop gain and phase through the probe at FB, written out for the datasheet
.include ../../spice/ldo_loop.spice
.param vdd=3.3 iload=5m

vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin 0 vref vout fb_div fb_amp pg ldo_loop
.include ../pg.inc

* probe, closed at DC
* The divider drives it and a MOS gate loads it, so T = -v(fb_div)/v(fb_amp).
vprobe fb_amp fb_div dc 0 ac 1

* load
iset bench nload {iload/50}
.include ../load.inc

.control
save fb_div fb_amp
ac dec 40 0.1 1g
let loopgain = -v(fb_div)/v(fb_amp)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)

set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db phase_deg

meas ac f_cross when gain_db=0 fall=1
meas ac phase_cross find phase_deg at=f_cross
let pm = 180 + phase_cross
echo "pm_deg = $&pm"
.endc
.end
