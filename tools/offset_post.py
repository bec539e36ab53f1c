"""Input-referred charge error of the first integrator at zero input, in percent of the reference charge."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, charge_read, read_wrdata, value_at  # noqa: E402

FRAME = 4e-6
HALF = FRAME / 8
QREF = 1.2e-12
# u1 is read in h7 of each frame: frame 1 ends the reset, frame 2 is the drift frame and frame 3
# carries the calibration step (benches/offset.sp)
FIRST, LAST, CALIBRATION = 1, 2, 3


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.dat")
    try:
        waves = read_wrdata(path, ["q_in", "out1p", "out1n"])
        times = waves["q_in"][0]

        def u1(frame):
            when = frame * FRAME + 7.5 * HALF
            return value_at(times, waves["out1p"][1], when) - value_at(times, waves["out1n"][1], when)

        drift = (u1(LAST) - u1(FIRST)) / (LAST - FIRST)
        start = CALIBRATION * FRAME
        taken = (charge_read(times, waves["q_in"][1], start + 3 * HALF, start + 5 * HALF)
                 - charge_read(times, waves["q_in"][1], start + 5 * HALF, start + 7 * HALF))
        step = u1(CALIBRATION) - u1(LAST) - drift
        if abs(step) < 1e-3:
            raise MeasureError(f"the calibration frame moved u1 by only {step * 1e3:.3f} mV")
        am1 = taken / step
        if am1 <= 0:
            raise MeasureError(f"calibration gives a capacitance of {am1 * 1e12:.2f} pF, the wrong sign")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"error_pct = {drift * am1 / QREF * 100:.4f}")
    print(f"am1_pf = {am1 * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
