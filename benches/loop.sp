* dawn_rail loop: loop gain through a probe at FB, with the Miller ratio
.include ../spice/ldo_loop.spice
.param vdd=3.3 iload=5m

vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin 0 vref vout fb_div fb_amp pg ldo_loop
.include pg.inc

* probe, closed at DC
* The divider drives it and a MOS gate loads it, so T = -v(fb_div)/v(fb_amp).
vprobe fb_amp fb_div dc 0 ac 1

* load
iset bench nload {iload/50}
.include load.inc

* core copies at the loop's operating point
* Their fb, gate and vout follow the loop's nodes through VCVSs, so they sit at the loop's DC levels
* and at AC ground while the probe is off. The first copy has an AC drive on fb, the second on vout.
rgm_ref vref_src vref_gm 10k
egm_fb fb_gm_dc 0 fb_amp 0 1
vgm_fb fb_gm fb_gm_dc dc 0 ac 1
egm_gate gate_gm 0 xdut.gate 0 1
egm_out out_gm 0 vout 0 1
egm_tap tap_gm 0 xdut.pg_tap 0 1
xcore_gm vin 0 vref_gm fb_gm tap_gm gate_gm out_gm pg_gm ldo_core
rpg_gm pgsupply pg_gm 100k

rcc_ref vref_src vref_cc 10k
ecc_fb fb_cc 0 fb_amp 0 1
ecc_gate gate_cc 0 xdut.gate 0 1
ecc_out out_cc_dc 0 vout 0 1
vcc_out out_cc out_cc_dc dc 0 ac 1
ecc_tap tap_cc 0 xdut.pg_tap 0 1
xcore_cc vin 0 vref_cc fb_cc tap_cc gate_cc out_cc pg_cc ldo_core
rpg_cc pgsupply pg_cc 100k

* C2 on its own
vcout cout_in 0 dc 0 ac 1
xcout cout_in 0 ldo_cout

.control
save fb_div fb_amp
ac dec 40 0.1 1g
let loopgain = -v(fb_div)/v(fb_amp)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)

meas ac f_cross when gain_db=0 fall=1
meas ac phase_cross find phase_deg at=f_cross

* loop sign and direction
* A loop of the wrong sign starts near 180 degrees, and a probe read the wrong way round (1/T) starts
* below 0 dB. Either way pm stays undefined, so printing it is an ngspice error and the run is void.
let phase_low = phase_deg[0]
let dc_gain = gain_db[0]
if abs(phase_low) < 20 and dc_gain > 0
  let pm = 180 + phase_cross
else
  echo "Error: loop gain at 0.1 Hz is $&dc_gain dB at $&phase_low degrees, not a positive gain above 0 dB"
end
echo "pm_deg = $&pm"
echo "crossover_hz = $&f_cross"
echo "dc_gain_db = $&dc_gain"

* copies, with the loop quiet
alter vprobe acmag = 0
save out_cc fb_gm cout_in egm_gate#branch vcc_out#branch vcout#branch
ac dec 10 100 100meg
let omega = 2*pi*real(frequency)
let gm1_f = real(egm_gate#branch/v(fb_gm))
let gm1_deg = 180/pi*ph(egm_gate#branch/v(fb_gm))
let y_cc = -vcc_out#branch/v(out_cc)
let cc_f = imag(y_cc)/omega
let y_cc_re = real(y_cc)
let y_cc_im = imag(y_cc)
let c2_f = imag(-vcout#branch/v(cout_in))/omega

meas ac gm1 find gm1_f at=1e3
meas ac gm1_phase find gm1_deg at=1e3
meas ac cc find cc_f at=1e3
meas ac c2 find c2_f at=1e3
* Rz is read near 1/(2 pi Rz Cc), where the real part is a good share of |Z|.
meas ac y_rz_re find y_cc_re at=10e6
meas ac y_rz_im find y_cc_im at=10e6

* Gm1 sign
* The pair's output current into the held gate must rise with fb, in phase at 1 kHz.
if abs(gm1_phase) > 10
  echo "Error: first-stage current at 1 kHz is at $&gm1_phase degrees to the fb drive, not near 0"
end

let gm2 = @n.xdut.xpass.xmp.nsg13_hv_pmos[gm]
let gm1_micro = gm1*1e6
let gm2_milli = gm2*1e3
echo "gm1_us = $&gm1_micro"
echo "gm2_ms = $&gm2_milli"

* Miller ratio and Rz
* With nothing on the vout port, as when Cc lands on vss, neither has a finite value. They then
* print as failed, which fails their rows and leaves the loop figures above to be judged.
set ratio_text = failed
set rz_text = failed
set rz_gm2_text = failed
if cc > 0
  let ratio = gm1*c2/(cc*gm2)
  let rz = y_rz_re/(y_rz_re^2 + y_rz_im^2)
  let rz_norm = rz*gm2
  set ratio_text = "$&ratio"
  set rz_text = "$&rz"
  set rz_gm2_text = "$&rz_norm"
end
echo "gm_ratio = $ratio_text"
echo "rz_ohm = $rz_text"
echo "rz_gm2 = $rz_gm2_text"
.endc
.end
