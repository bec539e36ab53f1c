# orpine-force datasheet

orpine-force is a force-balance readout for a MEMS capacitive accelerometer on SKY130. It closes a second-order switched-capacitor delta-sigma loop around the sensor's proof mass, keeps the mass centred with duty-coded electrostatic force, and returns the acceleration as a bitstream at 250 kHz whose mean is the acceleration in units of full scale (FS). Every sampling, reference and integrating capacitor is a floating nfet_01v8_lvt gate capacitor in deep n-well, biased at 0.75 V or more gate to channel, so the integrators pass charge and their transfer rests on the area ratio Ao/Am1. No MIM capacitor is used. The two integrators, the comparator, the clock drivers and the bias are drawn and extracted, and the phase generator is taken through Yosys and OpenROAD.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | OTAs, bias, input common-mode hold |
| vddd | supply | equal to vdda | phase generator, clock drivers, switches, comparator |
| vss | supply | 0 V | ground |
| ibias | input | 10 uA sunk by the IP | bias reference |
| vcmi | input | 0.16 V | virtual ground of both OTAs, channel plate of every gate capacitor |
| vcmo | input | 1.03 V | output common mode, gate level of Ao and the DACs at rest |
| vforce | input | 1.50 V | electrode high level, upper DAC gate level |
| clk | input | 1 MHz, 50% | four slots a frame, acted on at both edges |
| rst_n | input | vddd | reset, active low |
| e1, e3 | output | 0 or vforce | outer electrodes of the sensor |
| mass | inout | about vcmi | proof mass |
| bit | output | vddd | bitstream, 1 for a positive acceleration (towards e3) |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 85 C |
| Frame rate | 250 kHz (clk / 4) |
| Signal band | 1 kHz (OSR 125) |
| Sensor | Calpha = 834 fF (C0 = 417 fF a gap), Kdelta = 0.448, w0 = 2.0e4 rad/s, damping 1.5, 1 pF on each electrode and 0.5 pF on the mass |
| Full scale | a_FS = (1 + R)·Cref/Calpha = 0.928 in units of position, R = Calpha·Kdelta/Cref = 0.934, Cref = 400 fF |
| Reference charge | Qref = 1.20 pC a frame (design), measured 1.201 to 1.210 pC |

After rst_n rises the phase generator holds both integrators in reset for 256 frames while the electrodes alternate bit-1 and bit-0 frames, and the loop then starts with a bit of 0. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

## Drawn blocks

| Block | Size | Area | Devices, extracted and merged | Own rows |
|---|---|---|---|---|
| integrator1 | 480.0 x 291.7 um | 140,021 um² | 589 into 178 | charge gain, pair imbalance |
| integrator2 | 221.7 x 207.6 um | 46,027 um² | 270 into 110 | pair imbalance, Qref2 |
| comparator | 58.4 x 45.3 um | 2,646 um² | 33 into 26 | wrong bits at +-1 mV, decision time |
| clockdrv | 90.8 x 185.0 um | 16,798 um² | 366 into 366 | break-before-make gap, plate order |
| bias | 82.9 x 49.7 um | 4,121 um² | 14 into 9, and a resistor | start-up on the block alone |

Each block is extracted capacitance only, with the part of the p-well to deep n-well junction that Magic does not carry (the kit's 25 fF a unit less Magic's 8.4 fF) added beside the cell by the benches. Couplings under 10 aF are left out of each merged extraction (1.2 fF of the clock drivers' 1.1 pF of wiring, 0.2 fF or less in the other blocks). The electrode drivers are schematics, and the top level carries estimated wire loads on the nets between blocks.

![integrator1 layout](integrator1_layout.png)

![integrator2 layout](integrator2_layout.png)

![comparator layout](comparator_layout.png)

![clockdrv layout](clockdrv_layout.png)

![bias layout](bias_layout.png)

## Performance

All figures in this table were printed by the clean-clone `.ci/run` of commit 4a9e88f on 8 cores, run in a folder whose path has capital letters with a copy of ../shared beside it and an empty HOME. Its `signoff run` ended SIGNOFF PASS for signoff/bias.toml, signoff/clockdrv.toml, signoff/comparator.toml, signoff/crossings.toml, signoff/integrator1.toml and signoff/integrator2.toml, and SIGNOFF OPEN for signoff/orpine.toml, whose two misses stand in signoff/pending. The source column says how signoff judged each row. "Extracted" marks a row that signoff judged on the layout, because every block of its bench is drawn. "Schematic, drawn blocks extracted" marks a row whose bench also holds cells that are not drawn on their own (the electrode drivers in the loop, the arrays and switches of the Qref and start-up benches), so that signoff holds it to its schematic item, while the bench simulates every drawn block from its merged extraction, the clock drivers with their couplings lumped to ground. "Schematic" marks a bench of schematic cells alone: the OTA and hold benches break their loops inside the OTA and CMFB cells and so stay on the schematic cells. "Model" marks a figure of the loop model at that corner, whose parameters come from block simulations of the same run (doc/model.md), the drawn blocks among them from their extractions. The rows marked "project" are the project's own, and the others are the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Bitstream mean at 0.25 FS, 100 frames after 25, error | 0.04 at tt, 0.05 | 0.01 (mean 0.24) | 0.01 (0.24) | 0.01 (0.24) | schematic, drawn blocks extracted | met |
| Model against transistors, bitstream mean at 0.25 FS | 0.04 | 0.02 (model 0.26) | 0.02 (0.26) | 0.00 (0.24) | model and schematic, drawn blocks extracted | met |
| Supply power, vdda, vddd and vforce | 0.6 mW at tt | 0.4432 mW | 0.403 mW | 0.490 mW | schematic, drawn blocks extracted | met |
| Model SNDR in 1 kHz, -6 dBFS sine, noise estimated | at least 74 dB | 87.97 dB | 86.54 dB | 86.12 dB | model | met |
| Model SNDR, stretch | at least 80 dB | 87.97 dB | 86.54 dB | 86.12 dB | model | met |
| Model SNDR lost to C(V) against linear capacitors, stretch | at most 3 dB | 0.00 dB | 0.00 dB | 0.00 dB | model | met |
| First integrator charge gain against Ao/Am1 over a 0.4 V span | 3% | 0.633% | 0.647% | 1.402% | extracted (signoff/integrator1.toml; signoff/orpine.toml reads the same) | met |
| First integrator charge error at zero input, mean and 3 sigma of 30 samples | +-1.5% at tt | -0.67% / +0.65% | | | extracted | met |
| OTA1 DC gain, loaded, worst of the integrator's six switch states | at least 60 dB | 80.28 dB | 77.60 dB | 80.83 dB | schematic | met |
| OTA1 phase margin, differential and common mode, worst of the six states | at least 60 deg | 79.0 / 73.1 | 78.3 / 73.3 | 79.2 / 74.3 | schematic | met |
| OTA2 DC gain, loaded, worst of the integrator's six switch states | at least 60 dB | 80.28 dB | 77.60 dB | 80.80 dB | schematic | met |
| OTA2 phase margin, differential and common mode, worst of the six states | at least 60 deg | 70.9 / 64.2 | 70.5 / 66.1 | 70.7 / 64.0 | schematic | met |
| Bias start-up after the supply ramp, with both amplifiers | at most 20 us | 1 us | 1 us | 0 us | schematic, drawn blocks extracted | met |
| Phase generator testbench failures | 0 | 0 | | | RTL | met |
| Phase generator worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 298.35 / 0.1865 ns | | | OpenROAD | met |
| Phase generator routing and DRC violations | 0 | 0 | | | OpenROAD | met |
| Model: least gate-to-channel voltage of Am1, Ao and Am2 at -6 dBFS (project) | at least 0.75 V | 0.777 V | 0.778 V | 0.777 V | model | met |
| Model: frames to settle from reset at 0.25 FS (project) | at most 50 | 54 | 52 | 46 | model | unmet, pending |
| Model: frames to recover from 1000 frames at 1.2 FS (project) | at most 50 | 48 | 62 | 67 | model | unmet, pending |
| Least end-of-slot gate-to-channel voltage, loop (project) | at least 0.75 V | 0.777 V | 0.768 V | 0.768 V | schematic, drawn blocks extracted | met |
| Least end-of-slot gate-to-channel voltage, charge-gain bench (project) | at least 0.75 V | 0.762 V | 0.757 V | 0.757 V | extracted | met |
| Least end-of-slot gate-to-channel voltage, offset bench, 30 samples (project) | at least 0.75 V | 0.784 V | | | extracted | met |
| First integrator: largest coupling imbalance between a net of a pair and its mirror image (project) | at most 5 fF | 2.10 fF | | | extracted | met |
| Second integrator: largest coupling imbalance between a net of a pair and its mirror image (project) | at most 5 fF | 1.12 fF | | | extracted | met |
| Qref2, charge of Cref2 a frame through the second integrator's ports (project) | 0.285 to 0.315 pC | 0.3030 pC | 0.3043 pC | 0.3020 pC | extracted | met |
| Comparator, wrong bits at +-1 mV (project) | 0 | 0 | 0 | 0 | extracted | met |
| Comparator decision time from the phase generator's edge (project) | at most 500 ns | 2.44 ns | 4.75 ns | 1.81 ns | extracted | met |
| Clock drivers, break-before-make gap and plate order (project) | at least 1 ns | 3.53 / 5.59 ns | 4.98 / 8.20 ns | 2.89 / 4.45 ns | extracted | met |
| Bias start-up on the block alone, with copies of its loads (project) | at most 20 us | 0.85 us | 1.07 us | 0.73 us | extracted | met |
| OTA1 settling to 1e-4 with the hold in place (project) | at most 450 ns | 257.5 ns | 197.3 ns | 300.4 ns | schematic | met |
| Hold loop phase margin (project) | at least 60 deg | 107.1 | 106.0 | 105.6 | schematic | met |
| Qref, charge of Cref1 a frame (project) | 1.14 to 1.26 pC | 1.205 pC | 1.210 pC | 1.201 pC | schematic, drawn blocks extracted | met |
| Switch on-resistance at vcmo (project) | at most 3 kohm | 1.16 | 1.58 | 0.76 | schematic | met |
| Electrode drivers, settling and low-level error (project) | 50 ns, 0.15 mV | 15.3 ns, 1.4e-6 mV | 19.3 ns, 2.9e-6 mV | 14.3 ns, 2.4e-5 mV | schematic | met |
| OTA2 at ff, 85 C, 1.62 V: gain and margins (project) | 60 dB, 60 deg | | | 72.0 dB, 71.1 / 66.6 | schematic | met |
| OTA2 common-mode margin, holding with Ao away and the CMFB in cm1 (project) | at least 60 deg | 68.5 | 71.0 | 68.0 | schematic | met |
| OTA2 phase margins in the drawn second integrator, differential and common mode, worst of the six states (project) | at least 60 deg | 71.8 / 70.6 | 71.4 / 72.0 | 71.7 / 70.3 | extracted | met |
| OTA1 and OTA2 rows at ss 85 C 1.98 V and at ss_cold with passives low (signoff/crossings.toml, project) | 60 dB, 60 deg, 450 ns | OTA1 81.6 / 77.6 dB, OTA2 81.6 / 77.6 dB, all margins 63.4 deg or more, settling 297 / 197 ns | | | schematic | met |

The loop bench starts the transistors at the model's state with no reset: the phase generator's copy in the deck starts running in the last half-slot of a bit-1 frame, and both integrators, the proof mass and the nodes that that half-slot holds start at the model's levels. Against the model's state the transistors' u1 started within 0.001 mV, u2 within 0.050 mV and the outputs' common mode within 6.3 mV of vcmo at every corner, and the two bitstreams agreed over the first 26, 13 and 22 frames at tt, ss_cold and ff_hot. The window means are equal at ff_hot and differ by one bit in 100 at tt and ss_cold. At ff_hot the model's start lies about one Qref from zero on u1 (-71.6 mV), where the deck used to reset both integrators, which had put the agreement at its limit of 0.04 in earlier runs.

The settling and overload rows are unmet after three recorded attempts (doc/failures.md), and the transistor overload record does not recover within its 100 frames from the model's clipped state (doc/records.md).

The offset bench reads the charge error over whole pairs of frames as the loop runs at zero input, after one reset frame. It reads the pair of frames 3 and 4, after the pair that carries the reset injection. Over its 30 samples the pair mean was -0.011% with a sigma of 0.220%, which bounds the row at -0.67% and +0.65%. The sigma was 0.127% before the clock drivers and the bias were drawn (the same bench gave -0.42% and +0.34% on their schematics); the cause of the rise was not looked into in this run. The part of the error that follows the bit scales the reference charge, so it is a gain term and not offset, and the bench prints it apart: 1.69% with a sigma of 0.80%, together with the deviation of Qref from its design value. The gate-to-channel voltage of the arrays dips below its end-of-slot value for the first tens of nanoseconds after each electrode and DAC edge, before the OTAs settle. These dips are printed and not judged, because an integrator's charge is set at the end of each slot, where the rows read it.

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Power by supply, vdda / vddd / vforce | 0.4300 / 0.0082 / 0.0049 mW | 0.392 / 0.0063 / 0.0048 mW | 0.468 / 0.0169 / 0.0051 mW | schematic, drawn blocks extracted |
| u1 and u2 peaks at the end of integration, 0.25 FS | 0.130 / 0.100 V | 0.144 / 0.118 V | 0.132 / 0.103 V | schematic, drawn blocks extracted |
| Hold node range over the loop run | 1.125 to 1.225 V | 1.113 to 1.218 V | 1.133 to 1.235 V | schematic, drawn blocks extracted |
| Loop start against the model's state: u1, u2, common mode | 0.000, 0.046, 4.0 mV | 0.000, 0.044, 2.3 mV | 0.001, 0.050, 6.3 mV | schematic, drawn blocks extracted |
| Model start state: frame after the hold, position, u1, u2 | 201, -0.1189, 6.5 mV, -23.7 mV | 201, -0.1213, -3.1 mV, -20.0 mV | 200, -0.1174, -71.6 mV, -87.1 mV | model |
| Model u1 and u2 peaks at -6 dBFS | 0.185 / 0.163 V | 0.183 / 0.160 V | 0.185 / 0.163 V | model |
| Model SNDR without noise at -6 dBFS | 89.97 dB | 85.40 dB | 88.30 dB | model |
| In-band noise, estimate: mass kT/C, Cref1 kT/C, OTA1, total first input | -99.1, -99.4, -96.1, -93.2 dBFS | -100.3, -100.5, -97.3, -94.3 dBFS | -98.4, -98.6, -95.5, -92.5 dBFS | model (.noise and kT/C) |
| OTA1 and OTA2 in-band input noise, 1 Hz to 1 kHz, estimate | 4.03 uV | 3.52 uV | 4.31 uV | schematic (.noise) |
| Largest pole of the linearised loop at R = 0.934, and the R at which it leaves the unit circle | 0.917, 19.4 | 0.917, 19.4 | 0.917, 19.4 | model |
| Clip level of OTA1 and OTA2, differential, where the incremental gain has halved | 0.506 / 0.509 V | 0.328 / 0.329 V | 0.711 / 0.715 V | schematic |
| Qref2 of the model's deck, g0 (Ao/Am1 charge gain about the rest point) | 0.3013 pC, 0.12468 | 0.3026 pC, 0.12493 | 0.3003 pC, 0.12458 | schematic; extracted |
| Unit capacitance at 0.87 V gate to channel (Am1 / 56) | 313.9 fF | 315.5 fF | 312.8 fF | schematic |
| Comparator offset, nominal, from the model's input ramps | -0.30 mV | -0.25 mV | -0.30 mV | extracted comparator |

The model's g0 is read from two input frames of the charge-gain deck, one step each way about the rest point.

## Curves

Each curve was drawn by tools/plots.py, which names its run in the footer: the clean-clone CI run of commit bb98f26 at tt, except SNDR against level, which is `make spectrum` at commit 1c228fd (doc/records.md).

The model's output spectrum at -6 dBFS shows the tone at 312.8 Hz and the noise shaped out of the 1 kHz band.

![Model output spectrum at -6 dBFS](spectrum.png)

SNDR rises with the input level to its peak near -5 dBFS and falls at 0 dBFS, where the loop overloads.

![Model SNDR against input level](sndr_level.png)

The unit gate capacitor's C(V), from both halves of the Am1 array and the fit that the model uses. Every array works between 0.75 V and 1.30 V gate to channel, above the knee of inversion.

![Unit C(V) with its fit](cv.png)

OTA1's differential loop gain in its integrator, broken at the gates with both injections.

![OTA1 loop gain](ota1_loop.png)

The transistor loop started from the model's state at 0.25 FS, with the model's own run from the same state, from the clean-clone CI run of commit bb98f26 at tt. u1 and u2 start on the model's values, the two bitstreams agree over the first 26 frames and then part, as two delta-sigma loops with slightly different parameters do, and their 100-frame means differ by one bit in 100.

![Transistor loop from the model's start state](loop_start.png)

Settling from reset and recovery from an overload in the model, with the steady envelope that settle_frames and overload_frames use.

![Settling from reset](settling.png)

## Records

doc/records.md gives the records too long for CI: the model's mean against DC input from -1 to +1 FS (gain 0.9976 against the design's full scale, largest deviation from a straight line 0.00018 FS over +-0.8 FS), its SNDR against input level (peak 85.3 dB at -5 dBFS), and one transistor run through the end of a 1.2 FS overload from the model's clipped state, which does not recover within its 100 frames, against the model's 36.
