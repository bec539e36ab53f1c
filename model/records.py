"""Records too long for CI, run on the model at one corner's block parameters: the mean against DC
input (linearity) and SNDR against input level (spectrum). Each writes a CSV in the run folder and
prints its summary figures."""

import argparse
import os
import sys

import numpy as np

from model import blocks
from model.bench import BAND_BINS, FFT_FRAMES, SETTLE_FRAMES, TONE_BIN, parameters
from model.design import design
from model.loop import Loop
from model.measure import MeasureError, sndr_db
from model.spice import SpiceError

# linearity: 2000 frames settle, 10,000 averaged, so an ideal loop's window error is 2e-4 at most
LINEARITY_SETTLE = 2000
LINEARITY_FRAMES = 10000
LINEARITY_INPUTS = np.round(np.arange(-1.0, 1.0001, 0.05), 3)
SPECTRUM_LEVELS_DB = np.arange(-100, 1, 5)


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
    print(f"dynamic_range_db = {-offset / slope:.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["linearity", "spectrum"])
    args = parser.parse_args()
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        print("error: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        return 1
    constants = design()
    try:
        block = blocks.characterise(header, netlist, os.path.join(folder, "blocks"))
        loop = Loop(parameters(constants, block, float(os.environ.get("SIGNOFF_TEMP", "27"))))
        record = linearity if args.record == "linearity" else spectrum
        return record(loop, constants, folder)
    except (SpiceError, MeasureError, KeyError, ValueError, ArithmeticError) as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
