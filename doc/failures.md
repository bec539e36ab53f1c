# Design failures

Each entry gives the symptom, its cause and the fix, in the order met.

## Well diode stalls the solver
Symptom: the OTA benches showed a false leak of 0.2 to 1.4 uA on every channel plate, loop gains with a crossover of tens of Hz, and the start-up transient ran for over 15 minutes.
Cause: the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) scales its series resistance down with area, to about 1e-11 ohm for an 8 x 8 um well, which leaves the matrix ill-conditioned.
Fix: the gate-capacitor unit carries its well junction as an estimated 25 fF capacitor to the deep n-well, the value of the kit's diode at 1.6 V reverse bias. The extracted layout will replace it.

## Transient stalls in the first nanoseconds
Symptom: the loop bench stopped with "timestep too small" between 2 ns and 200 ns, blamed on bridge outputs and device body nodes, even with every phase held still.
Cause: the sensor's gaps were written as b sources with ddt(), whose own history does not follow ngspice's integration and stalled the step control. The trapezoidal method also chattered on the first switch edges.
Fix: each gap is a fixed capacitor C0 plus a b source for C0·p·dv/dt + C0·v·dp/dt, with dv/dt read from a 1 nF copy of the gap voltage and dp/dt from the mechanics' own state. Every bench runs with method=gear.

## Comparator hysteresis
Symptom: +0.5 mV was decided wrongly right after a negative decision.
Cause: the set-reset latch gates loaded the two StrongARM nodes unequally, depending on the bit held.
Fix: inverter buffers between the StrongARM and a NOR latch.

## Switch gates driven too hard
Symptom: 0.16 ns edges on the switch drives, with more injection than needed.
Cause: the output inverters (2/4 um) were sized for a load larger than the real one.
Fix: minimum-size output inverters give 0.5 to 1.3 ns, and a shorter delay channel (1.3 um) brings Td at tt to 4.4 ns.

## Falling-edge set registers
Symptom: synthesis mapped four reset-high outputs to dfstp with an inverted clock.
Cause: sky130_fd_sc_hd has no falling-edge register with set other than dfbbn.
Fix: those outputs are stored inverted in dfrtn cells and leave through an inverter.

## OTA tail out of headroom
Symptom: the tail node sat at 1.29 V at tt, with no room left at ss_cold.
Cause: pfet_01v8 has a threshold near 1.05 V at the input's bias.
Fix: the input pair is pfet_01v8_lvt.

## OTA gain at ff_hot
Symptom: 55 dB of DC gain at ff_hot.
Cause: with wells tied to source, the input's source sat only 0.1 V above the fold node.
Fix: input wells on vdda.

## Common-mode loop without gain
Symptom: 27 dB of common-mode loop gain at DC and a crossover near 4 Hz.
Cause: the CMFB amplifier's diode loads sat above its PMOS source.
Fix: lvt diode loads and input wells on vdda.

## OTA gain at ss_cold
Symptom: 64.6 dB at ss_cold.
Cause: the top PMOS had only 0.15 V across it.
Fix: a weaker vbpc diode and L = 3 um for every PMOS mirror device, which gives 74 to 75.6 dB.

## Common-mode margin of OTA2
Symptom: 62.5 degrees of common-mode phase margin.
Cause: a pole at cmctl from large common-mode sink devices.
Fix: smaller lvt devices (W = 16 um, L = 2 um) at twice the diode current, which gives 82 degrees.

## Noise estimate swamped by plate leakage
Symptom: the .noise estimate read 100 to 260 uV in band.
Cause: junction shot noise of the floating plates integrates through the 1 GH bias paths at low frequency, which the switched circuit never sees.
Fix: the noise run swaps the 1 GH plate paths for 1 uH.

## Start-up figure held by clock spikes
Symptom: settle_us stuck at the end of the window.
Cause: clock feedthrough puts spikes of 7% on the supply current.
Fix: each current is averaged over every 1 us clock period before it is judged.

## Charge gain short by 5.9%
Symptom: the chargegain bench read a gain of 0.1191 against the drawn 7/56 at tt, the same for both signs of input.
Cause: each electrode edge puts its charge on one summing node only. Its common-mode half lifts both floating summing nodes by about 13 mV, and the mass carries its 1.4 pF times that step from the first input to the second. The loss is about Cm/(Am1 + Cpar). Ao itself transfers exactly 7/12 of u1 into the second integrator, so the ratio Ao/Am1 is not at fault.
Fix: none yet. The row is listed as pending (design review R15). An input common-mode hold on the summing nodes is the candidate.

## Offset of the first integrator, first attempt
Symptom: |mean| + 3 sigma of 2.01% over 30 samples at tt (sigma 0.61%) against 1.5%.
Cause: the OTA's input offset had sigma 1.3 mV. The lvt input pair alone gave 0.88 mV, because the kit's mismatch coefficient for pfet_01v8_lvt (10.9 mV um) is nearly twice that of pfet_01v8, and the common-mode sink devices (32 um2) gave 0.68 mV.
Fix: a pfet_01v8 input pair of 900 um2 a side, longer top sources and fold sinks, and common-mode devices of 98 um2. sigma(Vos) is now 0.44 mV over seeds 1 to 12.

## Offset of the first integrator, second attempt
Symptom: 1.57% after the OTA change (sigma 0.51%), still above 1.5%.
Cause: about 0.28% of charge error comes with each mV of OTA offset, so some 0.49% of sigma lies outside the OTA. The summing nodes' common mode is held by nothing, and the mass, which meets the two inputs in turn, converts its spread into a differential charge.
Fix: none yet. The row is listed as pending with the charge-gain row, since one input common-mode hold serves both.

## OTA bench transient stalls
Symptom: the slew and settling transient of the OTA benches stopped at its first step ("timestep too small") at some corners and for some sizes, with healthy AC results.
Cause: the 1 GH inductors that give the floating plates their operating point make the first step stiff.
Fix: the benches set those inductors to 1 kH before the transient, which still leaves them open above 1 MHz.

## Loop past CI's time-out
Symptom: CI stopped the loop bench at its 90-minute limit at every corner. Rerun on a machine of the same kind, the first two frames (8.5 us) took 122 s.
Cause: ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, so every switch edge was resolved in steps of tens of picoseconds, and 558 of the loop's 1,000 transistors were clock drivers, whose delays of four long-channel stages and two inverters switched one after another on each edge. The offset and charge-gain fixture also carried a whole second set of clock drivers for one reset line.
Fix: each delay is two long-channel stages (L = 2 um, pmos at twice the nmos width), which keeps the late driver's opening at 4.7 ns at tt (4.7 ns before) and cuts the clock drivers to 366 transistors; a new bench, clockdrv, checks break-before-make and the bottom-plate order at every corner. The loop deck sets xtrtol = 7, reltol = 3e-4 and a 40 ns step ceiling, each checked against the tighter setting over the first frames (the deck's comments give the figures). The fixture resets the second integrator from one early driver. The loop now took 27 minutes in `signoff sim signoff/orpine.toml loop --corner tt`, with six other runs beside it, and about 26 minutes a corner in the sign-off run of the README. A looser reltol of 1e-3 was tried and dropped: it decided one comparator input of -12.8 mV wrongly. The new drivers close the channel-side switches 1.1 ns sooner, and the same sign-off run read the charge gain at 4.5% to 4.7% (5.1% to 5.6% before) and the offset bound at 1.55% (1.57% before); both rows stay pending.

## Charge read from sampled currents
Symptom: the Qref bench read 1.177 pC with a 2 ns step ceiling and 1.206 pC with 0.1 ns, and the same netlist's charge-gain bench read 4.91% at tt by its ammeter currents.
Cause: the benches summed the sampled ammeter currents by the trapezoid rule. An electrode or DAC edge delivers its charge in spikes of a fraction of a nanosecond, which the accepted time points do not follow, so the sum missed about 2% of each edge's charge. The first cut's charge-gain figures (4.5% to 4.7%) carried about 2.6% of this error on top of the input common-mode loss of design review R15.
Fix: each ammeter feeds a 1 pF capacitor through a current-controlled source, which integrates with the simulator's own method. The charge-gain bench then read 2.28% at tt on the netlist without the common-mode hold, and the Qref bench 1.205 pC at the 2 ns step.

## OTA2 bench transient stalls again
Symptom: "timestep too small" at the first step of the OTA2 slew transient once the well-junction estimates left the unit and sat on the summing nodes as 300 fF to vdda.
Cause: the 100 kH plate inductors made the first step stiff with the new capacitances.
Fix: 10 kH, whose resonance with Am2 lies near 0.8 kHz, far below the step's frequencies.

## Loop run time
Symptom: the first three frames of the loop took 169 s of CPU on a loaded machine (4,129 time points, a quarter of them rejected), against a 15-minute budget for 126 frames.
Cause: the time step follows every switch edge at the truncation-error tolerance that ngspice imposes on decks with XSPICE devices, and the sparse solver was used.
Fix: KLU (same states within 0.2 uV, 80% of the time) and xtrtol 20, checked over six frames against reltol 1e-4 and trtol 7: same bits, u1 within 0.07 mV and u2 within 0.05 mV, in 55% of that run's time. A step ceiling of 100 ns instead of 40 ns removed only 2% of the time points and was not kept; a larger Newton iteration limit (itl4 = 40) changed nothing, since the rejections come from the truncation error.

## Input common-mode hold, first sizing
Symptom: the first hold (16 to 20 uA tail, 3.7 uA output branch) left the charge-gain bench at 3.04% at tt, read by the old current sum.
Cause: below the CMFB bandwidth the hold drives the whole 46 pF of the summing nodes, and its upward slew was limited to 3.7 uA, so the common mode came back only to about a twenty-sixth of the step by the end of h4.
Fix: a 2:1 NMOS mirror, a 10 uA output branch and wider pairs. Most of the error left after that was the current sum (see above).

## Low-threshold pairs in the hold
Symptom: at ff_hot the hold's tail sat at 0.54 V and its reference pair was in triode.
Cause: pfet_01v8_lvt at W/L of 320 needs too little gate drive at 0.16 V inputs.
Fix: pfet_01v8 sense and reference pairs, which put the tail at 1.09 to 1.27 V.

## Hold output source
Symptom: the zeroed output sat at 0.5 V instead of near the rest level.
Cause: the output source as pfet_01v8 needed 1.1 V of source-gate voltage.
Fix: pfet_01v8_lvt.

## Hold benches
Symptom: the hold node ran to 1.62 V in the OTA1 step run, the OTA1 common-mode margin read a 0 dB crossing at 4.5 Hz with 292 degrees, and the hold's loop-gain bench found an operating point with the zeroing store at -1.1 V.
Cause: the bench's 150 mV differential step opens the summing nodes apart, which the weak-inversion sense pair reads as a common-mode shift; the hold and the 1 GH plate paths shape the common-mode loop below 1 kHz; a behavioural servo on the zeroing store conducted through the off switch.
Fix: in the step run the sense pair sits on the OTA gates and the zeroing path is closed; the margin is read at the last crossover, modulo 360 degrees; the zeroing path of the loop-gain bench is a 1 GH inductor and a DC shift on the injection source sets the hold units to the rest level. The OTA1 step run at ss_cold still stopped at its first step, and since any ngspice error voids a run, every OTA1 row lost its figure there. Gear, a 0.1 ns step and 200 pF on vcmi did not help; plate paths of 1 kH, 10 kH and 30 kH each stalled at one corner or another under signoff's start-up file, and 100 kH runs at tt, ss_cold, ff_hot and ff 85 C 1.62 V.

## Offset of the first integrator, third attempt
Symptom: with the hold in place, 30 samples at tt (seeds 1 to 30) read a mean of -0.27% and a sigma of 0.54%, a bound of 1.89% against 1.5%. With no mismatch the bench reads -0.21%.
Cause: the hold returns the summing nodes' common mode to its level at the end of h2, about 2 mV above vcmi, not to vcmi, so the mass still meets the first input off its own level and turns each sample's spread into differential charge; the mass switch's injection at h5 adds to it. The offset bench now reads one drift frame right after reset, so that a sample takes about a minute; in two samples the drift fell by about 10% a frame over frames 2 to 6, so this window reads up to 11% away from the old five-frame mean, in either direction.
Fix: none within this revision. The row stays pending after three recorded attempts; zeroing the hold against vcmi (sense gates switched to vcmi in h7 to h2) is the candidate.

## Loop run time with the drawn first integrator
Symptom: five frames of the loop took 94 s on the schematic and 123 s with Magic's extraction of the first integrator, about 52 minutes a corner, against a 15-minute aim.
Cause: 71 of the 92 s of analysis went to loading the devices. Magic writes each of the 561 units and fingers of the drawn block as a device of its own.
Fix: tools/merge_parallel.py folds parallel devices of equal size into one instance with m (561 to 180), whose first five frames matched the unmerged netlist within 6 uV on u1 and 12 uV on u2, in 70% of the time. The loop stays well above the aim (see the README).

## Loop tolerances
Symptom: with reltol 1e-3 and trtol 50, which matched reltol 1e-4 and trtol 7 over the first five frames at tt in a fifth of the iterations, the whole loop at ff_hot ran with u2 offset by about -0.19 V (out2 settled peak 0.33 V against 0.14 V at tt), and the least gate-to-channel voltage of the loop fell to 0.675 V.
Cause: the comparator's decisions. Against a run at reltol 1e-4 and trtol 7, the bits at ff_hot differed from frame 3 on; reltol 3e-4 with trtol 50 differed from frame 2 and reltol 1e-3 with trtol 20 from frame 5. The latch was first thought to regenerate from an imbalance too small for a coarse step; the inputs turned out to be tens of millivolts, and the cause is in the entry on the comparator latch below.
Fix, for that revision: back to reltol 3e-4 and trtol 20, which kept the same bits over 30 frames at ff_hot (u1 within 0.12 mV, u2 within 0.36 mV). A five-frame check at one corner is not enough for a tolerance of the loop.

## Mismatch of merged devices
Symptom: with the merged extraction of the first integrator, the offset bench read a sigma of 1.07% over 30 samples at tt, twice the schematic's 0.54%.
Cause: an instance with m = 56 takes one mismatch draw, and the kit's models scale that draw by 1/sqrt(w l mult), where mult stayed 1, so each merged group varied as much as one of its units.
Fix: tools/merge_parallel.py gives each merged instance mult equal to m, so the group varies as the mean of its units. The same 30 samples then read a sigma of 0.67%.

## OTA bench transients at the crossings
Symptom: the step transient of the OTA1 bench stopped at its first time point at ss_hot_1v98, and that of the OTA2 bench at 5 ps at ss_cold_rc_low, so signoff voided both runs.
Cause: the floating plates and the hold's store take their operating point through large inductors, and the first time step fails to converge at some corners. Which corner fails moves with every setting tried.
Attempts: OTA1 with rshunt 1e12 ran at ss_hot_1v98 but stalled at ff_cold_1v98; a 1 H zeroing path ran at all eight corners but let the store drift (settling 1.7 us). OTA2 with gear integration stalled at tt, with 100 kH plate paths at tt and ff_hot, with rshunt 1e12 or 1e13 at ss_cold. A transient iteration limit of 100 (itl4) stalled OTA1 at ss_hot_1v98 (at vshift#branch) and OTA2 at ss_cold_rc_low (at vcmo) as before. None was kept.
Fix: the operating point from which the transient starts carried the default gmin of 1e-12 S across every junction, on nodes held only through 1 GH inductors. With gmin 1e-15 in both decks, both benches ran at the three signed-off corners and the five crossings and met every row; the two crossings are kept as rows of signoff/crossings.toml. The OTA2 bench now takes its margins modulo 360 degrees, as the OTA1 bench did, because with the new gmin its loop phase, unwrapped from 1 Hz, arrived a whole turn away.

## Planted cascode fault
Symptom: the planted fault that wires the NMOS cascode gates of the OTA core to vdda was not caught: the OTA1 bench's step transient stopped at its first time point at tt and took 17 minutes at ff_hot, and signoff counts a run that stops as no catch.
Cause: with the cascodes in triode the bench's start is as fragile as at the crossings (doc/crossings.md), and so were the other cascode slips tried (PMOS cascode gates on vbp, NMOS cascode gates on vbn).
Fix: the circuit fault is now a slip in the clock drivers, whose bench runs in seconds: the delay cell's stages drawn at minimum length, which closes the break-before-make gap to -0.19 to -0.11 ns at the three corners.

## Comparator latch held at its metastable point
Symptom: the loop at reltol 1e-3 and trtol 50 (see "Loop tolerances") registered wrong bits at ff_hot. Read against the run at reltol 1e-4 and trtol 7, every first difference came with the same u2 in both runs, 18 to 40 mV away from zero (-31 mV at 10.004 us in the first 14 us at ff_hot), so the truncation error had not decided a small input.
Cause: with the loose tolerances one gear step went from 0.2 ns before the comparator's clock edge to 0.3 ns after it. It left both latch nodes near 0.98 V, the latch's unstable balance point, and the next 0.5 ns steps held them there: gear damps a growing mode once the step is several times its time constant (about 25 ps here), so the latch never regenerated and the set-reset stage kept the previous frame's decision. The circuit was right; the step was too long.
Fix: the loop deck adds breakpoints every 100 ps over the 2 ns in which the comparator's clock rises and its latch resolves at every corner (five pulse sources that drive only their own resistors), and then runs at reltol 1e-3 and trtol 50. The first 14 us at ff_hot decided all three bits as the tight run did, and 30 frames at each of tt, ss_cold and ff_hot kept the same bits as reltol 1e-4 and trtol 7, with u1 within 0.26 mV, u2 within 2.3 mV, power within 0.3 uW and the least end-of-slot gate-to-channel voltage within 1.2 mV, in a quarter of the tight run's time (235 s against 874 to 928 s of analysis for 30 frames, three runs beside each other). Breakpoints every 200 ps saved only 6% and changed a bit in frame 5 at ss_cold and at ff_hot, so 100 ps stays. The whole loop then took 16.4 minutes of CPU a corner (three corners side by side), against 41 to 43 before. Against the plan's 15 minutes, two more settings were run over the same 30 frames at the three corners: breakpoints over 1.1 ns instead of 2 ns saved 5% of the iterations with the same bits, and with a 100 ns step ceiling added 12%, but that moved u1 by up to 0.7 mV and u2 by up to 5.4 mV against the tight run. Neither was kept, and the loop's minutes stayed pending. The loop now prints its cost by count, about 400 accepted time points and 1,620 to 1,640 Newton iterations a frame; in the clean-clone run of commit 9234ce6 on 2 cores it took 7.4 to 8.3 minutes a corner, and the item left signoff/pending. ngspice's device bypass (bypass = 1) was also tried on five frames at tt: it took as many Newton iterations (18,595 against 18,173) with the same share of time in device loading, and was not kept.

## Offset bench with one mass routing
Symptom: with the hold in place the offset row stayed unmet after three attempts (a bound of 2.37% on the extracted first integrator, sigma 0.67%), and the error of one frame was still falling by about 8% a frame nine frames after reset.
Cause: the bench routed the mass as for bit 1 in every frame and held the DAC still. At zero input the loop alternates bit 1 and bit 0, and the mass routing and the DAC polarity follow the bit. The part of the charge error that follows the routing (the mass meeting its first input while the summing nodes sit off vcmi, and the mass switch's injection at h5) changes sign with the bit, so it scales the reference charge and cancels over any window whose mean is zero. It is a gain term, and the bench read it as offset.
Fix: benches/offset.sp runs the loop's own zero-input sequence, bit 1 and bit 0 frames alternating with the mass routing and the dac1 steps of each, and reads the error over whole pairs of frames after the first pair. The part that follows the bit is printed apart as gain_term_pct. On the extraction of the landed layout, 30 samples at tt read a pair mean of -0.17% to +0.42% (sigma 0.143%) and a bound of 0.56% against 1.5%, with a gain term of 1.25% to 3.79% (sigma 0.62%); one sample takes 72 s.

## Mirror-image routing, first cut
Symptom: the first mirrored layout of the first integrator read a pair imbalance of 8.5 fF (foldp against the hold's store node 19.4 fF, foldn 10.9 fF) against the project's 5 fF.
Cause: the devices whose nets all map to themselves (the hold's amplifier, the cmfb's amplifier, the OTA tail) stood side by side on the axis, so most of their stubs ran on one side of it, over the input pair and the top sources of that half only.
Fix: every such device that can be split is drawn as two mirrored halves. The four that cannot (the cmfb loads, the hold's cascode and store, and the hold's resistor chain) and the four switches whose nets map to themselves stand in a middle column of the hanging rows, 48 um wide, which holds nothing else, and keep their stubs inside it. The imbalance fell to 2.7 fF.

## Stub grid under the mirrored array
Symptom: layout/integrator1.py stopped with "no free stub position" for the devices that hang below the main array near the axis.
Cause: every column of the first mirrored pattern held nearly every kind of unit, so each column used most of its 14 tracks and left the stub grid below it almost full.
Fix: the three columns next to the axis on either side hold Am1 units alone (four tracks each), and Ao, Cref1, the hold units and the dummies sit in the outer columns, with equal moments about the axis for every pair.

## Fold sinks beyond the latch-up distance
Symptom: Magic's DRC reported LU.2 (n-diffusion more than 15 um from a p-tap) at the fold sinks of the mirrored layout.
Cause: each sink of the cross-coupled quad was drawn as two 12 um fingers with a 12 um dummy finger at each end, which put its drain 25 um from the taps.
Fix: the quad's sinks have no dummy fingers. Each is two fingers between body taps, and each sees the same taps as the other three.

## Clock track beside the cmfb sense node
Symptom: on the mirrored layout the charge-gain bench read 10.2% to 12.6% against 3%, with the least gate-to-channel voltage at -0.07 V. OTA1's output common mode fell by 0.1 V in every cm1 half-slot and the hold node swung by 0.3 V.
Cause: the channel's left-edge packing put the cmfb's sense node beside cm2_b over the whole width of the block (39 fF, against 0.4 fF before). The sense node is held by capacitors alone, so each cm2_b edge moved it by about 80 mV, and the cmfb moved the outputs to follow. A copy of the extraction with that one capacitor set to 0.4 fF ran as the landed layout did.
Fix: the sense node, the hold node and the hold's store get tracks of their own with an empty track on either side, as the summing nodes and the mass have, and every clock runs in a lower band of the channel, below an empty track. The charge gain read 0.445%, 0.725% and 1.271% at tt, ss_cold and ff_hot, and the coupling of each of those nodes to the clocks is within a few fF of the landed layout's.

## Layout fault that would not build
Symptom: the first planted fault of the mirrored layout (the Ao units' gate on the aogn track) stopped `make layout` with "no free stub position", which signoff counts as no catch.
Cause: the slip changed which tracks the Ao columns use, and the stub grid below the array has little room to spare.
Fix: the planted fault moves the gate of the Am1 units of the sump half from outn to outp, a track that every one of those columns already carries.

## Main command in CI
Symptom: with `make loop` first in .ci/run, the clean-clone run stopped after the loop at tt had run and met its rows: make reported an error from `signoff sim`.
Cause: `signoff sim` judges every row of the bench it runs and exits non-zero when one is not measured, and the model agreement row waits for the model (signoff/pending).
Fix: the target keeps the output of `signoff sim` in build/loop.log and passes when the loop has printed its figures, which a crash or a stalled run never does. The rows' verdicts are those of `signoff run`.

## Clock tree unannotated in the flow
Symptom: the first OpenROAD run of the phase generator printed about 30 STA-1648 and STA-1650 warnings when it read the final SPEF, and timed the clock tree with no parasitics.
Cause: the tree builder names its buffers and nets after the clock net in[0] (clkbuf_0_in[0]), and the SPEF reader finds no name with bare brackets.
Fix: flow/post_cts.tcl renames the tree's cells and nets with underscores before the repair, and the port nets keep their bus names. The final SPEF then reads without a warning.

## Integrator clip read at the output stage's rails
Symptom: the model's first clip level of OTA1 read 1.69 V differential at tt (1.48 V at ss_cold, 1.84 V at ff_hot), more than the folded cascode can swing about vcmo, and the model then stopped with "no voltage found" for 6.5 pC on Am1.
Cause: the clip came from a DC sweep of the ota1 bench's injection source, where 1 GH inductors with a level shift close the loop from each output to the opposite summing node. At the clip the summing nodes sat at -0.76 V with their junctions forward-biased, and the outputs at 0.10 V and 1.78 V. The model's Am1 swing up to that clip went past the range of its fitted C(V), where the polynomial has no meaning.
Fix: the clip is read in the integrator's own circuit, with equal and opposite currents into the summing nodes ramping the outputs through both polarities, as the output at which the integrator's incremental gain falls to half (0.49 V, 0.31 V and 0.71 V at tt, ss_cold and ff_hot). The model compares charge against the clip before it inverts the C(V), and the model bench refuses a clip that would take an array beyond its fit.

## Settling from reset and overload recovery beyond 50 frames
Symptom: the model bench reads 54, 52 and 46 frames (54, 51 and 46 since the charge-gain deck's 40 ns step ceiling) to settle from reset at tt, ss_cold and ff_hot, and 36, 62 and 69 frames to recover from 1000 frames at 1.2 FS, against the 50 frames of the project rows model_settle and model_overload.
Cause: the slow mechanical mode sets both. The open-loop pole of the mass is 0.970 a frame, and the loop pulls it only to 0.917 at R = 0.934 (the pole test), a time constant of 11.5 frames. After the reset hold the mass sits near p = -a (-0.232) and must travel 0.11 to its operating point. After the overload it starts at -0.67 with the integrators clipped, and all-ones bits give at most a force of Kdelta, so the travel alone takes about 35 frames. The higher clip level at ff_hot leaves more charge to unwind.
Attempts, each a model run at tt with the block parameters of that corner, recorded here with its figures:
1. The loop as built (c = 2a, Cref = 400 fF): settle 54, overload 36 at the tt clip of 0.49 V, 63 at the ss_cold clip of 0.315 V.
2. A larger mechanical loop gain, Cref1 and Cref2 scaled together: Cref x0.75 (R = 1.25) settled in 41 frames and recovered in 61, Cref x0.5 (R = 1.87) in 28 and 69. The slow pole moves little (0.907 at R = 1, 0.897 at R = 2) and full scale moves with Cref.
3. A lower c/a, Qref2 x0.8 (c = 1.6a, Cref2 at 0.8 of a unit): settle 38 and overload 43 at the tt clip, 51 at the ss_cold clip, with SNDR 83.8 dB against 86.9 dB and u2 at 0.21 V against 0.16 V at -6 dBFS.
No attempt meets both rows at every clip level, so both rows stay in signoff/pending with the figures of the landed loop. The design keeps c = 2a.

## Model recovers from overload faster than the transistors
Symptom: `make overload` started the transistor loop from the model's state near the end of a 1.2 FS overload. After the return to 0.25 FS the transistors' position settled in 74 frames and the model's in 37, and the transistors' mass overshot to -0.065.
Cause: the model holds each integrator at its clip level, where the OTA's incremental gain has halved (0.49 V at tt). An integrator keeps integrating well past that point, because its feedback capacitor sets its output until the OTA's gain falls to about 0 dB, and the transistors' second integrator wound up to 1.72 V, at the rails. More charge then has to unwind.
Fix: none in this round. A clip at the rails takes the arrays' gate-to-channel voltage down to about 0 V, beyond the C(V) fit, so it needs a fit down to depletion. doc/records.md gives both figures, and the model_overload row stays in signoff/pending.

## CI beyond 120 minutes on a slower machine
Symptom: the clean-clone `.ci/run` of commit 990c1e8 on a machine of 8 cores at 2.0 GHz took 98 minutes (5,876 s) and 410 CPU-minutes, against 98 CPU-minutes for the same run on the machine of the commit 669bead run. Alone on this machine, `make loop` took 27 minutes where it had taken 7.9. Scaled from the 2-core run of commit 669bead by that factor of 3.4, `.ci/run` on 2 cores of this machine would take about 170 minutes, beyond CI's 120.
Cause: the simulations cost 3.4 times as long a thread on this machine, and most of CI's time is spent in three decks of the whole first integrator with its clock drivers and second integrator: the loop (three corners), the offset bench (30 samples of 9 frames) and the charge-gain deck (run by the chargegain bench, by integrator1.toml and by the model's and the loop's block simulations). `.ci/run` also ran `make loop` before `signoff run`, which runs the same bench again.
Fix: `.ci/run` leaves the loop at tt to `signoff run`. The offset bench reads one pair of frames (4, 5) after the pair that carries the reset injection, and calibrates Am1 in frame 6 against frame 4, in 7 frames where it ran 9: three samples at tt read -0.2125% to -0.0964% against -0.2176% to -0.0948% over two pairs, a bound of -0.348% against -0.357%, in 36% less CPU time. The offset and charge-gain decks run at a 40 ns step ceiling in place of 10 ns: the charge gain read 0.445% at tt as before with a third fewer time points and 22% less time, and three offset samples moved by at most 0.001 points. A loop run at tt with a 100 ns ceiling in place of 40 ns saved only 5% of its Newton iterations and changed its bit pattern, so the loop deck keeps 40 ns.

## No stub place below the second integrator's array
Symptom: the first run of layout/integrator2.py stopped with "no free stub position for vbp in (-14.08, -8.50)", the CMFB tail at the inner end of its hanging row.
Cause: the hanging rows started at the edge of the 15 um crossing zone, 8.2 um from the axis, right below the main array's first column. That column's seven tracks are fixed places on the stub grid and, with their mirror images, left the narrow tail no place of its own.
Fix: the hanging rows start 12.2 um from the axis, where the wider input pair and OTA tail lie under the first column.

## Input pair centroids apart in the second integrator
Symptom: with the first integrator's pattern (AABB AABB AABB ABB in each half), OTA2's input pair printed 1.78 um between its two centroids, against 0.14 um in the first integrator.
Cause: each half holds 7 finger pairs of one device and 8 of the other, and the mirror image supplies the rest. The distance therefore moves by 0.13 um for each micrometre that the half stands nearer the axis, and OTA2's hanging rows start 12 um nearer than OTA1's.
Fix: the pattern is a parameter of the shared OTA cells. OTA2 takes ABBA AABB AABB ABB, which gives 0.33 um at 14.7 um from the axis and 0.00 um at 12.2 um, where its rows now start.

## First integrator's cmfb junctions missing on the drawn block
Symptom: the benches on the drawn first integrator carried the rest of the p-well junction on the summing nodes, the Cref1 channels and the Ao channels (int1_wells_drawn), but none on the CMFB's sense node and refresh channels, where the schematic's cmfb wrapper had carried 50 fF and 25 fF a side.
Cause: the drawn block takes cmfb_core, whose units sit in their own islands like the array's, and the bench-side junction cell was written for the array nets alone.
Fix: int1_wells_drawn adds 33 fF on the sense node and 17 fF on each refresh channel, 25 fF a unit less Magic's 8.4 fF, as int2_wells_drawn does for the second integrator. The charge gain at tt read 0.426% with it against 0.421% without, both with the drawn second integrator as the load.

## Drawn comparator decided every bit as a one
Symptom: on the first extraction of the drawn comparator the bench read bit 1 in every frame at tt. Scaled inputs put the offset between 6 mV and 12 mV.
Cause: the halves were mirror images, but every net had one met3 track across the whole block, and the input pair was reflected without exchanging its nets. The latch nodes and the input pair's drains then differed by 0.9 fF and 1.3 fF of wiring, which on these figures is about 5 mV of offset for each femtofarad.
Fix: each half has its own tracks, reflected with each pair's nets exchanged, and the two nets of each pair that serves both halves change places at the axis. The input pair is a cross-coupled quad of single fingers, so it also mirrors with its nets exchanged. The totals of op and on and of dp and dn then agreed within 0.03 fF.

## Clock stub beside the crossings
Symptom: with the mirrored tracks the drawn comparator still read 0 in every frame at tt, an offset between 1 mV and 2 mV, and the decision came back when the clock's couplings alone were averaged with their mirror images in the netlist.
Cause: the pmos row's clock stubs stood next to the crossings at the axis, where the met2 jog of each pair's lower net lies on one side only. The clock coupled 0.05 fF more into inp, dp, op and outp than into their partners.
Fix: the clock stubs take the place farthest from the axis, every other stub keeps 1.5 um clear of the crossings, and the crossings stand three empty tracks apart. The totals of each pair agree within 0.03 fF, and the offset at tt lies between 0.2 mV and 0.5 mV.

## Model fault refused once the second integrator was drawn
Symptom: the clean-clone CI run of commit 69e3fd2 failed on the planted fault am2_six_units: "no item of spec:model_gate_bias went from pass to fail", because every run gave no value ("build/extracted/integrator2_merged.spice is not an extraction of this cell: xamp/x0/xcap is nfet_01v8_lvt W=39 L=6.5 in the schematic and W=78 L=6.5 in the layout").
Cause: the patch cut Am2 to six units a side in cells/am2_array.spice alone. With integrator2 drawn, signoff checks its extraction against the schematic and refuses the copy before any simulation, so the fault crashed instead of moving the model's figure.
Fix: the patch cuts the drawn array too (two rows of Am2 units become dummies, which keeps both halves on one centroid), and the fault's build runs `make layout extract`. In a copy with the patch applied the model bench read 0.704 V against the 0.75 V floor at tt.

## Clock-driver bench four times slower through the cell's ports
Symptom: once the clockdrv bench drove the whole clockdrv cell through its ports, each run took about 85 s at tt against about 20 s, and the bench runs six times in CI (three corners and the planted delay-cell fault).
Cause: the deck kept the old bench's `.tran 10p 400n`, whose 10 ps print step is also ngspice's default step ceiling, over all 24 driver chains of the cell and 400 ns, while the last edge measured comes near 312 ns.
Fix: `.tran 10p 340n 0 50p`. Every gap read within 2 ps of the 10 ps ceiling at tt, ss_cold and ff_hot (2.3438 against 2.3447 ns and 4.0898 against 4.0918 ns at tt) in 19 s at tt, and the planted fault still reads -0.149 ns.

## Delay cell's inner node split in two on the drawn clock drivers
Symptom: the first `signoff extract layout/extract.toml clockdrv` refused the layout: "224 nets in the layout, 200 in the schematic", with nets of one nfet and one pfet gate unmatched in every chain.
Cause: shared.py's device() gives a net that is both a gate and a source or drain two met1 straps, one above the diffusion and one below it, and leaves them to the block's stubs to join. The delay cell's inner node n1 drives the second stage's gates and has no stub, since no other cell reaches it, so its two straps stayed apart in each of the 24 delay cells.
Fix: layout/clockdrv.py joins the two straps of every such inner net by a met2 jumper with a via at each strap, in the middle of the leaf. LVS then matched 366 devices and 56 ports.

## N-well slivers beside the clock drivers' narrow pmos
Symptom: KLayout found 63 and Magic 126 violations of nwell.1 (n-well width under 0.84 um) in the first clean-LVS layout of the clock drivers, in the output inverters and the delay cells.
Cause: every leaf had n-taps 1 um tall beside pmos strips 0.84 um wide, so the tap's n-well, 0.81 um wide, stood 0.16 um out of the strip's n-well.
Fix: each leaf's n-tap is as tall as its pmos; the p-tap stays 1 um tall, so the supply straps still lie at one height in every leaf and join as rails through each row.

## Clock-driver rows held to the schematic by the bench's switch loads
Symptom: with the clock drivers drawn, `signoff run signoff/clockdrv.toml --only spec` failed both rows: "tgate has no layout yet; met on the schematic", while clock_break_before_make/schematic and clock_plate_order/schematic passed on the extraction (2.91 ns and 4.47 ns at ff_hot).
Cause: benches/clockdrv.sp loads each clock line with tgate subcircuits, and signoff judges a row as drawn only when every cell that its bench holds has a layout; the transmission gate is drawn only as a part of the integrators.
Fix: layout/tgate.py writes shared.py's transmission gate alone to build/gds/tgate.gds with its ports labelled on their met1 straps, and signoff/clockdrv.toml lists it with that layout, so it gets DRC, LVS and its own extraction and the rows are judged on drawn cells. The bench is unchanged.

## Listing the clock drivers for make extract gave integrator1's configuration their layout
Symptom: once layout/extract.toml listed clockdrv as a [[cell]] with its layout, `signoff run signoff/integrator1.toml --only lvs` checked four blocks, clockdrv among them, and that configuration's charge-gain bench would have simulated signoff's own unmerged extraction of the clock drivers.
Cause: signoff/integrator1.toml includes layout/extract.toml for its limits, cell list and drawn blocks, so every block listed for make extract becomes one that it checks and simulates, and it named the merged netlist of the first three blocks alone.
Fix: signoff/integrator1.toml names the merged extraction of every block that layout/extract.toml lists, so the charge-gain bench simulates each drawn block from its merged netlist, and the row can be judged as drawn once every block of its bench is drawn.

## Outputs' common mode fell to 0.13 V at the loop's start
Symptom: with the phase generator's copy started running and no reset, the first cut of the loop deck started u1 and u2 at the model's values, but both outputs' common modes fell from 1.03 V to about 0.13 V within 1 us, each cmfb's sense node ran from 0.90 V to -0.04 V, and u1 moved by 3 mV before the first frame and by 23 mV more within it.
Cause: the operating point is solved before the cosimulated logic drives its outputs, so it sees every phase low. The nodes that only capacitors hold in h7 (each cmfb's sense node and refresh plates, Ao's plates, the references' plates) took arbitrary levels, and when the switches closed 2 ns later their charge was shared onto the outputs.
Fix: the deck sets each of those nodes by .ic to the level that h7 holds it at (sense and refresh channels at vcmi, refresh gates and Ao's gates at the outputs, the references preset for a bit-1 frame, the input common-mode hold at its rest tap). At tt the start errors are then 0.001 mV on u1, 0.045 mV on u2 and 2.9 mV on the common mode, and the least gate-to-channel voltage stays above 0.84 V through the lead-in.

## Loop bit read as off the frame grid at 2 ns
Symptom: the first loop run from the model's state at tt ended "error: the bit changes at 0.002 us, off the frame grid".
Cause: the bit pin rises from the operating point's 0 V to the started copy's bit 1 within 2 ns, half a microsecond before the first frame, and tools/measure.py's frame_bits checked every crossing of the record against the frame grid.
Fix: frame_bits reads crossings from a tenth of a frame before the first frame on; a test keeps a change 1 us into a frame failing.

## Single poly resistor segment too narrow for its implant
Symptom: the first KLayout run on the drawn bias block reported rpm.1a (minimum rpm width 1.27 um) at the gate resistor.
Cause: the resistor drawing came from the hold's chain of three segments, whose rpm and psdm boxes reach 0.375 um beyond the outer segments. Around a single segment that leaves a box 0.75 um tall.
Fix: layout/shared.py draws the implants of any segment count at least 1.27 um tall. The chain's boxes are taller already, and integrator1's GDS is unchanged (XOR of every layer empty).

## Amplifier figures moved by the bias mirrors' fingers
Symptom: the first drawing of the bias block split xref, xnp and xnpc into fingers of w=6 and xpnc into fingers of w=6 about a single xpdiode finger. At tt the charge-gain bench read 1.309% against 0.426% and its least gate-to-channel voltage 0.7497 V, under the 0.75 V of the gate-bias rows, and OTA1's output common mode fell from 1.028 V to 1.020 V. Splitting xpdiode into two fingers of w=12 as well moved OTA2's common-mode margin by 1.7 degrees and the hold's drive level by 77 mV.
Cause: the kit's models carry a narrow-width dependence beyond their bins. At the bias levels an nfet of l=6 or l=12 carries 1% to 3% less current in two fingers of w=6 than in one of w=12 (2% at tt), and 9% less in two of w=3 than in one of w=6. A pfet of l=3 carries 2.8% more in two fingers of w=12 than in one of w=24, and 8% more in two of w=6 than in one of w=12. With xref and xnp in narrow fingers the fold sinks gained 2% against the top sources, and the output common mode and the arrays' gate bias followed.
Fix: xnp and xpdiode keep one finger of their schematic's width in the middle of their mirrors, and xref, xnpc and xpnc stand in pairs of fingers on either side (w=6, w=3 and w=6). The sinks and the top sources then move together, by 2%. At tt the charge gain reads 0.514% with a least gate-to-channel voltage of 0.762 V, OTA1's output common mode 1.027 V, and the OTA and hold figures are within 2.2% of their earlier values. The cascode biases vbnc and vbpc sit 25 mV and 20 mV higher, which lifts OTA1's fold nodes from 0.30 V to 0.33 V and takes the room on its top sources from 0.24 V to 0.22 V at ss_cold.

## OTA1 step stalled at ff_hot on the split bias
Symptom: with the bias mirrors in fingers, the OTA1 bench's step transient stopped at 5 ps at ff_hot and at the crossing ff_hot_rc_high on the schematic ("trouble with node vcmi", and "off"), and at its first time point on the bias block's extraction (vshift#branch) at ff_hot, ff_hot_1v62, ss_hot_1v98 and ff_hot_rc_high, so signoff voided every OTA1 row there. In the first drawing either split alone, of the vbn mirror or of xpnc, ran.
Cause: the bench's nodes held only through the plate paths' large inductors and gmin 1e-15 leave the step badly conditioned, and its Newton iterations failed the default abstol of 1 pA on branch currents far below it. Which corner stalls moves with any small change of the operating point.
Fix: the step transient runs with abstol 1e-10. The OTA1, OTA2 and hold benches then ran at tt, ss_cold, ff_hot and the five crossings of crossings/orpine.toml on the schematic and on the bias block's extraction, and on the earlier bias the setting moved settle_ns by under 0.4 ns and the slew not at all.

## Qref deck 55 times slower on the drawn clock drivers
Symptom: with the clock drivers' extraction in place the model's Qref1 block simulation at tt took 488 s against 9 s on the schematic, and the loop's transient ran past twice its usual time. Over the first 0.3 us of the Qref deck ngspice took 533 time points and 24,419 Newton iterations, 46 an accepted point, while nothing switched.
Cause: Magic writes couplings down to 1 aF, 232 of them under 10 aF in the clock drivers (1.2 fF of their 1,116 fF). With them in the matrix the KLU solver, which the Qref, charge-gain, offset, start-up, clock-driver and loop decks use, took many iterations a step; the sparse solver ran the same deck in 158 points and 314 iterations, and so did KLU once those couplings were left out. Leaving out only the 38 tiny couplings between two ports made it worse (3,208 points), so no single capacitor is to blame.
Fix: tools/merge_parallel.py leaves out couplings under 10 aF, as Magic's ext2spice cthresh would, in every block (0.2 fF or less in the others). The Qref deck then ran in 13 s and read 1.2051 pC, as on the schematic.

## Offset bench's reset spent on the CMFBs' start
Symptom: with the offset bench's reset cut from two frames to one, seed 1 at tt read a charge error of -0.1316% against -0.0968%, a gain term of 3.09% against 2.24% and a least hold level of 1.00 V against 1.14 V. With the reset lengthened to five frames instead, seeds 1 and 2 read gain terms of 2.177% and 0.629%, 0.06 points below the two-frame bench's 2.235% and 0.695%.
Cause: the operating point leaves each CMFB's sense node, which no DC path reaches, near 0.9 V against its level near vcmi (0.16 V), and each refresh moves it about half the rest of the way. At the end of one reset frame it stood 68 mV high, and at the end of two still 4 mV high. After the two-frame reset the input common-mode hold's zeroing store, which settles over many frames, started 5 mV away from where a settled reset leaves it, and still stood 0.7 to 0.9 mV away through the read pair.
Fix: benches/offset.sp starts both sense nodes at vcmi by .ic, beside the outputs at vcmo, and releases the reset at the end of frame 0 (reset_release, which benches/int1_fixture.inc now takes from each deck). Seeds 1 and 2 read within 0.0003 points of the five-frame reset's charge error and 0.008 points of its gain term, and seeds 1 to 5 within 0.004 points of the two-frame bench's charge error.

## Transistor overload from the model's state does not recover in 100 frames
Symptom: `make overload`, started from the model's state with no reset, read no recovery within the 100 frames at 0.25 FS and a mean of 0.08 over the last 50, against 74 frames and 0.28 when the deck still reset the integrators in its first frame (doc/records.md).
Cause: the model holds both integrators at its clip level, about 0.51 V differential, where each OTA's incremental gain has halved, so the transistors now start there. They integrate on through the ten frames at 1.2 FS, the second integrator to its outputs' rails (1.76 V) and the first to 1.28 V, half a volt deeper than the model ever goes, and the arrays run down to -0.51 V gate to channel.
Fix: none yet. The model is to clip at the outputs' rails with each array's C(V) fitted down to 0 V gate to channel (design review R23), after which its overload state and recovery can be compared with the transistors' again.

## Loop a quarter slower on the clock drivers' extraction
Symptom: in the clean-clone CI run of commit 847b4f7 the loop's transient took 13.3, 13.5 and 12.7 minutes at tt, ss_cold and ff_hot against 10.8, 10.4 and 10.4 in the main before it on the same machine, while its time points and Newton iterations a frame rose by 2% and 5% only, and the whole run took 120.2 CPU-minutes against 110.9.
Cause: the clock drivers' extraction brings 1,016 coupling capacitors into every bench that holds them. Over ten loop frames at tt, run side by side, the extraction took 50.5 s, the same devices with no capacitor 38.3 s and the schematic 43.5 s; moving each coupling to ground on both sides, which doubles the capacitors, saved nothing.
Fix: make extract also writes build/extracted/clockdrv_lumped.spice, in which each net of the clock drivers keeps one capacitor to vss that carries all its couplings (199 capacitors), and signoff/orpine.toml and signoff/integrator1.toml simulate that netlist (42.0 s over the same ten frames). signoff/clockdrv.toml judges the block's own rows on the full extraction; with the lumped netlist the break-before-make gap read 3.27, 4.54 and 2.70 ns against 3.53, 4.98 and 2.89 ns, so lumping moves the edges towards the limits and not away from them.

## OTA2's common-mode margin in the hold slots
Symptom: on the drawn second integrator, with the loop broken at the common-mode sinks' gates, OTA2's common-mode margin read 59.3 deg at tt and 57.9 deg at ff, 1.98 V, -40 C in the half-slots where the integrator holds with the CMFB in cm1, against 66 to 76 deg in its integration slot. The OTA2 bench had passed at 65.7 deg because it took the margins only in the integration slot with the CMFB in cm2. Taken in every switch state, the bench read 50.1 deg at tt and 48.4 deg at ff_cold_1v98 on the schematic cells, whose outputs carry only the 20 fF wire estimate.
Cause: from h3 to h0 neither Ao's nor Cref2's channel is on OTA2's summing nodes, so the outputs carry a lighter load. The common-mode crossover moved from 4.3 MHz to 7.0 MHz at tt (8.6 MHz at ff_cold_1v98), close to the pole of the sinks' gate area at cmctl.
Fix: one gate-capacitor unit a side from the CMFB's sense node to vcmo (xslp, xsln in cells/integrator2.spice, the L units of the redrawn array) divides the output common mode onto the sense node. The schematic bench then read 63.1 deg worst over its six states at ff_cold_1v98 and 64.2 deg at tt, and the drawn block 69.5 and 70.6 deg. Two units a side read 69.7 deg at ff_cold_1v98 on the schematic, at twice the slowing of the common-mode loop. A smaller pair of sinks (l = 2 um, 32 um² each, tried at tt only) read 70.6 deg on the schematic but raised OTA2's noise from 4.03 to 5.16 uV and would have needed an OTA and a CMFB cell of OTA2's own, so it was left out. The unit a side was run at tt and at the twelve crossings of process (tt, ss, ff), supply (1.62, 1.98 V) and temperature (-40, 85 C), with per-corner copies of signoff's header outside signoff, the schematic worst 63.1 deg and the drawn block's 69.5 deg. The ota2 and ota2_drawn benches of signoff/orpine.toml and crossings/orpine.toml now hold the figures.

## OTA2 step stalled on Ao's floating plates
Symptom: once the OTA2 bench carried Ao behind its transfer and sampling switches, its step transient stopped at its first time points at tt ("timestep too small", node vcmi).
Cause: Ao's plates float while Ao is away, and the bench first gave them their DC levels through 1 GH inductors to vcmi and vcmo, as it does the summing nodes. The inductors, still at 30 kH for the step, stalled the first step as such paths had before.
Fix: 1 TOhm resistors give Ao's plates their levels in benches/ota2.sp, benches/ota1.sp and benches/ota2_drawn.sp. The step then ran at every corner and crossing tried.

## Drawn OTA2 bench fell back to a transient operating point
Symptom: the first ota2_drawn runs printed every margin at tt, but the operating point of the sampling states failed dynamic and true gmin stepping and source stepping, and ngspice fell back to a transient operating point, which the project's ngspice driver refuses.
Cause: the bench had taken the OTA benches' gmin of 1e-15, which they need for their step transient. Across the extraction's junctions it left the operating point of the switched states too weakly tied.
Fix: benches/ota2_drawn.sp runs no transient and keeps the default gmin. No state fell back at tt, the three corners or the twelve crossings, and at tt the margins moved by under 0.3 deg.
