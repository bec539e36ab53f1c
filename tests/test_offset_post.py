import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import offset_post  # noqa: E402
from measure import MeasureError  # noqa: E402

QREF = offset_post.QREF
AM1 = 17.7e-12
FRAME = offset_post.FRAME

# per-frame charge error in units of qref: frames 1 and 2 carry a large reset injection
DRIFT = {1: 0.05, 2: 0.04, 3: 0.002, 4: 0.004, 5: 0.002}
GAIN = 0.02
TAKEN = 0.8e-12


def record(drift=DRIFT, gain=GAIN, taken=TAKEN, am1=AM1):
    """u1 at the end of frames 0 to 5: bit 1 in odd frames, a calibration charge on top of frame 5"""
    u1 = [0.0]
    for frame in range(1, 6):
        dac = -(1 + gain) if frame % 2 == 1 else 1 + gain
        step = (dac + drift[frame]) * QREF / am1
        if frame == 5:
            step += taken / am1
        u1.append(u1[-1] + step)
    return u1


def test_pair_errors_known_answer():
    mean, bit1, bit0, gain = offset_post.pair_errors(record(), AM1)
    assert mean == pytest.approx(0.003, abs=1e-9)
    assert bit1 == pytest.approx(-0.018, abs=1e-9)
    assert bit0 == pytest.approx(0.024, abs=1e-9)
    assert gain == pytest.approx(0.021, abs=1e-9)


def test_pure_gain_term_is_not_offset():
    flat = {frame: 0.0 for frame in DRIFT}
    mean, bit1, bit0, gain = offset_post.pair_errors(record(drift=flat, gain=-0.03), AM1)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert gain == pytest.approx(-0.03, abs=1e-9)
    assert bit1 == pytest.approx(0.03, abs=1e-9)
    assert bit0 == pytest.approx(-0.03, abs=1e-9)


def test_pairs_across_the_wrong_frames_read_otherwise():
    right = offset_post.pair_errors(record(), AM1)[0]
    shifted = offset_post.pair_errors(record(), AM1, pairs=[(2, 3)], bit1_sign=1)[0]
    with_reset = offset_post.pair_errors(record(), AM1, pairs=[(1, 2), (3, 4)])[0]
    assert shifted != pytest.approx(right, abs=1e-4)
    assert with_reset != pytest.approx(right, abs=1e-4)


def test_swapped_bit_sign_reads_otherwise():
    _, bit1, _, gain = offset_post.pair_errors(record(), AM1, bit1_sign=1)
    assert bit1 == pytest.approx(-2.018, abs=1e-9)
    assert gain != pytest.approx(0.021, abs=1e-3)


def test_calibration_returns_am1():
    assert offset_post.calibrated_am1(record(), TAKEN) == pytest.approx(AM1, rel=1e-9)
    assert offset_post.calibrated_am1(record(am1=2 * AM1), TAKEN) == pytest.approx(2 * AM1, rel=1e-9)


def test_calibration_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        offset_post.calibrated_am1(record(), -TAKEN)


def test_calibration_without_a_step_fails():
    with pytest.raises(MeasureError, match="only"):
        offset_post.calibrated_am1(record(taken=0.0), 1e-12)


def test_pair_outside_the_record_fails():
    with pytest.raises(MeasureError):
        offset_post.pair_errors(record()[:4], AM1)
    with pytest.raises(MeasureError):
        offset_post.pair_errors(record(), AM1, pairs=[(3, 5)])


def write_run(folder, u1, least=None, hold=None, garble=False):
    """a wrdata file of the offset bench: u1 steps at h4 of each frame, the calibration charge in frame 5"""
    step = 0.05e-6
    times = [index * step for index in range(int(6 * FRAME / step) + 1)]
    rows = []
    for time in times:
        frame = min(int(time / FRAME + 1e-9), 5)
        inside = time - frame * FRAME
        value = u1[frame] if inside >= 2e-6 else (u1[frame - 1] if frame else 0.0)
        charge = 0.0
        if frame == 5:
            charge = 0.4 if 2e-6 <= inside < 3e-6 else 0.0
        gate = least(time) if least else 0.8
        level = hold(time) if hold else 1.25
        rows.append([time, charge, time, 0.9 + value / 2, time, 0.9 - value / 2, time, gate, time, level])
    lines = [" ".join(f"{number:.9e}" for number in row) for row in rows]
    if garble:
        lines[40] = lines[40].replace("e", "x", 1)
    (folder / "offset.dat").write_text("\n".join(lines) + "\n")


def run_post(folder):
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "offset_post.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stdout


def test_post_reads_a_synthetic_run(tmp_path):
    write_run(tmp_path, record(taken=0.8e-12))
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0.3, abs=1e-3)
    assert figures["gain_term_pct"] == pytest.approx(2.1, abs=1e-3)
    assert figures["am1_pf"] == pytest.approx(17.7, abs=1e-3)
    assert figures["least_vgc_v"] == pytest.approx(0.8, abs=1e-6)


def test_post_least_gate_voltage_and_hold_in_either_order(tmp_path):
    # a dip at the first and at the last slot end read, and a deeper one inside a slot, which is not read
    for when in (4.5e-6 - 10e-9, 24e-6 - 10e-9):
        def least(time, when=when):
            if abs(time - 16.25e-6) < 0.06e-6:
                return 0.6
            return 0.77 if abs(time - when) < 0.06e-6 else 0.8

        def hold(time, when=when):
            return 1.1 if abs(time - when) < 0.06e-6 else (1.4 if abs(time - (28.1e-6 - when)) < 0.06e-6 else 1.25)

        write_run(tmp_path, record(), least=least, hold=hold)
        code, figures, _ = run_post(tmp_path)
        assert code == 0
        assert figures["least_vgc_v"] == pytest.approx(0.77, abs=2e-3)
        assert figures["hold_low_v"] == pytest.approx(1.1, abs=1e-6)
        assert figures["hold_high_v"] == pytest.approx(1.4, abs=1e-6)


def test_post_missing_run_fails(tmp_path):
    code, figures, output = run_post(tmp_path)
    assert code != 0 and not figures and "error" in output


def test_post_garbled_run_fails(tmp_path):
    write_run(tmp_path, record(), garble=True)
    code, figures, output = run_post(tmp_path)
    assert code != 0 and not figures and "error" in output


def test_post_short_run_fails(tmp_path):
    write_run(tmp_path, record())
    path = tmp_path / "offset.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:400]) + "\n")
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and not figures
