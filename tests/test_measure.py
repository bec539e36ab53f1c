import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

FRAME = 4e-6
FIRST = 0.5e-6


def bitstream(bits, high=1.8, step=0.1e-6, edge=2e-9):
    """A bit waveform with real edges at the frame boundaries."""
    times, values = [0.0], [0.0]
    level = 0.0
    for index, bit in enumerate(bits):
        start = FIRST + index * FRAME
        target = high if bit > 0 else 0.0
        times += [start, start + edge]
        values += [level, target]
        level = target
        time = start + step
        while time < start + FRAME - step / 2:
            times.append(time)
            values.append(level)
            time += step
    times.append(FIRST + len(bits) * FRAME)
    values.append(level)
    return times, values


def test_mean_known_answer():
    bits = ([1, 1, -1, 1] * 40)[:130]
    times, values = bitstream(bits)
    read = measure.frame_bits(times, values, FIRST, FRAME, 125, 1.8)
    assert read == bits[:125]
    assert measure.window_mean(read, 25, 100) == pytest.approx(sum(bits[25:125]) / 100)
    assert measure.window_mean(read, 25, 100) == pytest.approx(0.5)


def test_mean_sign_follows_bits():
    bits = ([-1, -1, 1, -1] * 40)[:130]
    times, values = bitstream(bits)
    read = measure.frame_bits(times, values, FIRST, FRAME, 125, 1.8)
    assert measure.window_mean(read, 25, 100) == pytest.approx(-0.5)


def test_bit_off_grid_fails():
    bits = [1, -1] * 70
    times, values = bitstream(bits)
    with pytest.raises(measure.MeasureError, match="off the frame grid"):
        measure.frame_bits(times, values, FIRST + FRAME / 2, FRAME, 125, 1.8)


def test_logic_start_before_the_first_frame_is_not_read():
    bits = ([1, -1, 1, 1] * 40)[:130]
    times, values = bitstream(bits)
    # the cosimulated logic drives its bit high 2 ns after the start, 0.5 us ahead of the first frame
    times = [0.0, 2e-9, 0.1e-6] + times[1:]
    values = [0.0, 1.8, 1.8] + values[1:]
    assert measure.frame_bits(times, values, FIRST, FRAME, 125, 1.8) == bits[:125]


def test_bit_off_grid_after_the_first_frame_fails():
    bits = [1, -1] * 70
    times, values = bitstream(bits)
    # a change 1 us into frame 3
    index = next(i for i, time in enumerate(times) if time > FIRST + 3.25 * FRAME)
    values = values[:index] + [1.8 - value for value in values[index:]]
    with pytest.raises(measure.MeasureError, match="off the frame grid"):
        measure.frame_bits(times, values, FIRST, FRAME, 125, 1.8)


def test_too_few_frames_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_mean([1] * 120, 25, 100)


def test_supply_power_sign_and_scale():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    drawn = [-100e-6] * 4
    assert measure.supply_power(times, [drawn], [1.8], 0.5e-6, 2.5e-6) == pytest.approx(180e-6)
    assert measure.supply_power(times, [drawn, [-50e-6] * 4], [1.8, 1.8], 0.5e-6, 2.5e-6) == pytest.approx(270e-6)


def test_average_trapezoid():
    times = [0.0, 1.0, 2.0]
    assert measure.average(times, [0.0, 2.0, 0.0], 0.0, 2.0) == pytest.approx(1.0)
    assert measure.average(times, [0.0, 2.0, 0.0], 0.5, 1.0) == pytest.approx(1.5)


def test_peak_difference_picks_largest_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0]
    plus = [1.05, 1.15, 1.00, 1.05]
    minus = [1.05, 1.00, 1.12, 1.05]
    assert measure.peak_difference(times, plus, minus, 0.0, 3.0) == pytest.approx(0.15)
    assert measure.peak_difference(times, plus[::-1], minus[::-1], 0.0, 3.0) == pytest.approx(0.15)
    assert measure.peak_difference(times, minus, plus, 0.0, 3.0) == pytest.approx(0.15)


def test_window_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.dat", ["bit"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("0 0\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.read_wrdata(path, ["bit"])
    path.write_text("0 0 0\n1e-9 1 1e-9\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, ["bit"])


def test_wrdata_columns(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" 0.0 1.0 0.0 -2.0\n 1.0e-6 1.5 1.0e-6 -3.0\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert waves["a"] == ([0.0, 1e-6], [1.0, 1.5])
    assert waves["b"][1] == [-2.0, -3.0]


def test_charge_of_a_constant_current():
    times = [0.0, 1e-6, 2e-6]
    assert measure.charge(times, [1e-6, 1e-6, 1e-6], 0.5e-6, 1.5e-6) == pytest.approx(1e-12)
    assert measure.charge(times, [-2e-6, -2e-6, -2e-6], 0.0, 2e-6) == pytest.approx(-4e-12)


def test_charge_read_from_an_integrator():
    times = [0.0, 1e-6, 2e-6]
    volts = [0.1, 0.7, 0.4]
    assert measure.charge_read(times, volts, 0.0, 1e-6) == pytest.approx(0.6e-12)
    assert measure.charge_read(times, volts, 1e-6, 2e-6) == pytest.approx(-0.3e-12)
    assert measure.charge_read(times, volts, 0.0, 2e-6, farads=2e-12) == pytest.approx(0.6e-12)
    with pytest.raises(measure.MeasureError):
        measure.charge_read(times, volts, 0.0, 3e-6)


def test_charge_gains_known_answer():
    charge_in = [1.2e-12, 1.2e-12, -1.2e-12]
    charge_out = [0.0, 0.15e-12, 0.30e-12, 0.15e-12]
    assert measure.charge_gains(charge_in, charge_out) == pytest.approx([0.125, 0.125, 0.125])
    doubled = [2 * value for value in charge_out]
    assert measure.worst_error_pct(measure.charge_gains(charge_in, doubled), 0.125) == pytest.approx(100)
    flipped = [-value for value in charge_out]
    assert measure.worst_error_pct(measure.charge_gains(charge_in, flipped), 0.125) == pytest.approx(200)


def test_worst_error_picks_largest_in_either_order():
    assert measure.worst_error_pct([0.126, 0.121], 0.125) == pytest.approx(3.2)
    assert measure.worst_error_pct([0.121, 0.126], 0.125) == pytest.approx(3.2)


def test_charge_gains_needs_one_more_transfer():
    with pytest.raises(measure.MeasureError):
        measure.charge_gains([1e-12, 1e-12], [0.0, 1e-13])
    with pytest.raises(measure.MeasureError, match="no charge"):
        measure.charge_gains([0.0], [0.0, 1e-13])


def test_peak_at_reads_only_the_instants():
    times = [0.0, 1.0, 2.0, 3.0]
    plus = [1.05, 1.30, 1.10, 1.05]
    minus = [1.05, 1.00, 1.00, 1.12]
    assert measure.peak_at(times, plus, minus, [0.0, 2.0]) == pytest.approx(0.10)
    assert measure.peak_at(times, plus, minus, [2.0, 3.0]) == pytest.approx(0.10)
    assert measure.peak_at(times, plus, minus, [3.0, 2.0]) == pytest.approx(0.10)
    assert measure.peak_at(times, plus, minus, [1.0]) == pytest.approx(0.30)
    with pytest.raises(measure.MeasureError):
        measure.peak_at(times, plus, minus, [])


def test_slot_ends_fall_before_each_edge():
    ends = measure.slot_ends(1e-6, 4e-6, 2)
    assert len(ends) == 16
    assert ends[0] == pytest.approx(1.49e-6)
    assert ends[-1] == pytest.approx(8.99e-6)


def test_least_of_reads_only_the_instants_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.90, 0.60, 0.80, 0.85]
    assert measure.least_of(times, values, [0.0, 2.0]) == pytest.approx(0.80)
    assert measure.least_of(times, values, [2.0, 0.0]) == pytest.approx(0.80)
    assert measure.least_of(times, values, [0.5]) == pytest.approx(0.75)
    with pytest.raises(measure.MeasureError):
        measure.least_of(times, values, [])
    with pytest.raises(measure.MeasureError):
        measure.least_of(times, values, [4.0])


def test_extremes_in_window_either_order():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.90, 0.60, 0.80, 0.85]
    assert measure.extremes_in(times, values, 0.0, 3.0) == pytest.approx((0.60, 0.90))
    assert measure.extremes_in(times, values[::-1], 0.0, 3.0) == pytest.approx((0.60, 0.90))
    assert measure.extremes_in(times, values, 1.5, 3.0) == pytest.approx((0.80, 0.85))
    with pytest.raises(measure.MeasureError):
        measure.extremes_in(times, values, 5.0, 6.0)


def test_spice_params(tmp_path):
    path = tmp_path / "levels.spice"
    path.write_text("* levels\n.param vforce=1.5\n.param vcmi=0.16 vcmo=1.03\n.param ratio={a*b}\n")
    assert measure.spice_params(path) == {"vforce": 1.5, "vcmi": 0.16, "vcmo": 1.03}
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.spice_params(tmp_path / "absent.spice")
    path.write_text(".param vforce=one\n")
    with pytest.raises(measure.MeasureError, match="vforce=one"):
        measure.spice_params(path)


RUSAGE = "Accepted timepoints = 12550\n\nTransient iterations = 30120\n\nRejected timepoints = 251\n"
LABELS = ["Accepted timepoints", "Transient iterations", "Rejected timepoints"]


def test_rusage_counts_a_frame(tmp_path):
    path = tmp_path / "loop_cost.txt"
    path.write_text(RUSAGE)
    counts = measure.read_rusage(path, LABELS)
    assert counts == {"Accepted timepoints": 12550, "Transient iterations": 30120, "Rejected timepoints": 251}
    assert measure.per_frame(counts["Accepted timepoints"], 502e-6, 4e-6) == pytest.approx(100.0)
    assert measure.per_frame(counts["Transient iterations"], 502e-6, 4e-6) == pytest.approx(240.0)
    assert measure.per_frame(counts["Rejected timepoints"], 502e-6, 4e-6) == pytest.approx(2.0)
    assert measure.per_frame(12550, 22e-6, 4e-6) == pytest.approx(2281.818, rel=1e-6)


def test_rusage_ignores_other_statistics(tmp_path):
    path = tmp_path / "loop_cost.txt"
    path.write_text("Transient timepoints = 12801\nTotal iterations = 30200\nTransient iterations for the last time point = 3\n" + RUSAGE)
    assert measure.read_rusage(path, LABELS) == {"Accepted timepoints": 12550, "Transient iterations": 30120, "Rejected timepoints": 251}


def test_rusage_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "loop_cost.txt"
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_rusage(path, LABELS)
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="no Accepted timepoints"):
        measure.read_rusage(path, LABELS)
    path.write_text(RUSAGE.replace("Rejected timepoints = 251\n", ""))
    with pytest.raises(measure.MeasureError, match="no Rejected timepoints"):
        measure.read_rusage(path, LABELS)
    for garbled in ["30120x", "", "3.0e4", "-5", "nan"]:
        path.write_text(RUSAGE.replace("= 30120", "= " + garbled))
        with pytest.raises(measure.MeasureError, match="Transient iterations"):
            measure.read_rusage(path, LABELS)
    path.write_text(RUSAGE + "Accepted timepoints = 12550\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.read_rusage(path, LABELS)


def test_per_frame_needs_a_run():
    with pytest.raises(measure.MeasureError):
        measure.per_frame(100, 0.0, 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.per_frame(100, float("nan"), 4e-6)
