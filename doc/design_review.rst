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
     - loop bench prints out1_peak_v; chargegain bench walks u1 over -0.2 V to +0.2 V. The -6 dBFS case needs the model, not yet built.
   * - R2
     - A DAC2 step of 0.36 pC on 2 pF is 0.18 V, so u2 reaches 0.35 V at -6 dBFS and out2 runs into the ceiling at ss_cold.
     - high
     - Am2 is 12 units (3.9 pF), Cref2 one unit, c = 2a kept (Qref2 = 2 (Ao/Am1) Qref1).
     - loop bench prints out2_peak_v at every corner. The -6 dBFS case needs the model.
   * - R3
     - The mass (1.33 pF with its pad) and Cref1 with its well junction make the offset coefficient about 3.5 pF. At sigma(Vos) = 1 mV, 3 sigma uses 60% of the offset row.
     - medium
     - OTA input pair and fold sinks sized for sigma(Vos) of 0.6 mV.
     - offset bench, 30 mismatch samples; ota1 bench prints offset_mv.
   * - R4
     - A 100-frame mean moves in steps of 0.02 and an ideal loop misses 0.25 by up to 0.03 from its start state, so 0.01 to 0.03 of the 0.04 row is left for the circuit.
     - medium
     - Cref1 is four units, sized from the ngspice C(V) of the unit so that Qref is 1.2 pC at tt.
     - loop bench prints the mean. The model's own window mean is not yet built.
   * - R5
     - A switched-capacitor CMFB that drives a current-source gate leaves its gate capacitors at 0.25 to 0.6 V, in depletion at ss_cold.
     - medium
     - The CMFB sense node sits near vcmi and feeds a small common-mode error amplifier.
     - ota1 and ota2 benches print cm_pm_deg at every corner. A gate-bias run over the loop is not yet built.
   * - R6
     - With the position charge written as +2 Calpha p VF the mechanical path is positive feedback and the loop overloads.
     - medium
     - x = -2 Calpha p VF / Qref, with the mass on the positive input first for bit 1. The signs are worked through in doc/loop.md.
     - loop bench at +0.25 FS in CI, and one recorded run at -0.25 FS.
   * - R7
     - The noise lines of the plan sum to -82 dBFS, which leaves 2 dB to the SNDR row and no path to the stretch row.
     - medium
     - OTA1 thermal and flicker noise of 8 uV rms or less in 1 kHz.
     - ota1 bench prints noise_uv_est (a .noise estimate). The model is not yet built.
   * - R8
     - 130 frames of the whole netlist may take longer than CI allows.
     - medium
     - Five frames are timed first, the loop bench has its minutes setting, and the corners run side by side. A CI run still stopped the loop at 90 minutes; the clock drivers' delays now have two stages, and the loop deck lifts the trtol that XSPICE cuts to 1 back to 7 (doc/failures.md).
     - README gives the loop's run time from the sign-off run; the clockdrv bench checks the drivers' ordering at every corner.
   * - R9
     - An overload of 1.2 FS for 1000 frames never recovers in an unclipped model, and the sensor's gap capacitance goes negative.
     - medium
     - The bench sensor has an end stop at abs(p) = 0.9.
     - Not yet covered. The model's overload test comes with the model.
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
     - Not yet covered. It comes with the model.
   * - R13
     - At 1.05 V on a 1.62 V supply at -40 C both devices of a plain transmission gate sit near cut-off.
     - medium
     - Every switch is a low-threshold transmission gate.
     - switch bench prints Ron at 0.2 V, 1.05 V and 1.5 V at every corner.
   * - R14
     - An asynchronous reset that stops the slot counter also stops the electrodes. With the electrodes frozen in one state the mean force is 0.9 of full force, the mass rests on its stop, and on release the integrators overload for tens of frames.
     - medium
     - rst_n clears the registers. After its release the phase generator holds both integrators in reset for 256 frames while the electrodes alternate bit-1 and bit-0 frames, then starts the loop.
     - rtl bench checks the hold length and the alternation. The model's reset sequence is not yet built.
   * - R15
     - Each electrode edge puts the position charge on one OTA1 input only. Half of it is common mode, which the floating summing nodes take as a 13 mV step (Q/2 over Am1 and the input parasitics), and the mass carries Cm times that step from the first input to the second. The position charge then reaches u1 short by about Cm/(Am1 + Cpar), 5.8% with Cm = 1.4 pF.
     - medium
     - Not fixed in the first cut. An input common-mode hold on the summing nodes during h3 to h6 is the candidate fix. The loop's mean moves by about 0.007 at 0.25 FS.
     - chargegain bench, which injects through the mass port and reads 5.9% at tt.
