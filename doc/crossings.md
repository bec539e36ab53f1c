# Crossing corners

The three signed-off corners move process, supply, temperature and passives together: ss_cold is slow, 1.62 V, -40 C with resistors and capacitors high, ff_hot is fast, 1.98 V, 85 C with them low. A block can pass both and still fail where the specification's ranges cross the other way, for example fast and hot transistors at the lowest supply, where the OTA cascodes have the least headroom and the leakage is highest. Each block's shortest bench is therefore run once at each crossing outside CI. The crossings are judged against the same locked rows and project rows as the signed-off corners.

## Corners

| Corner | Process | Supply (vdd, vddd) | Temperature | Resistors, capacitors | Stress |
|---|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 V | 85 C | low | least cascode headroom with the highest leakage |
| ff_cold_1v98 | ff | 1.98 V | -40 C | low | fastest edges, shortest non-overlap gaps |
| ss_cold_1v98 | ss | 1.98 V | -40 C | high | slow transistors at the highest supply, fast common-mode loops |
| ss_hot_1v98 | ss | 1.98 V | 85 C | high | slow transistors with hot leakage |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low | passives against transistors |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high | passives against transistors |

The first four cross only temperature and supply, so each keeps the passives of the signed-off corner of its process. The last two take the supply and temperature of ss_cold and ff_hot and swap only the passives. The only poly resistors are the bias block's gate tie, which carries no current, and the hold's rest divider, every capacitor of the loop is a MOS gate, and the well junctions and wire loads of the undrawn blocks are fixed estimates. Blocks that are simulated as schematics therefore give nearly the same figures at a passive crossing as at the signed-off corner of its process.

## Running

`make crossings` runs every block's shortest bench once at each crossing with one call, `signoff sim crossings/orpine.toml BENCHES --corner CROSSINGS -j 2`, so that no more than two simulations run at a time. The target is not part of `all` or `test`, and CI never runs it. crossings/orpine.toml includes signoff/orpine.toml and adds only the five corners, so every row is judged as in CI. The first integrator is the drawn block, simulated from its merged extraction as in signoff/orpine.toml. signoff prints each row's verdict at the end of build/crossings/crossings.log, and build/crossings/run.txt keeps the commit and the run time. A shorter set runs with, for example, `make crossings CROSSING_BENCHES=ota2 CROSSINGS=ff_hot_1v62`.

| Bench | Rows judged |
|---|---|
| chargegain | charge_gain, gate_bias_span |
| switch, clockdrv | switch_ron, clock_break_before_make, clock_plate_order |
| ota1, ota2 | ota1_gain, ota1_pm, ota1_cm_pm, ota1_settle, and the same for ota2 (also at 1.62 V), each the worst of the integrator's six switch states, and ota2_cm_pm_hold_cm1 |
| ota2_drawn | ota2_pm_drawn, ota2_cm_pm_drawn |
| cmhold | hold_pm |
| startup, qref | startup, qref |
| comparator, electrode | comparator_errors, comparator_decision_time, electrode_settle, electrode_high_level, electrode_low_level |

## Results

Every figure below was printed by `make crossings` on commit 8816a91, which took 58 minutes beside other runs on 8 cores, unless the text names another run. The OTA1 and OTA2 figures come from `make crossings CROSSING_BENCHES="ota1 ota2 ota2_drawn"` on commit 20ee71c (2 minutes), where the OTA benches take their margins in every switch state of their integrators and ss_cold_1v98 is run for these three benches alone. The charge-gain bench then ran at the project's reltol of 1e-4. Its run at ff_cold_1v98 hit signoff's 30-minute limit on that loaded machine, so that corner comes from `signoff sim crossings/orpine.toml chargegain --corner ff_cold_1v98` on commit 4879fe1, where the bench runs at reltol 1e-3 (0.613% against 0.610% at tt).

| Row | Limit | Worst crossing | Status |
|---|---|---|---|
| switch_ron (project) | at most 3 kohm | 1.58 kohm, ss_cold_rc_low | met |
| clock_break_before_make (project) | at least 1 ns | 1.32 ns, ff_cold_1v98 | met |
| clock_plate_order (project) | at least 1 ns | 2.52 ns, ff_cold_1v98 | met |
| ota1_gain | at least 60 dB | 72.0 dB, ff_hot_1v62 | met |
| ota1_pm, ota1_cm_pm | at least 60 deg | 77.6 deg at ff_cold_1v98 and 70.9 deg at ss_cold_1v98 | met |
| ota1_settle (project) | at most 450 ns | 299.9 ns, ff_hot_rc_high | met |
| ota2_gain | at least 60 dB | 72.0 dB, ff_hot_1v62 | met |
| ota2_pm, ota2_cm_pm | at least 60 deg | 69.2 and 63.1 deg, ff_cold_1v98 | met |
| ota2_cm_pm_hold_cm1 (project) | at least 60 deg | 67.3 deg, ff_cold_1v98 | met |
| ota2_pm_drawn, ota2_cm_pm_drawn (project) | at least 60 deg | 70.2 and 69.5 deg, ff_cold_1v98 | met |
| hold_pm (project) | at least 60 deg | 104.8 deg, ff_hot_1v62 | met |
| startup | at most 20 us | 1 us, ss_hot_1v98 and ss_cold_rc_low | met |
| charge_gain | at most 3% | 1.27%, ss_hot_1v98 | met |
| gate_bias_span (project) | at least 0.75 V | 0.754 V, ff_hot_1v62 | met |
| qref (project) | 1.14 to 1.26 pC | 1.196 and 1.215 pC | met |
| comparator_errors, comparator_decision_time | 0, at most 500 ns | 0, 1.26 ns at ss_cold_rc_low | met |
| electrode_settle, electrode_high_level, electrode_low_level | 50 ns, 0.15 mV, 0.15 mV | 21.0 ns, 0, 0.015 mV at ff_hot_1v62 | met |

### Switch and clock drivers

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| ron_kohm_mid | 1.066 | 0.6549 | 1.223 | 1.576 | 0.7627 |
| ron_kohm_low | 0.9623 | 0.5548 | 1.05 | 0.8837 | 0.7911 |
| ron_kohm_high | 0.609 | 0.4856 | 0.7736 | 0.6092 | 0.6203 |
| bbm_gap_ns | 2.798 | 1.323 | 2.606 | 3.045 | 1.945 |
| plate_order_ns | 4.587 | 2.517 | 4.017 | 5.713 | 3.162 |

### OTA1, loaded by the first integrator with the hold in place

Gain and margins are the worst of the six switch states, and the step and the noise are taken in the integration slot in cm2.

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| gain_db | 72.03 | 81.17 | 81.03 | 81.59 | 77.6 | 80.83 |
| pm_deg | 79.26 | 77.59 | 78.18 | 79.5 | 78.32 | 79.17 |
| cm_pm_deg | 76.69 | 71.77 | 70.89 | 72.42 | 74.57 | 72.78 |
| slew_v_per_us | 21.55 | 23.65 | 23.68 | 21.53 | 23.67 | 21.43 |
| settle_ns | 288.9 | 198.3 | 201.3 | 297 | 197.2 | 299.9 |
| noise_uv_est | 4.302 | 3.492 | 3.499 | 4.32 | 3.518 | 4.308 |

### OTA2, on the schematic cells and in the drawn second integrator

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| gain_db | 72.03 | 81.17 | 81.03 | 81.59 | 77.6 | 80.8 |
| pm_deg | 71.08 | 69.19 | 70.17 | 71.35 | 70.49 | 70.74 |
| cm_pm_deg | 66.59 | 63.06 | 63.24 | 63.45 | 66.08 | 63.99 |
| cm_pm_deg_hold_cm1 | 70.75 | 67.32 | 67.66 | 67.68 | 70.98 | 68.03 |
| slew_v_per_us | 35.01 | 35.6 | 36.17 | 35.11 | 36.4 | 34.65 |
| settle_ns | 216.8 | 150.8 | 157.8 | 211.8 | 167.8 | 209.8 |
| noise_uv_est | 4.302 | 3.492 | 3.499 | 4.32 | 3.518 | 4.308 |
| drawn pm_deg | 72.15 | 70.2 | 71.08 | 72.29 | 71.41 | 71.74 |
| drawn cm_pm_deg | 72.45 | 69.47 | 69.87 | 70.08 | 72 | 70.3 |

The schematic bench's worst common-mode state is holding in cm2, and the drawn block's is holding while Ao samples OTA1, in cm2. The rows ota2_*_ff_1v62 run the same bench at 1.62 V on every corner. At the crossings they read gains of 72.0 to 77.6 dB and margins of 69.5 to 71.7 and 65.4 to 66.6 degrees.

### Input common-mode hold, bias start-up and Qref

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| hold pm_deg | 104.8 | 105.4 | 106.8 | 106.3 | 105.6 |
| hold ugf_mhz | 2.604 | 3.541 | 2.64 | 3.289 | 2.713 |
| hold gain_db | 27.62 | 39.1 | 38.9 | 40.2 | 30.71 |
| hold_v | 1.187 | 1.187 | 1.187 | 1.187 | 1.187 |
| startup settle_us | 0 | 0 | 1 | 1 | 0 |
| ota1_ua | 79.84 | 82.03 | 81.32 | 81.36 | 80.71 |
| ota2_ua | 79.84 | 82.02 | 81.32 | 81.36 | 80.7 |
| qref_pc | 1.201 | 1.215 | 1.196 | 1.21 | 1.201 |

### Comparator and electrode drivers

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| decide_ns | 0.7097 | 0.4774 | 0.75 | 1.258 | 0.5244 |
| electrode settle_ns | 21.05 | 15.43 | 18.63 | 19.34 | 14.33 |
| high_error_mv | 0 | 0 | 0 | 0 | 0 |
| low_error_mv | 0.0146 | 1.2e-06 | 3.6e-06 | 2.9e-06 | 2.4e-05 |
| skew_ns | 1.399 | 0.451 | 0.334 | 0.214 | 0.338 |

### Drawn first integrator

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| gain_error_pct | 1.062 | 0.495 | 1.272 | 0.629 | 1.114 |
| gain_mean | 0.1245 | 0.1246 | 0.1245 | 0.1246 | 0.1245 |
| u1_low_v | -0.2021 | -0.2016 | -0.2031 | -0.2035 | -0.2019 |
| u1_high_v | 0.2071 | 0.1987 | 0.2092 | 0.1989 | 0.2074 |
| least_vgc_v | 0.7543 | 0.7686 | 0.7571 | 0.7612 | 0.7604 |
| least_vgc_dip_v | 0.7487 | 0.7536 | 0.7488 | 0.751 | 0.7501 |

## Misses and failures

No row is missed at any crossing.

Two bench runs once stopped and left their rows without a figure, in the run on commit 8816a91: the step transient of benches/ota1.sp stopped at its first time point at ss_hot_1v98 ("timestep too small", node vshift#branch), and that of benches/ota2.sp at 5 ps at ss_cold_rc_low (node vcmo); signoff voids a run on any ngspice error, so the AC figures of those runs were lost too. Copies of the decks with rshunt, gear integration, other plate inductors or a transient iteration limit each ran at one of the two crossings and stalled at another corner (doc/failures.md). The operating point from which both transients started carried the default gmin of 1e-12 S across every junction, on nodes whose only DC paths are 1 GH inductors. With gmin 1e-15 both benches ran at all eight corners (the three signed-off corners and the five crossings), and at the signed-off corners they moved little: at tt, against a run of the same benches with the old gmin, by at most 0.05 dB of gain, 0.01 degrees of margin and 0.5 ns of settling; at ss_cold and ff_hot, against the README's figures, by less than their printed digits except OTA1's settling (281.0 to 280.7 ns and 390.9 to 390.4 ns). Both cases are kept as rows of signoff/crossings.toml, which CI runs: the OTA rows of the specification, with the same limits, at ss_hot_1v98 and ss_cold_rc_low.

Rows met with the least margin:

| Row | Limit | Crossing | Figure |
|---|---|---|---|
| gate_bias_span | at least 0.75 V | ff_hot_1v62 | 0.754 V |
| ota2_cm_pm | at least 60 deg | ff_cold_1v98 | 63.1 deg |
| ota1_settle | at most 450 ns | ff_hot_rc_high | 299.9 ns |
| clock_break_before_make | at least 1 ns | ff_cold_1v98 | 1.32 ns |

OTA1 and OTA2 lose 9 dB of gain at ff_hot_1v62 against ff_hot, because the cascodes have the least headroom at the low supply. The non-overlap gap is shortest at ff_cold_1v98, where the fast, cold inverters shorten the delay cells most.

## Not covered

- The comparator and electrode benches are nominal. The comparator's offset over mismatch samples is not covered.
- The startup figure resolves 1 us, because the bench judges each current by its mean over a clock period.
- The drawn first integrator's extraction carries no corner-dependent capacitance, so its passive crossings differ from ss_cold and ff_hot only through the undrawn blocks and the kit's resistor corners.
