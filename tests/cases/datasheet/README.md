# dawn-rail

dawn-rail is a capless 1.8 V low-dropout regulator for the analog and I/O rail of a power-management chip, on IHP SG13G2 with sg13_hv devices. It runs from VIN of 2.2 to 3.6 V and a 1.2 V reference, and delivers 0 to 5 mA into 100 pF of on-chip cap_cmim with 300 mV of dropout at 5 mA. There is no trim and no logic.

The loop is a two-stage Miller amplifier. The error amplifier (an hv NMOS pair with a PMOS mirror load) is the first stage, and the PMOS pass device is the second, so Cc and its nulling resistor Rz run from the pass gate to VOUT. A beta-multiplier bias sets Gm1 through one rppd resistor, and an RC filter on the reference gives a soft start. The divider (R1:R2 = 1:2) draws about 105 uA, which sets gm2 at no load.

```
 VREF ──[ldo_reffilt]── vref ────────┐
             ▲ start                 │     ldo_core
             │                ┌──────┴─────────┐
        [ldo_bias] ─ nbias ─► │   ldo_erramp   │ gate            VIN
                              │ fb   (+)       ├──────┬──────[ldo_pass]
                              │ vref (-)       │      │            │
                              └────────────────┘  [ldo_comp]       │
                                     ▲             Rz + Cc         │
                                     │ fb             │            │
                                [ldo_divider] ◄───────┴── VOUT ────┘
                                                           │
                                                      [ldo_cout] 100 pF
```

FB drives the pair device on the mirror's diode side, which is non-inverting to the gate, so a rise in VOUT turns the pass device down.

## Results

Every figure below comes from `signoff run signoff/dawn_rail.toml` on the sources of this revision. The core (bias, error amplifier, Cc with Rz, reference filter) is simulated as extracted from its drawn layout, with its parasitic capacitance, and the pass device, divider and output capacitor stay schematics, as the specification's E and S tags ask. Source E in the table means that mix, S a schematic row and L a figure of the drawn geometry. The corners are tt (3.3 V, 27 C), slow (ss, 2.2 V, -40 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives). Mismatch rows use 40 fixed-seed samples.

<!-- results table start -->
| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| vout_typical | 1.764 to 1.836 V | 1.8004 V | tt, 5 mA | E |
| vout_corners | 1.746 to 1.854 V | 1.7998 to 1.8009 V | every corner, 5 mA | E |
| vout_high | at most 1.836 V | 1.8093 V | fast, mean + 3 sigma | E |
| vout_low | at least 1.764 V | 1.7937 V | slow, mean - 3 sigma | E |
| vout_lowvin_high | at most 1.854 V | 1.8036 V | slow, 85 C, sample 40 | E |
| vout_lowvin_low | at least 1.746 V | 1.7954 V | slow, -40 C, sample 32 | E |
| dropout | at most 300 mV | 106.6 mV | slow, 85 C | E |
| phase_margin | at least 45 deg | 65.9 deg | fast, 0 mA | E |
| bias_start | 0.95 to 1.05 | 1.000 | every corner, 10 us and 1 ms ramps | E |
| startup_settle | at most 50 us | 34.6 us | slow, 5 mA | E |
| startup_overshoot | at most 5% | 0.0% | every corner | E |
| psrr_dc | at least 50 dB | 65.3 dB | fast, 0 mA, 2.5 V | E |
| psrr_100k | at least 20 dB | 21.6 dB | slow, 5 mA, 2.5 V | E |
| ground_current | at most 130 uA | 122.0 uA | tt, no load | E |
| load_undershoot (stretch) | at most 300 mV | 77.7 mV | slow | E |
| output_noise (stretch) | at most 150 uV | 26.2 uV | fast | E |
| model_icarus | at most 3 mV | not measured | | model not built |
| model_verilator | at most 3 mV | not measured | | model not built |
| gm_ratio (project) | at most 1 | 0.855 | fast, 0 mA | E |
| rz_gm2 (project) | at least 1 | 4.96 | fast, 0 mA | E |
| rppd_noise (project) | 0.95 to 1.05 | 1.0001 | slow | kit model alone |
| startup_late_vref_overshoot (project) | at most 5% | 0.0% | every corner | E |
| bias_run_current (project) | 8 to 28 uA | 10.5 to 21.0 uA | slow, fast | E |
| latchup_violations (project) | 0 | 0 | drawn core | L |
| latchup_regions (project) | at least 1 | 16 | drawn core | L |
| latchup_distance (project) | at most 20 um | 6.85 um | drawn core | L |
| wide_metal_spacing (project) | 0 | 0 | drawn core | L |
<!-- results table end -->

The project rows hold Gm1·C2/(Cc·gm2) below 1 and Rz above 1/gm2 at no load, check that the rppd model makes its thermal noise (so that the noise bench can be trusted), ask for a clean start when VREF arrives 30 us after the VIN ramp begins, and hold the current of the core that bias_start forces on inside a window, so that a dead reference cannot pass as a ratio of 1. The latch-up and wide-metal rows come from our own rule script (scripts/layout_rules.py) on the drawn core. What is still open is listed in signoff/pending, which CI prints.

signoff notes that some operating points of the regulation, lowvin, loop, psrr and load_step benches (most of the lowvin samples at -40 C among them) are found only through ngspice's transient fallback, which the configuration runs to 300 us. Their figures agree with runs that converged directly, but the caveat stands, and doc/design_notes.rst has the details.

The drawn core has its own configuration, signoff/ldo_core.toml, from `signoff run signoff/ldo_core.toml` on this revision:

| Item | Limit | Figure | Where |
|---|---|---|---|
| DRC, the kit's KLayout deck | no error | clean | drawn core |
| LVS against build/spice/ldo_core.spice | match | match | drawn core |
| core_gm1 (project) | 80 to 160 uS | 94.8 to 125.8 uS | slow, fast (extracted core alone) |
| area | 0.05 mm² budget | 45,898 um² | drawn core |

Three slips are planted in copies of the project, and each is caught for its own reason: cc_to_vss (Cc's output plate on the vss rail in the layout script) takes the phase margin to 10.6 degrees at the fast corner, startup_cut (the start-up device's drain off pbias) leaves the ramped core dead at the slow corner (start_ratio 1.2e-5), and pair_cross (one FB half of the common-centroid pair on vref) fails the LVS of ldo_core.

The bench load is an hv NMOS sink mirrored 1:50 from a bench current, never an ideal sink, because an ideal sink would pull VOUT far below ground while VIN is low. Its output sits at VOUT while its input sits near 0.8 V, so at the 5 mA setting it sinks about 5.17 mA, and the 5 mA rows are run slightly above their load.

## Use

```
make              # netlist the leaf cells and run the main benches at tt
make layout       # draw the core in Magic into build/gds/ldo_core.gds
make check        # build from source, run the tests and signoff run on every configuration
make crossings    # corner crossings, outside CI, into doc/crossings.rst
```

`make netlist` only netlists the xschem cells into build/spice, and writes build/spice/ldo_core.spice (the core's level with its four leaves) for LVS. `make check` is what CI runs (.ci/run). Set `JOBS` to limit the parallel simulations.

The tools are taken from the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with the kit's OSDI models, xschem for the leaf cells, and Magic for the layout.
- A Python with the klayout module, named by `PYTHON_EXE` (the rule script and the EXTBlock step).
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- GNU make, bash and python3.

## Layout

layout/ldo_core.tcl places the kit's own device generators and wires them. From the bottom, the core holds the C_f (4 x 4 units) and Cc (3 x 3 units) arrays, the rppd segments above Cc, the NMOS row inside a substrate-tie ring, a channel of Metal4 tracks, and the PMOS row inside one NWell with its tie ring. NMOS terminals rise to the tracks on Metal3, PMOS terminals drop to them on Metal5, and the passives' nets drop from the tracks on Metal5. The script checks every vertical against the others before it paints it, so a collision stops the build rather than shorting two nets.

| Group | Matching |
|---|---|
| input pair | MFB_A MREF_A MREF_B MFB_B in one row (ABBA), beside the tail, with a grounded dummy at each end |
| mirror | MP1_A MP2_A MP2_B MP1_B (ABBA) in the PMOS row, with a dummy tied to vin at each end |
| beta multiplier | M2_A M2_B M1 M2_C M2_D, the unit device between two pairs of its K = 4 partner |
| resistors | R_F as eight 60 um segments, R_B as four 18 um segments and Rz as two units, each group on one pitch, with end dummies on R_B and Rz |
| capacitors | Cc's bottom plate (Metal5) on VOUT, C_f's bottom plate on vss |

Magic writes rppd without the EXTBlock layer, so layout/extblock.py adds it over each resistor body before the GDS is used. The ports and the probed nets nbias, pbias, start and vref are labelled on metal in the top cell.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, with the sizing notes beside the devices |
| spice/ | hand-written SPICE levels: ldo_core, ldo_loop (loop open at FB) and the top, dawn_rail |
| layout/ | the Magic script of the drawn core and the EXTBlock step |
| benches/ | ngspice testbenches, one per bench of the sign-off configurations |
| signoff/ | sign-off configurations, the locked limits, the crossings configuration and the pending list |
| scripts/ | the tool check, the rule script and the crossings table writer |
| tests/ | the project's own tests, their cases and the planted faults |
| doc/ | design review table, design notes and the crossings table |
