* line measures on a known VOUT: 70 mV above after the rise, 50 mV below after the fall
* 1% of 1.8 V is left at 23.6 us (3.6 us after the rise) and at 68.2 us (8.2 us after the fall)
vout vout 0 pwl(0 1.8 20u 1.8 21u 1.87 24u 1.81 26u 1.8 60u 1.8 61u 1.75 70u 1.79 80u 1.8 100u 1.8)
.control
tran 10n 100u 0 20n
.include ../../../benches/line_measure.inc
.endc
.end
