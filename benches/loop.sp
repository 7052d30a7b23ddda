* dawn_rail loop: loop gain through a probe at FB, with the Miller ratio
.include ../spice/ldo_loop.spice
.param vdd=3.3 iload=5m

vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin 0 vref vout fb_div fb_amp ldo_loop

* probe, closed at DC
* The divider drives it and a MOS gate loads it, so T = -v(fb_div)/v(fb_amp).
vprobe fb_amp fb_div dc 0 ac 1

* load
iset bench nload {iload/50}
.include load.inc

* Cc and C2 on their own
* Each is read from the imaginary part of its impedance, so Rz drops out.
vcomp comp_in 0 dc 0 ac 1
xcomp comp_in 0 ldo_comp
vcout cout_in 0 dc 0 ac 1
xcout cout_in 0 ldo_cout

.control
save fb_div fb_amp comp_in cout_in vcomp#branch vcout#branch
ac dec 40 0.1 1g
* These gm lookups name schematic devices. Once ldo_core is extracted its devices are renumbered,
* so the lookups must then move to a bench run with --schematic.
let gm1 = @n.xdut.xcore.xamp.xmfb.nsg13_hv_nmos[gm]
let gm2 = @n.xdut.xpass.xmp.nsg13_hv_pmos[gm]
let loopgain = -v(fb_div)/v(fb_amp)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
let omega = 2*pi*real(frequency)
let cc_f = -1/(omega*imag(v(comp_in)/(-i(vcomp))))
let c2_f = -1/(omega*imag(v(cout_in)/(-i(vcout))))
let rz_f = real(v(comp_in)/(-i(vcomp)))

* A positive loop gain starts near 0 degrees. Anything else is a sign or probe fault.
let phase_low = phase_deg[0]
if abs(phase_low) > 20
  echo "Error: loop gain phase at 0.1 Hz is $&phase_low degrees, not near 0"
end

meas ac f_cross when gain_db=0 fall=1
meas ac phase_cross find phase_deg at=f_cross
meas ac cc find cc_f at=1e3
meas ac c2 find c2_f at=1e3
meas ac rz find rz_f at=1e3

let pm = 180 + phase_cross
let dc_gain = gain_db[0]
let ratio = gm1*c2/(cc*gm2)
let gm1_micro = gm1*1e6
let gm2_milli = gm2*1e3
let rz_gm2 = rz*gm2
echo "pm_deg = $&pm"
echo "crossover_hz = $&f_cross"
echo "dc_gain_db = $&dc_gain"
echo "gm_ratio = $&ratio"
echo "gm1_us = $&gm1_micro"
echo "gm2_ms = $&gm2_milli"
echo "rz_ohm = $&rz"
echo "rz_gm2 = $&rz_gm2"
.endc
.end
