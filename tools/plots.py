"""The datasheet's curves, drawn from the run folders of the model, loop and ota1 benches and from the
spectrum record."""

import argparse
import math
import os
import sys
import zipfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from numpy.polynomial import Polynomial  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
from loop_post import NAMES as LOOP_NAMES  # noqa: E402
from measure import MeasureError, frame_bits, read_wrdata  # noqa: E402
from model.bench import BAND_BINS, FFT_FRAMES, INPUT, OVERLOAD, OVERLOAD_FRAMES, SINE_LEVEL, TONE_BIN  # noqa: E402
from model.blocks import ARRAYS  # noqa: E402
from model.design import FRAME  # noqa: E402
from model.loop_bench import INPUT as LOOP_INPUT, LEAD_IN  # noqa: E402
from model.measure import MeasureError as ModelError  # noqa: E402
from model.measure import settle_frames, sndr_db, spectrum  # noqa: E402

SOFTWARE = "tools/plots.py"
UNITS = dict(ARRAYS.values())
HALVES = ("p", "n")
CV_ARRAY = "am1"

# working range of the gate-to-channel voltage
GATE_FLOOR = 0.75
GATE_TOP = 1.30

SPECTRUM_HEADER = "level_dbfs,sndr_db"
SETTLE_SHOWN = 150
OVERLOAD_SHOWN = (950, 1100)
LOGIC_HIGH = 1.8

SIZE = (6.4, 4.0)
DPI = 100
STYLE = {
    "font.size": 8.5,
    "axes.titlesize": 9,
    "axes.labelsize": 8.5,
    "legend.fontsize": 7.5,
    "legend.frameon": False,
    "axes.spines.top": False,
    "axes.spines.right": False,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.5,
    "lines.linewidth": 1.0,
}
LINE_COLOUR = "tab:blue"
MODEL_COLOUR = "tab:red"
BAND_COLOUR = "0.93"


class PlotError(Exception):
    pass


# pure steps

def unity_gain(frequency, gain_db, phase_deg):
    """Frequency of the last 0 dB crossing and the phase margin there, 180 degrees plus the phase taken
    modulo 360, both read by linear interpolation as ngspice's meas does."""
    frequency, gain_db, phase_deg = (np.asarray(values, float) for values in (frequency, gain_db, phase_deg))
    crossings = np.flatnonzero(np.sign(gain_db[:-1]) * np.sign(gain_db[1:]) < 0)
    if not len(crossings):
        raise PlotError("the loop gain never crosses 0 dB")
    index = crossings[-1]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    unity = frequency[index] + share * (frequency[index + 1] - frequency[index])
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    margin = (phase + 180) % 360
    if not 0 < margin < 180:
        raise PlotError(f"phase margin of {margin:.1f} degrees lies outside 0 to 180, so the loop reading failed")
    return float(unity), float(margin)


def unit_capacitance(volts, charge, units):
    """C(V) of one unit in farads, the slope of an array's charge over its units."""
    volts, charge = np.asarray(volts, float), np.asarray(charge, float)
    if len(volts) != len(charge) or len(volts) < 3:
        raise PlotError(f"{len(volts)} volts against {len(charge)} charges")
    if np.any(np.diff(volts) <= 0):
        raise PlotError("the gate voltage does not rise")
    return np.gradient(charge, volts, edge_order=2) / units


def frame_number(times, first=LEAD_IN, frame=FRAME):
    return (np.asarray(times, float) - first) / frame


# inputs

def load_arrays(path, names):
    """Named arrays of an npz file, every one finite and of at least two samples."""
    try:
        with np.load(path) as stored:
            missing = [name for name in names if name not in stored.files]
            if missing:
                raise PlotError(f"{path}: no array {', '.join(missing)}")
            arrays = {name: np.asarray(stored[name], float) for name in names}
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    for name, values in arrays.items():
        if values.size < 2:
            raise PlotError(f"{path}: {name} holds {values.size} samples")
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: {name} holds a value that is not finite")
    return arrays


def check_lengths(path, arrays, names):
    lengths = {name: len(arrays[name]) for name in names}
    if len(set(lengths.values())) != 1:
        raise PlotError(f"{path}: unequal lengths " + ", ".join(f"{name} {length}" for name, length in lengths.items()))


def check_bits(path, name, bits):
    if not np.all(np.abs(bits) == 1):
        raise PlotError(f"{path}: {name} holds values other than +1 and -1")


def load_model(folder):
    path = os.path.join(folder, "model_curves.npz")
    records = ["position", "v1", "v2"]
    names = ["sine_bits", "envelopes"] + [f"settle_{name}" for name in records] + [f"overload_{name}" for name in records]
    for name in UNITS:
        names += [f"cv_{name}_{half}_{kind}" for half in HALVES for kind in ("v", "q")] + [f"cv_{name}_fit"]
    arrays = load_arrays(path, names)

    if arrays["sine_bits"].shape != (FFT_FRAMES,):
        raise PlotError(f"{path}: sine_bits holds {arrays['sine_bits'].size} frames, {FFT_FRAMES} expected")
    check_bits(path, "sine_bits", arrays["sine_bits"])
    envelopes = arrays["envelopes"]
    if envelopes.shape != (3, 2) or np.any(envelopes[:, 0] > envelopes[:, 1]):
        raise PlotError(f"{path}: envelopes must hold a low and a high for each of position, v1 and v2")
    check_lengths(path, arrays, [f"settle_{name}" for name in records])
    check_lengths(path, arrays, [f"overload_{name}" for name in records])
    if len(arrays["settle_position"]) < SETTLE_SHOWN:
        raise PlotError(f"{path}: settle records hold {len(arrays['settle_position'])} frames, {SETTLE_SHOWN} needed")
    if len(arrays["overload_position"]) < OVERLOAD_SHOWN[1]:
        raise PlotError(f"{path}: overload records hold {len(arrays['overload_position'])} frames, "
                        f"{OVERLOAD_SHOWN[1]} needed")
    for name in UNITS:
        for half in HALVES:
            unit_capacitance(arrays[f"cv_{name}_{half}_v"], arrays[f"cv_{name}_{half}_q"], UNITS[name])
        if arrays[f"cv_{name}_fit"].ndim != 1:
            raise PlotError(f"{path}: cv_{name}_fit is not a list of coefficients")
    arrays["sndr_db"] = sndr_db(arrays["sine_bits"], TONE_BIN, BAND_BINS)
    return arrays


def load_loop(folder):
    start = os.path.join(folder, "model_start.npz")
    model = load_arrays(start, ["position", "v1", "v2", "bits"])
    check_lengths(start, model, list(model))
    check_bits(start, "bits", model["bits"])

    waves = read_wrdata(os.path.join(folder, "loop.dat"), LOOP_NAMES)
    times = waves["bit"][0]
    frames = len(model["bits"])
    bits = frame_bits(times, waves["bit"][1], LEAD_IN, FRAME, frames, LOGIC_HIGH)
    value = {name: np.asarray(waves[name][1]) for name in LOOP_NAMES}
    return {"times": np.asarray(times), "u1": value["out1p"] - value["out1n"], "u2": value["out2p"] - value["out2n"],
            "position": value["position"], "bits": np.array(bits, float), "model": model}


def load_ota1(folder):
    path = os.path.join(folder, "ota1_loop.dat")
    waves = read_wrdata(path, ["loop_db", "loop_ph"])
    frequency = np.asarray(waves["loop_db"][0])
    if frequency[0] <= 0:
        raise PlotError(f"{path}: frequency must be positive for a log axis")
    gain_db, phase_deg = np.asarray(waves["loop_db"][1]), np.asarray(waves["loop_ph"][1])
    try:
        unity, margin = unity_gain(frequency, gain_db, phase_deg)
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None
    return {"frequency": frequency, "gain_db": gain_db, "phase_deg": phase_deg, "unity": unity, "margin": margin}


def load_levels(path):
    """Rows of level_dbfs,sndr_db, sorted by level."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].strip() != SPECTRUM_HEADER:
        raise PlotError(f"{path}:1: header must read {SPECTRUM_HEADER}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split(",")]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != 2 or not all(map(math.isfinite, row)):
            raise PlotError(f"{path}:{number}: expected 2 finite columns, found {len(row)}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two levels")
    table = np.array(sorted(rows))
    if np.any(np.diff(table[:, 0]) == 0):
        raise PlotError(f"{path}: a level appears twice")
    return table


# figures

def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(fig, folder, name, run):
    fig.tight_layout(rect=(0, 0.035, 1, 1), pad=0.5, h_pad=0.6, w_pad=1.0)
    fig.text(0.995, 0.006, f"{SOFTWARE}, {run}", ha="right", va="bottom", fontsize=6.5, color="0.45")
    path = os.path.join(folder, name)
    fig.savefig(path, dpi=DPI, metadata={"Software": SOFTWARE, "Description": run})
    plt.close(fig)
    return path


def draw_spectrum(curves, folder, run):
    bits = curves["sine_bits"]
    power = spectrum(bits)
    sndr = curves["sndr_db"]
    step = 1 / (FRAME * len(bits))
    frequency = np.arange(len(power)) * step

    fig, ax = figure()
    ax.axvspan(step, BAND_BINS * step, color=BAND_COLOUR, lw=0, zorder=0)
    ax.semilogx(frequency[1:], power[1:], color=LINE_COLOUR, lw=0.5)
    ax.set_xlim(step, frequency[-1])
    ax.set_ylim(10 * math.floor(np.percentile(power[1:], 0.05) / 10), 5)
    ax.text(step * 1.15, -3, "1 kHz band", ha="left", va="top")
    ax.text(0.98, 0.06, f"SNDR {sndr:.1f} dB in the 1 kHz band\n"
                        f"{20 * math.log10(SINE_LEVEL):.0f} dBFS tone at {TONE_BIN * step:.1f} Hz, {len(bits):,} frames",
            transform=ax.transAxes, ha="right", va="bottom")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power (dBFS)")
    ax.set_title("Model output spectrum, Blackman-Harris window")
    return save(fig, folder, "spectrum.png", run)


def draw_levels(table, folder, run):
    best = int(np.argmax(table[:, 1]))

    fig, ax = figure()
    ax.plot(table[:, 0], table[:, 1], color=LINE_COLOUR, marker="o", ms=3)
    ax.text(0.02, 0.96, f"peak {table[best, 1]:.1f} dB at {table[best, 0]:g} dBFS", transform=ax.transAxes, va="top")
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR in 1 kHz (dB)")
    ax.set_title("Model SNDR against input level")
    return save(fig, folder, "sndr_level.png", run)


def draw_cv(curves, folder, run):
    units = UNITS[CV_ARRAY]
    fit = Polynomial(curves[f"cv_{CV_ARRAY}_fit"])
    low = min(curves[f"cv_{CV_ARRAY}_{half}_v"][0] for half in HALVES)
    high = max(curves[f"cv_{CV_ARRAY}_{half}_v"][-1] for half in HALVES)
    volts = np.linspace(low, high, 300)

    fig, ax = figure()
    ax.axvspan(GATE_FLOOR, GATE_TOP, color=BAND_COLOUR, lw=0, zorder=0)
    ax.axvline(GATE_FLOOR, color="0.35", ls="--", lw=0.8)
    for half, colour in zip(HALVES, ("tab:blue", "tab:green")):
        sampled = unit_capacitance(curves[f"cv_{CV_ARRAY}_{half}_v"], curves[f"cv_{CV_ARRAY}_{half}_q"], units)
        ax.plot(curves[f"cv_{CV_ARRAY}_{half}_v"], sampled * 1e15, color=colour, lw=2.2, alpha=0.5,
                label=f"ngspice, dQ/dV of half {half}")
    ax.plot(volts, fit(volts) / units * 1e15, color="black", lw=0.9, label="fit of the pair")
    bottom, top = ax.get_ylim()
    ax.text(GATE_FLOOR + 0.01, bottom + 0.04 * (top - bottom), f"{GATE_FLOOR:.2f} V floor", ha="left")
    ax.text((GATE_FLOOR + GATE_TOP) / 2, bottom + 0.13 * (top - bottom), "working range", ha="center")
    ax.legend(loc="lower right")
    ax.set_xlabel("gate-to-channel voltage (V)")
    ax.set_ylabel("capacitance of one unit (fF)")
    ax.set_title(f"Unit gate capacitor C(V), {CV_ARRAY} array over its {units} units")
    return save(fig, folder, "cv.png", run)


def draw_ota1(loop, folder, run):
    frequency, unity, margin = loop["frequency"], loop["unity"], loop["margin"]

    fig, (gain, phase) = figure(2, 1, sharex=True)
    gain.semilogx(frequency, loop["gain_db"], color=LINE_COLOUR)
    gain.axhline(0, color="0.35", lw=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("OTA1 differential loop gain in its integrator")
    phase.semilogx(frequency, loop["phase_deg"], color=LINE_COLOUR)
    phase.axhline(-180, color="0.35", lw=0.6)
    phase.set_yticks(np.arange(90 * math.floor(min(loop["phase_deg"]) / 90), max(loop["phase_deg"]) + 1, 90))
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(frequency[0], frequency[-1])
    for ax in (gain, phase):
        ax.axvline(unity, color="0.35", ls="--", lw=0.8)
    gain.annotate(f"unity gain {unity / 1e6:.2f} MHz", (unity, 0), xytext=(6, 8), textcoords="offset points")
    phase.annotate(f"phase margin {margin:.1f} deg", (unity, margin - 180), xytext=(6, 6), textcoords="offset points")
    return save(fig, folder, "ota1_loop.png", run)


def draw_loop(loop, folder, run):
    model = loop["model"]
    frames = len(model["bits"])
    time_frames = frame_number(loop["times"])
    ends = np.arange(1, frames + 1)
    shown = (time_frames >= 0) & (time_frames <= frames)

    fig, axes = figure(4, 1, sharex=True, gridspec_kw={"height_ratios": (1, 1, 1, 0.55)})
    for ax, name, label in ((axes[0], "u1", "u1 (mV)"), (axes[1], "u2", "u2 (mV)")):
        ax.plot(time_frames[shown], loop[name][shown] * 1e3, color=LINE_COLOUR, lw=0.4, alpha=0.8,
                label="transistors")
        ax.plot(ends, model["v" + name[1]] * 1e3, ls="none", marker="o", ms=2, color=MODEL_COLOUR, label="model")
        ax.set_ylabel(label)
    axes[0].legend(loc="lower right", bbox_to_anchor=(1, 0.98), ncol=2, borderaxespad=0)
    axes[0].set_title(f"Transistor loop and model from one start state, {LOOP_INPUT:g} FS", loc="left")

    axes[2].plot(time_frames[shown], loop["position"][shown], color=LINE_COLOUR, lw=0.8)
    axes[2].plot(ends, model["position"], ls="none", marker="o", ms=2, color=MODEL_COLOUR)
    axes[2].set_ylabel("position (gap)")

    # bit 1 as a dark cell, one row for each loop
    rows = np.vstack([model["bits"], loop["bits"]]) > 0
    axes[3].pcolormesh(np.arange(frames + 1), [0, 1, 2], rows, cmap="Greys", vmin=0, vmax=1.6, rasterized=True)
    axes[3].set_yticks([0.5, 1.5], ["model", "transistors"])
    axes[3].tick_params(axis="y", length=0)
    axes[3].grid(False)
    axes[3].set_xlim(0, frames)
    axes[3].set_xlabel("frame (4 us)")
    return save(fig, folder, "loop_start.png", run)


def draw_settling(curves, folder, run):
    envelopes = curves["envelopes"]
    names = ("position", "v1", "v2")
    from_reset = settle_frames([curves[f"settle_{name}"] for name in names], envelopes)
    recovery = OVERLOAD_FRAMES + settle_frames([curves[f"overload_{name}"][OVERLOAD_FRAMES:] for name in names],
                                               envelopes)
    views = ((0, SETTLE_SHOWN, "settle", from_reset), (*OVERLOAD_SHOWN, "overload", recovery))

    fig, axes = figure(2, 2, sharey="row", sharex="col")
    for column, (first, last, prefix, settled) in enumerate(views):
        frames = np.arange(first, last)
        position, voltages = axes[0, column], axes[1, column]
        position.axhspan(*envelopes[0], color="0.75", lw=0)
        position.plot(frames, curves[f"{prefix}_position"][first:last], color="black")
        for row, name, colour in ((1, "v1", "tab:blue"), (2, "v2", "tab:red")):
            voltages.axhspan(*(envelopes[row] * 1e3), color=colour, alpha=0.12, lw=0)
            voltages.plot(frames, curves[f"{prefix}_{name}"][first:last] * 1e3, color=colour, label="u" + name[1])
        for ax in (position, voltages):
            ax.set_xlim(first, last - 1)
            if first <= settled < last:
                ax.axvline(settled, color="0.35", ls=":", lw=0.9)
        if first <= settled < last:
            position.annotate(f"settled, frame {settled}", (settled, 0.5), xycoords=("data", "axes fraction"),
                              xytext=(4, 0), textcoords="offset points", va="center")
    axes[0, 1].axvline(OVERLOAD_FRAMES, color="0.35", lw=0.6)
    axes[1, 1].axvline(OVERLOAD_FRAMES, color="0.35", lw=0.6)
    axes[0, 0].set_title(f"From reset, {INPUT:g} FS")
    axes[0, 1].set_title(f"{OVERLOAD:g} FS overload, then {INPUT:g} FS from frame {OVERLOAD_FRAMES}")
    axes[0, 0].set_ylabel("position (gap)")
    axes[1, 0].set_ylabel("integrator output (mV)")
    axes[1, 0].legend(loc="upper right", ncol=2)
    axes[1, 0].set_xlabel("frame after the reset hold")
    axes[1, 1].set_xlabel("frame")
    return save(fig, folder, "settling.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from bench run folders.")
    parser.add_argument("--run", required=True, help="run that made the inputs, written on every curve")
    parser.add_argument("--model", help="model bench run folder, with model_curves.npz")
    parser.add_argument("--loop", help="loop bench run folder, with loop.dat and model_start.npz")
    parser.add_argument("--ota1", help="ota1 bench run folder, with ota1_loop.dat")
    parser.add_argument("--spectrum", help="spectrum.csv of a records run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    if not any((args.model, args.loop, args.ota1, args.spectrum)):
        print("error: nothing to draw, give --model, --loop, --ota1 or --spectrum")
        return 1

    # every input is read and checked before any curve is written
    plt.rcParams.update(STYLE)
    try:
        for folder in (args.model, args.loop, args.ota1):
            if folder and not os.path.isdir(folder):
                raise PlotError(f"{folder}: no such folder")
        drawings = []
        if args.model:
            curves = load_model(args.model)
            drawings += [(draw_spectrum, curves), (draw_cv, curves), (draw_settling, curves)]
        if args.spectrum:
            drawings.append((draw_levels, load_levels(args.spectrum)))
        if args.ota1:
            drawings.append((draw_ota1, load_ota1(args.ota1)))
        if args.loop:
            drawings.append((draw_loop, load_loop(args.loop)))

        os.makedirs(args.out, exist_ok=True)
        for draw, data in drawings:
            print(f"wrote {draw(data, args.out, args.run)}")
    except (PlotError, MeasureError, ModelError) as error:
        print("error: " + " ".join(str(error).split()))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
