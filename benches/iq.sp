* dawn_rail iq: VIN current at no load, from a settled transient
.include ../spice/dawn_rail.spice
.param vdd=3.3 iload=0

vin vin 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load, fed from its own supply so that none of its current passes through vin
iset bench nload {iload/50}
.include load.inc

.control
save vin#branch
tran 100n 200u
meas tran supply_avg avg i(vin) from=180u to=200u
let ground = -supply_avg*1e6
echo "ignd_ua = $&ground"
.endc
.end
