# Loop model

model/ is a frame-by-frame model of the whole loop in Python and NumPy. It takes its parameters from block simulations at the corner that it runs at, made by the same command that runs it, and it is the source of every figure in this project that says "model".

## Sensor

The proof mass follows p'' + 2·1.5·w0·p' + w0^2·p = w0^2·(f - a) with w0 = 2.0e4 rad/s. Each 1 us slot is solved exactly with the force held (model/sensor.py). For a bit-1 frame slots 0, 1 and 3 pull towards e1 with f = 2·Kdelta and slot 2 pulls the other way, so the frame's mean force is Kdelta = 0.448. A bit-0 frame is the mirror image. The stop holds |p| at 0.9. The position charge of a frame is x·Qref = -Calpha·VF·(p4 + p6), with p4 and p6 the positions at the starts of h4 and h6, where the electrodes swap.

## Integrators and comparator

In frame n, with b[n-1] = +1 or -1 the bit that the frame runs with (model/loop.py):

    q2[n] = P2·q2[n-1] + g0·q1[n-1] - b[n-1]·Qref2
    b[n]  = sign(v2[n] - Vos)
    q1[n] = P1·q1[n-1] + x[n]·Qref - b[n-1]·Qref1

q1 and q2 are the differential charges on Am1 and Am2, and v1 and v2 the differential outputs that hold them through each array's fitted C(V), with bias + v/2 on one half and bias - v/2 on the other (bias = vcmo - vcmi = 0.87 V). P = 1 - 1/Av is each integrator's leak. Each integrator clips at its OTA's clip level, where its charge stops. The acceleration is held over each frame.

| Parameter | Block simulation | Figure |
|---|---|---|
| C(V) of Am1, Ao, Cref1, Am2, Cref2 and the hold pair | each array cell, both halves, gate ramped 0.45 V to 1.55 V above its channel, charge integrated by the simulator (model/decks/cv.sp) | a polynomial of the lowest degree from 4 whose charge residual is within 1e-4 of the swing |
| Av of OTA1 and OTA2 | benches/ota1.sp and ota2.sp | gain_db |
| clip level of each integrator | the same decks, equal and opposite currents into the summing nodes, outputs ramped through both polarities | output at which d(vout)/d(verror) falls to half its value at zero, the smaller side |
| Qref1, Qref2 | benches/qref.sp, model/decks/qref2.sp | differential charge of one DAC step |
| g0 | benches/chargegain.sp on the extracted first integrator, cut to its first two input frames (one step each way about the rest point) | mean charge gain Ao/Am1 of those two frames |
| Vos | model/decks/comparator_offset.sp, the input ramped up and down about vcmo at one decision a microsecond | mean of the two flip levels |
| OTA noise | benches/ota1.sp and ota2.sp, .noise from 1 Hz to 1 kHz | input-referred rms, an estimate |

Every block is simulated as a schematic except the first integrator in the charge-gain deck, which is the drawn block's extraction. The arrays are simulated as schematic cells, whose devices are those that the drawn block's extraction carries.

The charge that Ao passes is g0 times Am1's charge. Ao and Am1 are the same unit at the same gate-to-channel voltage, so their C(V) cancels in that ratio, and the C(V) enters the model through the voltages alone: the integrators' swings, their clip levels and the gate bias. The same loop with linear capacitors (each array's C at the bias) gives the C(V) penalty.

## Noise

ngspice's devices are silent in a transient, so the model adds noise as seeded white sequences of charge at each integrator's input (model/noise.py). Every noise figure is an estimate.

| Source | Charge variance a frame |
|---|---|
| mass node (Calpha + 0.5 pF pad), sampled at the end of h2 and at the end of h4 | 2·kT·Cmass |
| each half of Cref1, preset once a frame | 2·kT·Cref1 |
| OTA1 | (vn·Cin)^2·125, with vn the in-band input noise and Cin = 1.5·Cmass + Cref1 + 66 fF of well |
| each half of Ao and of Cref2, at the second integrator | 2·kT·(Ao + Cref2) |
| OTA2 | (vn·Cin2)^2·125, Cin2 = Ao + Cref2 + 300 fF of well |

The factor 125 puts the in-band noise power of the .noise estimate into the 1 kHz band of a white sequence at 250 kHz. The model bench prints each first-integrator term in dBFS against a full-scale sine.

## Figures

| Figure | Run |
|---|---|
| sndr_db | a -6 dBFS sine in bin 41 of 32,768 frames (312.8 Hz), from reset, 1024 frames discarded; Blackman-Harris window, the tone's 7 bins as signal and bins 4 to 131 (1 kHz) as noise and distortion |
| cv_penalty_db | the same run with linear capacitors, less sndr_db |
| u1_peak_v, u2_peak_v, least_vgc_v | the largest differential outputs over the same window, and bias less half the larger of them |
| pole_radius, pole_ratio_limit | the linearised fourth-order loop (model/poles.py): mass state, u1 and u2 with the frame timing above, quantiser gain 1; its largest pole at R = Calpha·Kdelta/Cref = 0.934, and the R at which it leaves the unit circle |
| settle_frames | frames after the 256-frame reset hold at 0.25 FS until position, v1 and v2 stay inside their steady envelope |
| overload_frames | the same, after 1000 frames at 1.2 FS that follow the steady run |

The steady envelope is the range of each record over frames 1000 to 4000 of the run from reset, widened by a tenth of its width on either side. The settling runs are noiseless, so that the envelope is the loop's own pattern.

The reset sequence follows the phase generator: under rst_n the electrodes rest with e3 high, which puts the mass on its stop, then 256 frames alternate the bit-1 and bit-0 patterns with both integrators held, and the loop starts with b = 0.

## Start state of the transistor loop

The loop bench (model/loop_bench.py) runs the model at its corner from reset at 0.25 FS to 200 frames after the hold, then on to the first frame that runs with bit 0, because the transistor deck's phase generator leaves reset with b = 0. The position, velocity, v1 and v2 of that frame start benches/loop.sp (.ic), and the model runs on from the same state through the deck's 0.5 us of reset electrodes. Both means are taken over frames 25 to 124, and model_agreement is their difference.
