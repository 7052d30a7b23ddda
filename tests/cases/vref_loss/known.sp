* VREF lost at 120 us: vref_in passes 0.85 V at 120.2917 us, PG passes 0.4 V at 120.5556 us (0.264 us
* later), VOUT rises 3 mV before it falls, and returns with a 54 mV peak over 1.8 V (3%)
vref vref 0 pwl(0 1.2 120u 1.2 121u 0 160u 0 161u 1.2)
vpg pg 0 pwl(0 1.8 120.4u 1.8 120.6u 0 200u 0 201u 1.8)
vout vout 0 pwl(0 1.8 120u 1.8 125u 1.803 140u 0.05 162u 0.05 180u 1.854 200u 1.8 300u 1.8)
.control
tran 10n 300u 0 10n
.include ../../../benches/vref_loss_measure.inc
.endc
.end
