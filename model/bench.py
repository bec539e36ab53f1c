"""The model bench: block simulations at the corner, then the loop model's figures."""

import math
import os
import sys
import time

import numpy as np

from model import blocks, noise
from model.capacitor import CapacitorPair
from model.design import FRAME, MASS_PAD, design
from model.loop import HOLD_FRAMES, Loop, Parameters
from model.measure import MeasureError, envelope, settle_frames, sndr_db
from model.poles import largest_pole, ratio_limit
from model.spice import SpiceError

# spectrum: 2^15 frames (131 ms), Blackman-Harris window, 1 kHz band of 131 bins; the tone sits
# in bin 41 (312.8 Hz), so its second and third harmonics fall in band
FFT_FRAMES = 2**15
BAND_BINS = 131
TONE_BIN = 41
SETTLE_FRAMES = 1024
SINE_LEVEL = 0.5

# settling: a run at 0.25 FS gives the steady envelope of position, u1 and u2 over its last
# STEADY frames; the loop has settled once it stays inside it
INPUT = 0.25
OVERLOAD = 1.2
OVERLOAD_FRAMES = 1000
RUN_FRAMES = 1000
STEADY = 3000

# well junction on each Cref1 channel and each first summing node, drawn block's extraction
CREF1_WELL = 66e-15
SUMMING_WELL2 = 300e-15


def parameters(constants, block, temperature_c, seed=1):
    """The loop's parameters from the block figures of this corner."""
    bias = constants.bias
    for name, clip in (("am1", block["ota1_clip_v"]), ("am2", block["ota2_clip_v"])):
        halves = block["cv_fits"][name]["halves"].values()
        low, high = max(min(half["v"]) for half in halves), min(max(half["v"]) for half in halves)
        if not (low <= bias - clip / 2 and bias + clip / 2 <= high):
            raise ValueError(f"{name} swings {bias - clip / 2:.3f} to {bias + clip / 2:.3f} V up to its clip, "
                             f"beyond its C(V) fit of {low:.3f} to {high:.3f} V")
    am1 = CapacitorPair(block["cv"]["am1"], bias)
    am2 = CapacitorPair(block["cv"]["am2"], bias)
    cref1 = block["cv"]["cref1"](bias)
    cref2 = block["cv"]["cref2"](bias)
    ao = block["cv"]["ao"](bias)
    mass = constants.calpha + MASS_PAD

    first = noise.first_input(temperature_c, mass, cref1, 1.5 * mass + cref1 + CREF1_WELL,
                              block["ota1_noise_uv_est"] * 1e-6)
    second = noise.second_input(temperature_c, ao, cref2, ao + cref2 + SUMMING_WELL2,
                                block["ota2_noise_uv_est"] * 1e-6)
    qref1 = block["qref1_pc"] * 1e-12
    labels = {f"noise_{name}_dbfs_est": noise.inband_dbfs(variance, qref1) for name, variance in first.items()}
    return Parameters(
        calpha=constants.calpha, kdelta=constants.kdelta, omega0=constants.omega0, damping=constants.damping,
        vforce=constants.vforce, frame=FRAME,
        qref1=qref1, gain1=10 ** (block["ota1_gain_db"] / 20), am1=am1, clip1=block["ota1_clip_v"],
        g0=block["g0"], qref2=block["qref2_pc"] * 1e-12, gain2=10 ** (block["ota2_gain_db"] / 20), am2=am2,
        clip2=block["ota2_clip_v"], comparator_offset=block["comparator_offset_mv"] * 1e-3,
        noise1=math.sqrt(sum(first.values())), noise2=math.sqrt(sum(second.values())), seed=seed,
        labels={**labels, "noise_total_dbfs_est": noise.inband_dbfs(sum(first.values()), qref1)})


def sine_run(loop, constants):
    """-6 dBFS sine from reset: the FFT takes the frames after SETTLE_FRAMES."""
    frames = SETTLE_FRAMES + FFT_FRAMES
    phase = 2 * np.pi * TONE_BIN / FFT_FRAMES * (np.arange(frames) + 0.5)
    acceleration = SINE_LEVEL * constants.full_scale * np.sin(phase)
    trace = loop.run(acceleration, loop.reset(0.0))
    return trace, slice(SETTLE_FRAMES, frames)


def settling(loop, constants):
    """Frames to settle from reset at 0.25 FS, and to recover from 1000 frames at 1.2 FS."""
    steady_input = INPUT * constants.full_scale
    start = loop.reset(steady_input)
    trace = loop.run(np.full(RUN_FRAMES + STEADY, steady_input), start)
    records = [trace.position, trace.v1, trace.v2]
    bounds = [envelope(record[RUN_FRAMES:]) for record in records]
    from_reset = settle_frames([record[:RUN_FRAMES] for record in records], bounds)

    overload = np.concatenate([np.full(OVERLOAD_FRAMES, OVERLOAD * constants.full_scale),
                               np.full(RUN_FRAMES, steady_input)])
    after = loop.run(overload, trace.states[-1])
    records = [after.position[OVERLOAD_FRAMES:], after.v1[OVERLOAD_FRAMES:], after.v2[OVERLOAD_FRAMES:]]
    recovery = settle_frames(records, bounds)
    return from_reset, recovery, trace, after, bounds


def main():
    header, netlist, workdir = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and workdir):
        print("error: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        return 1
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    constants = design()
    started = time.time()
    try:
        block = blocks.characterise(header, netlist, os.path.join(workdir, "blocks"))
        loop_parameters = parameters(constants, block, temperature)
    except (SpiceError, MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    simulated = time.time() - started
    return report(constants, block, loop_parameters, workdir, simulated)


def report(constants, block, loop_parameters, workdir, simulated=0.0):
    """Prints the block and model figures and keeps the curves' records in the run folder."""
    for name, value in blocks.figures(block).items():
        print(f"{name} = {value:.6g}")

    for name, value in loop_parameters.labels.items():
        print(f"{name} = {value:.2f}")
    loop = Loop(loop_parameters)

    try:
        trace, window = sine_run(loop, constants)
        sndr = sndr_db(trace.bits[window], TONE_BIN, BAND_BINS)
        linear_trace, _ = sine_run(Loop(loop_parameters.linear()), constants)
        linear = sndr_db(linear_trace.bits[window], TONE_BIN, BAND_BINS)
        quiet_trace, _ = sine_run(Loop(loop_parameters.noiseless()), constants)
        quiet = sndr_db(quiet_trace.bits[window], TONE_BIN, BAND_BINS)
        from_reset, recovery, steady, overload, bounds = settling(Loop(loop_parameters.noiseless()), constants)
    except (MeasureError, ArithmeticError, ValueError) as error:
        print(f"error: {error}")
        return 1

    sensor = loop.sensor
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_linear_db = {linear:.2f}")
    print(f"cv_penalty_db = {linear - sndr:.2f}")
    print(f"sndr_noiseless_db = {quiet:.2f}")
    peaks = [np.max(np.abs(trace.v1[window])), np.max(np.abs(trace.v2[window]))]
    print(f"u1_peak_v = {peaks[0]:.4f}")
    print(f"u2_peak_v = {peaks[1]:.4f}")
    print(f"least_vgc_v = {constants.bias - max(peaks) / 2:.4f}")
    print(f"pole_radius = {largest_pole(sensor, constants.cref):.4f}")
    print(f"pole_ratio = {constants.ratio:.4f}")
    limit = ratio_limit(constants, FRAME)
    if limit:
        print(f"pole_ratio_limit = {limit:.2f}")
    else:
        print("note: the loop's poles stay inside the unit circle up to R = 1000")
    print(f"settle_frames = {from_reset}")
    print(f"overload_frames = {recovery}")
    print(f"mean_steady = {steady.mean(RUN_FRAMES, STEADY):.4f}")
    print(f"hold_frames = {HOLD_FRAMES}")
    print(f"block_seconds = {simulated:.0f}")

    # the records behind the datasheet's curves, kept in the run folder
    curves = {"sine_bits": trace.bits[window], "envelopes": np.array(bounds),
              "settle_position": steady.position[:RUN_FRAMES], "settle_v1": steady.v1[:RUN_FRAMES],
              "settle_v2": steady.v2[:RUN_FRAMES], "settle_bits": steady.applied[:RUN_FRAMES],
              "overload_position": overload.position, "overload_v1": overload.v1, "overload_v2": overload.v2}
    for name, fit in block["cv_fits"].items():
        for half, samples in fit["halves"].items():
            curves[f"cv_{name}_{half}_v"] = samples["v"]
            curves[f"cv_{name}_{half}_q"] = samples["q"]
        curves[f"cv_{name}_fit"] = block["cv"][name].coef
    np.savez_compressed(os.path.join(workdir, "model_curves.npz"), **curves)
    return 0


if __name__ == "__main__":
    sys.exit(main())
