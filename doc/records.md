# Records

These records take too long for CI. Each is a command bench of records/orpine.toml, run by its make target at tt with the block parameters that its own block simulations give, on the drawn first integrator's extraction. The linearity and spectrum figures below are from the runs of commit 1c228fd in the project's working tree, `make linearity` and `make spectrum`, each run once; the overload record names its own run.

## Linearity

`make linearity` runs the model from reset at each DC input from -1 to +1 FS in steps of 0.05 FS, discards 2000 frames and averages the next 10,000, so the window error of an ideal loop is 2e-4 at most.

| Figure | Value |
|---|---|
| Gain of the best straight line over -0.8 to +0.8 FS | 0.99764 |
| Offset of that line | 1e-5 FS |
| Largest deviation from the line over -0.8 to +0.8 FS | 0.00018 FS |
| Largest error against the input over -0.8 to +0.8 FS | 0.0020 FS |
| Mean at +1 FS and -1 FS | +0.9974, -0.9974 |

The gain falls short of 1 by 0.24% because full scale is the design constant a_FS = 0.928 and the measured Qref at tt is 1.2051 pC against its 1.20 pC design value. The loop follows the input to the full scale of +-1 FS with no overload.

## SNDR against input level

`make spectrum` runs the model's -6 dBFS test (a sine in bin 41 of 32,768 frames, 312.8 Hz, Blackman-Harris window, 1 kHz band, noise estimated as in doc/model.md) at levels from -100 dBFS to 0 dBFS.

| Level (dBFS) | -100 | -80 | -60 | -40 | -30 | -20 | -15 | -10 | -5 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | -2.5 | 14.9 | 29.6 | 50.4 | 64.5 | 74.3 | 80.0 | 83.9 | 85.3 | 50.1 |

The peak is 85.3 dB at -5 dBFS. At 0 dBFS the sine's peaks reach full scale, where a second-order loop overloads, and SNDR falls to 50 dB. From -40 dBFS down, the noise and distortion in band lie between -90 and -97.5 dBFS. The model bench's own -6 dBFS figure is 86.9 dB at tt.

## Transistor overload

`make overload` starts the transistor loop from the model's state after 990 frames at 1.2 FS (the last 10 frames of the plan's 1000-frame overload still to run), as the loop bench does: the deck's copy of the phase generator starts running in h7 of a bit-1 frame with bit 0 decided, with no reset, and both integrators, the proof mass and the nodes that h7 holds start at the model's state. The deck runs those 10 frames at 1.2 FS and 100 frames at 0.25 FS, and the model runs on from the same state. Each recovers when its position stays inside the model's steady envelope of position at 0.25 FS (-0.1256 to -0.1146). The run below is `make overload` in the working tree of commit cfd89dc, with all five drawn blocks from their merged extractions.

| Figure | Transistors | Model |
|---|---|---|
| Frames from the return to 0.25 FS until recovered | not within 100 | 36 |
| Mean of the last 50 frames | 0.08 | 0.24 |
| Largest u1 and u2, differential | 1.28 V and 1.76 V | 0.51 V and 0.51 V (clip level) |
| Least gate-to-channel voltage of the arrays | -0.51 V | |

The model starts both integrators at its clip level, about 0.51 V differential, where each OTA's incremental gain has halved, and holds them there. The transistors go on integrating from there: over the ten frames at 1.2 FS the second integrator winds up to its outputs' rails (1.76 V) and the first to 1.28 V, and the arrays run out of inversion (-0.51 V gate to channel). After the return to 0.25 FS the mass swings from its stop at -0.68 to +0.005 while the first integrator unwinds, and after 100 frames the loop still rings about its operating point, so its last 50 frames read a mean of 0.08.

The run before this one started the transistor integrators from zero (the deck then held them in reset in its first frame), so they wound up only over the ten frames at 1.2 FS, to 0.59 V and 1.72 V, and recovered in 74 frames against the model's 37. From the model's clipped state the transistors start half a volt deeper into the overload, which the model never reaches, and they recover far slower. The model does not clip where the transistors do in overload, so its overload figure describes a loop that does not exist. A clip at the outputs' rails would take each array's gate-to-channel voltage down to about 0 V and below, under the 0.45 V at which the fitted C(V) starts, so a C(V) fitted down to depletion comes with that change. The model_overload row is unmet on the model already (signoff/pending).
