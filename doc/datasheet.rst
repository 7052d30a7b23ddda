dawn-rail datasheet
===================

dawn-rail is a capless 1.8 V low-dropout regulator for the analog and I/O rail of a power-management chip, on IHP SG13G2 with sg13_hv devices. It takes VIN from 2.2 to 3.6 V and a 1.2 V reference, and delivers 0 to 5 mA into 100 pF of on-chip cap_cmim. Dropout at 5 mA is 106.9 mV in the worst case (slow corner, 85 C, extracted core, from the sign-off run of this revision named below) against the 300 mV that the specification allows. There is no trim and no logic, so every figure below is untrimmed.

The loop has two stages. The error amplifier (an hv NMOS pair with a PMOS mirror load and an NMOS tail) drives the gate of a PMOS common-source pass device, and a Miller capacitor Cc in series with an rppd nulling resistor Rz runs from that gate to VOUT. An rppd divider with R1:R2 = 1:2 closes the loop, and its bleed of about 106 uA (divider bench, schematic, tt) sets gm2 at no load. A beta-multiplier reference with a start-up branch biases the amplifier, and an RC filter on the reference input gives a soft start that settles in 27 to 38 us (row startup_settle, extracted core). Hold, high by default, keeps the pass device off, C_f empty and VOUT discharged until the bias runs and VREF is present, so VOUT cannot overshoot when VREF is already up as VIN rises. A power-good output reports VOUT above about 92% of 1.8 V. A ripple feed-forward and slew enhancement in the error amplifier keep VOUT within 90 mV through 1 us line steps, and lift PSRR at 100 kHz above 38 dB.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - vin
     - supply
     - input supply, 2.2 to 3.6 V
   * - vref
     - analog input
     - 1.2 V reference. The benches feed it through 10 kOhm, and the on-chip filter draws no DC current under hold or in regulation.
   * - vout
     - analog output
     - regulated 1.8 V, 0 to 5 mA. The 100 pF output capacitor is on chip, and no external capacitor is needed. The phase margin is specified with the 100 pF on chip as the only capacitance on vout, and capacitance added there lowers it.
   * - pg
     - open-drain output
     - power-good, released (high through the next stage's pull-up) once VOUT passes about 92% of 1.8 V, and pulled low again below about 89.5%. It is held low from VIN of about 1.2 V up whenever VOUT is low, hold is high or VREF is missing, falls within about 0.35 us when VREF is lost, and sinks 1 mA at no more than 0.11 V. Every bench pulls it up through 100 kOhm to 1.8 V with 10 pF.
   * - vss
     - ground
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VIN
     - 2.5 to 3.6 V for the ±2% VOUT rows, down to 2.2 V for the ±3% rows
   * - VREF
     - 1.2 V through a real source impedance (10 kOhm in every bench)
   * - load current
     - 0 to 5 mA
   * - temperature
     - -40 to 85 C

Every figure is simulated at three corners. tt is typical MOS and passives at 3.3 V and 27 C. slow is ss MOS with wcs passives at 2.2 V and -40 C, which sets the headroom. fast is ff MOS with bcs passives at 3.6 V and 85 C, which sets the stability. Rows that ask for both temperature ends also run their corner at the other one. Mismatch rows use a fixed-seed run of 40 samples.

Electrical characteristics
--------------------------

The table below holds every row of the specification and every row that the project adds, each with its limit, the least and greatest figure over the corners, the corner where it is worst, and its source. It comes from ``signoff run signoff/dawn_rail.toml`` and ``signoff run signoff/ldo_core.toml`` on this revision. The verdict of the first is SIGNOFF OPEN, because its three misses (dip_overshoot, dip_fast_return and op_direct) are on the pending list, and that of the second SIGNOFF PASS. Source E is the core (bias, hold, error amplifier, Cc with Rz, the reference filter with its switches and tracking, and power-good) extracted from its drawn layout, with the pass device, divider and output capacitor as schematics. S is a schematic figure, M a figure of the real-number model and L one of the drawn geometry. The two stretch rows (undershoot and noise) are printed and gate nothing, and both are met.

.. include:: tables/electrical.rst

A few rows need a word. The phase margin is lowest at the fast corner with no load (64.7 degrees), where gm2 is smallest, and PSRR at 100 kHz is lowest at the slow corner with no load and VIN 2.5 V (38.4 dB against 20 dB), because the crossover is lowest there. PSRR at DC is lowest at the fast corner, no load and VIN 3.6 V (54.3 dB against 50 dB): the feed-forward's copy into the gate moves a little with VIN through its output resistance, which also raised line regulation from about 0.2 to about 1 mV. The bench load is an hv NMOS sink mirrored 1:50 from a bench current, and at its 5 mA setting it sinks about 5.17 mA, so the 5 mA rows run slightly above their load. At the slow corner the extracted core's operating point is found only through ngspice's transient fallback, which the configuration runs to 100 us. The design notes give the details.

The corner table gives each row of the specification at each corner, from the same run.

.. include:: tables/corners.rst

Hold, soft start and power-good
-------------------------------

Three small blocks in the core keep VOUT sane outside regulation.

Hold (ldo_hold) is high by default. Three single cmim units set hold, its complement and the release node by capacitive division before any device conducts, and the inverters' device ratios keep them there, so hold follows VIN from the first hundreds of millivolts without any bias. While hold is high, a 40/0.4 um PMOS pulls the pass gate to VIN, a 200/0.45 um NMOS discharges VOUT, a shunt switch empties C_f while a series switch disconnects R_f from vref_in, and PG is pulled low. Hold falls only when the running bias (start low, its mirrors conducting) and a VREF-present comparator release it together. That comparator is an NMOS with its gate on vref_in against a bias current, so it trips at about 0.75 to 0.86 V of vref_in (design runs, schematic) on a threshold that does not come from VREF. Hold has no VIN threshold of its own, and on the dropout sweep it stays low down to the sweep's end at 1.7 V (row hold_margin), so the dropout row keeps measuring the pass device.

The series switch is an hv PMOS whose well sits on vref_in, so vref_in draws no DC current under hold, and none in regulation (row vref_in_load, at most 0.22 mV of error against the 1 mV allowed). While hold is released and the loop sits in dropout, as in a brown-out below the operating range, the tracking holds C_f below vref_in, and a DC current flows from vref through R_f.

The soft start is the RC filter on the reference (R_f of sixteen 60 um rppd segments and C_f of nine cmim units), with a tracking comparator in ldo_reffilt. While the loop is saturated in dropout, FB falls below the filtered reference, and once it is 54 to 79 mV below (design runs, schematic, over the corners), the comparator pulls C_f down to that distance above FB. A 0.5/2 um NMOS on the pass gate against 0.25 uA from pbias switches the comparator's tail, so it runs only while the gate sits at its floor (the detector trips at 0.63 to 0.75 V of gate over floors of 0.41 to 0.54 V, design runs, schematic), and a fast line step in regulation never moves C_f. When VIN returns, the first stage is nearly balanced, and the reference climbs from VOUT's own level through R_f and C_f. A dip that stops the bias raises hold instead, and the return is then a start from zero. Note that a start from zero is soft only from about 1 V of VOUT up: below that the pair's inputs sit under its common-mode range, so VOUT first rises within about a microsecond to near 1 V and then follows the filter, as the start-up plot shows. The dip bench runs VIN from 3.3 V down to 0, 0.8, 1.2, 1.6, 1.8 and 2.0 V in 5 us, holds 20 us and returns in 10 us, at 0 and 5 mA. Row dip_restart holds the filtered reference within 150 mV of FB where VIN turns back up from a dip that leaves it at 1.2 V or above, and it reads at most 91.4 mV (dip bench, extracted core, every corner), where a reference left at 1.2 V would sit 135 to 500 mV above. Every dip meets its 5% overshoot limit except the dip to 1.8 V at no load (6.3% at the fast corner, 7.4% before the feed-forward): there VOUT sits only a few mV low, the tracking cannot see it, and the first stage winds the gate down to its floor. The design notes record four attempts at it, and the row stays on the pending list.

.. image:: plots/dip.png
   :alt: VOUT, VIN and PG through a VIN dip to 1.6 V for 20 us at the three corners, no load

The power-good comparator (ldo_pg) compares the divider's tap, 11/15 of VOUT, with the unfiltered vref_in, so it does not read good while the soft start still holds FB on a low reference. Cross-coupled PMOS loads give it about 2.5% of 1.8 V of hysteresis. Its output stage drives the gate of the open-drain NMOS from a node that swings between vss and VIN, and a weak always-on pull-up with a capacitor to VIN holds that gate at VIN by default, so PG sinks from VIN of about 1.2 V up, also when the bias is dead. PG falls within about 1.2 us of VOUT crossing its falling threshold in every dip (row pg_dip), and it stays high through the 0.1 to 5 mA load step with 1 us edges (row pg_load_step). Because the comparator judges the tap against vref_in, a lost VREF would read as good until hold rises about 6 us later, so a 2/0.5 um NMOS driven by the VREF-present comparator pulls pg low directly. PG falls 0.33 to 0.35 us after vref_in passes 0.85 V (row pg_vref_loss, extracted core), VOUT never rises while VREF is gone (row vref_loss_vout), and the return when VREF comes back is a soft start without overshoot (row vref_return_overshoot).

Line transients
---------------

Below the crossover the gate has to follow VIN while Cc ties it to a quiet VOUT, so on a VIN edge something must supply Cc·dVIN/dt into the gate, about 8 uA at 1.1 V/us. Without help the first stage supplies it through an input error, which is why PSRR at 100 kHz used to equal the loop gain (21.6 dB at the slow corner) and a 1 us line step moved VOUT by +216 and -511 mV there.

The ripple feed-forward (in ldo_erramp) supplies that current instead. C_ff, one unit of Cc's own 23.35 um cmim, sits on a PMOS diode of its own, which follows VIN in weak inversion at about 0.14 uA. On a rising VIN the diode carries C_ff's charging current, and a 1:9 copy (MFF_COPY) puts nine times that current into the gate, against the nine units of Cc. On a falling VIN a pull side takes C_ff's current back: MFF_PULL, biased from a replica so that it idles near 0.1 uA, conducts as the diode cuts off, and a 1:9 NMOS mirror pulls the same share out of the gate. The branch sits outside the loop, so its doublet does not touch the crossover, which stays at 1.1 to 1.9 MHz. Both capacitors are cmim of the same unit and orientation, so the ratio holds over the capacitor corners. An earlier version on the mirror's diode node d1 was slower (the mirror's pole lies near 450 kHz at the slow corner) and took the phase margin to 55 to 58 degrees, as the design notes describe.

Slew enhancement helps the first stage when it is far from balance, in both directions. A 1/16 copy of the mirror compared with an nbias reference turns on matched sinks on d1 and on the gate (MKEEP_D1, MKEEP_GATE) and a tail boost once the mirror runs below about a third of its current, so the mirror keeps conducting on a falling VIN. A 1/32 copy turns on a further tail boost above about 1.3 times the mirror's current, with a loop gain of at most 0.75 so that it cannot latch. At balance both draw pA. The feed-forward and slew enhancement together add 1.9 uA at tt (ground current 125.6 uA against 130 uA).

The line bench steps VIN from 2.5 to 3.6 V and back with 1 us edges, 40 us apart. On the extracted core VOUT moves by at most 76.0 mV on the rise and 86.5 mV on the fall (slow corner, no load), against 90 mV, and it is back within 1% 1.6 us after the edge at worst (rows line_step_up, line_step_down and line_step_recovery). PSRR at 100 kHz is at least 38.4 dB at VIN 2.5 and 3.6 V, 0 and 5 mA (row psrr_feedforward), and the undershoot of the 0.1 to 5 mA load step with 1 us edges is at most 80.8 mV, with PG high throughout. Faster load edges give a deeper undershoot.

One large-signal case is still open. When VIN comes back from a dip in 1 us instead of 10 us, VOUT overshoots by up to 23.5% after the dip to 1.8 V at no load (tt), and by 19.6 to 21.8% after the dip to 1.6 V, against 5% (row dip_fast_return). The dip to 1.2 V and every dip at 5 mA except the 1.8 V one (12.9 to 14.9%) are met. The gate has to rise by about 0.5 V within a few hundred ns of VIN turning up, and the slew enhancement, which senses the mirror's current, acts only 100 to 150 ns after FB passes the reference. The design notes record three attempts, and the row stays on the pending list with its figure.

.. image:: plots/line_step.png
   :alt: VOUT for VIN steps from 2.5 to 3.6 V and back with 1 us edges at the three corners, no load

.. image:: plots/psrr.png
   :alt: PSRR against frequency at the three corners, VIN 2.5 V, no load

Error budget
------------

VOUT is 1.5 times the voltage at which the first stage nulls its output current, so every error at FB counts 1.5 times at VOUT. We budget six terms, each tied to one row of the same sign-off run:

- the input offset of the pair and mirror, with the systematic part, from a 40-sample run of the extracted ldo_core alone (bench core_gm, gate held 1.3 V below VIN),
- the divider ratio from a 40-sample run of ldo_divider alone at VOUT 1.8 V,
- the finite loop gain from the DC gain of the loop-break probe, as 1.8 V over that gain,
- line and load regulation from the regulation sweep (VIN 2.5 to 3.6 V at 0 and 5 mA),
- temperature as the spread of VOUT at -40, 27 and 85 C at the typical corner.

.. include:: tables/budget.rst

The offset, the divider ratio and the load dominate, at about 6, 4 and 3 mV of VOUT. Note that the loop-gain term overlaps with the line and load terms, since both come from the same finite gain, so the linear sum counts part of it twice. The 40-sample regulation runs land between the root-sum-square and the linear sum, and the worst of them (13.3 mV above 1.8 V at the fast corner) uses about a third of the ±36 mV that the specification allows. The feed-forward's 1.2 uA copy into the gate and its return sinks raised VOUT by about 1 mV and made it move a little with VIN and the load, which is why the line and load terms grew in this revision.

Area
----

.. include:: tables/area.rst

.. image:: plots/layout.png
   :alt: drawn core ldo_core from build/gds/ldo_core.gds

The drawn core holds the C_f (3 x 3 units), C_ff (one unit) and Cc (3 x 3 units) arrays side by side at the bottom, with a column of rppd segments right of Cc and a row of hold's and PG's single cmim units above C_ff and Cc. Above them come a short NMOS row with the feed-forward and slew devices, the main NMOS row in its substrate-tie ring, the PMOS row in its NWell with a second tier for the feed-forward's PMOS devices, and a second island with hold, the reference filter's switches, tracking and floor detector, and power-good, with its own channel. The input pair and the mirror are each laid out ABBA with dummies, as is the PG comparator's pair, the beta multiplier's unit device sits between two pairs of its K = 4 partner, C_ff sits beside Cc in the same unit and orientation, and the feed-forward's nodes keep off the gate's track. Halving C_f (sixteen units of 28.75 um became nine of 27.1 um) with R_f doubled kept the filter's time constant and paid for the new devices, so the core grew from 68,239 to 71,556 um², inside the 0.072 mm² budgeted for this step and still past the 0.06 mm² that the plan first gave the core with hold and PG.

Real-number model
-----------------

model/dawn_rail.sv is a real-number SystemVerilog model that runs in Icarus Verilog 13 and Verilator 5 with a fixed step of 2 ns. The reference filter charges C_f through the source and filter resistance, and holds it at zero while VIN is below the bias turn-on. The first stage delivers itail·tanh(gm1·(FB − VREF − vos)/itail) into the gate node, where vos is a table over the gate level and VIN. The slope of vos against the gate level stands for the first stage's output resistance. The gate stays between its measured floor and ceiling, and it sees the core's own capacitance, the pass device's gate capacitances to VIN and VOUT, and the Rz + Cc branch. The pass device is its measured I-V table, which covers saturation and the on-resistance in dropout alike. The output node holds C2, the bleed of the divider and the load. Each step solves the gate and output nodes as one linearly implicit system, which stays stable with the few-nanosecond Rz branch.

Its parameters come from block runs at the same corner inside the model bench (scripts/model_params.py), never from the closed-loop runs that it is compared with. The core is the extracted one.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - gm1, itail, vos table, gate floor and ceiling
     - ldo_core alone, gate held or loaded only by ldo_pass, FB swept about VREF at every VIN from 1.8 to 3.6 V in 0.1 V steps
   * - vin_on
     - ldo_core alone, VIN ramped from 0 to 3.3 V in 1 ms, where the start node falls below half of VIN
   * - Cc, Rz, the core's gate capacitance
     - impedance into ldo_core's vout port with the gate at AC ground, and into its gate port with vout at AC ground
   * - R_F, C_f
     - impedance into ldo_core's vref_in port, bias running
   * - pass I-V, gate capacitances
     - ldo_pass alone, VSG and VSD each swept from 0 to 3.6 V in 20 mV steps, and AC at 1 mA
   * - divider ratio and resistance, C2
     - ldo_divider and ldo_cout alone

.. include:: tables/model.rst

The model bench (``python3 scripts/model_bench.py``, bench model of signoff/dawn_rail.toml) runs the model in both simulators and the regulator on transistors over VIN 2.5 to 3.6 V in 0.1 V steps at 0, 2.5 and 5 mA. Each model point is read at the end of a 30 us hold, after a check that it moved less than 0.05 mV over the last 5 us. The model's settled VOUT stays within 0.18 mV of the transistors at every corner (rows model_icarus and model_verilator), and the two simulators agree to the last printed digit. The model's own dropout at 5 mA, found as the dropout bench finds it on a VIN ramp from 3.3 to 1.7 V, is 85.3 mV at -40 C and 107.3 mV at 85 C at the slow corner, against 82.6 and 106.9 mV on the transistors.

The same bench runs the 0.1 to 5 mA load step and the 10 us VIN ramp on the transistors, and replays their VIN and load current into the model. The model's undershoot is 0.90 to 0.91 times that of the transistors, and its settling time after the ramp 0.83 to 0.87 times. Both ratios are held between 0.8 and 1.2 by project rows, since the long records below rest on them. The feed-forward branch sits outside the loop, so the crossover that the model's first stage reproduces did not move with it, and the model keeps its single gate node. Its block run for the bias turn-on holds FB at VREF, as the loop does on a start-up, because with FB at zero the dropout tracking now holds C_f down for the whole ramp.

Long records
~~~~~~~~~~~~

The records that are too long for CI run on the model with ``make records``, which first runs the model bench at each corner for its parameters. The VIN ramp goes from 0 to 3.3 V in 10 ms at 5 mA, and the load sequence has 120 steps with 1 us edges, each held 20 us. It starts with full 0.1 to 5 mA steps, and the later levels are drawn between those ends with a fixed seed.

.. include:: records.rst

Every record meets the figures of the specification that it can be held to, from ``make records`` on the revision before hold, the soft start and power-good came into the core (model, Verilator). The records were not run again on this revision. The slow ramp brings VOUT within 1% of its final value once VIN passes about 1.87 V, with under 0.01% of overshoot, the worst undershoot over the 120 load steps is 72.4 mV at the slow corner, and every settled level lies between 1.7998 and 1.8030 V.

Curves
------

Every curve below is drawn by scripts/plots.py (``make plots``) from the plot benches of signoff/plots/plots.toml, on the core extracted from its layout. Each title names its bench and corners.

.. image:: plots/loop_gain.png
   :alt: loop gain and phase at the three corners, 0 and 5 mA

.. image:: plots/startup.png
   :alt: VOUT during a 0 to 3.3 V VIN ramp in 10 us at the three corners

.. image:: plots/dropout.png
   :alt: VOUT against VIN at 5 mA, slow corner, -40 and 85 C

.. image:: plots/load_step.png
   :alt: VOUT for a 0.1 to 5 mA load step with 1 us edges at the three corners

The dip plot is in the section on hold, the soft start and power-good above, and the line-step and PSRR plots are in the section on line transients.

Not yet built
-------------

The enable input with its shutdown state, and the pass device, divider and output capacitor drawn, are later work on the pending list. The model does not carry hold, the tracking or power-good yet: it still empties C_f below its measured bias turn-on, and no row compares it with the transistors on a dip. Nor does it carry the feed-forward branch or the slew enhancement, so it does not follow a fast line step, and no row compares its PSRR with the transistors'.
