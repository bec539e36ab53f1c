"""Records too long for CI at one corner's block parameters: the model's mean against DC input
(linearity) and its SNDR against input level (spectrum), and the transistor loop through the end of an
overload (overload). Each writes its records in the run folder and prints its summary figures."""

import argparse
import os
import sys
from dataclasses import replace

import numpy as np

from model import blocks
from model.bench import (BAND_BINS, FFT_FRAMES, INPUT, OVERLOAD, OVERLOAD_FRAMES, RUN_FRAMES, SETTLE_FRAMES, STEADY,
                         TONE_BIN, parameters)
from model.design import FRAME, design
from model.loop import Loop
from model.loop_bench import LEAD_IN, transistor_run
from model.measure import MeasureError, envelope, settle_frames, sndr_db
from model.spice import SpiceError
from tools.loop_post import NAMES as LOOP_NAMES
from tools.measure import MeasureError as ToolError
from tools.measure import frame_bits, read_wrdata, value_at

# linearity: 2000 frames settle, 10,000 averaged, so an ideal loop's window error is 2e-4 at most
LINEARITY_SETTLE = 2000
LINEARITY_FRAMES = 10000
LINEARITY_INPUTS = np.round(np.arange(-1.0, 1.0001, 0.05), 3)
SPECTRUM_LEVELS_DB = np.arange(-100, 1, 5)

# overload: the deck's last frames at 1.2 FS, then its frames back at 0.25 FS
OVERLOAD_TAIL = 10
RECOVERY = 100


def linearity(loop, constants, folder):
    rows = []
    for level in LINEARITY_INPUTS:
        acceleration = level * constants.full_scale
        trace = loop.run(np.full(LINEARITY_SETTLE + LINEARITY_FRAMES, acceleration), loop.reset(acceleration))
        rows.append((level, trace.mean(LINEARITY_SETTLE, LINEARITY_FRAMES)))
    table = np.array(rows)
    np.savetxt(os.path.join(folder, "linearity.csv"), table, delimiter=",", header="input_fs,mean", comments="")

    # deviation from the best straight line over the inputs that the loop follows
    inside = np.abs(table[:, 0]) <= 0.8
    slope, offset = np.polyfit(table[inside, 0], table[inside, 1], 1)
    deviation = table[inside, 1] - (slope * table[inside, 0] + offset)
    print(f"gain = {slope:.5f}")
    print(f"offset = {offset:.5f}")
    print(f"worst_deviation = {np.max(np.abs(deviation)):.5f}")
    print(f"worst_error = {np.max(np.abs(table[inside, 1] - table[inside, 0])):.5f}")
    return 0


def spectrum(loop, constants, folder):
    frames = SETTLE_FRAMES + FFT_FRAMES
    phase = 2 * np.pi * TONE_BIN / FFT_FRAMES * (np.arange(frames) + 0.5)
    rows = []
    for level_db in SPECTRUM_LEVELS_DB:
        amplitude = 10 ** (level_db / 20) * constants.full_scale
        trace = loop.run(amplitude * np.sin(phase), loop.reset(0.0))
        rows.append((level_db, sndr_db(trace.bits[SETTLE_FRAMES:], TONE_BIN, BAND_BINS)))
    table = np.array(rows)
    np.savetxt(os.path.join(folder, "spectrum.csv"), table, delimiter=",", header="level_dbfs,sndr_db", comments="")
    best = int(np.argmax(table[:, 1]))
    print(f"peak_sndr_db = {table[best, 1]:.2f}")
    print(f"peak_level_dbfs = {table[best, 0]:.0f}")

    # dynamic range: the level at which SNDR would reach 0 dB, from the low levels' straight line
    low = table[:, 0] <= -40
    slope, offset = np.polyfit(table[low, 0], table[low, 1], 1)
    print(f"dynamic_range_db = {offset / slope:.1f}")
    return 0


def overload(loop, constants, folder, header, netlist):
    """The transistor loop through the end of a 1.2 FS overload: the model runs from reset at 0.25 FS,
    then OVERLOAD_FRAMES less OVERLOAD_TAIL frames at 1.2 FS; the deck starts there with b = 0 after a
    bit-1 frame, as its copy of the phase generator starts, runs OVERLOAD_TAIL more frames at 1.2 FS and
    RECOVERY frames at 0.25 FS, and the model runs on from the same state. Each recovers when its position stays inside the steady
    envelope of the model's own run at 0.25 FS."""
    steady_input, high_input = INPUT * constants.full_scale, OVERLOAD * constants.full_scale
    steady = loop.run(np.full(RUN_FRAMES + STEADY, steady_input), loop.reset(steady_input))
    band = envelope(steady.position[RUN_FRAMES:])
    before = loop.run(np.full(OVERLOAD_FRAMES - OVERLOAD_TAIL, high_input), steady.states[-1])
    if before.applied[-1] < 0:
        raise MeasureError("the last overload frame ran with bit 0, and the deck starts after a bit-1 frame")
    start = replace(before.states[-1], bit=-1)

    inputs = np.concatenate([np.full(OVERLOAD_TAIL, high_input), np.full(RECOVERY, steady_input)])
    model = loop.run(inputs, loop.lead_in(start, LEAD_IN, high_input))
    transistor_run(loop, start, header, netlist, folder, frames=OVERLOAD_TAIL + RECOVERY,
                   params={"fsinput": OVERLOAD, "accel2": steady_input, "tswitch": LEAD_IN + OVERLOAD_TAIL * FRAME})

    waves = read_wrdata(os.path.join(folder, "loop.dat"), LOOP_NAMES)
    times, position = waves["position"]
    ends = [LEAD_IN + (frame + 1) * FRAME for frame in range(OVERLOAD_TAIL + RECOVERY)]
    transistor = np.array([value_at(times, position, when) for when in ends])
    bits = frame_bits(times, waves["bit"][1], LEAD_IN, FRAME, OVERLOAD_TAIL + RECOVERY,
                      float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.8"))))
    tail = slice(OVERLOAD_TAIL + RECOVERY - 50, OVERLOAD_TAIL + RECOVERY)
    print(f"transistor_recovery_frames = {settle_frames([transistor[OVERLOAD_TAIL:]], [band])}")
    print(f"model_recovery_frames = {settle_frames([model.position[OVERLOAD_TAIL:]], [band])}")
    print(f"transistor_last50_mean = {np.mean(bits[tail]):.4f}")
    print(f"model_last50_mean = {np.mean(model.applied[tail]):.4f}")
    np.savez_compressed(os.path.join(folder, "overload.npz"), transistor_position=transistor,
                        model_position=model.position, band=np.array(band))
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["linearity", "spectrum", "overload"])
    args = parser.parse_args()
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        print("error: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        return 1
    constants = design()
    try:
        block = blocks.characterise(header, netlist, os.path.join(folder, "blocks"))
        loop = Loop(parameters(constants, block, float(os.environ.get("SIGNOFF_TEMP", "27"))))
        if args.record == "overload":
            return overload(loop, constants, folder, header, netlist)
        record = linearity if args.record == "linearity" else spectrum
        return record(loop, constants, folder)
    except (SpiceError, MeasureError, ToolError, KeyError, ValueError, ArithmeticError) as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
