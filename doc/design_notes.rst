Design notes
============

Each failure met while the design was brought up is kept here with its cause and its fix. All figures are from the schematic. The first three come from plain ngspice decks of the first-cut netlists, run at design time and not kept. The later ones come from `signoff sim` on the committed benches, at the corner named.

Start-up node stuck half high
-----------------------------

The first bias cell had a 10/2 um pull-down on the start node against a 0.5/40 um always-on PMOS pull-up. At the typical corner the pull-up won, start sat at 0.75 V, the reference-filter switch stayed half on and pulled vref down to 0.61 V, so VOUT settled at 0.91 V. The operating point looked valid, with no warning. The pull-down is now 100/2 um, twice the bias unit device, and the pull-up 0.5/50 um (about 1 uA). Start now sits near 15 mV once the reference runs.

Floating substrate node of the rppd resistors
---------------------------------------------

The rppd model has a third (body) terminal. Left on a local node inside each cell, it made the matrix singular and the operating point failed. The body stays on the global substrate net sub!, as the kit's symbol writes it, and ldo_core ties sub! to vss through the kit's ptap1 substrate contact.

Gm1/Cc above gm2/C2 at the fast corner with no load
---------------------------------------------------

The first sizing (600/0.5 um pass device, 100 uA bleed, 11 uA tail) gave Gm1·C2/(Cc·gm2) of 0.99 at the typical corner and 1.16 at the fast corner (85 C) with no load, while the phase margin still read 61 degrees. The pass device at 100 uA is near moderate inversion, so gm2 is only about 1.7 mS, and it falls with temperature while Gm1 (set by the beta multiplier in weak inversion) does not. A narrower crossover was not an option because PSRR at 100 kHz at the slow corner had only 2.5 dB to spare. The pass device became 800/0.4 um (the shortest hv PMOS, 13% more gm2 at the same gate capacitance), the divider units went from 6 to 5.7 kOhm (about 105 uA of bleed) and the tail from 11 to 10 uA. The ratio then read 0.76, 0.60 and 0.90 at the typical, slow and fast corners, with PSRR at 100 kHz of 21.8 dB at the slow corner.

Start-up overshoot at the fast corner
-------------------------------------

With the first bias cell the startup bench read 8.7% overshoot at the fast corner with no load (`signoff sim signoff/dawn_rail.toml startup --corner fast`). The start node is pulled up by the weak PMOS only once VIN passes about 1.1 V, and the injection device and the C_f switch are both hv NMOS with their gates on start, so they turn on at the same voltage. The bias started as soon as start reached about 0.45 V, start fell again within 1 us, and the switch never turned on hard. C_f only went from 1.2 V to 1.14 V, VOUT followed VIN in dropout and peaked at 1.96 V when the loop took over. A diode-connected 1/1 um hv NMOS now sits under the source of the injection device, so injection needs about two thresholds on start while the switch needs one. Start now rises to about 1.3 V and C_f is held near zero until the bias runs. The same runs now read no overshoot at any corner, and settling takes 24 to 34 us.
