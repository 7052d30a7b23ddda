* dawn_rail plot_dip: VIN dips from 3.3 V to {vdip} and returns, with PG, written out for the datasheet
.include ../../spice/dawn_rail.spice
.param vdd=3.3 iload=0 vdip=1.6

* as in the dip bench: VIN falls at 20 us in 5 us, stays 20 us and is back at 55 us, from and to vdd,
* which the plot run sets to 3.3 V at every corner
vin vin 0 pwl(0 {vdd} 20u {vdd} 25u {vdip} 45u {vdip} 55u {vdd})
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include ../pg.inc

* load
iset bench nload {iload/50}
.include ../load.inc

.control
save vin vout pg
tran 10n 120u 0 20n

meas tran vout_settled find v(vout) at=20u
meas tran vout_peak max v(vout) from=20u to=120u
let overshoot = (vout_peak - vout_settled)/vout_settled*100
echo "dip_overshoot_pct = $&overshoot"

* waveforms on a 10 ns grid
linearize vin vout pg
set wr_singlescale
set wr_vecnames
wrdata dip.txt vin vout pg
.endc
.end
