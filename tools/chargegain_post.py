"""Charge gain of the first integrator against its drawn ratio ao/am1, from the chargegain bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, charge_gains, charge_read, extremes_in, least_of, read_wrdata, slot_ends, value_at, worst_error_pct  # noqa: E402

FRAME = 4e-6
HALF = FRAME / 8
AO_UNITS, AM1_UNITS = 7, 56
INPUT_FRAMES = range(2, 11)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "chargegain.dat")
    try:
        waves = read_wrdata(path, ["q_in", "q_outp", "q_outn", "out1p", "out1n", "least_vgc"])
        times = waves["q_in"][0]

        def taken(name, frame, first, last):
            return charge_read(times, waves[name][1], frame * FRAME + first * HALF, frame * FRAME + last * HALF)

        charge_in = [taken("q_in", k, 3, 5) - taken("q_in", k, 5, 7) for k in INPUT_FRAMES]
        charge_out = [taken("q_outp", k, 1, 3) - taken("q_outn", k, 1, 3) for k in [*INPUT_FRAMES, INPUT_FRAMES[-1] + 1]]
        gains = charge_gains(charge_in, charge_out)
        error = worst_error_pct(gains, AO_UNITS / AM1_UNITS)
        swing = [value_at(times, waves["out1p"][1], k * FRAME + 7.5 * HALF) - value_at(times, waves["out1n"][1], k * FRAME + 7.5 * HALF)
                 for k in INPUT_FRAMES]
        start, stop = INPUT_FRAMES[0] * FRAME, (INPUT_FRAMES[-1] + 1) * FRAME
        settled_gate = least_of(times, waves["least_vgc"][1], slot_ends(start, FRAME, len(INPUT_FRAMES)))
        gate_dip = extremes_in(times, waves["least_vgc"][1], start, stop)[0]
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"gain_error_pct = {error:.3f}")
    print(f"gain_mean = {sum(gains) / len(gains):.5f}")
    print(f"u1_low_v = {min(swing):.4f}")
    print(f"u1_high_v = {max(swing):.4f}")
    print(f"least_vgc_v = {settled_gate:.4f}")
    print(f"least_vgc_dip_v = {gate_dip:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
