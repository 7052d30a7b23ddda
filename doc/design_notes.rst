Design notes
============

Each failure met while the design was brought up is kept here with its cause and its fix. Figures up to the start-up overshoot are from the schematic. The first three come from plain ngspice decks of the first-cut netlists, run at design time and not kept. The later ones come from `signoff sim` on the committed benches, at the corner named.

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

Operating point lost at the slow corner once the bias devices were split
------------------------------------------------------------------------

With the K = 4 partner of the beta multiplier split into its four drawn units (M2_A to M2_D), the dc bench at the slow corner read VOUT of 1.407 V (`signoff sim signoff/dawn_rail.toml dc --corner slow`). Gmin and source stepping both failed, and ngspice fell back to its transient operating point, which stops at 10 us, before C_f has charged (vref was 0.94 V). Swapping the leaves back one at a time showed the split M2 alone to be the trigger. The circuit itself settles at 1.800 V in a 400 us transient. The configuration now sets `rshunt=1e12` (1 TOhm from every node to ground), which lets the nominal points converge, and runs the fallback transient to 300 us, which some mismatch samples still need (lowvin at -40 C read 1.403 V in one sample before it). The same runs now read 1.7998 V at the slow corner and 1.7953 V for the worst lowvin sample.

This is not a cure. On the extracted core, signoff still notes that some operating points of the regulation, lowvin, loop, psrr and load_step benches are found only through that transient (most lowvin samples at -40 C, and loop at 0 mA), and it warns that a node may then be unsettled. At 300 us the transient is far past the reference filter's time constant, and the figures it gives agree with the schematic runs in the table at the end of these notes, but a direct operating point would be cleaner. It is left open for now.

Floating substrate once the core was extracted
----------------------------------------------

The first runs on the extracted core failed their operating point even at the typical corner, with "singular matrix: check node sub!". The extracted core ties its own rppd bodies to vss, so the schematic's ptap1 inside ldo_core no longer reached the divider's rppd bodies, which sit on the global sub! net. ldo_loop now holds its own ptap1 from vss to sub!.

Generator metal under our own bars
----------------------------------

The first layout failed LVS with nearly every net on one. The MOS generator covers each source and drain strip with Via1 and Metal2 by default, so the Metal2 bars that join the drains crossed the source strips' own Metal2. The devices are now generated with `viasrc 0 viadrn 0 viagate 0`, and the script places its own Via1 where a bar meets a strip. A second short came from an instance named m1, which Magic read as the layer alias for Metal1, so `goto m1/D0` left the box where it was and the vias landed elsewhere. Instance names no longer read as layer names.

TopMetal1 straps on the capacitor arrays
----------------------------------------

The generator stops a cmim unit at 30 um, so Cc and C_f are arrays whose top plates end in 1.64 um tabs. A TopMetal1 strap laid on the tabs broke MIM.e (0.6 um to the MIM) and TM1.b (1.64 um space or notch), because the notch between the strap and the plates below it was only 0.85 um. The strap now sits 1.7 um above the plates, and each tab is extended up into it at its own width. The TopVia1 stacks get a 3 um TopMetal1 pad for the 0.42 um enclosure of TV1.d.

Thick-oxide slivers on the tie rings
------------------------------------

The kit's ring procedures draw a contact-wide diffusion, and the thick-oxide marker grown around it came out 0.84 um wide, under TGO.f's 0.86 um. The script draws its own rings with 0.5 um of contact, which gives a 1.18 um band.

A forced reference copy that died at the slow corner
----------------------------------------------------

With the start-up branch cut (the startup_cut fault), the copy in bias_start that .nodeset should hold on read 0.0001 uA at the slow corner, so both copies were dead and start_ratio read 1.04, inside its window. The operating point at the slow corner fell back to ngspice's transient from zero, which drops the .nodeset guesses, and without a start-up branch the zero-current state is where a start from zero ends. Starting the run from .ic values with uic did not help either, since ngspice solves the resistive bias nodes again at the first time point (nbias read 0.11 V, not 0.7 V). The forced copy now also gets 20 uA drawn from pbias during its first microsecond, and then holds its running state by itself. With the fault planted by hand, the forced copy now reads 15.9, 10.5 and 21.0 uA at tt, slow and fast, and start_ratio falls to 1.2e-5 at the slow corner.

What moved between the schematic and the extracted core
--------------------------------------------------------

Each pair of figures below comes from `signoff sim signoff/dawn_rail.toml BENCH --corner C`, with `--schematic` for the first figure (the split leaf schematics, without wire loads) and without it for the second (the core as extracted). Cc grows by about 1% with the capacitance of its wiring, and everything that follows Cc moves with it, by a little.

=========================  ===========  ===========  ===========
Figure                     tt           slow         fast
=========================  ===========  ===========  ===========
Cc (pF)                    7.39 / 7.47  8.13 / 8.21  6.66 / 6.74
crossover at 0 mA (MHz)    1.383/1.375  1.105/1.100  1.645/1.634
phase margin, 0 mA (deg)   70.0 / 69.7  74.7 / 74.5  66.3 / 65.9
PSRR at 100 kHz (dB)       23.36/23.29  21.70/21.64  25.04/24.97
start-up settling (us)     29.2 / 29.6  34.2 / 34.5  24.5 / 24.9
load undershoot (mV)       72.0 / 73.0  76.7 / 77.7  70.1 / 71.2
=========================  ===========  ===========  ===========

PSRR is the lowest of its four cases at each corner (5 mA, VIN 2.5 V), and settling is taken at 0 mA. Gm1 read at the core's ports agrees within 0.01% between the two. Nothing that extraction moved needed a repair.

A planted slip that crashed the parameter script
------------------------------------------------

The first check of pass_tenth (the pass array at a tenth of its fingers, `signoff sim signoff/dawn_rail.toml model --corner slow --at temp=-40,85` in a patched copy) never reached the model. scripts/model_params.py stopped because the pass table gave 9.1 mA at full drive, below a sanity floor of 10 mA, and because 5 mA lay outside the table at the bias VSD. A crash is no catch, so those limits were the wrong kind of check. They judged the design, where they should only catch a broken measurement. The floor is now 1 uA (a device that never turned on), the capacitance ranges are wide enough for a tenth of the device, and a check current beyond the table is noted rather than raised. The VSG grid also runs to 3.6 V now, since the gate floor of about 0.2 V puts VSG above the old 2.6 V end at high VIN. The same copy then read a model dropout of 695.6 mV at -40 C and 790.1 mV at 85 C, which fails model_dropout for the planted reason.

Model undershoot against an ideal load step
-------------------------------------------

The first model bench stepped an ideal 0.1 to 5 mA current into the model, while the transistors' bench load is the 1:50 NMOS mirror, which sinks about 5.17 mA at its 5 mA setting and has its own edge. At tt the model read 65.4 mV of undershoot against 73.0 mV, a ratio of 0.90 beside a floor of 0.8. The bench now reads the mirror's drain current and VIN from the transistor run through a 0 V sense source and replays both into the model, so the two see the same stimulus. The ratio went to 0.946 at tt and lies between 0.937 and 0.968 over the corners. The VIN ramp is replayed the same way, which also gives the model the mirror's small current while VOUT is still near zero.

Breakpoints a hair past the model's last sample
-----------------------------------------------

The first model sweep stopped with "time 0.001285 s lies outside the waveform". The hold ends were sums of floating-point steps and came out about 1e-19 s past the breakpoint that the model had written as its last line. Breakpoint times are now rounded to 1 ps, and the waveform lookup accepts a time within 1 ps of either end.

Icarus 12 and the model's testbench
-----------------------------------

The testbench reads its parameter and stimulus files line by line into SystemVerilog strings. Icarus Verilog 12 cannot take $fgets into a string, so it fails to build the testbench, while Icarus 13 runs it and gives the same CSV as Verilator to the last digit. scripts/check_env.sh now stops with a message when iverilog is older than 13.

Relative paths in the record script
-----------------------------------

The first `make records` ran the model bench at all three corners and then stopped in scripts/model_records.py with "No such file or directory: 'build/records/tt/records/verilator/Vtb_dawn_rail'". The script passed relative paths to the model, which runs in its own output folder, so neither the binary nor the parameter file was found from there. The model bench never showed it, because signoff gives it an absolute run folder. Every path that reaches the model is now made absolute first.

Model errors read as a missing unit prefix
------------------------------------------

signoff refused the first vout_error_icarus_mv and vout_error_verilator_mv of 0.0215 mV, because a figure so far below its 3 mV limit looked like a value printed in volts. The figure is right, so the model bench lists both under as_printed.
