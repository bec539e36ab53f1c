Design review
=============

The plan was checked by hand calculation against the specification before any circuit was drawn, and again after the first whole netlist. Each finding below gives the failing case, its severity, the fix that the design carries, and the bench or run that covers it now. "Not yet covered" means that no bench shows the case yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At -6 dBFS u1 reaches 2.7 Qref. With Qref/Am1 = 0.1 V that is 0.27 V differential, the integrating capacitors fall to 0.72 V gate to channel, and clipping u1 at 0.2 V costs the model about 40 dB of SNDR.
     - high
     - Am1 is 56 units (18 pF) a side, so one Qref moves u1 by 0.066 V and u1 stays within 0.18 V.
     - loop bench prints out1_peak_v; chargegain bench walks u1 over -0.2 V to +0.2 V. At -6 dBFS the model bench prints u1_peak_v (0.184 V at every corner) and holds the least gate-to-channel voltage of Am1 and Am2 to 0.75 V (project row model_gate_bias, 0.778 V); the model clips each integrator at its OTA's measured clip level.
   * - R2
     - A DAC2 step of 0.36 pC on 2 pF is 0.18 V, so u2 reaches 0.35 V at -6 dBFS and out2 runs into the ceiling at ss_cold.
     - high
     - Am2 is 12 units (3.9 pF), Cref2 one unit, c = 2a kept (Qref2 = 2 (Ao/Am1) Qref1).
     - loop bench prints out2_peak_v at every corner; the model bench prints u2_peak_v at -6 dBFS (0.161 to 0.163 V) under project row model_gate_bias. The planted fault am2_six_units (Am2 at six units) reads 0.710 V there and fails it.
   * - R3
     - The mass (1.33 pF with its pad) and Cref1 with its well junction make the offset coefficient about 3.5 pF. At sigma(Vos) = 1 mV, 3 sigma uses 60% of the offset row.
     - medium
     - OTA input pair and fold sinks sized for sigma(Vos) of 0.6 mV.
     - offset bench, 30 mismatch samples; ota1 bench prints offset_mv.
   * - R4
     - A 100-frame mean moves in steps of 0.02 and an ideal loop misses 0.25 by up to 0.03 from its start state, so 0.01 to 0.03 of the 0.04 row is left for the circuit.
     - medium
     - Cref1 is four units, sized from the ngspice C(V) of the unit so that Qref is 1.2 pC at tt.
     - The loop bench starts the transistor loop from the model's state 200 frames after the reset hold and prints both window means over frames 25 to 124 and their difference (locked row agreement, 0.04): 0.24 against 0.26 at every corner. The model's long-run mean is 0.249 to 0.250.
   * - R5
     - A switched-capacitor CMFB that drives a current-source gate leaves its gate capacitors at 0.25 to 0.6 V, in depletion at ss_cold.
     - medium
     - The CMFB sense node sits near vcmi and feeds a small common-mode error amplifier.
     - ota1 and ota2 benches print cm_pm_deg at every corner; the gate-bias rows (R16) read every CMFB capacitor in the charge-gain bench and the loop.
   * - R6
     - With the position charge written as +2 Calpha p VF the mechanical path is positive feedback and the loop overloads.
     - medium
     - x = -2 Calpha p VF / Qref, with the mass on the positive input first for bit 1. The signs are worked through in doc/loop.md.
     - loop bench at +0.25 FS in CI, and one recorded run at -0.25 FS.
   * - R7
     - The noise lines of the plan sum to -82 dBFS, which leaves 2 dB to the SNDR row and no path to the stretch row.
     - medium
     - OTA1 thermal and flicker noise of 8 uV rms or less in 1 kHz.
     - ota1 bench prints noise_uv_est (a .noise estimate, 3.5 to 4.3 uV in 1 kHz). The model carries it with kT/C of the mass, Cref1, Ao and Cref2 as seeded sequences and prints each term: -93.1 dBFS in all at tt. Model SNDR at -6 dBFS 86.9 to 88.3 dB (locked rows sndr and sndr_stretch).
   * - R8
     - 130 frames of the whole netlist may take longer than CI allows.
     - medium
     - Five frames are timed first, the loop bench has its minutes setting, and the corners run side by side. A CI run still stopped the loop at 90 minutes; the clock drivers' delays now have two stages, and the loop deck runs at reltol 1e-3 with the trtol that XSPICE cuts to 1 lifted to 50, and with breakpoints over the comparator's decision, each checked over 30 frames at three corners against reltol 1e-4 and trtol 7 (doc/failures.md).
     - The loop bench prints its accepted time points and Newton iterations a frame (about 400 and 1,619 to 1,643), and the README gives them beside the minutes of the clean-clone run that it names: 7.6 to 8.2 minutes a corner, the model's block simulations included, and 51 minutes for the whole run of commit 669bead on 2 cores. The clockdrv bench checks the drivers' ordering at every corner.
   * - R9
     - An overload of 1.2 FS for 1000 frames never recovers in an unclipped model, and the sensor's gap capacitance goes negative.
     - medium
     - The bench sensor has an end stop at abs(p) = 0.9.
     - The model clips both integrators at the clip level measured at its corner, and the model bench prints the frames to recover from 1000 frames at 1.2 FS (project row model_overload, 50 frames): 36, 62 and 69, unmet and pending after three recorded attempts (doc/failures.md). `make overload` runs the transistor loop through the last frames of the overload from the model's state (doc/records.md).
   * - R10
     - A register on both clock edges stops Yosys and has no cell in sky130_fd_sc_hd.
     - medium
     - Slots are counted on the rising edge, and outputs that change at odd half-slots come from a falling-edge bank.
     - make synth, and the rtl bench.
   * - R11
     - A slew of 10 V/us into about 4 pF needs 40 uA of tail current.
     - low
     - OTA1 has a 40 uA tail.
     - ota1 bench prints slew_v_per_us.
   * - R12
     - The difference equations give an STF of z^-1 while the pole test assumed z^-2.
     - low
     - The pole test uses the loop's own delays.
     - model/poles.py, the fourth-order loop with this frame timing and quantiser gain 1: largest pole 0.917 at R = 0.934, leaving the unit circle at R = 19.4; its tests check the poles worked by hand with the position charge removed.
   * - R13
     - At 1.05 V on a 1.62 V supply at -40 C both devices of a plain transmission gate sit near cut-off.
     - medium
     - Every switch is a low-threshold transmission gate.
     - switch bench prints Ron at 0.2 V, 1.05 V and 1.5 V at every corner.
   * - R14
     - An asynchronous reset that stops the slot counter also stops the electrodes. With the electrodes frozen in one state the mean force is 0.9 of full force, the mass rests on its stop, and on release the integrators overload for tens of frames.
     - medium
     - rst_n clears the registers. After its release the phase generator holds both integrators in reset for 256 frames while the electrodes alternate bit-1 and bit-0 frames, then starts the loop.
     - rtl bench checks the hold length and the alternation. The model runs the same sequence (mass on its stop under rst_n, 256 alternating frames, start with b = 0) and prints the frames to settle from it at 0.25 FS (project row model_settle, 50 frames): 54, 52 and 46, unmet and pending after three recorded attempts (doc/failures.md).
   * - R15
     - Each electrode edge puts the position charge on one OTA1 input only. Half of it is common mode, which the floating summing nodes take as a step of about 13 mV, and the mass carries its capacitance times that step from the first input to the second, so the position charge reaches u1 short. The first cut's charge-gain bench read 4.5% to 4.7%, of which about 2.6% was its own error in summing sampled currents (doc/failures.md). The same netlist read 2.2% to 2.4% with integrators on the ammeters, and the offset bound stood at 1.55%.
     - high
     - An input common-mode hold of OTA1 (cells/cmhold.spice), entered as R17.
     - chargegain bench at every corner (locked row, 3%), offset bench with 30 samples at tt (locked row, 1.5%).
   * - R16
     - At the charge-gain row's 0.4 V span, vcmo - vcmi = 0.85 V leaves the low side of Am1 at exactly 0.75 V gate to channel, and the high side meets the OTA's 1.15 V ceiling at ss_cold. Raising vcmo breaks the ceiling, and lowering vcmi changes the force constant and Qref.
     - medium
     - vcmi is 0.16 V and vcmo 1.03 V, read by every bench from benches/sensor_params.spice. The sensor's force constant is 2 Kdelta / (VF^2 - 2 VF vcmi), so a bit-1 frame still gives a mean force of Kdelta. The unit shrinks to 6.5 um square so that Cref1 keeps Qref near 1.20 pC. The input pair's drain room is shown by the OTA1 gain at ff, 85 C and 1.62 V in the crossing runs (doc/crossings.md).
     - project rows gate_bias_span (charge-gain bench over its span) and gate_bias_loop (loop at 0.25 FS), 0.75 V at every corner, read at the end of every half-slot; the dips after the edges are printed unjudged.
   * - R17
     - A continuous hold with bounded DC gain cannot both return the common mode to a twentieth of the step and stay in range: an offset of 2.5 mV times the gain of 325 that the settling needs puts 0.8 V on the hold node, and at 30 dB 35% of the step remains.
     - high
     - A sampled hold with no DC path. Six units a side couple the hold node to the summing nodes. From h7 to h2 the hold node is reset to 1.19 V and the amplifier's output source is diode-connected, which stores the current that balances it at the common mode of the end of h2. From h3 to h6 the amplifier drives the hold node.
     - project row hold_pm (cmhold bench) at every corner, project row ota1_settle with the hold in place, chargegain and offset rows, the hold node's range printed by the loop bench.
   * - R18
     - Qref follows the gate capacitor's threshold at each corner and moves with vcmo and vcmi, and a Qref error shows directly as mean error, since full scale is a design constant.
     - medium
     - A bench prints the measured Qref at every corner from integrators on its ammeters, and Cref1's unit was resized after R16.
     - project row qref (1.20 pC +- 5%) at every corner: 1.201 to 1.210 pC; the mean rows. The model takes the measured Qref1 and Qref2 of its corner, and its linearity record reads a gain of 0.9976 against the design's full scale.
   * - R19
     - The offset bench routed the mass as for bit 1 in every frame and read one drift frame after reset. At zero input the loop alternates bit 1 and bit 0, and the mass routing and the DAC polarity follow the bit, so the part of the charge error that follows the routing (the mass meeting its first input off vcmi, the mass switch's injection at h5) changes sign with the bit. It scales Qref and cancels over any window of mean zero, so it is a gain term, which the bench read as offset.
     - high
     - The offset bench runs the loop's zero-input sequence, bit 1 and bit 0 frames alternating with the mass routing and the dac1 steps of each, and reads the error over whole pairs of frames after the first pair. The part that follows the bit is printed apart as gain_term_pct.
     - offset row, 30 samples at tt on the extraction of the mirrored layout: pair mean -0.041%, sigma 0.127%, bounds -0.42% and +0.34% against 1.5%; the gain term read 1.92% with a sigma of 0.64%. tools/offset_post.py has tests with a synthetic record of known drift per pair and known alternating term. Project row gate_bias_offset holds the least end-of-slot gate-to-channel voltage of the same samples to 0.75 V.
   * - R20
     - The drawn block's routing was not mirror-symmetric. Couplings of a net against its mirror's differed by up to 38 fF (aogn-hold 59.2 fF against aogp-hold 21.0 fF), which turns common-mode steps into differential charge and moves the offset's mean.
     - medium
     - layout/integrator1.py draws one half and its mirror image with each net of a pair exchanged for its partner. The array pattern is mirror-symmetric with equal moments for every pair, the devices of each matched pair are split between the halves, and the pairs whose nets both lie on each half cross over in a zone about the axis.
     - project row pair_imbalance on the extraction (symmetry bench, 5 fF): 2.10 fF, worst refgn-vforce 25.9 fF against refgp-vforce 23.8 fF. The charge-gain, offset and loop rows were run again on the new extraction. tools/symmetry.py has tests with small netlists in tests/cases/.
   * - R21
     - `make loop`, the main command of the README, stopped on a fresh clone because the loop simulates the extracted first integrator and the target built only the phase generator. CI hid it because it ran `make all` first.
     - medium
     - `make loop` depends on the layout and the extraction.
     - .ci/run runs `make loop` on the clean clone before `make all`.
   * - R22
     - integrator1's own charge-gain row stands in signoff/pending with a 'tool:' reason. signoff judges a row as drawn only when every cell of its bench has a layout, and the bench holds the clock drivers, the bias, the second integrator and the comparator as the first integrator's drivers, bias and load.
     - low
     - None within the specification, which draws only the first integrator. The blocks that its bench holds are drawn beyond it (the second integrator, the comparator, the clock drivers and the bias), which clears it.
     - With every block of its bench drawn, signoff judges integrator1's charge-gain row on the extractions, its 'tool:' row has left signoff/pending, and signoff/integrator1.toml ends SIGNOFF PASS (`signoff run signoff/integrator1.toml`, and the clean-clone CI run named in the README).
   * - R23
     - The model clips each integrator where its OTA's incremental gain has halved (0.49 V differential at tt), while the transistors go on integrating to the output rails. In the recorded 1.2 FS overload the second integrator reached 1.72 V and the first 0.59 V, and the transistors recovered in 74 frames against the model's 37, so the model's overload and settling figures describe a loop that does not exist.
     - medium
     - The model clips at the OTA outputs' rails, with each array's C(V) fitted down to 0 V gate to channel.
     - Not built yet. The overload record is to be run again, with model and transistors within 20% of each other's recovery frames, and model_overload and model_settle printed again.
   * - R24
     - The OTA noise term is the input-referred noise integrated from 1 Hz to 1 kHz only. The OTA's wideband thermal noise is sampled at the end of each transfer, so it is white at the frame rate and folds into band. At tt the first OTA's differential output noise from 1 Hz to 1 GHz is 82 uV rms in the ota1 bench's integration-slot configuration, which by hand estimate is of the order of the mass's kT/C charge a frame.
     - low
     - The model adds each OTA's sampled wideband noise from .noise over its whole band, labelled an estimate, beside the in-band term.
     - Not built yet. The model bench is to print the new term in dBFS at every corner, and the SNDR rows again with it.
   * - R25
     - Once clockdrv has its layout key, signoff simulates its flat extraction, which defines only the clockdrv subcircuit. The fixture of the charge-gain and offset benches, the clockdrv, comparator and electrode benches and the model's comparator deck called its inner cells (clk_early, clk_late, clockdrv_inv, clockdrv_invout, clockdrv_invmid), which then no longer exist.
     - high
     - The bench-side driver stages are copies under names of their own in one bench include, and the clockdrv bench drives the clockdrv cell through its ports.
     - benches/drivers.inc holds the benches' own copies (tb_early, tb_late, tb_inv and the rest), which the fixture of the charge-gain and offset benches, the comparator, electrode and Qref2 benches and the model's comparator deck use. The clockdrv bench drives the clockdrv cell through its ports. At tt on the schematic the comparator, electrode, charge-gain and nominal offset benches and the model's comparator offset read the same figures before and after. The clockdrv bench read 2.34 ns and 4.09 ns against 2.31 ns and 3.94 ns, because it now loads each line with the switches that it drives and reads d1l through the cell's own inverter, and the planted delay-cell fault still fails clock_break_before_make. Every bench of the clean-clone CI run of commit df0ef4c runs with the three drawn blocks from their extractions.
   * - R26
     - The gate-bias probes of the charge-gain, offset and loop benches named xint2.xcmfb.sense and its four neighbours. A flat extraction renames x1/n to x1_n, so those names would become floating nodes that only the probe reads, with least_vgc_v near 0 V.
     - high
     - integrator2 is built from ota_core and cmfb_core with its CMFB nets at its own level, as integrator1 is, and the probes name xint2.sense and its neighbours. The OTA benches, which break their loops inside the cells, stay on the schematic cells.
     - The charge-gain, offset and loop benches print least_vgc_v on the drawn second integrator at every corner (rows gate_bias_span, gate_bias_offset and gate_bias_loop, the clean-clone CI run of commit df0ef4c): gate_bias_span 0.764, 0.758 and 0.759 V and gate_bias_loop 0.780, 0.779 and 0.776 V at tt, ss_cold and ff_hot, and gate_bias_offset 0.782 V or more over the 30 samples at tt.
   * - R27
     - The clean-clone run already took 223 CPU-minutes on the slower machine of the earlier runs, about 115 minutes on 2 cores against CI's 120, and each drawn block adds DRC in two tools, LVS, extraction and larger netlists in every bench.
     - high
     - CI uses no more CPU-minutes than the main before the drawn blocks on the same machine. A block's rows move to its own configuration instead of running twice, and savings come from work that measures nothing.
     - Two clean-clone runs of .ci/run, one after the other on one machine (README, Simulation time): commit 2e287e8 took 125.8 and 106.8 CPU-minutes in two runs and this change (commit df0ef4c) 113.6, below the mean of the two and within this machine's spread of about 15% between runs of the same work. The savings: g0 from two frames of the charge-gain deck in the model's block simulations, the clock-driver bench at a 50 ps step ceiling, and the comparator's rows in their own configuration. For the clock drivers and the bias: the main before them (commit 3c8ad19) took 110.9 CPU-minutes and the change (commit 4b120b5) 99.4, one after the other on this machine; the savings are the offset bench's single reset frame and the clock drivers' couplings lumped to ground in the other blocks' benches.
   * - R28
     - +1 FS at 2^19 does not fit a 20-bit two's complement word, whose largest value is 524,287. The 1.2 FS overload runs 1000 frames of ones, longer than the filter's history, so the word wraps to -524,288, and a Python copy that wraps the same way passes a bit-exact bench.
     - high
     - The decimation filter saturates at +-(2^19 - 1) in the RTL and in its Python copy.
     - Not built yet. An all-ones case and the overload bitstream in the logic bench, every valid word positive and at least 0.99 times 2^19.
   * - R29
     - The phase generator holds its bit at 0 (-1 FS) for the 256-frame reset hold and exports neither a frame strobe nor its running state. A valid strobe counted from reset would rise near frame 340 with 256 hold frames in the filter's history, so the first words would read far below the input.
     - high
     - The phase generator exports a frame strobe and its running state, and valid rises a whole filter history after the loop starts. The Python copy takes the applied bits with the same hold.
     - Not built yet. The logic bench's reset test at holds of 256, 4 and 0 frames with a constant 0.25 FS, the first valid word within 1e-3 FS of 0.25 and equal to the Python word.
   * - R30
     - A power budget of 20 uW is too small for the decimation filter. The phase generator's flow report gives about 80 nW a register at 1 MHz, and the filter needs about 500 registers, 36 to 47 uW.
     - medium
     - The filter's budget is 50 uW from the flow's power report.
     - Not built yet. The flow bench is to print the filter's power.
   * - R31
     - The loop bench did not start the transistor integrators at the model's state. The deck set out1 and out2 by .ic, then held rst_n low for 0.3 us, and the phase generator's int_rst closed both integrators' reset switches, so u1 and u2 were zero by 0.1 us while the model ran on from its own values. At ff_hot the model started at u1 = -0.072 V and u2 = -0.088 V and the transistors at zero, their bits parted at frame 1, and the agreement read 0.04, at its limit. At tt and ss_cold the outputs' common modes fell to between 0.1 and 0.4 V in the first frame, and the arrays' least gate-to-channel voltage stayed below 0.75 V until about 13 to 16 us.
     - high
     - The loop deck's copy of the phase generator (benches/phasegen_start.sv over rtl/phasegen.sv, nothing in the product changed) starts running in h7 of a bit-1 frame with bit 0 decided, and rst_n stays high, so no reset reaches the integrators. Every node that a switch or a capacitor alone holds in h7 starts at its level there by .ic. The model starts from the first bit-0 frame after a bit-1 frame and runs the same 0.5 us of h7 with the electrodes in the bit-1 pattern.
     - The loop bench prints start_u1_error_mv, start_u2_error_mv, start_cm_error_mv and bits_agree_frames at every corner. In the clean-clone CI run of commit 4b120b5 the start errors were within 0.002 mV on u1, 0.051 mV on u2 and 6.5 mV on the common mode at tt, ss_cold and ff_hot, the bits agreed over 29, 21 and 22 frames, and the agreement read 0.00 at every corner (0.04 at ff_hot before). tools/loop_post.py's tests read a start at zero against a 50 mV model start as 50 mV.
   * - R37
     - `make loop` on a fresh clone in a folder whose path has capital letters read a bitstream mean of -1.00 at tt. ngspice lowercases the d_cosim model line, Icarus could not open the lowercased vvp path, ngspice warned "mismatched XSPICE/co-simulator input counts: 3/0" and ran on with the phase generator dead, and the loop bench printed its figures as if it had run.
     - high
     - benches/phasegen.inc names the vvp file phasegen_loop.vvp, a name that lowercasing leaves alone, and the loop bench copies it into its run folder, where ngspice runs. tools/loop_post.py fails the run when the log carries either message of a d_cosim that did not load, or when the phase generator's comparator clock does not rise once a frame.
     - `make test` runs the loop's copy of the phase generator through d_cosim for two frames from a folder named with capitals and checks that its outputs toggle (tests/test_cosim.py). The clean-clone CI run of commit 4b120b5 ran in /tmp/CI_Capitals.Xq7/orpine-force and read a mean of 0.26 at tt, as `make loop` did in a lowercase folder. tools/loop_post.py's tests fail a log with each message and a record whose comparator clock never moves.
   * - R38
     - OTA2's common-mode margin read 57.9 deg in the hold slots, which its bench never took.
     - medium
     - One gate-capacitor unit a side loads the CMFB's sense node from vcmo.
     - ota2 and ota2_drawn benches, every switch state.
