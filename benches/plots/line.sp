* dawn_rail plot_line: VOUT for VIN steps from 2.5 to 3.6 V and back with 1 us edges, written out for the datasheet
.include ../../spice/dawn_rail.spice
.param iload=0

* as in the line bench: up at 20 us, down at 60 us, the same at every corner, so the corner's own VIN
* is only recorded
.csparam corner_vdd={vdd}
vin vin 0 pwl(0 2.5 20u 2.5 21u 3.6 60u 3.6 61u 2.5)
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 pg dawn_rail
.include ../pg.inc

* load
iset bench nload {iload/50}
.include ../load.inc

.param vin_op=2.5
.include ../op_guess.inc

.control
save vin vout
tran 10n 100u 0 20n
.include ../line_measure.inc
let step = max(step_up, step_down)
echo "line_step_mv = $&step"

* waveforms on a 10 ns grid
linearize vout vin
set wr_singlescale
set wr_vecnames
wrdata line.txt vout vin
.endc
.end
