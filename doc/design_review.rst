Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan. Each finding came with a failing case worked by hand from the kit's model cards. A second review of the plan added one more case, a review of the layout and model plan added R10 to R15, a review of the plan for hold, the soft start and power-good added R16 to R20, and a review of the line-transient plan added R21 to R25. The table keeps every case that held, the fix that the design took, and the bench or row that now watches it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PSRR at 100 kHz, slow corner, VIN 2.5 and 3.6 V. The loop gain at 100 kHz was taken as Gm1/(2π·Cc·f) without the divider's β of 2/3, so the loop really crossed near 0.9 MHz and gave about 18 dB against 20 dB.
     - high
     - The loop is sized from the crossover β·Gm1/(2π·Cc) that the FB probe sees. Gm1 is about 115 uS (10 uA tail) and Cc 7.4 pF.
     - Row psrr_100k at every corner. The loop bench prints crossover_hz.
   * - R2
     - A 20/2 um pair at 2.5 uA a side sits near an inversion coefficient of 0.7, so Gm1 came out near 50 uS. With the bias unit device at another inversion level Gm1 also drifts with mobility and temperature.
     - high
     - Pair of 100/2 um at 5 uA a side, weak inversion (gm/Id near 23 /V). The bias unit device (50/2 um at 2.5 uA) runs at the same current density, so Gm1 follows 1/R_B.
     - The loop bench prints gm1_us at every corner.
   * - R3
     - Start-up overshoot with VREF up before VIN. C_f is already charged at the operating point, the gate waits at its floor and VOUT overshoots by 26 to 31% when FB crosses VREF.
     - high
     - An hv NMOS (1/0.6 um) across C_f is held on by the bias start-up node from VIN near 1 V until the reference runs. A diode under the start-up injection device lifts its threshold above that of the switch, so C_f is discharged before the bias runs. The startup bench starts from the operating point at VIN = 0 with VREF up.
     - Rows startup_settle and startup_overshoot at every corner and both loads, and the project rows on a late VREF (tvref = 30 us).
   * - R4
     - An ideal current sink on VOUT pulls the output near -100 V while VIN is low, and the dropout sweep has no solution below about 1.65 V.
     - high
     - Every bench loads VOUT with an hv NMOS sink mirrored 1:50 from a bench current, which falls into triode instead. The dropout sweep stops at 1.7 V.
     - Every bench, seen in the startup and dropout runs at 5 mA.
   * - R5
     - The overshoot taken as the peak during the ramp reads -20% on a clean start, and the ground current taken from i(VIN) reads negative. signoff fails a figure that meets a lone maximum only by being negative.
     - high
     - Overshoot is the peak over the whole run above VOUT at 100 us, so a clean start reads zero. Ground current is printed as -i(VIN).
     - Rows startup_overshoot and ground_current.
   * - R6
     - A shorted Rz as the planted fault. The zero moves to the right half-plane near 45 MHz and the margin only falls from about 70 to 65 degrees, so no row catches it.
     - high
     - The planted fault is cc_to_vss instead, Cc's output plate wired to vss, which removes the pole splitting.
     - Fault cc_to_vss, which must fail phase_margin.
   * - R7
     - Half the pass array as the planted fault still drops out inside 300 mV, and no row holds a dropout figure of the model.
     - high
     - The planted fault is a tenth of the fingers, with a project row model_dropout on the model's own figure.
     - Fault pass_tenth and row model_dropout, both listed as not built yet (the model comes later).
   * - R8
     - Raising Gm1 makes Gm1/Cc < gm2/C2 bind at the fast corner with no load at a 90 uA bleed.
     - medium
     - Bleed of about 105 uA (5.7 kOhm units). See also S1.
     - Project row gm_ratio at 0 mA, every corner.
   * - R9
     - The divider-ratio term of the error budget is nearer 3.6 mV than 2 mV for 2 um wide rppd units.
     - medium
     - Budget 4 mV. The total stays near 18 mV against 36 mV.
     - Rows vout_high and vout_low (40 samples, 3 sigma).
   * - S1
     - Fast corner, 85 C, no load. The pass device at 100 uA is near moderate inversion, so gm2 is about 1.7 mS, not 2.7 mS, and Gm1·C2/(Cc·gm2) comes out above 1 while the margin still reads about 50 degrees. The first sizing (600/0.5 um pass device, 100 uA bleed, 11 uA tail) gave 1.16 in simulation.
     - medium
     - The pass device is 800/0.4 um, the bleed about 105 uA and the tail 10 uA. The signoff run now reads 0.89 at the fast corner and 0.59 at the slow one.
     - Project row gm_ratio (at most 1, at 0 mA, every corner) on the loop bench.
   * - R10
     - Once the core is drawn, the loop bench cannot read Gm1 from a device of the pair, because extraction renumbers the devices, so gm_ratio could not be judged on the extracted core.
     - high
     - The loop bench holds a copy of the core at the loop's operating point with its gate at AC ground and reads Gm1 as the gate current per volt on fb. It agrees with the device lookup within 1% at tt on the schematic.
     - Project rows gm_ratio and rz_gm2 at every corner on the extracted core, and core_gm1 in signoff/ldo_core.toml.
   * - R11
     - A fault that patches a SPICE level or the layout script does not reach the extracted netlist unless its copy is rebuilt, so cc_to_vss would pass with a clean margin.
     - high
     - cc_to_vss and startup_cut patch the layout script and pair_cross too, each with build = "make layout". Each was checked once for its planted reason.
     - Faults cc_to_vss (phase margin 10.6 degrees at fast), startup_cut (start_ratio 1.2e-5 at slow) and pair_cross (LVS of ldo_core).
   * - R12
     - Decks that instantiate ldo_bias or ldo_comp on their own void once the core's leaves are gone, or judge them on the schematic under an extracted label.
     - high
     - No deck names a leaf of the core. bias_start compares two copies of ldo_core by their VIN current, and the loop bench reads Cc and Rz at the core's vout port with the gate at AC ground. The nets that benches probe or set (nbias, pbias, start, vref) are labelled in the core's top cell, and pbias is a port of ldo_bias so that it is a net of the core itself.
     - Rows bias_start, gm_ratio and rz_gm2 on the extracted core at every corner.
   * - R13
     - With the start-up branch cut, both copies in bias_start can sit at zero current and start_ratio reads 1.00 on a dead reference.
     - high
     - The reference copy is forced on by .nodeset on nbias and pbias and by 20 uA drawn from pbias for its first microsecond, since a .nodeset alone lost to the dead state at the slow corner once the start-up branch was cut. The bench prints both currents, and a project row holds the forced copy's current between 8 and 28 uA.
     - Row bias_run_current (10.5 to 21.0 uA) and fault startup_cut, which fails bias_start.
   * - R14
     - The kit draws no N+ layer, so a rule script that reads N+ from nSD finds none, and one that counts any Activ as a tie finds every NMOS at 0 um. Either reads clean on any core.
     - medium
     - scripts/layout_rules.py derives N+ and the ties as the kit's latch-up deck does and prints the number of N+ regions and the worst distance beside the violations. Its tests include an hv NMOS drawn by the kit's generator with a tie at 15 and at 25 um.
     - Rows latchup_violations, latchup_regions (14) and latchup_distance (6.85 um) on the drawn core, and tests/test_layout_rules.py.
   * - R15
     - Every model row is a settled DC figure, so a factor of 2 in Cc, Rz, C2, Gm1 or the VIN coupling passes all of them, while the long records publish settling, overshoot and undershoot from the model. A linear first stage with no tail-current limit, gate swing limits or bias turn-on also regulates from near 0 V on a slow VIN ramp, where the transistors keep VOUT near zero.
     - medium
     - The first stage is a tanh that saturates at the tail current, the gate is held between its measured floor and ceiling, and the bias turns on at a measured VIN, below which the start switch holds C_f at zero. Each parameter comes from a block run at the corner. The model bench also runs the 0.1 to 5 mA load step and the 10 us VIN ramp on the model and on the transistors, replaying the transistors' own VIN and load current into the model.
     - Rows model_undershoot_ratio and model_settle_ratio (0.8 to 1.2 at every corner), and tests/test_model.sh, whose slew, gain, Rz-step and filter checks fail on a factor of 2 in itail, Cc, Rz, C2 or gm1.
   * - R16
     - A hold made of "start or VIN low", with its comparator biased from nbias, could rise no earlier than start, near VIN 1.1 to 1.3 V. Until then the pass gate sits low, VOUT follows VIN to about 0.9 V and then falls back, and at VIN 1.2 V nothing drives the PG device.
     - high
     - Hold is high by default, from capacitive division and device ratios before anything is biased, and falls only when the running bias and the VREF-present comparator release it. It drives a 40/0.4 um pull-up on the gate and a 200/0.45 um VOUT discharge. The PG device's gate is pulled to VIN by default.
     - Rows startup_monotonic and pg_startup at every corner and both loads, pg_startup also with VREF 30 us late.
   * - R17
     - A shunt switch across C_f alone would short R_f to vss under hold and draw 4.6 uA from VREF through its 10 kOhm source, moving every threshold judged against vref_in by about 46 mV.
     - high
     - A series hv PMOS, gated by hold with its well on vref_in, disconnects R_f while the shunt empties C_f, so vref_in carries no DC current under hold or in regulation and no junction conducts from vref_in to VIN while VIN is low.
     - Row vref_in_load (within 1 mV under hold and in regulation).
   * - R18
     - With VREF 30 us late, a VIN comparator reads "VIN good" and PG compares 0 V with 0 V, which leakage decides, so PG can float high for 25 us.
     - high
     - Release of hold needs vref_in above about 0.8 V, judged against an NMOS threshold, and the VREF-present and PG stages read "not good" when their bias is starved.
     - Rows no_vref and no_vref_pg (VREF at 0 V) and pg_startup with VREF 30 us late.
   * - R19
     - A hold that trips on VIN falling at 1.90 V or above makes the dropout row read the hold threshold instead of the pass device, about 200 mV for a centred design and over 300 mV at the window's edge.
     - medium
     - Hold has no VIN threshold of its own. The bias keeps running and hold stays low on the dropout sweep down to the sweep's end at 1.7 V. Shallow dips are handled by the tracking of FB, not by hold. model_dropout leaves hold out.
     - Row hold_margin on the dropout bench at the slow corner, -40 and 85 C.
   * - R20
     - A pull-up strong enough to hold the pass device off during a dip already removes most of the overshoot after a deep dip, so a planted slip in hold alone would pass dip_overshoot.
     - high
     - The planted slip is track_cut, the tracker's output mirror cut off from its pull-down, in the schematic and the layout script alike. It fails dip_overshoot on the shallow dips, where hold stays low and only the tracking acts. pg_cross crosses the PG comparator's inputs the same way.
     - Faults track_cut (dip_overshoot) and pg_cross (pg_rise), each checked once by hand in a patched copy.
   * - R21
     - VIN 3.6 to 2.5 V in 1 us, slow corner, no load. Cc needs about 8 uA out of the gate, but a C_ff on the mirror node can only lower the mirror's 4 to 5 uA, so the mirror cuts off, d1 is left high, and for about 0.5 us nothing pulls the gate up while the reference side still pulls it down. The falling step stays near -500 mV.
     - high
     - C_ff sits on a diode branch of its own with a pull side, so the branch conducts in both directions, and its current is copied nine times into the gate. The slew enhancement adds matched sinks on d1 and on the gate while the mirror runs below a third of its current, and a tail boost above 1.3 times, with pA at balance. The falling step reads 57 to 86 mV on the extracted core.
     - Rows line_step_down and line_step_recovery at every corner, 0 and 5 mA.
   * - R22
     - Every corner. The mirror carries the pair's current and its gm/Id stays below about 30 /V, so a C_ff equal to Cc on d1 puts a doublet at most about twice the crossover, and the crossover falls to 0.75 to 1.08 MHz, which slows the load step.
     - medium
     - The separate branch keeps the doublet out of the loop: one Cc unit copied nine times, with its diode in weak inversion. The crossover stays at 1.1 to 1.9 MHz and the phase margin at 64.7 degrees or more on the extracted core, against the 55 degrees budgeted, and the load step's undershoot at 80.8 mV or less against the 150 mV budgeted.
     - Rows phase_margin, load_undershoot and pg_load_step at every corner, and the crossings table.
   * - R23
     - A 1.8 V dip with a 1 us return, tt, no load. A design that meets it also meets the deeper dips with the reference left at 1.2 V, so dip_overshoot cannot catch track_cut once returns are fast.
     - medium
     - track_cut is judged by track_level, a short row on the restart level of one 1.6 V dip, which sees C_f left charged directly. The feed-forward has its own planted slip, ff_plate (C_ff's lower plate on vin, in the schematic and the layout script), judged by psrr_feedforward.
     - Faults track_cut (track_level) and ff_plate (psrr_feedforward).
   * - R24
     - Load step and line step, every corner. With C_ff on the mirror node the model's first stage would drive the gate directly while the transistors' crossover halves, so the model's undershoot would read about half the transistors'.
     - medium
     - The feed-forward is not on the mirror node, so the crossover is unchanged and the model keeps its first stage. Its rows were rerun on the new amplifier, and the model's undershoot reads 0.90 to 0.91 of the transistors' and its settling 0.83 to 0.87 (extracted core). The model does not carry the feed-forward branch or the slew enhancement yet, so it does not follow a fast line step.
     - Rows model_undershoot_ratio and model_settle_ratio at every corner.
   * - R25
     - Area. A core of 0.08 mm² and a 0.067 mm² output capacitor leave almost nothing of a 0.15 mm² macro for the pass device, the divider, the enable cell and the wiring.
     - medium
     - C_ff is one Cc unit instead of nine. C_f is halved to nine 27.1 um units with R_f doubled to sixteen segments, which keeps the filter's time constant and halves the current drawn from vref_in, and the resistor and MOS rows move down into the room that C_f freed. The core is 71,556 um², inside the 0.072 mm² held for it.
     - The area table, from the drawn GDS.
