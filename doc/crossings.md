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

RESULTS_PLACEHOLDER

## Misses and failures

No row is missed at any crossing where its bench ran. Three runs do not give a valid figure, and each counts as a failure until it is mended.

**OTA2 at ff_hot_1v62 does not run.** The slew transient of benches/ota2.sp stops at its first step ("timestep too small" at 11 ps, node vinjc#branch), and signoff voids the run, so the three OTA2 rows have no figure at this corner. The AC analyses before it printed a gain of 71.3 dB and phase margins of 81.6 and 67.1 degrees, all above their rows. The stall comes from the bench, not the amplifier: the same deck with the floating-plate inductors at 30 kH or 100 kH in place of 10 kH runs through and reads 34.8 V/us and 199 to 200 ns, in line with the other corners (ngspice on a copy of this run's deck with only the three `alter ldc*` values changed). The 10 kH value was itself chosen because 100 kH stalled at a signed-off corner, so no single value is known to start at every corner. The bench needs a start that does not rest on the inductor value, for example a transient that begins from the AC operating point with a short first step.

**The common-mode phase margin is read at a false crossover** at ff_cold_1v98 (OTA1 and OTA2) and at ss_cold_rc_low (OTA1). There cm_ugf_mhz reads 4.3e-6 to 4.4e-6, so the bench's `when loop_cm_db=0` found a 0 dB point near 4 Hz, where the 1 GH plate path that holds the CMFB sense node at DC takes over, and cm_pm_deg is the phase there rather than at the crossover near 1.5 MHz. CM_DIAG_PLACEHOLDER Because ss_cold_rc_low repeats ss_cold exactly, the signed-off OTA1 common-mode margin at ss_cold is taken at the same false point. The measure should take the last 0 dB crossing.

**The qref row is refused.** signoff stops any call that contains the qref bench with "the deck of bench qref never uses {vdd}, which this row or its corners set": the row in signoff/orpine.toml carries no reason, as the clock-driver rows do. The same deck runs here as qref_crossings under a row with that reason. A `signoff run` of signoff/orpine.toml is expected to stop in the same way until the reason is added.

Rows met with the least margin:

| Row | Limit | Crossing | Figure | Signed-off corner |
|---|---|---|---|---|
| ota1_gain | at least 60 dB (budget 70 dB) | ff_hot_1v62 | 71.3 dB | 80.4 dB at ff_hot |
| charge_gain | at most 3% | CG_WORST_PLACEHOLDER | | |
| clock_break_before_make | at least 1 ns | ff_cold_1v98 | 1.32 ns | 1.94 ns at ff_hot |
| gate_bias_span | at least 0.75 V | GB_WORST_PLACEHOLDER | | |

OTA1 loses 9 dB of gain at ff_hot_1v62 against ff_hot, and OTA2 as much (71.3 dB in the voided run), because the cascodes have the least headroom at the low supply. The non-overlap gap is shortest at ff_cold_1v98, where the fast, cold inverters shorten the delay cells most.

## Open items

OPEN_PLACEHOLDER
