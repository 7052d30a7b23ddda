* line measures on a run that stops at 50 us, which must print no figure
vout vout 0 pwl(0 1.8 20u 1.8 21u 1.87 24u 1.81 26u 1.8)
.control
tran 10n 50u 0 20n
.include ../../../benches/line_measure.inc
.endc
.end
