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

Every figure below comes from the schematic (no block is drawn yet), from `signoff run signoff/dawn_rail.toml` on the sources of this revision. The core rows marked E in the specification will be judged again on the extracted core once it is drawn. The corners are tt (3.3 V, 27 C), slow (ss, 2.2 V, -40 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives). Mismatch rows use 40 fixed-seed samples.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| vout_typical | 1.764 to 1.836 V | 1.8004 V | tt, 5 mA | schematic |
| vout_corners | 1.746 to 1.854 V | 1.7998 to 1.8010 V | every corner, 5 mA | schematic |
| vout_high | at most 1.836 V | 1.8089 V | fast, mean + 3 sigma | schematic |
| vout_low | at least 1.764 V | 1.7946 V | slow, mean - 3 sigma | schematic |
| vout_lowvin_high | at most 1.854 V | 1.8030 V | slow, 85 C, sample 31 | schematic |
| vout_lowvin_low | at least 1.746 V | 1.7953 V | slow, -40 C, sample 25 | schematic |
| dropout | at most 300 mV | 106.5 mV | slow, 85 C | schematic |
| phase_margin | at least 45 deg | 65.9 deg | fast, 0 mA | schematic |
| bias_start | 0.95 to 1.05 | 1.000 | every corner, 10 us and 1 ms ramps | schematic |
| startup_settle | at most 50 us | 34.1 us | slow, 0 mA | schematic |
| startup_overshoot | at most 5% | 0.0% | every corner | schematic |
| psrr_dc | at least 50 dB | 65.1 dB | fast, 0 mA, 2.5 V | schematic |
| psrr_100k | at least 20 dB | 21.8 dB | slow, 5 mA, 2.5 V | schematic |
| ground_current | at most 130 uA | 122.2 uA | tt, no load | schematic |
| load_undershoot (stretch) | at most 300 mV | 76.6 mV | slow | schematic |
| output_noise (stretch) | at most 150 uV | 26.2 uV | fast | schematic |
| model_icarus | at most 3 mV | not measured | | model not built |
| model_verilator | at most 3 mV | not measured | | model not built |
| gm_ratio (project) | at most 1 | 0.891 | fast, 0 mA | schematic |
| rz_gm2 (project) | at least 1 | 5.02 | fast, 0 mA | schematic |
| rppd_noise (project) | 0.95 to 1.05 | 1.0001 | slow | kit model alone |
| startup_late_vref_overshoot (project) | at most 5% | 0.0% | every corner | schematic |

The project rows hold Gm1·C2/(Cc·gm2) below 1 and Rz above 1/gm2 at no load, check that the rppd model makes its thermal noise (so that the noise bench can be trusted), and ask for a clean start when VREF arrives 30 us after the VIN ramp begins. What is still open is listed in signoff/pending, which CI prints.

The bench load is an hv NMOS sink mirrored 1:50 from a bench current, never an ideal sink, because an ideal sink would pull VOUT far below ground while VIN is low. Its output sits at VOUT while its input sits near 0.8 V, so at the 5 mA setting it sinks about 5.17 mA, and the 5 mA rows are run slightly above their load.

## Use

```
make          # netlist the leaf cells and run the main benches at tt
make check    # build from source, run the tests and signoff run on every configuration
```

`make netlist` only netlists the xschem cells into build/spice. `make check` is what CI runs (.ci/run). Set `JOBS` to limit the parallel simulations.

The tools are taken from the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with the kit's OSDI models, and xschem for the leaf cells.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- GNU make, bash and python3.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, placed by cells/draw/place_cells.py |
| spice/ | hand-written SPICE levels: ldo_core, ldo_loop (loop open at FB) and the top, dawn_rail |
| benches/ | ngspice testbenches, one per bench of the sign-off configuration |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests and the planted faults |
| doc/ | design review table and design notes |

The schematics are generated: edit cells/draw/place_cells.py and run `python3 cells/draw/place_cells.py cells`. A test checks that the committed schematics match the script.
