"""Charge error of the first integrator at zero input, read over frame pairs, in percent of the reference charge."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, charge_read, extremes_in, least_of, read_wrdata, slot_ends, value_at  # noqa: E402

FRAME = 4e-6
HALF = FRAME / 8
QREF = 1.2e-12

# benches/offset.sp: reset ends in frame 0, bit 1 in odd frames and bit 0 in even ones; the first pair
# after reset (1, 2) carries the reset switches' injection and is left out; frame 5 adds the calibration
# step on top of its bit-1 frame, and frame 3 is the bit-1 frame that it is compared with
PAIRS = [(3, 4)]
CALIBRATION, REFERENCE = 5, 3
FIRST_READ = 1

# u1 falls by qref/am1 in a bit-1 frame
BIT1_SIGN = -1


def pair_errors(u1, am1, pairs=PAIRS, bit1_sign=BIT1_SIGN):
    """Charge error of each read pair of frames, and the mean frame error of each bit, all in units of QREF.

    u1 holds the integrator's output at the end of each frame, from frame 0; a frame's step is its change
    over the frame before. Bit 1 is the first frame of every pair."""
    def step(frame):
        return (u1[frame] - u1[frame - 1]) * am1 / QREF

    if not pairs:
        raise MeasureError("no pair of frames to read")
    pair_means, bit1, bit0 = [], [], []
    for first, second in pairs:
        if second != first + 1 or first < 1 or second >= len(u1):
            raise MeasureError(f"frames {first} and {second} are not a pair inside the record")
        pair_means.append((step(first) + step(second)) / 2)
        bit1.append(step(first) - bit1_sign)
        bit0.append(step(second) + bit1_sign)
    mean = sum(pair_means) / len(pair_means)
    bit1_error, bit0_error = sum(bit1) / len(bit1), sum(bit0) / len(bit0)
    return mean, bit1_error, bit0_error, bit1_sign * (bit1_error - bit0_error) / 2


def calibrated_am1(u1, taken, calibration=CALIBRATION, reference=REFERENCE):
    """Am1 from the calibration frame: its input charge over its extra step of u1 against a frame of the same bit."""
    if not 1 <= reference < calibration < len(u1):
        raise MeasureError(f"calibration frame {calibration} and reference frame {reference} do not fit the record")
    extra = (u1[calibration] - u1[calibration - 1]) - (u1[reference] - u1[reference - 1])
    if abs(extra) < 1e-3:
        raise MeasureError(f"the calibration frame moved u1 by only {extra * 1e3:.3f} mV")
    am1 = taken / extra
    if am1 <= 0:
        raise MeasureError(f"calibration gives a capacitance of {am1 * 1e12:.2f} pF, the wrong sign")
    return am1


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.dat")
    try:
        waves = read_wrdata(path, ["q_in", "out1p", "out1n", "least_vgc", "hold"])
        times = waves["q_in"][0]

        def u1(frame):
            when = frame * FRAME + 7.5 * HALF
            return value_at(times, waves["out1p"][1], when) - value_at(times, waves["out1n"][1], when)

        record = [u1(frame) for frame in range(CALIBRATION + 1)]
        start = CALIBRATION * FRAME
        taken = (charge_read(times, waves["q_in"][1], start + 3 * HALF, start + 5 * HALF)
                 - charge_read(times, waves["q_in"][1], start + 5 * HALF, start + 7 * HALF))
        am1 = calibrated_am1(record, taken)
        mean, bit1, bit0, gain = pair_errors(record, am1)
        frames = CALIBRATION + 1 - FIRST_READ
        least = least_of(times, waves["least_vgc"][1], slot_ends(FIRST_READ * FRAME, FRAME, frames))
        low, high = extremes_in(times, waves["hold"][1], FIRST_READ * FRAME, (CALIBRATION + 1) * FRAME)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"error_pct = {mean * 100:.4f}")
    print(f"bit1_error_pct = {bit1 * 100:.4f}")
    print(f"bit0_error_pct = {bit0 * 100:.4f}")
    print(f"gain_term_pct = {gain * 100:.4f}")
    print(f"am1_pf = {am1 * 1e12:.3f}")
    print(f"least_vgc_v = {least:.4f}")
    print(f"hold_low_v = {low:.4f}")
    print(f"hold_high_v = {high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
