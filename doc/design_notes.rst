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

Overshoot on the way back from a VIN dip
----------------------------------------

Before hold and the tracking existed, dips of VIN from 3.3 V to 0.8, 1.2 and 1.6 V for 20 us (returning in 10 us, no load) overshot by 14.7, 12.8 and 10.6% at the slow corner on the extracted core. In dropout the loop saturates: FB falls below the filtered reference, the first stage pulls the gate to its floor, and C_f keeps its 1.2 V, because the old start switch closed only while the bias was dead. When VIN came back, the first stage had to slew the gate up by about 2 V through Cc while VIN kept rising. Two mechanisms now handle it. A dip deep enough to stop the bias raises hold, which pulls the gate to VIN, empties C_f and discharges VOUT, so the return is a start from zero. A shallower dip leaves the bias running, and a small comparator in ldo_reffilt pulls C_f down to about FB plus 54 to 79 mV while the loop is saturated, so the return starts from VOUT's own level. The dip bench on the schematic at tt now reads no overshoot after dips to 0, 0.8 and 1.2 V, and 3.9% after 1.6 V at no load.

The hump on the start-up ramp
-----------------------------

The start-up waveform had a hump: VOUT followed VIN to about 0.9 V before the bias ran, fell back when the start switch emptied C_f, then rose with the filter. The first hold cell, high by default and driving a 40/0.4 um pull-up on the gate, took the largest fall below the running peak from about 0.33 to 0.72 V down to 93 mV at no load (startup bench, schematic, tt), still above the 50 mV of startup_monotonic and with no_vref at 92 mV. Two effects remained. Below about 0.6 V of VIN the pull-up cannot supply Cc·dVIN/dt (about 2.45 uA), so the gate lags VIN and the pass device puts a few uA into VOUT, and the current through Cc alone lifts VOUT by about 44 mV through the 18 kOhm divider. Hold now also discharges VOUT through a 200/0.45 um NMOS, and three 25 x 25 um cmim capacitors set hold, hold_n and the release node by capacitive division before any device conducts, so hold is near 0.8·VIN from the first millivolts. The same bench then read 22.4, 19.9 and 28.5 mV at tt, slow and fast, and no_vref 19.4, 14.9 and 24.8 mV.

PG too slow when VIN collapses
------------------------------

The first power-good cell failed pg_dip on the dip to 0 V (25 us against 5 us at tt, 0 and 5 mA) and at the slow corner also on the dip to 0.8 V. VOUT crosses PG's falling threshold when VIN is near 1.64 V, and VIN is below 1 V about 1 us later, after which nothing can hold PG low. The comparator flipped within 0.3 us, but its output stage pulled pg_off up through a PMOS whose gate only got about 0.7 V, against a mirror still pulling down, and the capacitor from pg_off to VIN dragged pg_off down with VIN. The output stage now drives pg_off from a node that swings from vss to VIN, so the pull-up sees all of VIN, and the pull-down only acts through a device gated by nbias. The pair was also made a quarter of its area, so it flips faster. On the schematic PG now falls 0.24 to 0.54 us after the crossing at every dip depth, load and corner.

Operating point without the transient fallback
----------------------------------------------

op_direct runs a plain operating point with ngspice's transient fallback turned off. On the extracted core of the first drawn revision it converged at tt and fast and failed at slow, -40 C, no load. Source stepping stalls near VIN 0.75 V with nbias at about 0.2 V, where the beta multiplier moves from its dead state to its running one; the solution path folds there, and stepping cannot follow a fold. With the new cells it fails at slow, -40 C, 0 and 5 mA on the schematic, and on the extracted core at most points. Three attempts were recorded, each on the slow, -40 C, no-load point first:

1. An always-on 0.5/50 um PMOS from VIN into nbias, so that the dead state no longer exists. The point converged at every corner (VOUT 1.8002 to 1.8049 V, schematic), but the trickle lifted the whole bias and the ground current at tt rose from 123.8 to 132.7 uA, past the locked 130 uA.
2. The diode under the start-up injection device removed, so that injection starts one threshold earlier, now that the C_f switch no longer hangs on start. The 5 mA point converged and the no-load point still failed.
3. A trickle four times weaker (four 0.5/50 um devices in series). The point still failed, and the ground current already rose by 2.5 uA.
4. The new first stage, with the feed-forward branch, the slew enhancement and the tracker switched by the gate's floor, run as it stands. On the schematic core the plain op converged at 11 of the 12 points and failed only at tt, -40 C, no load. On the extracted core it converged at 8 of 12 (1.8014 to 1.8057 V) and failed at all four points of the slow corner (sign-off run of this revision).

op_direct stays in signoff/pending with its best figure. The benches keep the transient fallback, now 100 us long, whose figures agree with the direct points where both exist.

Gate vias of short devices
--------------------------

The first drawing of the second island failed M1.b and M2.b at every short or narrow device. The script's Via1 pad on the gate bar reached 0.12 um past the bar's inner edge, which left 0.09 um to the source and drain strips, and on narrow multi-finger devices the drain and source bars sat 0.17 um from the gate pad. The gate pad now sits 0.12 um outward, and narrow fingers keep their two bars 1 um apart. The tracker's three 1/2 um fb devices and eight 1/2 um pull-down devices are now one 3/2 um and one 8/2 um device in both the schematic and the layout, because 1 um fingers leave no room for two bars.

A single cmim unit
------------------

hold's capacitors are single 25 um cmim units, and the array procedure's tab and strap broke MIM.e and TM1.b there. The generator draws a tab above each top plate of an array, which the script's strap reaches, but none for a single unit, whose plate also ends 0.3 um higher in its box. The tab of a single unit now reaches down onto its plate, and its strap sits 0.3 um higher.

VOUT strap across hold's capacitors
-----------------------------------

The first LVS of the drawn hold cell shorted vin, vss and vout. VOUT still left Cc's bottom plate on a Metal5 bar to the core's right edge, which now crossed the Metal5 plates and verticals of hold's capacitor column. VOUT now rises on Metal5 from inside Cc's plate, left of the column.

Overshoot after a dip to 1.8 V at no load
-----------------------------------------

After a dip to 1.8 V at no load, VOUT overshot by 7.0 to 7.4% (dip bench, schematic, every corner) before the feed-forward, against the 5% of dip_overshoot. At VIN 1.8 V and no load the pass device is in deep triode and VOUT sits at 1.798 V, so FB is only about 1.4 mV below the filtered reference. The tracking cannot see that, since it acts only from 54 mV, and the first stage's gain still winds the gate down to its floor near 0.66 V. When VIN comes back, VOUT follows it until the first stage has slewed the gate up again. At 5 mA the same dip gives 3.6%, and every other depth stays below 5% at both loads. Four attempts were recorded:

1. The tracking alone, which fixed the 1.2 and 1.6 V dips (3.9% at 1.6 V, tt) and left this case at 7.2% at tt.
2. An overshoot clamp, a comparator of FB against the filtered reference with a built-in offset of 28 to 41 mV that drives a PMOS onto the gate. On the schematic the dip read 4.3, 3.8 and 4.7% at tt, slow and fast, but 2 of 10 mismatch seeds at the fast corner read above 5%, and on the extracted core the fast corner read 5.19%. The clamp also pushes the gate past its need, so VOUT fell 3.0 to 4.5% below 1.8 V after its peak, and 7% after the 1.6 V dip at the fast corner.
3. The same clamp with its offset lowered (the dead-zone sink from 19/2 to 15/2 um). The extracted fast corner read 4.44%, but at the slow corner VOUT fell from its 1.879 V peak to 1.506 V within 0.5 us.

4. The new first stage as it stands, whose feed-forward copies C_ff's current into the gate as VIN returns. The dip read 6.0 to 6.2% on the schematic core and 6.3% at the fast corner on the extracted core (dip bench, sign-off run of this revision), against 7.0 to 7.4% before.

A fall to 84% of 1.8 V after a dip is worse than a 7% overshoot, so the clamp is not in the design. dip_overshoot stays in signoff/pending with its best figure, the 6.3% of the design as it stands (fast, no load, dip to 1.8 V), and its other 33 cases are met. A fix would have to stop the first stage winding up while VOUT sits a few mV low in dropout, which neither a threshold on FB nor one on the gate can tell from a heavy load at low VIN.

A core held off in its own configuration
----------------------------------------

The first run of signoff/ldo_core.toml with hold in the core read core_gm1 of 0.68 uS and core_offset of -25 mV at the slow corner. The bench's operating point fell back to ngspice's transient, which signoff/ldo_core.toml left at its default of 10 us, while the regulator's configuration already ran it to 300 us. After 10 us hold had not released the core yet, so C_f was still empty and the first stage sat saturated. signoff/ldo_core.toml now runs the same 300 us fallback, and the slow corner reads 94.8 uS and -0.95 mV (core_gm bench, extracted core).

The restart level after a dip
-----------------------------

dip_restart holds the filtered reference within 150 mV of FB where VIN turns back up. Taken first where VIN came back through 1.8 V, it read 126 mV after the dip to 0.8 V at the slow corner, where hold had released again and the soft start had just begun from zero, which the row is not about. It is now taken where VIN turns back up, on the dips that leave VIN at 1.2 V or above. The tracking holds the reference 55 to 80 mV above FB at 1.6 V and 95 to 124 mV at 1.2 V, where its mirrors have little headroom (dip bench, extracted core, every corner). With the tracking cut (the track_cut fault, by hand at tt) the reference stayed at 1.2 V, 134 to 197 mV above FB at 1.6 V and 401 to 497 mV at 1.2 V.

Gate-source voltages of VIN in the logic-like stages
----------------------------------------------------

The plan keeps every gate-source voltage at or below 3.3 V at VIN 3.6 V in steady state. The inverters of hold, PG's output stage and the open-drain PG device switch between the rails, so in steady state several of them hold a full VIN across gate and source (for example the hold_n inverter's PMOS and the PG device while PG is low), as the bias cell's always-on start-up pull-up already did. This is 0.3 V above the nominal rating of the hv devices at the top of the VIN range. It is not mended here and no row checks it: a clamp would cost either static current or another threshold in series with every default-on path.

`make` in a fresh clone
-----------------------

`make`, the README's first command, stopped in a fresh clone with "layout of ldo_core: there is no file build/gds/ldo_core.gds", because its target built the netlists and the model but not the layout that its benches simulate. With the layout added it stopped once more: at tt alone, line_regulation read 0.156 mV against its 5 mV limit, which signoff took for a figure printed without its unit's prefix. The figure is right, so the regulation bench lists line_mv under as_printed. .ci/run now runs `make` on the clean clone before `make check`.

Line steps with C_ff on the mirror node
---------------------------------------

The first trials put C_ff on the error amplifier's diode node d1, as the plan had it. The mirror runs in strong inversion for low offset, with about 21 uS in both halves at the slow corner, so with C_ff on d1 its pole sat near 450 kHz. With 6, 9 and 11 Cc units on d1, PSRR at 100 kHz read 29.6, 34.1 and 31.6 dB at the slow corner, the phase margin at the fast corner with no load fell to 54.5, 56.7 and 58.3 degrees, and the crossover fell to 0.71 to 1.1 MHz. With 9 units the line step read +94, +107 and +83 mV on the rise and -188, -437 and -134 mV on the fall (tt, slow, fast, no load), and the load step's undershoot rose to 94 to 102 mV. Matched sinks on d1 and on the gate brought the fall at the slow corner to 100 mV, but the rise stayed at 107 mV, held by the pole on d1. A tail boost on the rise made it worse (109 to 111 mV) and latched at the fast corner with more gain. A capacitor from VIN to the gate, one or two units beside C_ff, changed nothing in the step and cost 2 to 3.6 degrees. An ideal current of 7.4 pF times dVIN/dt injected straight into the gate gave steps of 14 to 43 mV, which showed that the speed of the feed-forward path was the bottleneck. All of these ran on the schematic core at the corner named.

C_ff therefore sits on a small diode branch of its own, one Cc unit whose current is copied nine times into the gate, so that nine units of Cc meet nine copies of one unit of C_ff. A class-A branch alone gave +51 to +55 mV on the rise, but -376 mV on the fall at the slow corner, because the diode cuts off when C_ff has to give its charge back. A current clamp on the diode left -226 to -234 mV. The branch now has a pull side, a PMOS from the branch node under a replica bias, whose current a 1:9 NMOS mirror copies onto the gate, so the branch conducts in both directions. Its width was tried at 1, 2 and 4 um, with the falling step at the slow corner reading 112, 96 and 83 mV, and the design's 4 um over a 2 um replica gives 74 mV. The doublet of this branch stays out of the loop, so the phase margin and the crossover are those of the design without it.

Tracking tripped by a fast fall of VIN
--------------------------------------

The tracking of the soft start acted whenever FB sat about 54 mV below the filtered reference, so a 1 us fall of VIN pulled C_f down and left VOUT 1.7% low 9 us later (slow corner, line bench, schematic). The first fix was one NMOS with its gate on the pass gate, shunting the tracker's pull node while the gate is above its floor. It removed the trip, but at the fast corner with no load the 1.6 V dip's overshoot rose from 3.67 to 4.83% and the restart level from 68 to 80 mV: once C_f has been pulled down the tracker needs only about 16 nA of shortfall, and the shunt's leakage at the fast floor (about 0.5 V) is of that size. The tracker's tail is now switched by a floor detector instead, a 0.5/2 um NMOS on the gate against 0.25 uA from pbias. At 1/4 um that detector tripped at 0.79 V at the slow corner, only 60 mV below the lowest gate in regulation (0.85 V at the slow corner, VIN 2.0 V, 5 mA), against 0.655 V at the fast corner, so it is 0.5/2 um now, tripping at 0.75, 0.69 and 0.63 V (slow, tt, fast) over floors of 0.41 to 0.54 V. A replica of the pass device referenced to VIN cannot tell a dip from heavy load at low VIN (VSG at the floor in a 1.6 V dip is about 1.25 V, below the 1.35 V of regulation at 2.2 V and 5 mA), and a pair comparing the gate with the reference would need an offset of a threshold, since the gate in regulation can sit below it. With the detector the lowest filtered reference on the line steps is 1.197 V at every corner, against 1.119 V before, and the fall recovers in 1.74 us at the slow corner, against 13.6 us.

Overshoot after a fast return from a dip
----------------------------------------

dip_fast_return asks for at most 5% overshoot when VIN comes back from a dip to 1.2, 1.6 or 1.8 V in 1 us. With the feed-forward and slew enhancement the design reads, on the schematic core (dip bench with tret = 1 us, each corner):

======================  =======  =======  =======
dip, load               tt       slow     fast
======================  =======  =======  =======
1.2 V, no load          0.04%    0.09%    3.95%
1.6 V, no load          18.7%    19.7%    18.5%
1.8 V, no load          22.5%    22.9%    22.4%
1.2 V, 5 mA             0%       0%       0%
1.6 V, 5 mA             1.3%     1.7%     1.2%
1.8 V, 5 mA             13.1%    14.3%    12.2%
======================  =======  =======  =======

The design before the feed-forward read 24 to 61% at the slow corner. In the hardest case (1.8 V, no load, tt) the loop still regulates during the dip, with about 6 mV across the pass device and the gate at 0.665 V (VSG 1.13 V). When VIN returns at 1.5 V/us, VOUT follows it for the first 50 to 60 ns, the gate reaches its running VSG of about 0.6 V only about 300 ns in, and VOUT peaks at 2.21 V. The slew enhancement's high side senses the mirror through a 1/32 copy with L = 8 um, which charges its node with about 0.1 uA, so it acts only 100 to 150 ns after FB passes the reference. Ideal sources at tt showed the size of the need: 60 to 80 uA into the gate within a few ns of FB passing the reference would meet the row, while 120 uA lifts the gate past VIN and VOUT then falls to 1.56 V. A gate floor held at VIN - 1.1 V changes little, because the no-load 1.8 V dip is not in dropout, and at VIN - 0.9 V the pass device can no longer carry 5 mA. Three attempts were recorded, each run as a copy of the dip bench's own decks with the amplifier's lines changed:

1. A boost driven by how fast VIN rises. A capacitor from VIN into the high side's node (0.2 and 0.5 pF) made the overshoot worse (19.1 / 24.0 / 13.2% at tt for 1.6 V and 1.8 V without load and 1.8 V at 5 mA), because a larger tail pulls the gate further down while FB is still below the reference. An ideal 20 or 40 uA pull-up on the gate while VIN rises faster than 1.2 V/us gave 5.3 / 11.4 / 1.9% and 0.03 / 7.0 / 0%, but VOUT then fell to 1.0 to 1.2 V after the edge at no load and to 0 V at 5 mA.
2. A direct gate boost from a faster high-side sense (0.5/2 um against a 16/2 um reference, the tail boost cut to one finger, and a 40/1 um PMOS pull-up on the gate through a diode mirror). It read 4.8 / 9.5 / 6.4% at tt, 3.1 / 7.9 / 4.3% at slow and 6.1 / 10.0 / 6.6% at fast, but once the boost fired the gate overshot, VOUT fell to 1.53 V (tt) and 1.47 V (slow) after its peak, and the tracking tripped. Twice the boost left the peak unchanged (9.45% at tt) and took VOUT to 1.0 V at 5 mA, so the peak is set by the sense's delay, not by the boost's strength.
3. The same boost with a 160/0.4 um PMOS diode in series, which stops the pull-up near the no-load VSG. It read 7.1 / 11.6 / 6.5% at tt, 6.0 / 10.3 / 4.4% at slow and 8.1 / 11.8 / 6.7% at fast, with VOUT no lower than 1.736 V after the peak and the reference left at 1.200 V. It is not in the design, because at the slow corner the faster sense (L = 2 um) no longer tracks its nbias reference at -40 C, leaves the boost partly on in regulation, and would move the offset and the ground current.

dip_fast_return stays in signoff/pending with the design's figures. A fix needs a detector that fires within about 20 ns of FB passing the reference, input-referred rather than sensing the mirror's current, together with a pull-up that stops at the no-load VSG as in the third attempt.

The falling line step on the extracted core
-------------------------------------------

On the schematic core the falling step read 74 mV at the slow corner with no load, but the first sign-off run on the extracted core read 100.8 mV there, against 90 mV. The feed-forward's pull side runs in weak inversion at under 0.1 uA, so its nodes ff, rep and pull are slow, and in the first channel the ff track lay beside the gate's, which coupled 11.6 fF of the gate's fall into ff. With ff, rep and pull moved beside a supply track the coupling fell to 3.1 fF and the step to 95.8 mV. MFF_PULL at 6 um instead of 4 um (8 um read 80.8 mV) brings it to 86.5 mV (line bench, extracted core, slow, no load). The pull side's idle current rises with it, and the ground current at tt reads 125.6 uA, 1.9 uA above the design without the feed-forward and slew enhancement.

Layout of the feed-forward and the floor detector
-------------------------------------------------

Several builds stopped or failed DRC on the way:

* The via stacks onto the new C_ff and C_f straps were centred on the strap, so their 3 um TopMetal1 pads came within 1.64 um of the top plates (TM1.b). They now sit on the strap's upper edge.
* A d1 wire onto C_ff landed a fraction of a micron from MP2_A's own d1 drop, and since `claim` skipped wires of the same net, it left a Metal5 sliver and notch (M5.a, M5.b). Wires beside the capacitors now keep clear of their own net too.
* A Metal3 strap between the channels crossed a new PMOS device's via stack, which `claim` did not know about (M3.b). `drop` now also claims the Metal3 pad of its stack.
* The new NMOS devices did not fit in the rows, so they have a short row of their own under the first one. Its risers first went up on Metal5 and hit each other and the PMOS row's drops, so they rise on Metal3 and each device slides right until its risers clear the first row's.
* On 1 um multi-finger devices the via pads sat 0.09 um from the gate bars, 68 M1.b errors that also shorted keep and low in LVS. Devices with fingers under 2 um now have no top gate bar, and their drain bar runs over the finger tops.
* VOUT's vertical, which rises from Cc's plate through the row of hold's capacitors up to the second island, hit a drop of that island's NMOS row, and the floor detector and the VREF-loss PG device first pushed the row's drops into its path. VOUT's position search now treats those drops as obstacles, and the new second-island devices sit at the row's end. The second channel needs 22 levels.

CI time
-------

The landing of hold and power-good took 28.6 minutes in CI on 8 cores. Most of it went into ngspice's transient fallback: the extracted core's operating point misses gmin and source stepping at most points, and every such point then ran a 300 us transient before its own analysis. These changes, each checked against the figures it could move, brought it down:

* The benches that start in regulation include benches/op_guess.inc, a `.nodeset` of the running bias, the filtered reference, start and hold. It lets the plain operating point converge at the typical and fast corners (regulation bench, extracted core, from 15 to 3 s a run). At the slow corner it does not, nor with rshunt at 1e10 or with gmin and source stepping switched off (then the transient fallback itself fails), so those points keep the fallback.
* The fallback runs to 100 us instead of 300 us, twenty time constants of the reference filter, in 1 us steps instead of 100 ns. The worst of 40 lowvin samples at -40 C moved by 0.06 mV with the shorter run, and 50 us moved them by about 1 mV, so 100 us stays. The longer steps gave the same regulation and PG figures to the last printed digit in a fifth less time.
* The dip and line benches run with a 50 ns step limit instead of 20 ns, which moved the dip figures by under 0.1% of VOUT and halved their time. The PG threshold ramp runs at 2.5 instead of 1 mV/us, which moves the rising threshold by about 0.3% and the falling one by 0.1%.
* The faults that reran long rows are judged by short ones (track_cut by track_level on one dip, pg_cross by pg_low), the model bench runs its block runs, transistor runs and both simulators side by side, and make check runs the tests side by side and the two configurations side by side.

With these, `.ci/run` in a fresh clone with an empty HOME took 20 min 41 s on 8 cores: `make` 45 s, the tests 33 s, and the two configurations side by side 19 min 23 s (dawn_rail 1163 s, ldo_core 233 s). That was 41 s over the 20-minute aim. The final fresh-clone run, after the last test change, took 18 min 25 s: `make` 42 s, the tests 30 s, dawn_rail 1033 s and ldo_core 209 s side by side. The spec stage of dawn_rail is CPU-bound, and most of what is left is the slow corner's transient fallback in the regulation, lowvin and PG runs, and the model bench, whose runs start late in signoff's order.

A regulation bench that ran VIN up at no load, the load up at 3.6 V and VIN down at 5 mA in one DC sweep of a control voltage, so that each run needed one operating point instead of two, was tried and dropped: in the sign-off run one tt mismatch sample lost its operating point (the transient fallback stopped on too small a step) and the bench was not faster at the slow corner.

Loop and PSRR at the corner crossings
-------------------------------------

The loop and PSRR benches were run once at the four crossings of signoff/crossings/crossings.toml on this revision's extracted core (`signoff sim signoff/crossings/crossings.toml loop psrr` at ss_bcs, ff_wcs, ff_hot_lowvin and ss_cold_highvin). Every row held: the phase margin read 65.5 to 94.6 degrees (lowest at ff_hot_lowvin, no load), above the 55 degrees budgeted for the feed-forward, PSRR at 100 kHz 38.4 to 59.0 dB (psrr_feedforward and psrr_100k), PSRR at DC 54.3 to 71.7 dB, gm_ratio at most 0.83, rz_gm2 at least 4.8 and the DC loop gain at least 62.7 dB. The PSRR benches set VIN themselves, so at a crossing that shares its process, temperature and passives with a locked corner they read the same figures. The full `make crossings` run, which reruns the whole specification at the seven corners and every bench at each crossing, was started and stopped after about 17 minutes for lack of time, so doc/crossings.rst still holds the table of the hold and power-good revision and does not cover the line-transient rows.

bias_start with the slew enhancement
------------------------------------

The first sign-off run with the new amplifier read bias_run_current of 47.2 uA at the fast corner, against its 8 to 28 uA window. The bench held fb 200 mV above VREF so that the whole tail ran through the mirror's diode side, and that is exactly where the slew enhancement's tail boost turns on. With fb on VREF and the gates held by a source at the pass device's light-load level, the ramped copy read 1.72 times the forced one at the slow corner with the 10 us ramp, because its reference filter was still recharging when the currents were taken (at 2.9 to 3 times the ramp time) and its pair was off balance. The currents are now taken 80 to 90 us after the ramp. A stiff gate source also fought hold's gate pull-up in a held-off core, so that with the startup_cut slip the dead copy drew 3.4 mA and the fault was caught for the wrong reason. The gates now rest at that level through 1 MOhm. The rows then read start_ratio 1.000 to 1.0003 and bias_run_current 12.6 to 25.5 uA, and startup_cut leaves the ramped copy at 1.4 to 1.6 uA at the slow corner (start_ratio 0.10 to 0.13), all on the extracted core.

The model's bias turn-on with the dropout tracking
--------------------------------------------------

In the same run the model bench stopped at the fast corner with "the filtered reference never rose through 0.6 V". Its block run for the bias turn-on held fb at 0 V, so the gate sat at its floor, the floor detector enabled the tracker, and the tracker held C_f near FB for the whole ramp. The block run now holds fb at VREF, as the loop does on a start-up, and the fast corner reads a turn-on of 0.90 V with settling 0.83 times that of the transistors (model bench, extracted core).
