# Crossing corners

The three signed-off corners move process, supply, temperature and passives together: ss_cold is slow, 1.62 V, -40 C with resistors and capacitors high, ff_hot is fast, 1.98 V, 85 C with them low. A block can pass both and still fail where the specification's ranges cross the other way, for example fast and hot transistors at the lowest supply, where the OTA cascodes have the least headroom and the leakage is highest. Each block's shortest bench is therefore run once at each crossing outside CI. The crossings are judged against the same locked rows and project rows as the signed-off corners.

## Corners

| Corner | Process | Supply (vdd, vddd) | Temperature | Resistors, capacitors | Stress |
|---|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 V | 85 C | low | least cascode headroom with the highest leakage |
| ff_cold_1v98 | ff | 1.98 V | -40 C | low | fastest edges, shortest non-overlap gaps |
| ss_hot_1v98 | ss | 1.98 V | 85 C | high | slow transistors with hot leakage |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low | passives against transistors |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high | passives against transistors |

The first three cross only temperature and supply, so each keeps the passives of the signed-off corner of its process. The last two take the supply and temperature of ss_cold and ff_hot and swap only the passives. No schematic device reads the kit's resistor and capacitor corner parameters: the only poly resistor (the bias block's gate tie) carries no current, every capacitor of the loop is a MOS gate, and the well junctions and wire loads are fixed estimates. These two crossings therefore repeat ss_cold and ff_hot figure for figure, and they will only start to differ once a drawn block brings corner-dependent parasitics.

## Running

`make crossings` runs the benches below through crossings/orpine.toml with `signoff sim crossings/orpine.toml BENCHES --corner CORNERS -j 2`, so that no more than two simulations run at a time. The target is not part of `all` or `test`, and CI never runs it. crossings/orpine.toml includes signoff/orpine.toml and adds the five corners, the comparator and electrode benches with their rows, and a second entry for the Qref deck (see below). It changes nothing that it includes.

| Call | Benches | Corners |
|---|---|---|
| crossings | chargegain, switch, clockdrv, ota1, ota2, startup, qref_crossings, comparator, electrode | the five crossings |
| signed | comparator, electrode | tt, ss_cold, ff_hot |
| separate | qref | the five crossings |

chargegain comes first in its call, so that the short benches fill the second core behind it. The comparator and electrode benches have no runs in signoff/, so they also run at the signed-off corners. The qref row of signoff/orpine.toml gives no reason for a deck that never uses {vdd}, and signoff refuses any call that contains it, so qref runs in a call of its own (where it fails) and the same deck runs as qref_crossings under a row with that reason.

Each call leaves its printed figures in build/crossings/CALL.log, its runs in build/crossings/CALL/ and the commit in build/crossings/run.txt. crossings/figures.py then reads the logs, judges every figure that has a row and writes build/crossings/figures.csv. The target exits non-zero if a run failed, printed no figures, lacked a row's figure or missed a row, and lists each case. A shorter set runs with, for example, `make crossings CROSSING_BENCHES=ota2 CROSSINGS=ff_hot_1v62`.

## Comparator and electrode benches

benches/comparator.sp clocks the comparator through the two clock-driver stages that make its clock in the loop, from a phase-generator edge (2 kohm, 1 ns) at the start of h3 of each 4 us frame. The inputs sit at vcmo plus and minus half of the differential input, through 2 kohm and 2 pF a side in place of OTA2's output, and take +1, +1, -1, -1 and +1 mV in frames 0 to 4, so the decision both holds and flips in each direction. The decision drives 10 fF of wire and the D input of a sky130_fd_sc_hd__dfrtp_1 clocked at the start of h4, as the phase generator takes it.

benches/electrode.sp drives both electrode drivers through the electrode branch of the clock drivers from one phase-generator edge up and one down, half a slot apart. Each electrode carries its 1 pF pad and the gap at the mechanical stop, 1.9·C0 = 0.79 pF, to the mass, which sits at vcmi through a switch with its 0.5 pF pad. vforce has the loop bench's 5 ohm and 200 pF. The electrodes must settle within 50 ns of the phase-generator edge, because OTA1 has the remaining 450 ns of the half-slot to settle to 1e-4.

| Row | Figure | Limit |
|---|---|---|
| comparator_errors | comparator.errors, bits registered wrongly out of four | 0 |
| comparator_decision_time | comparator.decide_ns, phase-generator edge to a flipped decision | 500 ns |
| electrode_settle | electrode.settle_ns, phase-generator edge to both electrodes within 1e-4 of vforce (0.15 mV) of their end level | 50 ns |
| electrode_high_level | electrode.high_error_mv, high level against vforce at the end of the half-slot | 0.15 mV |
| electrode_low_level | electrode.low_error_mv, low level against ground at the end of the half-slot | 0.15 mV |

Both benches are nominal: they draw no mismatch, so the comparator's offset and the drivers' mismatch are not covered.

## Results

Every figure below was printed by `make crossings` on commit 4a8542e (the three calls in the table above), except the comparator and electrode figures at tt, ss_cold and ff_hot, which come from `signoff sim crossings/orpine.toml comparator electrode --corner tt,ss_cold,ff_hot -j 2` on commit faeec41. That commit changes only the electrode bench's as_printed entry, which the first run lacked, so signoff had refused the electrode_low_level figure at ff_hot (2.4e-5 mV) as lacking its prefix. The whole run took 44 minutes on a machine that other runs kept at a load of 6 to 11 on 8 cores, and chargegain took 13 to 15 minutes a corner of it.

| Row | Limit | Worst crossing | Status |
|---|---|---|---|
| switch_ron (project) | at most 3 kohm | 1.58 kohm, ss_cold_rc_low | met |
| clock_break_before_make (project) | at least 1 ns | 1.32 ns, ff_cold_1v98 | met |
| clock_plate_order (project) | at least 1 ns | 2.52 ns, ff_cold_1v98 | met |
| ota1_gain | at least 60 dB | 71.3 dB, ff_hot_1v62 | met |
| ota1_pm | at least 60 deg | 83.2 deg, ff_cold_1v98 | met |
| ota1_cm_pm | at least 60 deg | 76.7 deg at the true crossover, ff_cold_1v98 (printed 83.8 deg at a false one) | met |
| ota2_gain, ota2_pm, ota2_cm_pm | at least 60 dB, 60 deg, 60 deg | 78.5 dB, 79.4 deg, and 64.8 deg at the true crossover of ff_cold_1v98 (printed 80.3 deg); no figure at ff_hot_1v62 | failed at ff_hot_1v62 |
| startup | at most 20 us | 1 us, ss_hot_1v98 and ss_cold_rc_low | met |
| charge_gain | at most 3% | 2.78%, ff_hot_1v62 | met |
| gate_bias_span (project) | at least 0.75 V | 0.759 V, ff_hot_1v62 | met |
| qref (project) | 1.14 to 1.26 pC | 1.196 and 1.215 pC, ss_hot_1v98 and ff_cold_1v98 | met as qref_crossings, refused as qref |
| comparator_errors (crossings) | 0 | 0 at every corner | met |
| comparator_decision_time (crossings) | at most 500 ns | 1.26 ns, ss_cold and ss_cold_rc_low | met |
| electrode_settle (crossings) | at most 50 ns | 21.0 ns, ff_hot_1v62 | met |
| electrode_high_level, electrode_low_level (crossings) | at most 0.15 mV | 0 and 0.015 mV, ff_hot_1v62 | met |

The tables give every result figure that the benches print, per corner. The intermediate instants and levels that the decks measure on the way (edge times, drops, charges before and after a step) are left out. The level errors of the electrode bench resolve about 1 uV, the precision with which ngspice keeps a measured level. The passive crossings repeat ss_cold and ff_hot wherever both were run (comparator and electrode).

### Switch (tgate)

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| ron_kohm_mid | 1.066 | 0.6549 | 1.223 | 1.576 | 0.7627 |
| ron_kohm_low | 0.9623 | 0.5548 | 1.050 | 0.8837 | 0.7911 |
| ron_kohm_high | 0.6090 | 0.4856 | 0.7736 | 0.6092 | 0.6203 |

### Clock drivers

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| bbm_gap_ns | 2.798 | 1.323 | 2.606 | 3.045 | 1.945 |
| plate_order_ns | 4.587 | 2.517 | 4.017 | 5.713 | 3.162 |

### OTA1

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| gain_db | 71.33 | 80.95 | 81.98 | 78.50 | 80.42 |
| pm_deg | 84.26 | 83.15 | 84.67 | 84.01 | 84.18 |
| cm_pm_deg | 79.09 | 83.84 | 78.07 | 79.04 | 78.03 |
| ugf_mhz | 4.734 | 6.550 | 4.889 | 6.330 | 4.860 |
| cm_ugf_mhz | 1.366 | 4.3e-06 | 1.535 | 4.4e-06 | 1.478 |
| slew_v_per_us | 27.63 | 29.30 | 27.59 | 29.68 | 27.40 |
| settle_ns | 376.5 | 264.2 | 369.8 | 270.2 | 378.2 |
| noise_uv_est | 4.304 | 3.500 | 4.334 | 3.541 | 4.311 |
| offset_mv | 9e-11 | 2.9e-10 | 4.4e-10 | -8.4e-11 | 2.5e-11 |
| out_cm | 1.021 | 1.037 | 1.024 | 1.030 | 1.027 |

### OTA2

| Figure | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| gain_db | 80.93 | 81.95 | 78.49 | 80.40 |
| pm_deg | 79.35 | 82.10 | 81.03 | 81.14 |
| cm_pm_deg | 80.26 | 65.25 | 66.24 | 65.56 |
| ugf_mhz | 8.564 | 6.543 | 8.278 | 6.500 |
| cm_ugf_mhz | 4.4e-06 | 4.020 | 5.008 | 3.867 |
| slew_v_per_us | 35.16 | 34.87 | 36.12 | 34.35 |
| settle_ns | 139.2 | 193.2 | 151.2 | 189.8 |
| noise_uv_est | 3.500 | 4.334 | 3.541 | 4.311 |
| offset_mv | -6e-11 | -2.4e-11 | 8.2e-11 | -2.2e-10 |
| out_cm | 1.037 | 1.024 | 1.030 | 1.027 |

### Bias start-up

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| settle_us | 0 | 0 | 1.000 | 1.000 | 0 |
| ota1_ua | 79.84 | 82.03 | 81.32 | 81.36 | 80.71 |
| ota2_ua | 79.84 | 82.02 | 81.32 | 81.36 | 80.70 |

### First DAC reference charge

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| qref_pc | 1.201 | 1.215 | 1.196 | 1.210 | 1.201 |
| qref_bit1_pc | 1.201 | 1.215 | 1.196 | 1.210 | 1.201 |
| qref_bit0_pc | 1.201 | 1.215 | 1.196 | 1.210 | 1.201 |

### Comparator

| Figure | tt | ss_cold | ff_hot | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decide_ns | 0.7045 | 1.258 | 0.5244 | 0.7097 | 0.4774 | 0.7500 | 1.258 | 0.5244 |

### Electrode drivers

| Figure | tt | ss_cold | ff_hot | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| settle_ns | 15.32 | 19.34 | 14.33 | 21.05 | 15.43 | 18.63 | 19.34 | 14.33 |
| high_error_mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| low_error_mv | 1.4e-06 | 2.9e-06 | 2.4e-05 | 0.0146 | 1.2e-06 | 3.6e-06 | 2.9e-06 | 2.4e-05 |
| skew_ns | 0.3950 | 0.2140 | 0.3380 | 1.399 | 0.4510 | 0.3340 | 0.2140 | 0.3380 |

### First integrator

| Figure | ff_hot_1v62 | ff_cold_1v98 | ss_hot_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| gain_error_pct | 2.775 | 2.440 | 2.635 | 2.209 | 2.357 |
| gain_mean | 0.1222 | 0.1223 | 0.1222 | 0.1223 | 0.1223 |
| u1_low_v | -0.1982 | -0.1980 | -0.1999 | -0.1979 | -0.1991 |
| u1_high_v | 0.2025 | 0.1933 | 0.2027 | 0.1974 | 0.2004 |
| least_vgc_v | 0.7588 | 0.7705 | 0.7619 | 0.7702 | 0.7654 |
| least_vgc_dip_v | 0.7396 | 0.7415 | 0.7374 | 0.7424 | 0.7378 |

The OTA2 run at ff_hot_1v62 printed, before it stopped, gain_db 71.32, pm_deg 81.56, cm_pm_deg 67.11, ugf_mhz 6.29 and cm_ugf_mhz 3.56, but signoff voids the whole run, so these count as no figure.

## Misses and failures

No row is missed at any crossing where its bench ran. Three defects leave figures missing or wrong, and each counts as a failure until it is mended.

**OTA2 at ff_hot_1v62 does not run.** The slew transient of benches/ota2.sp stops at its first step ("timestep too small" at 11 ps, node vinjc#branch), and signoff voids the run, so the three OTA2 rows have no figure at this corner. The AC analyses before it printed a gain of 71.3 dB and phase margins of 81.6 and 67.1 degrees, all above their rows. The stall comes from the bench, not the amplifier: the same deck with the floating-plate inductors at 30 kH or 100 kH in place of 10 kH runs through and reads a slew of 34.8 V/us and a settling time of 199 to 200 ns, in line with the other corners (ngspice on a copy of this run's deck with only the three `alter ldc*` values changed). The 10 kH value was itself chosen because 100 kH stalled at a signed-off corner, so no single value is known to start at every corner. The bench needs a start that does not rest on the inductor value, for example a transient that begins from the AC operating point with a short first step.

**The common-mode phase margin is read at a false crossover** at ff_cold_1v98 (OTA1 and OTA2) and at ss_cold_rc_low (OTA1). There cm_ugf_mhz reads 4.3e-6 to 4.4e-6, so the bench's `when loop_cm_db=0` found a 0 dB point near 4 Hz, and cm_pm_deg is the phase there rather than at the crossover in the megahertz range. The last 0 dB crossing of the same AC data lies at 1.92 MHz with 78.5 degrees (OTA1, ss_cold_rc_low), 1.99 MHz with 76.7 degrees (OTA1, ff_cold_1v98) and 5.19 MHz with 64.8 degrees (OTA2, ff_cold_1v98), from ngspice on copies of those runs' decks with a `fall=last` measure added. All three still meet the 60 degree row, but the printed OTA2 figure (80.3 degrees) overstates the margin by 15 degrees. The loop gain itself is 34 to 52 dB between 1 Hz and 1 kHz, so the 4 Hz point is a narrow notch in the loop gain computed from the two injections, not a crossover. Because ss_cold_rc_low repeats ss_cold wherever both ran, the signed-off OTA1 common-mode margin at ss_cold is very likely taken at the same false point. The measure should take the last 0 dB crossing.

**The qref row is refused.** signoff stops any call that contains the qref bench with "the deck of bench qref never uses {vdd}, which this row or its corners set": the row in signoff/orpine.toml carries no reason, as the clock-driver rows do. The same deck runs here as qref_crossings under a row with that reason. A `signoff run` of signoff/orpine.toml is expected to stop in the same way until the reason is added.

Rows met with the least margin:

| Row | Limit | Crossing | Figure | Same row at the signed-off corner |
|---|---|---|---|---|
| ota1_gain | at least 60 dB (budget 70 dB) | ff_hot_1v62 | 71.3 dB | 80.4 dB at ff_hot |
| charge_gain | at most 3% | ff_hot_1v62 | 2.78% | not yet run on this bench revision |
| clock_break_before_make | at least 1 ns | ff_cold_1v98 | 1.32 ns | 1.94 ns at ff_hot |
| gate_bias_span | at least 0.75 V | ff_hot_1v62 | 0.759 V | not yet run on this bench revision |

OTA1 loses 9 dB of gain at ff_hot_1v62 against ff_hot, and OTA2 as much (71.3 dB in the voided run), because the cascodes have the least headroom at the low supply. The non-overlap gap is shortest at ff_cold_1v98, where the fast, cold inverters shorten the delay cells most.

## Open items

- The input common-mode hold (cells/cmhold.spice, benches/cmhold.sp) and OTA1's settling with the hold in place have not reached main yet. Once they do, cmhold and the new ota1 figure join `CROSSING_BENCHES` after a merge.
- benches/ota2.sp needs a transient start that does not stall at ff_hot_1v62, and both OTA benches a common-mode crossover taken at the last 0 dB point. Both are outside this configuration, and the crossings are run again after the change.
- The qref row in signoff/orpine.toml needs the reason that the clock-driver rows carry. qref_crossings and the separate call go once it has one.
- The passive crossings cannot differ from ss_cold and ff_hot on schematics. They are worth running again on the extracted first integrator, but only if its extraction carries corner-dependent capacitance.
- The comparator and electrode benches are nominal. The comparator's offset over mismatch samples, at 1 mV and at the 0.5 mV of doc/failures.md, is not covered.
- The startup figure resolves 1 us, because the bench judges each current by its mean over a clock period.
