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

The datasheet is doc/datasheet.md. The frame timing, the difference equations and the signs of both feedback paths are given in doc/loop.md, and the loop model in doc/model.md. The design review of the plan is doc/design_review.rst, and the failures met on the way are in doc/failures.md.

## Set-up

The project needs ngspice 45 with its XSPICE code models, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy, pytest and matplotlib (requirements.txt), the sky130A PDK under $PDK_ROOT, and the sign-off command `signoff`. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Two commands do the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the phase generator for d_cosim, the layout of the first integrator and its extraction, and runs the whole loop at the typical corner from the model's state (`signoff sim signoff/orpine.toml loop --corner tt`) |
| `make test` | runs the tests of the measurement scripts, the model and the plot script (pytest) and the phase generator's self-checking testbench in Icarus |

`make loop` passes when the loop has run and printed its figures. `signoff sim` also judges the loop's rows and exits non-zero on any that misses, and the verdicts are those of `signoff run`.

`.ci/run` installs what it needs and runs `make loop` on the clean clone first, so that a prerequisite that the main command lacks fails CI. It then builds everything (`make all`: the phase generator, its synthesis, the layout of the first integrator and its extraction, and the phase generator's layout through OpenROAD-flow-scripts), runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file: ota and cmfb (each a core cell of devices and a wrapper with wire loads), bias, tgate, gatecap, one array cell for each of Am1, Ao, Cref1, Am2 and Cref2, cmhold, integrator1, integrator2, comparator, clockdrv, electrode, and the top level orpine |
| layout/ | integrator1.py, the klayout.db script of the drawn first integrator, and plot.py, which draws doc/integrator1_layout.png |
| rtl/ | phasegen.sv, the phase generator |
| benches/ | ngspice decks, the sensor model (sensor.inc) and its constants (sensor_params.spice), the d_cosim wrapper of the phase generator |
| tools/ | measurement scripts that the benches run after ngspice, symmetry.py (the pair imbalance of the extraction), merge_parallel.py (one instance for each set of parallel devices of the extraction), the Yosys script, the logic bench wrapper, plots.py (the datasheet's curves) |
| model/ | the loop model (sensor.py, loop.py, capacitor.py, noise.py, poles.py, measure.py), its block simulations (blocks.py, spice.py, decks/), the model bench (bench.py), the loop bench that starts the transistor loop from the model's state (loop_bench.py) and the records (records.py) |
| flow/ | the phase generator through OpenROAD-flow-scripts (run.sh, config.mk, constraint.sdc, post_cts.tcl, corner_report.tcl) and report.py, which prints the flow bench's slack and violations |
| records/ | orpine.toml, the records too long for CI that `make linearity`, `make spectrum` and `make overload` run (doc/records.md) |
| tests/ | pytest cases of the measurement scripts, symmetry.py and merge_parallel.py (inputs in tests/cases/), the phase generator testbench, and the planted faults in tests/faults/ |
| crossings/ | orpine.toml, the crossing corners that `make crossings` runs outside CI (doc/crossings.md) |
| signoff/ | orpine.toml (the whole IP, kind models), integrator1.toml (the drawn first integrator, kind analog), crossings.toml (the OTA rows at the two crossings where their benches once stopped), the locked limits and the pending list |

## Drawn first integrator

The first integrator is drawn by layout/integrator1.py, one klayout.db script that `make layout` runs with $PYTHON_EXE. It writes build/gds/integrator1.gds, 480.0 x 291.7 um, with an area of 140,021 um² as signoff reports it. The script draws the left half and places its mirror image about the block's vertical axis, with each net of a differential pair exchanged for its partner (sump and sumn, outp and outn, and so on), so that every bus of a pair has the same neighbours, crossings and length as its partner.

The main array holds Am1, Ao, Cref1 and the hold units of both halves in 11 rows of 14 active columns, seven on either side of the axis. A ring of dummy units surrounds them, a dummy column stands on either side of the axis, and a column of symmetric dummy units stands on it. The units of each pair have equal first moments about the axis, so the pattern is mirror-symmetric and each pair of halves shares one centroid. The three columns next to the axis on either side hold Am1 units alone, which leaves room on the stub grid for the devices below them. Each plate net has its own p-well island in one deep n-well.

Each matched device pair of OTA1 is split between the halves, one half of each device on either side. The input pair and the top sources are interdigitated within each half, the fold sinks form a cross-coupled quad over two rows, and the hold's sense pair lies in strips of eight fingers between body taps. The script prints the distance between the centroids of the two devices of each split gate pair over both halves: 0.14 um for the input pair (AABB AABB AABB ABB in each half) and zero for the hold's sense pair. The top sources and the fold sinks have one centroid by construction. The devices whose nets map to themselves are drawn as two mirrored halves where they can be split. The four that cannot (the CMFB loads, the hold's cascode and store, and its resistor chain) and the four switches whose nets map to themselves stand in a middle column of the hanging rows that holds nothing else.

Nets run on straight met3 buses in one channel. Nets that map to themselves run through the axis, and each of the eight pairs whose two nets both appear in each half crosses over in a 28 um zone about the axis, one net on met2 and its partner on met4. Clocks run in the channel's lowest band. The summing nodes, the mass and the nodes held by capacitors alone (the CMFB sense node, the hold node and the hold's store) run on tracks with an empty track on either side. doc/integrator1_layout.png shows the drawn block (layout/plot.py, `klayout -zz -r layout/plot.py`).

![integrator1 layout](doc/integrator1_layout.png)

signoff/integrator1.toml checks the block: DRC in KLayout and in Magic, LVS against cells/integrator1.spice, and a capacitance-only extraction. The drawn block's schematic carries no wire loads and no well junctions, because LVS refuses ideal capacitors. Magic's extraction carries the p-well to deep n-well junction of each island by its area, 8.4 fF a unit (519 fF on each summing node). The kit's diode gives 25 fF a unit at the 1.6 V reverse bias, so the benches that use the drawn block add the rest outside the cell (int1_wells_drawn in benches/int1_wells.inc), and the benches that build OTA1's load from the array cells add the whole 25 fF a unit (int1_wells).

signoff/orpine.toml simulates the loop and every row that uses integrator1 on the extraction. `make extract` writes Magic's netlist with `signoff extract` and folds each set of parallel units or fingers of equal size into one instance with m and mult (589 devices into 178, tools/merge_parallel.py). On the layout before the mirror-image routing, five loop frames on the merged and the unmerged netlist kept the same bits, with u1 within 6 uV and u2 within 12 uV, and the merged netlist ran 30% faster. signoff/integrator1.toml simulates the same merged netlist. `make extract` runs `signoff extract` on layout/extract.toml, a configuration that lists the drawn block without the merged netlist, because signoff extract refuses a configuration whose extracted netlist does not exist yet; signoff/integrator1.toml includes it and adds the merged netlist.

The symmetry bench (tools/symmetry.py, a command bench of signoff/integrator1.toml) reads the extracted capacitances, compares every coupling of a net of a differential pair with the coupling of its mirror image, and prints the largest difference, which a project row holds to 5 fF.

The planted layout fault (tests/faults/int1_am1_gate_wrong_output.patch) takes the gate of the Am1 units of the sump half from the outp track, so that half of each Am1 array sits on the wrong output. LVS refuses it. A slip in the drawn half is mirrored into the other half, so a fault that moves a single unit would keep both arrays at 56 units and pass LVS.

## Loop model

model/ holds a frame-by-frame model of the loop in Python and NumPy (doc/model.md). The sensor's mechanics are solved exactly over each slot with the force held, the integrators carry the leak 1 - 1/Av, the charge gain g0 of the extracted first integrator, the measured Qref1 and Qref2, each array's fitted C(V) and each OTA's clip level, the comparator carries its offset, and the noise of the switched capacitors (kT/C) and of both OTAs (.noise) enters as seeded sequences, each labelled an estimate. Every parameter comes from a block simulation at the corner that the model runs at, made by the same command through signoff's header and netlist, so no bench shares a result with another.

The model bench (`python3 -m model.bench`, a command bench of signoff/orpine.toml) prints the SNDR at -6 dBFS, the same figure with linear capacitors, the largest pole of the linearised fourth-order loop against R, and the frames to settle from reset and to recover from an overload. The loop bench (`python3 -m model.loop_bench`) runs the model to 200 frames after the reset hold at 0.25 FS, starts the transistor loop's proof mass and both integrators there, and compares the two window means.

The planted circuit fault for the model (tests/faults/am2_array_six_units.patch) leaves Am2 with six units a side. The model's fitted Am2 halves, the second integrator swings twice as far at -6 dBFS, and the model's gate-bias row fails.

## Phase generator layout

flow/run.sh takes rtl/phasegen.sv through the stock OpenROAD-flow-scripts flow for sky130hd into build/flow/, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners both repaired and timed and a 5% derate on every delay. The clock is in[0] at 1 MHz, and both of its edges launch and capture. flow/report.py reads the flow's own reports and prints the worst setup and hold slack over both corners and the count of routing DRC markers, antenna nets and max slew, capacitance and fanout violations, which the flow bench (`make -s flow && python3 flow/report.py`) holds to the locked rows.

## Results

Every figure below was printed by the clean-clone `.ci/run` of commit 9234ce6, held to 2 cores (`taskset -c 0,1`), unless the row names another run. Its `signoff run` of signoff/integrator1.toml and of signoff/orpine.toml ended SIGNOFF OPEN, every miss listed in signoff/pending, and that of signoff/crossings.toml SIGNOFF PASS. The commits after it change documents only, except 3dda391, which shares a netlist reader between two tools and takes the unit's strap heights from the cell that draws them: its GDS is the same, and its clean-clone `.ci/run` on 8 cores (23 minutes, 101 CPU-minutes) ended with the same verdicts and figures.

The loop, the charge-gain bench and the offset bench simulate the drawn first integrator from its extraction (merged as above), with the other blocks as schematics. signoff labels these rows "met on the schematic", because the other blocks of the bench are not drawn. Every other row is a schematic figure.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Bitstream mean at 0.25 FS (100 frames after 25) | 0.25 +- 0.04 (tt), +- 0.05 | 0.24 | 0.24 | 0.26 | extracted | met |
| Supply power, vdda, vddd and vforce | 0.6 mW at tt | 0.433 mW | 0.388 mW | 0.483 mW | extracted | met |
| First integrator charge gain against Ao/Am1 (signoff/orpine.toml) | 3% | 0.445% | 0.726% | 1.271% | merged extraction | met |
| The same row of signoff/integrator1.toml | 3% | 0.445% | 0.726% | 1.271% | merged extraction | met on the extracted block; pending with a 'tool:' reason, because signoff judges a row as drawn only when every block of its bench is drawn, and only the first integrator is |
| First integrator charge error at zero input over frame pairs, mean and 3 sigma of 30 samples | +-1.5% at tt | -0.42% / +0.34% | | | merged extraction | met |
| Least end-of-slot gate-to-channel voltage, offset bench, 30 samples (project row) | 0.75 V | 0.783 V | | | merged extraction | met |
| Largest coupling imbalance between a net of a differential pair and its mirror image (project row) | 5 fF | 2.10 fF | | | extraction | met |
| OTA1 DC gain, loaded | 60 dB | 80.4 dB | 78.5 dB | 80.4 dB | schematic | met |
| OTA1 phase margin, differential and common mode | 60 deg | 85.3 / 107.6 | 85.1 / 107.0 | 85.3 / 106.7 | schematic | met |
| OTA1 settling to 1e-4 with the hold in place (project row) | 450 ns | 345.7 ns | 280.6 ns | 390.4 ns | schematic | met |
| OTA2 DC gain, loaded | 60 dB | 80.4 dB | 78.5 dB | 80.4 dB | schematic | met |
| OTA2 phase margin, differential and common mode | 60 deg | 81.3 / 65.5 | 81.0 / 66.2 | 81.1 / 65.6 | schematic | met |
| OTA2 at ff, 85 C, 1.62 V: gain, margins (project rows) | 60 dB, 60 deg | | | 71.3 dB, 81.6 / 67.1 | schematic | met |
| Hold loop phase margin (project row) | 60 deg | 107.2 | 106.3 | 105.6 | schematic | met |
| Bias start-up after the supply ramp | 20 us | 1 us | 1 us | 0 us | schematic | met |
| Least end-of-slot gate-to-channel voltage, charge-gain bench (project row) | 0.75 V | 0.763 V | 0.758 V | 0.758 V | extracted | met |
| Least end-of-slot gate-to-channel voltage, loop (project row) | 0.75 V | 0.773 V | 0.778 V | 0.768 V | extracted | met |
| Qref, charge of Cref1 a frame (project row) | 1.14 to 1.26 pC | 1.205 pC | 1.210 pC | 1.201 pC | schematic | met |
| Switch on-resistance at 1.03 V (project row) | 3 kohm | 1.16 | 1.58 | 0.76 | schematic | met |
| Clock drivers, break-before-make gap (project row) | at least 1 ns | 2.31 ns | 3.05 ns | 1.94 ns | schematic | met |
| Clock drivers, gate-side opening after channel side (project row) | at least 1 ns | 3.94 ns | 5.71 ns | 3.16 ns | schematic | met |
| Comparator, wrong bits at +-1 mV and decision time (project rows) | 0, 500 ns | 0, 0.70 ns | 0, 1.26 ns | 0, 0.52 ns | schematic | met |
| Electrode drivers, settling and level errors (project rows) | 50 ns, 0.15 mV | 15.3 ns, 1.4e-6 mV | 19.3 ns | 14.3 ns, 2.4e-5 mV | schematic | met |
| Phase generator testbench failures | 0 | 0 | | | RTL | met |
| Model SNDR, model agreement, flow slack and violations | | | | | | not built, pending |

The power row counts every supply that the IP draws from at the bench:

| Supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda | 0.422 mW | 0.379 mW | 0.464 mW |
| vddd | 0.0061 mW | 0.0047 mW | 0.0143 mW |
| vforce (electrode charge) | 0.0049 mW | 0.0048 mW | 0.0051 mW |

Other figures of the loop in the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| u1 and u2 peaks at the end of integration (differential) | 0.131 / 0.105 V | 0.134 / 0.104 V | 0.133 / 0.105 V |
| u1 and u2 peaks including the edge transients | 0.233 / 0.238 V | 0.228 / 0.233 V | 0.238 / 0.244 V |
| Least gate-to-channel voltage during the edge transients (printed, not judged) | 0.750 V | 0.754 V | 0.747 V |
| Hold node, lowest and highest over the run | 0.917 / 1.476 V | 0.887 / 1.407 V | 0.929 / 1.227 V |
| Accepted time points and Newton iterations a frame | 398.8 / 1,618 | 403.5 / 1,627 | 400.7 / 1,642 |

The offset bench runs the first integrator as the loop runs it at zero input, bit 1 and bit 0 frames alternating with the mass routing and the dac1 steps of each, and reads the charge error over whole pairs of frames after the first pair. Over the same 30 samples the pair mean was -0.041% with a sigma of 0.127%. The part of the error that follows the bit scales the reference charge, so it is a gain term and not offset. The bench prints it apart (gain_term_pct, together with the deviation of Qref from its 1.20 pC design value), and it read 1.92% with a sigma of 0.64%, the spread that a full-scale error from mismatch would show.

The gate-to-channel voltage of the arrays dips below its end-of-slot value for the first tens of nanoseconds after each electrode and DAC edge, before OTA1 and OTA2 settle. These dips are printed by the charge-gain and loop benches and are not judged, because the charge that an integrator keeps is set at the end of each slot, where the rows read it.

## Simulation time

The clean-clone `.ci/run` of commit 9234ce6 ran held to 2 cores (`taskset -c 0,1`, so `signoff run -j 2`) and took 48 minutes (2,889 s) and 85 CPU-minutes (user and system time of the run and its children), within CI's 120 minutes on a machine of 2 cores. Of that, `make loop` took 8.2 minutes with one core busy, signoff/crossings.toml under a minute, signoff/integrator1.toml about 4 minutes (its charge-gain bench 1.4 to 1.6 minutes a corner), and signoff/orpine.toml 36 minutes. There the loop took 7.6, 8.3 and 7.4 minutes at tt, ss_cold and ff_hot, the charge-gain bench 1.5 to 1.7 minutes a corner, and the 30 offset samples 61 to 92 s each.

The loop's cost does not depend on the machine: it accepts about 400 time points a frame (398.8, 403.5 and 400.7 at tt, ss_cold and ff_hot) and takes 1,618, 1,627 and 1,642 Newton iterations a frame, over 125.5 frames a run. The minutes do. The same loop deck took 14.5 to 15.6 minutes a corner in the project's clean-clone run of commit 4639b05, also held to 2 cores, so the minutes vary by about a factor of two between machines. Estimated from this run with every simulation taking twice as long, the whole of `.ci/run` on 2 cores would take about 90 minutes, within CI's 120 minutes.

The loop runs 125 frames with about 710 devices, the drawn first integrator's 178 merged instances among them, and the phase generator in Icarus through d_cosim. It runs at reltol 1e-3 and trtol 50, with breakpoints every 100 ps over the 2 ns in which the comparator's clock rises and its latch resolves: without them, gear steps of half a nanosecond held the latch at its metastable point and kept the previous decision (doc/failures.md). Over 30 frames at tt, ss_cold and ff_hot this kept the same bits as reltol 1e-4 and trtol 7, with u1 within 0.26 mV, u2 within 2.3 mV, power within 0.3 uW and the least gate-to-channel voltage within 1.2 mV, in a quarter of that setting's time. The merged extraction saves 30% of the loop's time against Magic's netlist.

Each block bench runs at the project's reltol of 1e-4, except where a deck says otherwise and gives its check. The charge-gain and offset benches run at reltol 1e-3, which read 0.613% against 0.610% and moved three offset samples by at most 0.02 points. The charge-gain, offset, start-up, clock-driver and Qref benches use the KLU solver, which read the same figures as the sparse solver at tt (0.609% against 0.613% for the charge gain, the others equal to within their last printed digit); the OTA and hold benches keep the sparse solver, because KLU breaks .noise.
