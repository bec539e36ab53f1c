# orpine-force

orpine-force is a force-balance readout for a MEMS capacitive accelerometer on SKY130. A second-order switched-capacitor delta-sigma loop keeps the proof mass centred and returns the acceleration as a bitstream at 250 kHz, whose mean is the acceleration in units of full scale (FS). Every sampling, reference and integrating capacitor is a floating nfet_01v8_lvt gate capacitor in deep n-well with source, drain and body tied, so the integrators pass charge and their transfer rests on the area ratio Ao/Am1. The loop uses no MIM capacitor.

```
          e1, e3                mass
 sensor <-------- electrode <-------> integrator1 --q--> integrator2 --> comparator
 (bench)          drivers           OTA1, Am1, Cref1,    OTA2, Am2,      StrongARM
  |                  ^              Ao, SC CMFB          Cref2, SC CMFB   + NOR latch
  |                  |                   ^                    ^               |
  |             s1 (duty)           phases, dac1          phases, dac2        | decision
  |                  +------ clock drivers (non-overlap) <----- phase generator <-+
  |                          transistor level                (SystemVerilog, d_cosim) --> bit
  bias: mirror network from ibias, serves both OTAs and their CMFB amplifiers
```

The frame timing, the difference equations and the signs of both feedback paths are given in doc/loop.md. The design review of the plan is doc/design_review.rst, and the failures met on the way are in doc/failures.md.

## Set-up

The project needs ngspice 45 with its XSPICE code models, Icarus Verilog 13, Yosys with read_slang, Python 3 with pytest, the sky130A PDK under $PDK_ROOT, and the sign-off command `signoff`. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Two commands do the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the phase generator for d_cosim and runs the whole loop at the typical corner (`signoff sim signoff/orpine.toml loop --corner tt`) |
| `make test` | runs the measurement scripts' tests (pytest) and the phase generator's self-checking testbench in Icarus |

`.ci/run` installs what it needs, builds everything (`make all`: the phase generator, its synthesis, the layout of the first integrator and its extraction), runs `make test`, then runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file: ota and cmfb (each a core cell of devices and a wrapper with wire loads), bias, tgate, gatecap, one array cell for each of Am1, Ao, Cref1, Am2 and Cref2, cmhold, integrator1, integrator2, comparator, clockdrv, electrode, and the top level orpine |
| layout/ | integrator1.py, the klayout.db script of the drawn first integrator, and plot.py, which draws doc/integrator1_layout.png |
| rtl/ | phasegen.sv, the phase generator |
| benches/ | ngspice decks, the sensor model (sensor.inc) and its constants (sensor_params.spice), the d_cosim wrapper of the phase generator |
| tools/ | measurement scripts that the benches run after ngspice, merge_parallel.py (one instance for each set of parallel devices of the extraction), the Yosys script, the logic bench wrapper |
| tests/ | pytest cases of the measurement scripts and of merge_parallel.py (inputs in tests/cases/), the phase generator testbench, and the planted faults in tests/faults/ |
| crossings/ | orpine.toml, the crossing corners that `make crossings` runs outside CI (doc/crossings.md) |
| signoff/ | the configuration, the locked limits and the pending list |

## Results

Every figure below comes from schematic netlists (no layout is drawn yet) and was printed by `signoff run signoff/orpine.toml -j 8` on this revision, unless the row names another run. That run ended SIGNOFF OPEN: every miss is listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Bitstream mean at 0.25 FS (100 frames after 25) | 0.25 +- 0.04 (tt), +- 0.05 | 0.26 | 0.24 | 0.24 | met |
| Supply power, vdda and vddd | 0.6 mW at tt | 0.370 mW | 0.333 mW | 0.414 mW | met |
| First integrator charge gain against Ao/Am1 | 3% | 4.73% | 4.68% | 4.47% | unmet, pending |
| First integrator charge error, mean and 3 sigma of 30 samples | +-1.5% at tt | -1.52% / +1.55% | | | unmet, pending |
| OTA1 DC gain, loaded | 60 dB | 80.3 dB | 77.9 dB | 80.4 dB | met |
| OTA1 phase margin, differential and common mode | 60 deg | 84.4 / 78.1 | 84.2 / 79.4 | 84.3 / 78.1 | met |
| OTA2 DC gain, loaded | 60 dB | 80.2 dB | 77.9 dB | 80.4 dB | met |
| OTA2 phase margin, differential and common mode | 60 deg | 81.9 / 66.3 | 81.8 / 67.5 | 81.8 / 66.1 | met |
| Bias start-up after the supply ramp | 20 us | 1 us | 1 us | 0 us | met |
| Switch on-resistance at 1.05 V (project row) | 3 kohm | 1.13 | 1.46 | 0.76 | met |
| Clock drivers, break-before-make gap (project row) | at least 1 ns | 2.31 ns | 3.03 ns | 1.94 ns | met |
| Clock drivers, gate-side opening after channel side (project row) | at least 1 ns | 3.93 ns | 5.70 ns | 3.16 ns | met |
| Phase generator testbench failures | 0 | 0 | | | met |
| Model SNDR, model agreement, flow slack and violations | | | | | not built, pending |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| u1 peak at the end of integration (differential) | 0.129 V | 0.130 V | 0.131 V |
| u2 peak at the end of integration (differential) | 0.097 V | 0.102 V | 0.097 V |
| u1 and u2 peaks including the edge transients | 0.28 / 0.23 V | 0.27 / 0.24 V | 0.28 / 0.24 V |
| Least gate-to-channel voltage of Am1 at the end of integration | 0.784 V | 0.784 V | 0.782 V |
| Least gate-to-channel voltage of Am1 during the edge transients | 0.64 V | 0.65 V | 0.63 V |
| OTA1 crossover, slew, settling to 1e-4 | 5.3 MHz, 28 V/us, 337 ns | 6.2 MHz, 30 V/us, 273 ns | 4.8 MHz, 27 V/us, 379 ns |
| OTA input noise in 1 kHz, .noise estimate | 4.0 uV | 3.5 uV | 4.3 uV |
| Switch on-resistance at 0.2 V and 1.5 V | 0.87 / 0.62 kohm | 0.93 / 0.61 kohm | 0.81 / 0.62 kohm |

The Am1 gate-to-channel voltage dips below 0.75 V for a few tens of nanoseconds after each electrode and DAC edge, before OTA1 settles. The charge that the integrator keeps is set at the end of each slot, where every corner holds 0.78 V or more.

One run at -0.25 FS (`signoff sim signoff/orpine.toml loop --corner tt --at fsinput=-0.25`) gave a mean of -0.24 on this revision (its mean_error line reads 0.49, because the post script measures against +0.25), so both feedback paths keep their sign for either direction of acceleration. It took 32 minutes, the first 19 of them beside a CI run.

## Simulation time

The whole loop (126 frames, 808 transistors, 168 of them gate capacitors, and the phase generator in Icarus through d_cosim) took 26 minutes at each corner in the sign-off run above, about 12 s a frame on one core, against the 3 s a frame that the plan allowed; that whole run took 26 minutes on 8 cores. The loop deck lifts the trtol that ngspice cuts to 1 for XSPICE decks back to its analog default of 7, and runs at reltol 3e-4; the deck's comments give the checks behind both. Before these changes the netlist had 1,000 transistors and ran at trtol 1: a CI run stopped the loop at its 90-minute limit, and on the machine of this run its first two frames took 122 s (doc/failures.md).
