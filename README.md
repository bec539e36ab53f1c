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
| `make loop` | builds the phase generator for d_cosim, the layouts of the five drawn blocks and their extractions, and runs the whole loop at the typical corner from the model's state (`signoff sim signoff/orpine.toml loop --corner tt`) |
| `make test` | installs the Python packages of requirements.txt, runs the tests of the measurement scripts, the model and the plot script (pytest) and the phase generator's self-checking testbench in Icarus |

`make loop` passes when the loop has run and printed its figures. `signoff sim` also judges the loop's rows and exits non-zero on any that misses, and the verdicts are those of `signoff run`.

`.ci/run` installs what it needs, builds everything (`make all`: the phase generator, its synthesis, the layouts of the five drawn blocks and their extractions, and the phase generator's layout through OpenROAD-flow-scripts), runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. It does not run `make loop` on its own, since `signoff run` runs the same loop bench at every corner, the typical one among them.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file: ota and cmfb (each a core cell of devices and a wrapper with wire loads), bias, tgate, gatecap, one array cell for each of Am1, Ao, Cref1, Am2 and Cref2, cmhold, integrator1, integrator2, comparator, clockdrv, electrode, and the top level orpine |
| layout/ | integrator1.py, integrator2.py, comparator.py, clockdrv.py and bias.py, the klayout.db scripts of the drawn blocks, tgate.py, which writes the shared transmission gate alone, shared.py, the cells and the mirrored routing that they place, plot.py, which draws the layout pictures in doc/, extract.toml, the configuration that `make extract` hands to `signoff extract`, and corners.toml, the corners of the drawn blocks' own configurations |
| rtl/ | phasegen.sv, the phase generator |
| benches/ | ngspice decks, the sensor model (sensor.inc) and its constants (sensor_params.spice), the d_cosim wrapper of the phase generator (phasegen.inc) and the loop's copy of it that starts running (phasegen_start.sv), and the benches' own copies of the clock drivers' stages (drivers.inc) for decks that drive a phase without the clockdrv cell |
| tools/ | measurement scripts that the benches run after ngspice, symmetry.py (the pair imbalance of the extraction), merge_parallel.py (one instance for each set of parallel devices of the extraction), split_gates.py (the drawn second integrator's loops broken for the ota2_drawn bench), states_post.py (the worst of the OTA benches' switch states), the Yosys script, the logic bench wrapper, plots.py (the datasheet's curves) |
| model/ | the loop model (sensor.py, loop.py, capacitor.py, noise.py, poles.py, measure.py), its block simulations (blocks.py, spice.py, decks/), the model bench (bench.py), the loop bench that starts the transistor loop from the model's state (loop_bench.py) and the records (records.py) |
| flow/ | the phase generator through OpenROAD-flow-scripts (run.sh, config.mk, constraint.sdc, post_cts.tcl, corner_report.tcl) and report.py, which prints the flow bench's slack and violations |
| records/ | orpine.toml, the records too long for CI that `make linearity`, `make spectrum` and `make overload` run (doc/records.md) |
| tests/ | pytest cases of the measurement scripts, symmetry.py and merge_parallel.py (inputs in tests/cases/), the phase generator testbench, and the planted faults in tests/faults/ |
| crossings/ | orpine.toml, the crossing corners that `make crossings` runs outside CI (doc/crossings.md) |
| signoff/ | orpine.toml (the whole IP, kind models), integrator1.toml, integrator2.toml, comparator.toml, clockdrv.toml and bias.toml (the drawn blocks, kind analog), crossings.toml (the OTA rows at the two crossings where their benches once stopped), the locked limits and the pending list |

## Drawn blocks

Five blocks are drawn, each by its own klayout.db script in layout/ that `make layout` runs with $PYTHON_EXE. The cells that more than one block places are drawn once in layout/shared.py: the drawing primitives, the gate-capacitor unit and its array with the dummy ring and the n-well ties, the transmission gate, the poly resistor, the halves of the OTA core and the CMFB core, the switch rows, the hanging rows of devices, the axis column and the mirror-and-exchange step (stub grid, crossings, channel and port labels). The scripts of the two integrators and the comparator draw the left half of the block and place the mirror image about the block's vertical axis with each net of a differential pair exchanged for its partner. `make extract` extracts each block, capacitance only, with `signoff extract` and folds each set of parallel units or fingers of equal size into one instance with m and mult (tools/merge_parallel.py). Every bench that holds a drawn block simulates its merged extraction and reaches it through its ports and the nets at its own level.

| Block | Script | Size | Area | Devices, extracted and merged | Configuration |
|---|---|---|---|---|---|
| integrator1 | layout/integrator1.py | 480.0 x 291.7 um | 140,021 um² | 589 into 178 | signoff/integrator1.toml |
| integrator2 | layout/integrator2.py | 221.7 x 207.6 um | 46,027 um² | 270 into 110 | signoff/integrator2.toml |
| comparator | layout/comparator.py | 58.4 x 45.3 um | 2,646 um² | 33 into 26 | signoff/comparator.toml |
| clockdrv | layout/clockdrv.py | 90.8 x 185.0 um | 16,798 um² | 366 into 366 | signoff/clockdrv.toml |
| bias | layout/bias.py | 82.9 x 49.7 um | 4,121 um² | 14 into 9, and a resistor | signoff/bias.toml |

The areas are those that signoff reports. The pictures are drawn by layout/plot.py (`klayout -zz -r layout/plot.py -rd block=NAME`).

![integrator1 layout](doc/integrator1_layout.png)

![integrator2 layout](doc/integrator2_layout.png)

![comparator layout](doc/comparator_layout.png)

![clockdrv layout](doc/clockdrv_layout.png)

![bias layout](doc/bias_layout.png)

The electrode drivers are not drawn yet: they are to be drawn once, in their 5 V form for the high force range. The top level (cells/orpine.spice) keeps its estimated wire loads on the nets between blocks. The OTA and hold benches break their loops inside the OTA and CMFB cells, so they stay on the schematic cells (ota, cmfb and the arrays), and their figures are marked schematic. Each OTA bench takes its gain and margins in the six switch states of its integrator (integrating, holding while Ao samples OTA1, holding with Ao away, each in both CMFB halves), and tools/states_post.py prints the worst from its log. The ota2_drawn bench takes OTA2's margins in the same states on the drawn second integrator's merged extraction, with the drawn first integrator on its summing nodes and the drawn comparator on its outputs: tools/split_gates.py moves the gates of the input pair and of the common-mode sinks to ports of their own, so that the bench breaks both loops inside the block.

### First integrator

The first integrator is drawn by layout/integrator1.py. It writes build/gds/integrator1.gds, 480.0 x 291.7 um, with an area of 140,021 um² as signoff reports it. The script draws the left half and places its mirror image about the block's vertical axis, with each net of a differential pair exchanged for its partner (sump and sumn, outp and outn, and so on), so that every bus of a pair has the same neighbours, crossings and length as its partner.

The main array holds Am1, Ao, Cref1 and the hold units of both halves in 11 rows of 14 active columns, seven on either side of the axis. A ring of dummy units surrounds them, a dummy column stands on either side of the axis, and a column of symmetric dummy units stands on it. The units of each pair have equal first moments about the axis, so the pattern is mirror-symmetric and each pair of halves shares one centroid. The three columns next to the axis on either side hold Am1 units alone, which leaves room on the stub grid for the devices below them. Each plate net has its own p-well island in one deep n-well.

Each matched device pair of OTA1 is split between the halves, one half of each device on either side. The input pair and the top sources are interdigitated within each half, the fold sinks form a cross-coupled quad over two rows, and the hold's sense pair lies in strips of eight fingers between body taps. The script prints the distance between the centroids of the two devices of each split gate pair over both halves: 0.14 um for the input pair (AABB AABB AABB ABB in each half) and zero for the hold's sense pair. The top sources and the fold sinks have one centroid by construction. The devices whose nets map to themselves are drawn as two mirrored halves where they can be split. The four that cannot (the CMFB loads, the hold's cascode and store, and its resistor chain) and the four switches whose nets map to themselves stand in a middle column of the hanging rows that holds nothing else.

Nets run on straight met3 buses in one channel. Nets that map to themselves run through the axis, and each of the eight pairs whose two nets both appear in each half crosses over in a 28 um zone about the axis, one net on met2 and its partner on met4. Clocks run in the channel's lowest band. The summing nodes, the mass and the nodes held by capacitors alone (the CMFB sense node, the hold node and the hold's store) run on tracks with an empty track on either side.

signoff/integrator1.toml checks the block: DRC in KLayout and in Magic, LVS against cells/integrator1.spice, and a capacitance-only extraction. It lists the second integrator, the comparator, the clock drivers and the bias with their layouts too, so it checks them in the same way and simulates their merged extractions as the first integrator's load, drivers and bias. With every block of its bench drawn, signoff judges its charge-gain row on the extractions, and the configuration ends SIGNOFF PASS. The drawn block's schematic carries no wire loads and no well junctions, because LVS refuses ideal capacitors. Magic's extraction carries the p-well to deep n-well junction of each island by its area, 8.4 fF a unit (519 fF on each summing node). The kit's diode gives 25 fF a unit at the 1.6 V reverse bias, so the benches that use the drawn block add the rest outside the cell (int1_wells_drawn in benches/int1_wells.inc, on the summing nodes, the Cref1 and Ao channels and the CMFB's sense node and refresh channels), and the benches that build OTA1's load from the array cells add the whole 25 fF a unit (int1_wells).

signoff/orpine.toml simulates the loop and every row that uses integrator1 on the extraction. `make extract` writes Magic's netlist with `signoff extract` and folds each set of parallel units or fingers of equal size into one instance with m and mult (589 devices into 178, tools/merge_parallel.py). On the layout before the mirror-image routing, five loop frames on the merged and the unmerged netlist kept the same bits, with u1 within 6 uV and u2 within 12 uV, and the merged netlist ran 30% faster. signoff/integrator1.toml simulates the same merged netlist. `make extract` runs `signoff extract` on layout/extract.toml, a configuration that lists the drawn block without the merged netlist, because signoff extract refuses a configuration whose extracted netlist does not exist yet; signoff/integrator1.toml includes it and adds the merged netlist.

The symmetry bench (tools/symmetry.py, a command bench of signoff/integrator1.toml) reads the extracted capacitances, compares every coupling of a net of a differential pair with the coupling of its mirror image, and prints the largest difference, which a project row holds to 5 fF.

The planted layout fault (tests/faults/int1_am1_gate_wrong_output.patch) takes the gate of the Am1 units of the sump half from the outp track, so that half of each Am1 array sits on the wrong output. LVS refuses it. A slip in the drawn half is mirrored into the other half, so a fault that moves a single unit would keep both arrays at 56 units and pass LVS.

### Second integrator

The second integrator is drawn by layout/integrator2.py in the same way as the first, over the same cells and the same mirror-and-exchange step. build/gds/integrator2.gds is 221.7 x 207.6 um, with an area of 46,027 um² as signoff reports it.

The main array holds Am2, Cref2, the CMFB's sense and refresh units and the sense node's load units of both halves in 6 rows of 6 active columns, three on either side of the axis, inside a ring of dummy units and with a column of symmetric dummies on the axis. The load row holds one load unit a side (gate on vcmo, channel on the sense node) and dummies. The load units divide the output common mode onto the sense node, so that OTA2's common-mode loop keeps its margin in the half-slots where neither Ao nor Cref2 is on the summing nodes. The Am2 units of each half have equal first moments about the axis, so both Am2 halves share one centroid. Cref2, the sense unit and the refresh unit have one unit a side, and the mirror image places the partner of each unit in the same row at the same distance on the other side of the axis. Their centroids therefore share a row but not a column:

| Pair | Centroid distance |
|---|---|
| Am2 | 0 |
| Cref2 | 19.6 um |
| CMFB refresh units | 39.2 um |
| CMFB sense units | 58.8 um |
| OTA2 input pair (ABBA AABB AABB ABB in each half) | 0.00 um |

OTA2's devices hang below the channel in three rows, with the CMFB loads alone on the axis. Each half holds 7 finger pairs of one input device and 8 of the other, so the pair's centroid distance depends on where the half stands. The pattern and the start of the hanging rows, 12.2 um from the axis, were chosen to bring it to zero. Five pairs cross over in a 15 um zone about the axis. Clocks run in the channel's lowest band, and the summing nodes and the CMFB sense node run on quiet tracks.

signoff/integrator2.toml checks the block: DRC in KLayout and in Magic, LVS against cells/integrator2.spice, a capacitance-only extraction, a planted LVS fault (tests/faults/int2_am2_gate_wrong_output.patch) and the symmetry row, which reads 1.12 fF against its 5 fF limit. `make extract` folds Magic's 270 devices into 110 instances. The schematic carries no wire loads and no well junctions. Its extraction carries Magic's 8.4 fF a unit, and int2_wells_drawn in benches/int1_wells.inc adds the rest of the kit's 25 fF a unit on the summing nodes, the Cref2 channels and the CMFB's sense node (its sense and load units) and refresh channels. It is placed by benches/int1_fixture.inc and benches/loop.sp. signoff/orpine.toml and signoff/integrator1.toml simulate the merged extraction. The Qref2 row (benches/qref2.sp) drives the block through its ports alone: the summing nodes are held at vcmi by ammeters, the reset switches hold both outputs at vcmo so that Am2 carries no charge, OTA2 and its CMFB are held off through their bias ports, and the clocks come through the benches' own driver stages. It reads 0.303, 0.304 and 0.302 pC at tt, ss_cold and ff_hot against the design value of 0.30 pC (2 Ao/Am1 Qref1) and its 5% row.

### Comparator

The comparator is drawn by layout/comparator.py. It writes build/gds/comparator.gds, 58.4 x 45.3 um, with an area of 2,646 um² as signoff reports it. The StrongARM latch is resolved by a charge difference of a few tenths of a femtofarad, so the layout is built for mirror symmetry first. The script places each cell of the left half and its mirror image about the block's vertical axis, and every net of a pair (op and on, dp and dn, inp and inn, setp and setn, outp and outn) is exchanged for its partner in the right half. The tail alone stands on the axis.

The input pair is a cross-coupled quad of single fingers of w=1, so cells/comparator.spice gives each input device as two fingers (xin1a and xin1b, xin2a and xin2b). Each finger has a dummy at either end whose gate and sides share one net, which LVS drops. The latch, precharge, buffer and NOR devices keep the schematic's single fingers, and every strip has a body tap at either end. Two nmos rows lie below a met3 channel and the pmos row above it, under one n-well.

Each half has its own channel tracks, reflected with the nets exchanged. The two nets of each pair that serves both halves (inp and inn, dp and dn, op and on, outp and outn) lie on neighbouring tracks and change places at the axis, one on a met2 jog and its partner over it on met4. The crossings stand three empty tracks apart, and every stub but the tail's stays 1.5 um clear of them. The clock's stubs stand farthest from the axis, because next to the crossings they coupled unequally into the two nets of each pair. The total extracted capacitance of each net of a pair is within 0.03 fF of its partner's, and a scan of the bench's input level put the offset between 0.2 mV and 0.5 mV at tt, ss_cold and ff_hot.

signoff/comparator.toml checks the block: DRC in KLayout and in Magic, LVS against cells/comparator.spice, and the two comparator rows at tt, ss_cold and ff_hot on the merged extraction (`make extract`, 33 devices as 26 instances). The schematic no longer carries estimated wire loads. signoff judges both rows on the extraction, with no schematic item, and notes "decks with kit devices that are in no layout: comparator (4)". The run (`signoff run signoff/comparator.toml -j 2`) ended SIGNOFF PASS:

| Row | Limit | Schematic, tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Wrong bits at +1 mV and -1 mV | 0 | 0 | 0 | 0 | 0 |
| Decision time | 500 ns | 0.70 ns | 2.44 ns | 4.75 ns | 1.82 ns |

The schematic figure is that of `signoff sim signoff/orpine.toml comparator --corner tt` with the schematic's earlier wire loads. The extracted latch nodes carry about 25 fF of wiring, against the 2 fF estimated, which slows the decision. signoff/orpine.toml and signoff/integrator1.toml simulate the same merged extraction in every bench that holds the comparator.

### Clock drivers

The clock drivers are drawn by layout/clockdrv.py, 90.8 x 185.0 um with an area of 16,798 um² as signoff reports it. Each leaf (the inverters, the NAND and the long-channel delay cell) is drawn once as one nmos and one pmos strip between body taps, with its supply straps at one height, so that the leaves of a row share their rails. clk_early is drawn once and placed twelve times, clk_late once and placed six times, one chain a row, and each chain's true and complement outputs come from the same output-inverter cell with tracks of equal length, so the edges of a pair match. The extraction has 366 devices and no parallel ones to merge, with 1.1 pF of wiring over 1,016 capacitors once the couplings under 10 aF are left out. The inner nets carry 4 to 12 fF against the 2 fF that the schematic once estimated, so every edge is slower, and both gaps of the clock-driver bench are wider than on the schematic. Those couplings cost the loop about a fifth of its time, so `make extract` also writes build/extracted/clockdrv_lumped.spice, in which each net keeps one capacitor to vss that carries all its couplings, and signoff/orpine.toml and signoff/integrator1.toml simulate that netlist. signoff/clockdrv.toml judges the block on the full extraction; lumped, the break-before-make gap reads 0.2 to 0.4 ns smaller.

signoff/clockdrv.toml checks the block: DRC in KLayout and in Magic, LVS against cells/clockdrv.spice, extraction, the break-before-make and plate-order rows at tt, ss_cold and ff_hot (moved from signoff/orpine.toml) and the planted delay-cell fault (tests/faults/clockdrv_delay_min_length.patch), which shortens the delay cell in the schematic and the drawing alike and redraws and re-extracts the block. The clock-driver bench loads each line with the transmission gates that it drives, so layout/tgate.py writes shared.py's transmission gate alone and the configuration lists it with its layout, and both rows are judged on drawn cells.

### Bias

The bias is drawn by layout/bias.py, 82.9 x 49.7 um with an area of 4,121 um². Each mirror is one row of single fingers with a dummy at either end: xref, xnpc, xnp, xnpc, xref on vbn, and xpnc, xpdiode, xpnc on vbp, so that every ratio keeps one centroid. xnp and xpdiode stay single full-width fingers in the middle, since the kit's models give a narrow finger a different current per micrometre, and the schematic gives xref, xnpc and xpnc as the pairs of fingers that are drawn. The gate resistor xrgate is one res_high_po segment from shared.py. Splitting the mirrors into fingers raised the amplifiers' currents by about 2% (doc/failures.md).

signoff/bias.toml checks the block: DRC in KLayout and in Magic, LVS against cells/bias.spice, extraction, and the start-up row on the block alone (benches/bias.sp): the bias cell with copies of every device that its lines drive in both OTAs, both CMFBs and the input common-mode hold, its supplies and ibias ramped from zero in 10 us, until every bias current stays within 5% of its final value.

## Loop model

model/ holds a frame-by-frame model of the loop in Python and NumPy (doc/model.md). The sensor's mechanics are solved exactly over each slot with the force held, the integrators carry the leak 1 - 1/Av, the charge gain g0 of the extracted first integrator, the measured Qref1 and Qref2, each array's fitted C(V) and each OTA's clip level, the comparator carries its offset, and the noise of the switched capacitors (kT/C) and of both OTAs (.noise) enters as seeded sequences, each labelled an estimate. Every parameter comes from a block simulation at the corner that the model runs at, made by the same command through signoff's header and netlist, so no bench shares a result with another.

The model bench (`python3 -m model.bench`, a command bench of signoff/orpine.toml) prints the SNDR at -6 dBFS, the same figure with linear capacitors, the largest pole of the linearised fourth-order loop against R, and the frames to settle from reset and to recover from an overload. The loop bench (`python3 -m model.loop_bench`) runs the model to 200 frames after the reset hold at 0.25 FS and on to the first frame that runs with bit 0 after a frame with bit 1, and starts the transistor loop there. Its deck starts the IP running, with no reset: the phase generator's cosimulated copy (benches/phasegen_start.sv, a wrapper that sets the registers of rtl/phasegen.sv at time zero) begins in h7 of a bit-1 frame with bit 0 decided, the proof mass and both integrators start at the model's state by .ic, and every node that a switch or a capacitor alone holds in h7 starts at its level there (each CMFB's sense node and refresh plates, Ao's plates, the references' plates, the input common-mode hold). The operating point is solved before the cosimulated logic drives its outputs, so without those levels the outputs' common modes fell to 0.13 V in the first microsecond. The model runs the same 0.5 us of h7 and then the same frames. The bench prints the start errors of u1, u2 and the outputs' common mode against the model's state, the frames over which the two bitstreams agree, and both window means.

ngspice lowercases the d_cosim model line, so benches/phasegen.inc names the vvp file by a lowercase name, phasegen_loop.vvp, which the loop bench copies into its run folder, and the loop reads the same bits from a checkout whose path has capital letters. The loop bench fails when ngspice reports that the cosimulated logic did not load, or when the phase generator's comparator clock does not rise once a frame, and `make test` runs the logic through d_cosim from a folder named with capitals (tests/test_cosim.py).

The planted circuit fault for the model (tests/faults/am2_array_six_units.patch) leaves Am2 with six units a side, in the schematic and in the drawn array alike, and the fault's build draws and extracts the blocks again (`make layout extract`), since signoff refuses an extraction that does not match its schematic. The model's fitted Am2 halves, the second integrator swings twice as far at -6 dBFS, and the model's gate-bias row fails.

## Phase generator layout

flow/run.sh takes rtl/phasegen.sv through the stock OpenROAD-flow-scripts flow for sky130hd into build/flow/, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners both repaired and timed and a 5% derate on every delay. The clock is in[0] at 1 MHz, and both of its edges launch and capture. flow/report.py reads the flow's own reports and prints the worst setup and hold slack over both corners and the count of routing DRC markers, antenna nets and max slew, capacitance and fanout violations, which the flow bench (`make -s flow && python3 flow/report.py`) holds to the locked rows.

## Results

doc/datasheet.md gives every row at each corner with the curves, each marked as signoff judged it. The main rows below are from the clean-clone `.ci/run` of commit 4a9e88f on 8 cores, run in a folder whose path has capital letters (/tmp/CI_Last.Run/orpine-force) with a copy of ../shared beside it and an empty HOME. Its `signoff run` ended SIGNOFF PASS for signoff/bias.toml, signoff/clockdrv.toml, signoff/comparator.toml, signoff/crossings.toml, signoff/integrator1.toml and signoff/integrator2.toml, and SIGNOFF OPEN for signoff/orpine.toml, whose two misses (model_settle and model_overload) stand in signoff/pending. The charge gain's worst frame is the first input frame after the bench's start, which read -0.633% at tt against -0.505% before the second integrator took its sense-node load units, while the other eight frames moved by 0.02% or less.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Bitstream mean at 0.25 FS, error | 0.04 at tt, 0.05 | 0.01 | 0.01 | 0.01 | schematic, drawn blocks extracted | met |
| Model against transistors, mean at 0.25 FS | 0.04 | 0.02 | 0.02 | 0.00 | model and schematic, drawn blocks extracted | met |
| Loop start against the model's state: u1, u2 and common mode (printed) | | 0.000, 0.046, 4.0 mV | 0.000, 0.044, 2.3 mV | 0.001, 0.050, 6.3 mV | schematic, drawn blocks extracted | |
| Frames from the start over which the bits agree with the model's (printed) | | 26 | 13 | 22 | model and schematic, drawn blocks extracted | |
| Supply power | 0.6 mW at tt | 0.443 mW | 0.403 mW | 0.490 mW | schematic, drawn blocks extracted | met |
| Model SNDR, 1 kHz, -6 dBFS (stretch 80 dB) | 74 dB | 88.0 dB | 86.5 dB | 86.1 dB | model | met |
| Model C(V) penalty (stretch) | 3 dB | 0.0 dB | 0.0 dB | 0.0 dB | model | met |
| First integrator charge gain against Ao/Am1 | 3% | 0.633% | 0.647% | 1.402% | extracted | met |
| First integrator charge error at zero input, mean and 3 sigma of 30 samples | 1.5% | -0.67% / +0.65% | | | extracted | met |
| OTA1 and OTA2 loaded gain, phase margins, worst of the integrator's six switch states | 60 dB, 60 deg | 80.3 dB, 64.2 deg or more | 77.6 dB, 66.1 deg or more | 80.8 dB, 64.0 deg or more | schematic | met |
| OTA2 phase margins in the drawn second integrator, differential and common mode (project) | 60 deg | 71.8 / 70.6 deg | 71.4 / 72.0 deg | 71.7 / 70.3 deg | extracted | met |
| Pair imbalance of the extraction, integrator1 and integrator2 (project) | 5 fF | 2.10 / 1.12 fF | | | extracted | met |
| Qref2 through the second integrator's ports (project) | 0.285 to 0.315 pC | 0.303 pC | 0.304 pC | 0.302 pC | extracted | met |
| Comparator, wrong bits at +-1 mV and decision time (project) | 0, 500 ns | 0, 2.44 ns | 0, 4.75 ns | 0, 1.81 ns | extracted | met |
| Clock drivers, break-before-make gap and plate order (project) | 1 ns | 3.53 / 5.59 ns | 4.98 / 8.20 ns | 2.89 / 4.45 ns | extracted | met |
| Bias start-up on the block alone (project) | 20 us | 0.85 us | 1.07 us | 0.73 us | extracted | met |
| Phase generator slack, setup and hold, slow and fast corners with a 5% derate; violations | 0 ns; 0 | 298.35 / 0.19 ns; 0 | | | OpenROAD | met |
| Model: frames to settle from reset, to recover from overload (project) | 50 | 54, 48 | 52, 62 | 46, 67 | model | unmet, pending after three attempts |

"Extracted" marks a row that signoff judged on the layout, because every block of its bench is drawn. "Schematic, drawn blocks extracted" marks a row that signoff holds to its schematic item, because its bench also holds cells that are not drawn on their own (the electrode drivers in the loop, the arrays and switches in the Qref and start-up benches), while the bench simulates every drawn block from its merged extraction. The OTA and hold benches break their loops inside the OTA and CMFB cells and stay on the schematic cells, and the ota2_drawn bench breaks OTA2's loops inside the drawn block. `make test` (215 passed, failures = 0) and then `make loop` on a fresh clone of commit af412bb in /tmp/Readme_Check.Run/orpine-force, with nothing built beforehand, both passed, and the loop read the same figures at tt as the CI run (mean 0.24, power 0.4432 mW, agreement 0.02).

## Simulation time

The clean-clone `.ci/run` of commits bb98f26 and 4a9e88f ran on this session's machine of 8 cores (`signoff run -j 8`), each alone on it, beside that of commit 4b120b5 from before the OTA benches took every switch state. Between the two later runs the worst of the switch states moved from the decks into tools/states_post.py, with the same figures. CPU-minutes are the user and system time of the whole run and its children (/usr/bin/time); the configuration columns give wall minutes and, in parentheses, CPU-minutes.

| Run | Wall | CPU-minutes | bias | clockdrv | comparator | crossings | integrator1 | integrator2 | orpine |
|---|---|---|---|---|---|---|---|---|---|
| commit 4b120b5 | 19.0 min | 99.4 | 0.1 (0.1) | 0.9 (2.4) | 0.2 (0.5) | 0.2 (0.5) | 2.1 (6.1) | 0.3 (0.8) | 13.7 (86.9) |
| commit bb98f26 | 20.5 min | 108.0 | 0.1 (0.2) | 0.8 (2.1) | 0.2 (0.5) | 0.4 (1.0) | 1.9 (5.9) | 0.3 (0.9) | 14.8 (94.8) |
| commit 4a9e88f | 22.7 min | 118.5 | 0.1 (0.1) | 0.8 (2.1) | 0.2 (0.5) | 0.4 (1.1) | 2.3 (6.9) | 0.4 (1.0) | 16.7 (104.5) |

The rest of each run, about 2 minutes, is the install, `make all` and `make test`. The OTA benches now run six states of four AC sweeps each, and the ota2_drawn bench runs them on the extractions (about 25 s a corner). This machine's speed moves by 10% to 20% between runs of the same work (two clean-clone runs of the same figures took 99.4 and 77.3 CPU-minutes, and the two later runs above, of nearly the same work, 108.0 and 118.5), so one pair of runs bounds the cost of the change no closer than that.

On 2 cores the run would take about half its CPU-minutes, 55 to 60 minutes, beside the serial minutes of `make all`. On a machine twice as slow a thread that is 110 to 120 minutes, at CI's limit of 120, so the margin for more simulation on such a machine is gone.

The loop accepts 407.3, 419.9 and 407.6 time points a frame at tt, ss_cold and ff_hot and takes 1,649, 1,718 and 1,634 Newton iterations a frame, over 125.5 frames a run. It runs 125 frames with about 700 device instances, the drawn blocks' merged extractions among them, and the phase generator in Icarus through d_cosim, at reltol 1e-3 and trtol 50, with breakpoints every 100 ps over the 2 ns in which the comparator's clock rises and its latch starts to regenerate: without them, gear steps of half a nanosecond held the latch at its metastable point and kept the previous decision (doc/failures.md). On the drawn comparator at ss_cold every latch's nodes stood at least 43 mV apart by the window's end, and breakpoints on to 9.8 ns kept every one of the 125 bits, with 11% to 23% more time points.

Each block bench runs at the project's reltol of 1e-4, except where a deck says otherwise and gives its check. The charge-gain and offset benches run at reltol 1e-3. The charge-gain, offset, start-up, clock-driver, Qref and loop decks use the KLU solver, which stalls on the couplings of a few attoFarads that Magic writes, so the merged extractions leave out couplings under 10 aF (0.1% of a block's wiring or less). The OTA and hold benches keep the sparse solver, because KLU breaks .noise.
