"""Loop bench figures: bitstream mean and its error, supply power, the integrators' swings, the arrays' gate bias
and the solver's work a frame."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, frame_bits, extremes_in, least_of, peak_at, peak_difference, per_frame, read_rusage, read_wrdata, slot_ends, spice_params, supply_power, window_mean  # noqa: E402

NAMES = ["bit", "i_vdda", "i_vddd", "i_vforce", "out1p", "out1n", "out2p", "out2n", "position", "least_vgc", "hold"]
COSTS = {"timepoints": "Accepted timepoints", "iterations": "Transient iterations", "rejected": "Rejected timepoints"}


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
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", str(vdd)))
    try:
        vforce = spice_params(args.params)["vforce"]
        waves = read_wrdata(args.data, NAMES)
        times = waves["bit"][0]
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
