"""Block parameters of the loop model, simulated at one corner."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import spice
from model.spice import ROOT, SpiceError

from tools import chargegain_post
from tools import measure as tool_measure
from tools import states_post

BENCHES = ROOT / "benches"
DECKS = Path(__file__).resolve().parent / "decks"

PARAMS = tool_measure.spice_params(BENCHES / "sensor_params.spice")
VCMI, VCMO = PARAMS["vcmi"], PARAMS["vcmo"]
REST = VCMO - VCMI

# array cell, its node prefix in cv.sp and its units
ARRAYS = {
    "am1_array": ("am1", 56),
    "ao_array": ("ao", 7),
    "cref1_array": ("cref1", 4),
    "am2_array": ("am2", 12),
    "cref2_array": ("cref2", 1),
    "hold_array": ("hold", 6),
}
HALVES = ("p", "n")

# gate ramp of cv.sp, read a little inside its ends
RAMP = (1.2e-6, 40.8e-6)
# lowest degree of C(V) whose charge fit stays within this share of the charge swing
CV_DEGREES = range(4, 9)
CV_RESIDUAL = 1e-4

# clip drive: current into each summing node, then the steps of the drive as (level in units of that
# current, seconds); the first step takes the output below zero, so that the rising ramp crosses zero
# at its steady slope
CLIP_CURRENT = {"ota1": 0.5e-6, "ota2": 0.1e-6}
CLIP_STEPS = ((0, 0.5e-6), (-1, 4e-6), (1, 30e-6), (-1, 56e-6))
CLIP_EDGE = 0.1e-6
CLIP_DRIVE_OHMS = 1e9
CLIP_TIME_STEP = "50n"
# plate paths for the ramp, as in the benches' step runs, because 1 GH stalls the first time step
CLIP_PLATE_HENRIES = 1e5
# half-widths, in volts of the differential output, of the fit about zero and of each gain window
CLIP_ZERO = 0.04
CLIP_WINDOW = 0.02
CLIP_GRID = 2e-3

# g0 is read about the rest point, from one step of e1 each way after reset (frames 2 and 3, u1 at
# -0.066 V and back to zero), and the deck stops after frame 4's transfer; the bench's walk across the
# whole span is there for the row's worst error, and its mean read 0.13% above this at tt
G0_FRAMES = (2, 3)
G0_INPUT = ("ve1 e1_src 0 pwl(0.000u 1.500 8.200u 1.500 8.205u 1.500 10.000u 1.500 10.005u 0.060 11.000u 0.060 "
            "11.005u 1.500 12.200u 1.500 12.205u 0.000 14.000u 0.000 14.005u 1.440 15.000u 1.440 15.005u 0.000)")
G0_INPUT_LINES = re.compile(r"^ve1 .*(?:\n\+.*)*", re.MULTILINE)
G0_TRAN = ".tran 40n 18u"
G0_TRAN_LINE = re.compile(r"^\.tran .*$", re.MULTILINE)

# comparator ramps: half-span of the fine pass and of the pass that finds a threshold beyond it
FINE_SPAN = 1.5e-3
COARSE_SPAN = 24e-3


class BlockError(SpiceError):
    """A block figure that the simulations do not give."""


def fit_charge(volts, charge, degrees=CV_DEGREES, limit=CV_RESIDUAL):
    """Least-squares polynomial of charge against gate-to-channel voltage, at the lowest degree of C(V)
    that meets the residual limit; coefficients in ascending powers of the voltage itself."""
    volts, charge = np.asarray(volts, float), np.asarray(charge, float)
    if len(volts) < 2 * max(degrees) or np.ptp(volts) <= 0:
        raise BlockError(f"{len(volts)} samples over {np.ptp(volts):.3g} V are too few to fit")
    swing = np.ptp(charge)
    for degree in degrees:
        series = np.polynomial.Polynomial.fit(volts, charge, degree + 1)
        residual = float(np.max(np.abs(series(volts) - charge)))
        if residual <= limit * swing:
            break
    else:
        raise BlockError(f"no fit up to degree {degree} of C(V) within {limit:g} of the charge swing "
                         f"(worst {residual / swing:.2e})")
    series = series.convert()
    return {"degree": degree, "q_coef": series.coef, "c_coef": series.deriv().coef, "residual": residual}


def capacitance(fit, volts):
    return np.polynomial.polynomial.polyval(volts, fit["c_coef"])


def clip_side(vod, error):
    """Differential output at which the incremental gain d(vod)/d(error) falls to half of its value about
    zero, on a ramp of vod that rises through zero."""
    vod, error = np.asarray(vod, float), np.asarray(error, float)
    crossings = np.nonzero((vod[:-1] < 0) & (vod[1:] >= 0))[0]
    if len(crossings) != 1:
        raise BlockError(f"the output crosses zero {len(crossings)} times, once expected")

    # the part of the ramp about zero on which vod rises at every sample
    rising = np.diff(vod) > 0
    start = stop = crossings[0]
    while start > 0 and rising[start - 1]:
        start -= 1
    while stop < len(rising) and rising[stop]:
        stop += 1
    vod, error = vod[start:stop + 1], error[start:stop + 1]
    if vod[0] > -CLIP_ZERO:
        raise BlockError(f"the ramp starts at {vod[0] * 1e3:.1f} mV, above -{CLIP_ZERO * 1e3:.0f} mV")

    near = np.abs(vod) <= CLIP_ZERO
    if np.count_nonzero(near) < 3:
        raise BlockError(f"{np.count_nonzero(near)} samples within {CLIP_ZERO * 1e3:.0f} mV of zero, too few for a gain")
    slope = np.polyfit(vod[near], error[near], 1)[0]
    if not slope > 0:
        raise BlockError(f"the error does not rise with the output about zero (slope {slope:.3g})")

    # each gain is the secant of the error over a window about its output level
    levels = np.arange(0, vod[-1] - CLIP_WINDOW, CLIP_GRID)
    if not len(levels):
        raise BlockError(f"the ramp ends at {vod[-1]:.3f} V, too close to zero")
    steps = np.interp(levels + CLIP_WINDOW, vod, error) - np.interp(levels - CLIP_WINDOW, vod, error)

    # a window in which the error does not rise ends the search as a failure
    ratio = slope * 2 * CLIP_WINDOW / np.where(steps > 0, steps, np.nan)
    below = np.nonzero(~(ratio > 0.5))[0]
    if not len(below):
        raise BlockError(f"no clip up to {levels[-1]:.3f} V, where the ramp turns")
    index = below[0]
    if np.isnan(ratio[index]):
        raise BlockError(f"the error does not rise with the output at {levels[index]:.3f} V")
    if index == 0:
        raise BlockError("already below half gain at zero")
    share = (ratio[index - 1] - 0.5) / (ratio[index - 1] - ratio[index])
    return float(levels[index - 1] + share * CLIP_GRID)


def clip_level(vod, error):
    """Clip levels of an integrator from one record of its differential output and summing-node error,
    the output first rising through zero to its positive clip and then falling through zero to its
    negative one; the smaller level and both, positive side first."""
    vod, error = np.asarray(vod, float), np.asarray(error, float)
    if len(vod) != len(error) or len(vod) < 3:
        raise BlockError(f"{len(vod)} output and {len(error)} error samples")
    top = int(np.argmax(vod))
    bottom = top + int(np.argmin(vod[top:]))
    first = int(np.argmin(vod[:top + 1]))
    levels = []
    for side, part in (("positive", slice(first, top + 1)), ("negative", slice(top, bottom + 1))):
        sign = 1 if side == "positive" else -1
        try:
            levels.append(clip_side(sign * vod[part], sign * error[part]))
        except BlockError as problem:
            raise BlockError(f"{side} side: {problem}") from None
    return min(levels), levels


def decisions(times, clock, level, bit, high):
    """Input level at each rising edge of the comparator clock and the registered bit of that decision,
    read at the next edge, before the register takes the next one."""
    times, clock, level, bit = map(np.asarray, (times, clock, level, bit))
    edges = np.nonzero((clock[:-1] < high / 2) & (clock[1:] >= high / 2))[0]
    instants = times[edges] + (high / 2 - clock[edges]) / (clock[edges + 1] - clock[edges]) * (times[edges + 1] - times[edges])
    if len(instants) < 3:
        raise BlockError(f"{len(instants)} comparator clock edges, too few for a ramp")
    levels = np.interp(instants[:-1], times, level)
    registered = np.interp(instants[1:], times, bit)
    unclear = np.nonzero(np.abs(registered - high / 2) < high / 4)[0]
    if len(unclear):
        raise BlockError(f"bit level {registered[unclear[0]]:.3f} V at {instants[unclear[0] + 1] * 1e6:.3f} us is neither 0 nor 1")
    return levels, (registered > high / 2).astype(int)


def thresholds(levels, bits):
    """Input levels at which the decision flips on the rising and on the falling part of the ramp, each
    the midpoint between the two comparisons about the flip."""
    levels, bits = np.asarray(levels, float), np.asarray(bits, int)
    steps = np.sign(np.diff(levels))
    if len(steps) < 2 or not steps.all():
        raise BlockError("the ramp must change its level at every comparison")
    turns = np.nonzero(steps[1:] != steps[:-1])[0] + 1
    if len(turns) != 1:
        raise BlockError(f"the ramp turns {len(turns)} times, once expected")
    found = {}
    for start, stop in ((0, turns[0]), (turns[0], len(levels) - 1)):
        rising = levels[stop] > levels[start]
        part, flips = bits[start:stop + 1], np.nonzero(np.diff(bits[start:stop + 1]))[0]
        name = "rising" if rising else "falling"
        if len(flips) != 1:
            raise BlockError(f"the decision flips {len(flips)} times on the {name} ramp, once expected")
        index = start + flips[0]
        if part[flips[0] + 1] != int(rising):
            raise BlockError(f"the decision turns {part[flips[0] + 1]} as the input {name[:-3]}s")
        found[name] = (levels[index] + levels[index + 1]) / 2
    return found["rising"], found["falling"]


def comparator_offset(levels, bits):
    """Mean of the two flip levels; positive when a 1 needs a positive input (out2p - out2n)."""
    return sum(thresholds(levels, bits)) / 2


# simulations

def ammeter_charge(volts):
    """Charge on the 1 pF integrator of an ammeter, taken as the charge that entered the gates."""
    return -volts * 1e-12


def simulate_cv(header, netlist, folder):
    run = spice.run(spice.assemble(DECKS / "cv.sp", header, netlist), folder, "cv")
    names = [f"{kind}_{short}{half}" for short, _ in ARRAYS.values() for half in HALVES for kind in ("v", "q")]
    waves = run.wave("cv.dat", names)
    times = waves[names[0]][0]
    inside = (times > RAMP[0]) & (times < RAMP[1])
    values = {"cv": {}, "cv_fits": {}}
    for cell, (short, units) in ARRAYS.items():
        halves = {}
        for half in HALVES:
            volts = waves[f"v_{short}{half}"][1][inside]
            charge = ammeter_charge(waves[f"q_{short}{half}"][1][inside])
            try:
                halves[half] = {"v": volts, "q": charge, **fit_charge(volts, charge)}
            except BlockError as error:
                raise BlockError(f"{cell}, {half} half: {error}") from None
        # one C(V) for the pair, so the mean of the halves' coefficients
        size = max(len(halves[half]["c_coef"]) for half in HALVES)
        mean = sum(np.pad(halves[half]["c_coef"], (0, size - len(halves[half]["c_coef"]))) for half in HALVES) / len(HALVES)
        values["cv"][short] = np.polynomial.Polynomial(mean)
        values["cv_fits"][short] = {"cell": cell, "units": units, "halves": halves}
        values[f"{cell}_c_ff"] = float(values["cv"][short](REST)) * 1e15
        values[f"{cell}_residual_fc"] = max(halves[half]["residual"] for half in HALVES) * 1e15
    return values, run.seconds


def simulate_ota(header, netlist, folder, name):
    run = spice.run(spice.assemble(BENCHES / f"{name}.sp", header, netlist), folder, name)
    try:
        gain = states_post.worst(run.values, "gain_db")
    except states_post.StateError as error:
        raise BlockError(f"{name}: {error}") from None
    return {f"{name}_gain_db": gain, f"{name}_noise_uv_est": run.measure("noise_uv_est")}, run.seconds


def clip_drive(current):
    """PWL text of the drive into one summing node, with an edge of CLIP_EDGE at each change of level."""
    points, start = [], 0.0
    for level, seconds in CLIP_STEPS:
        value = level * current if level else 0.0
        points += [(start + CLIP_EDGE if points else start, value), (start + seconds, value)]
        start += seconds
    return f"pwl({' '.join(f'{moment:.6g} {value:.6g}' for moment, value in points)})"


def simulate_clip(header, netlist, folder, name):
    current = CLIP_CURRENT[name]
    control = []
    # as in the bench's step run, the hold units take the rest level and the hold's zeroing path is
    # closed, because its floating store stalls the first time step
    if name == "ota1":
        control += ["op", "let shift = v(xhamp.rest) - v(hamp)", "alter vshift dc = shift", "alter lzero = 1e-6"]
    control += [f"alter {path} = {CLIP_PLATE_HENRIES:g}" for path in ("ldcp", "ldcn", "ldcs")]
    control += [f"tran {CLIP_TIME_STEP} {sum(seconds for _, seconds in CLIP_STEPS):.6g}",
                "let vod = v(outp) - v(outn)", "let verror = v(sp) - v(sn)", "wrdata clip.dat vod verror"]

    # summing nodes tied to the gates, and equal and opposite drives into them; each drive brings its
    # output resistance along on a second line
    replace = {"vinjp": "vinjp gp sp 0", "vinjn": "vinjn gn sn 0",
               "iinjp": f"iinjp 0 gp {clip_drive(current)}\nrinjp gp 0 {CLIP_DRIVE_OHMS:g}",
               "iinjn": f"iinjn 0 gn {clip_drive(-current)}\nrinjn gn 0 {CLIP_DRIVE_OHMS:g}"}
    run = spice.run(spice.assemble(BENCHES / f"{name}.sp", header, netlist, control=control, replace=replace),
                    folder, f"{name}_clip")
    waves = run.wave("clip.dat", ["vod", "verror"])
    try:
        level, sides = clip_level(waves["vod"][1], waves["verror"][1])
    except BlockError as error:
        raise BlockError(f"{name} clip: {error}") from None
    return {f"{name}_clip_v": level, f"{name}_clip_sides_v": sides}, run.seconds


def simulate_qref(header, netlist, folder, deck, name, figure):
    run = spice.run(spice.assemble(deck, header, netlist), folder, name)
    return {f"{name}_pc": run.measure(figure)}, run.seconds


def gain_mean(path, frames=chargegain_post.INPUT_FRAMES):
    """Mean charge gain of the given input frames of a chargegain run, read as tools/chargegain_post.py reads them."""
    try:
        waves = tool_measure.read_wrdata(str(path), ["q_in", "q_outp", "q_outn", "out1p", "out1n", "least_vgc"])
        times = waves["q_in"][0]

        def taken(name, frame, first, last):
            start = frame * chargegain_post.FRAME
            return tool_measure.charge_read(times, waves[name][1], start + first * chargegain_post.HALF,
                                            start + last * chargegain_post.HALF)

        frames = list(frames)
        charge_in = [taken("q_in", k, 3, 5) - taken("q_in", k, 5, 7) for k in frames]
        charge_out = [taken("q_outp", k, 1, 3) - taken("q_outn", k, 1, 3) for k in [*frames, frames[-1] + 1]]
        gains = tool_measure.charge_gains(charge_in, charge_out)
    except tool_measure.MeasureError as error:
        raise SpiceError(str(error)) from None
    return sum(gains) / len(gains)


def g0_deck(deck):
    """The chargegain deck with the model's two input frames in place of the bench's span."""
    for pattern, line in ((G0_INPUT_LINES, G0_INPUT), (G0_TRAN_LINE, G0_TRAN)):
        deck, found = pattern.subn(line, deck)
        if found != 1:
            raise SpiceError(f"chargegain.sp: expected one line for {pattern.pattern!r}, found {found}")
    return deck


def simulate_chargegain(header, netlist, folder):
    run = spice.run(g0_deck(spice.assemble(BENCHES / "chargegain.sp", header, netlist)), folder, "chargegain")
    return {"g0": gain_mean(Path(folder) / "chargegain.dat", G0_FRAMES)}, run.seconds


def simulate_comparator(header, netlist, folder):
    seconds = 0.0

    def ramp(centre, span, name):
        nonlocal seconds
        deck = spice.assemble(DECKS / "comparator_offset.sp", header, netlist,
                              replace={"centre": f".param centre={centre:.6g}", "span": f".param span={span:.6g}"})
        run = spice.run(deck, folder, name)
        seconds += run.seconds
        waves = run.wave("comparator_offset.dat", ["cclk", "vin", "bit"])
        times, clock = waves["cclk"]
        return decisions(times, clock, waves["vin"][1], waves["bit"][1], float(np.max(clock)))

    # a threshold beyond the fine ramp is found on a coarse one first, then read on a fine ramp about it
    try:
        found = thresholds(*ramp(0.0, FINE_SPAN, "comparator_fine"))
    except BlockError:
        try:
            centre = comparator_offset(*ramp(0.0, COARSE_SPAN, "comparator_coarse"))
            found = thresholds(*ramp(centre, FINE_SPAN, "comparator_centred"))
        except BlockError as error:
            raise BlockError(f"comparator offset: {error}") from None
    offset = sum(found) / 2
    return {"comparator_offset_mv": offset * 1e3, "comparator_thresholds_mv": [level * 1e3 for level in found]}, seconds


def characterise(header, netlist, workdir, jobs=1):
    """Every block parameter at the corner of the header, keyed and scaled as printed, with the C(V) of
    each array and the seconds of each simulation."""
    header, netlist, workdir = Path(header).resolve(), Path(netlist).resolve(), Path(workdir).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"no file {path}")
    tasks = {
        "chargegain": (simulate_chargegain,),
        "cv": (simulate_cv,),
        "ota1": (simulate_ota, "ota1"),
        "ota2": (simulate_ota, "ota2"),
        "ota1_clip": (simulate_clip, "ota1"),
        "ota2_clip": (simulate_clip, "ota2"),
        "qref1": (simulate_qref, BENCHES / "qref.sp", "qref1", "qref_pc"),
        "qref2": (simulate_qref, DECKS / "qref2.sp", "qref2", "qref2_pc"),
        "comparator": (simulate_comparator,),
    }
    result, seconds = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(task[0], header, netlist, workdir / name, *task[1:]) for name, task in tasks.items()}
        for name, future in futures.items():
            values, seconds[name] = future.result()
            result.update(values)
    result["seconds"] = seconds
    return result


FIGURES = ["ota1_gain_db", "ota1_noise_uv_est", "ota1_clip_v", "ota2_gain_db", "ota2_noise_uv_est", "ota2_clip_v",
           "qref1_pc", "qref2_pc", "g0", "comparator_offset_mv"]


def figures(result):
    """The scalars of a result in the order printed."""
    names = [f"{cell}_{figure}" for cell in ARRAYS for figure in ("c_ff", "residual_fc")] + FIGURES
    return {name: result[name] for name in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="simulations at a time")
    args = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set")
        return 1
    start = time.monotonic()
    try:
        result = characterise(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], args.jobs)
    except SpiceError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    times = ", ".join(f"{name} {seconds:.1f} s" for name, seconds in result["seconds"].items())
    print(f"simulation times at {corner}: {times}; {time.monotonic() - start:.1f} s in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
