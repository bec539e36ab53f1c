"""Loop bench figures: bitstream mean and its error, supply power, the integrators' swings, the arrays' gate bias
and the solver's work a frame."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, extremes_in, frame_bits, least_of, peak_at, peak_difference, per_frame, read_rusage,  # noqa: E402
                     read_wrdata, slot_ends, spice_params, supply_power, value_at, window_mean)

NAMES = ["bit", "i_vdda", "i_vddd", "i_vforce", "out1p", "out1n", "out2p", "out2n", "position", "least_vgc", "hold", "comp_clk"]

# what ngspice prints when d_cosim could not start the logic; it then runs on with the outputs dead
COSIM_FAILURES = ("mismatched XSPICE/co-simulator", "Unable to open input file")
COSTS = {"timepoints": "Accepted timepoints", "iterations": "Transient iterations", "rejected": "Rejected timepoints"}


def check_cosim_log(path):
    try:
        with open(path, errors="replace") as log:
            text = log.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        if any(failure in line for failure in COSIM_FAILURES):
            raise MeasureError(f"the cosimulated phase generator did not load ({line.strip()})")


def check_toggles(times, clock, first_frame, frame, high):
    """the comparator clock of the phase generator rises once a frame; a dead logic leaves it still"""
    rises = sum(1 for before, after in zip(clock, clock[1:]) if before < high / 2 <= after)
    frames = int((times[-1] - first_frame) / frame)
    if frames < 1 or rises < frames:
        raise MeasureError(f"the phase generator's comparator clock rose {rises} times in {frames} frames")


def start_errors(times, waves, first_frame, model_u1, model_u2, vcmo):
    """transistor state at the start of the first frame against the model's, in mV"""
    level = {name: value_at(times, waves[name][1], first_frame) for name in ("out1p", "out1n", "out2p", "out2n")}
    return {"start_u1_error_mv": abs(level["out1p"] - level["out1n"] - model_u1) * 1e3,
            "start_u2_error_mv": abs(level["out2p"] - level["out2n"] - model_u2) * 1e3,
            "start_cm_error_mv": max(abs((level["out1p"] + level["out1n"]) / 2 - vcmo),
                                     abs((level["out2p"] + level["out2n"]) / 2 - vcmo)) * 1e3}


def read_bits(path):
    try:
        with open(path) as source:
            words = source.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not words or any(word not in ("1", "-1") for word in words):
        raise MeasureError(f"{path}: expected one bit a line, +1 or -1")
    return [int(word) for word in words]


def agreeing_frames(bits, model_bits):
    """frames from the start over which the two bitstreams are equal"""
    count = 0
    for bit, model_bit in zip(bits, model_bits):
        if bit != model_bit:
            break
        count += 1
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first-frame", type=float, required=True, help="start of the loop's first frame, s")
    parser.add_argument("--frame", type=float, default=4e-6)
    parser.add_argument("--discard", type=int, default=25)
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--target", type=float, default=0.25)
    parser.add_argument("--params", default="benches/sensor_params.spice", help="levels of the references")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.dat"))
    parser.add_argument("--cost", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop_cost.txt"))
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.log"))
    parser.add_argument("--model-u1", type=float, help="model's u1 at the start of the first frame, V")
    parser.add_argument("--model-u2", type=float, help="model's u2 at the start of the first frame, V")
    parser.add_argument("--model-bits", help="file of the model's applied bit of each frame, +1 or -1 a line")
    args = parser.parse_args()
    model_start = (args.model_u1, args.model_u2, args.model_bits)
    if any(value is not None for value in model_start) and None in model_start:
        parser.error("--model-u1, --model-u2 and --model-bits go together")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", str(vdd)))
    try:
        params = spice_params(args.params)
        vforce = params["vforce"]
        check_cosim_log(args.log)
        waves = read_wrdata(args.data, NAMES)
        times = waves["bit"][0]
        check_toggles(times, waves["comp_clk"][1], args.first_frame, args.frame, vddd)
        frames = args.discard + args.count
        bits = frame_bits(times, waves["bit"][1], args.first_frame, args.frame, frames, vddd)
        mean = window_mean(bits, args.discard, args.count)
        start = args.first_frame + args.discard * args.frame
        stop = start + args.count * args.frame
        frame_starts = [start + index * args.frame for index in range(args.count)]
        supplies = {"vdda": vdd, "vddd": vddd, "vforce": vforce}
        parts = {name: supply_power(times, [waves["i_" + name][1]], [level], start, stop) for name, level in supplies.items()}
        outs1 = [waves["out1p"][1], waves["out1n"][1]]
        outs2 = [waves["out2p"][1], waves["out2n"][1]]
        swing1 = peak_difference(times, *outs1, start, stop)
        swing2 = peak_difference(times, *outs2, start, stop)
        held1 = peak_at(times, *outs1, [when + 6.9 * args.frame / 8 for when in frame_starts])
        held2 = peak_at(times, *outs2, [when + 2.9 * args.frame / 8 for when in frame_starts])
        settled_gate = least_of(times, waves["least_vgc"][1], slot_ends(start, args.frame, args.count))
        gate_dip = extremes_in(times, waves["least_vgc"][1], start, stop)[0]
        hold_low, hold_high = extremes_in(times, waves["hold"][1], args.first_frame, times[-1])

        # the counts cover the whole transient, start-up included, so 502 us count as 125.5 frames
        counts = read_rusage(args.cost, list(COSTS.values()))
        cost = {name: per_frame(counts[label], times[-1] - times[0], args.frame) for name, label in COSTS.items()}

        if args.model_bits:
            start = start_errors(times, waves, args.first_frame, args.model_u1, args.model_u2, params["vcmo"])
            agree = agreeing_frames(bits, read_bits(args.model_bits))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"mean = {mean:.4f}")
    print(f"mean_error = {abs(mean - args.target):.4f}")
    print(f"power_mw = {sum(parts.values()) * 1e3:.4f}")
    for name, power in parts.items():
        print(f"power_{name}_mw = {power * 1e3:.4f}")
    print(f"out1_peak_v = {swing1:.4f}")
    print(f"out2_peak_v = {swing2:.4f}")
    print(f"out1_settled_peak_v = {held1:.4f}")
    print(f"out2_settled_peak_v = {held2:.4f}")
    print(f"least_vgc_v = {settled_gate:.4f}")
    print(f"least_vgc_dip_v = {gate_dip:.4f}")
    print(f"hold_low_v = {hold_low:.4f}")
    print(f"hold_high_v = {hold_high:.4f}")
    print(f"timepoints_per_frame = {cost['timepoints']:.1f}")
    print(f"iterations_per_frame = {cost['iterations']:.1f}")
    print(f"rejected_per_frame = {cost['rejected']:.2f}")
    if args.model_bits:
        for name, value in start.items():
            print(f"{name} = {value:.3f}")
        print(f"bits_agree_frames = {agree}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
