* dawn_rail line: VIN steps from 2.5 to 3.6 V and back with 1 us edges, 40 us apart
.include ../spice/dawn_rail.spice
.param iload=0

* up at 20 us, down at 60 us
vin vin 0 pwl(0 2.5 20u 2.5 21u 3.6 60u 3.6 61u 2.5)
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include pg.inc

* load
iset bench nload {iload/50}
.include load.inc

.param vin_op=2.5
.include op_guess.inc

.control
save vout
tran 10n 100u 0 50n
.include line_measure.inc
.endc
.end
