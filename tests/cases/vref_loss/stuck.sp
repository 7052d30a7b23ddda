* PG never falls after VREF is lost, which must print an error and no delay
vref vref 0 pwl(0 1.2 120u 1.2 121u 0 160u 0 161u 1.2)
vpg pg 0 1.8
vout vout 0 pwl(0 1.8 120u 1.8 140u 0.05 162u 0.05 200u 1.8 300u 1.8)
.control
tran 10n 300u 0 10n
.include ../../../benches/vref_loss_measure.inc
.endc
.end
