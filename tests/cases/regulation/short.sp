* regulation measures on a sweep that stops at 1.5 V, which must print no figure
vsweep sweep 0 0
bvout vout 0 v = 1.8
.control
dc vsweep 0 1.5 10m
.include ../../../benches/regulation_measure.inc
.endc
.end
