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

`make crossings` runs every bench below with `signoff sim crossings/orpine.toml BENCH --corner CORNERS -j 2`, so that no more than two simulations run at a time. The target is not part of `all` or `test`, and CI never runs it. crossings/orpine.toml includes signoff/orpine.toml, adds the five corners, the comparator and electrode benches and their rows, and changes nothing else. Each bench leaves its printed figures in build/crossings/BENCH.log and its runs in build/crossings/BENCH/. crossings/figures.py then reads the logs, judges every figure that has a row, and writes build/crossings/figures.csv. The target exits non-zero if a run failed, printed no figures, lacked a row's figure or missed a row, and lists each case.

| Bench | Corners | Block |
|---|---|---|
| switch | crossings | tgate |
| clockdrv | crossings | clockdrv |
| ota1, ota2 | crossings | ota, cmfb and bias in each integrator |
| startup | crossings | bias start-up |
| comparator | signed-off corners and crossings | comparator |
| electrode | signed-off corners and crossings | electrode |
| chargegain | crossings | integrator1 |

The comparator and electrode benches have no runs in signoff/, so they also run at tt, ss_cold and ff_hot. A subset runs with, for example, `make crossings CROSSING_RUNS="ota2=ff_hot_1v62"`.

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
