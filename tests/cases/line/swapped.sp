* line measures with the signs swapped: 30 mV below after the rise, 80 mV above after the fall
* 1% is left at 26.8 us (6.8 us after the rise) and at 63.3 us (3.3 us after the fall)
vout vout 0 pwl(0 1.8 20u 1.8 22u 1.77 30u 1.79 60u 1.8 61u 1.88 64u 1.80 100u 1.8)
.control
tran 10n 100u 0 20n
.include ../../../benches/line_measure.inc
.endc
.end
