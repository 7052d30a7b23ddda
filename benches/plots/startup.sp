* dawn_rail plot_startup: VIN ramps from 0 to 3.3 V in 10 us with VREF already up, written out for the datasheet
.include ../../spice/dawn_rail.spice
.param vdd=3.3 iload=5m tvref=0

* The ramp ends at vdd, which the plot run sets to 3.3 V at every corner, as the startup bench ramps.
vin vin 0 pwl(0 0 10u {vdd})

* VREF is up at the operating point, or rises at tvref when tvref is positive
.param vref_start={tvref > 0 ? 0 : 1.2}
.param vref_edge={max(tvref, 1n)}
vref vref_src 0 pwl(0 {vref_start} {vref_edge} {vref_start} {vref_edge + 1u} 1.2)
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include ../pg.inc

* load
iset bench nload {iload/50}
.include ../load.inc

.control
save vin vout
* The run starts from the operating point at VIN = 0, so the reference filter is charged.
tran 10n 100u 0 50n

let vfin = v(vout)[length(v(vout)) - 1]
let outside = abs(v(vout) - vfin) gt 0.01*vfin
let settle = vecmax(time*outside)*1e6
echo "settle_us = $&settle"

* waveforms on a 10 ns grid
linearize vin vout
set wr_singlescale
set wr_vecnames
wrdata startup.txt vin vout
.endc
.end
