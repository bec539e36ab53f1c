import math
import os
import shutil
import sys

import numpy as np
import pytest
from PIL import Image

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "plots")


def case(name):
    return os.path.join(CASES, name)


def wrdata_folder(folder, name, target):
    """A case's wrdata rows under the file name that a run folder holds; the cases are kept as .txt
    because the project ignores *.dat."""
    shutil.copy(case(name), os.path.join(folder, target))
    return str(folder)


def error_line(capsys):
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    return lines[0]


# unity gain and phase margin

def integrator_loop(unity, pole, points_per_decade=100):
    """Integrator with a second pole, |L| = unity / f / |1 + j f / pole|."""
    frequency = np.logspace(2, 9, 7 * points_per_decade + 1)
    loop = unity / (1j * frequency) / (1 + 1j * frequency / pole)
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def test_unity_gain_of_integrator_with_second_pole():
    unity, pole = 5e6, 10e6
    frequency, gain_db, phase_deg = integrator_loop(unity, pole)
    crossing = pole * math.sqrt((math.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)
    margin = 90 - math.degrees(math.atan(crossing / pole))
    found, found_margin = plots.unity_gain(frequency, gain_db, phase_deg)
    assert found == pytest.approx(crossing, rel=1e-3)
    assert found_margin == pytest.approx(margin, abs=0.05)


def test_unity_gain_interpolates_between_points():
    found, margin = plots.unity_gain([1e6, 2e6], [6.0, -6.0], [-90.0, -100.0])
    assert found == pytest.approx(1.5e6)
    assert margin == pytest.approx(85.0)


def test_phase_margin_taken_modulo_360():
    for offset in (-720, -360, 360):
        _, margin = plots.unity_gain([1e6, 2e6], [6.0, -6.0], [-90.0 + offset, -100.0 + offset])
        assert margin == pytest.approx(85.0)


def test_last_crossing_is_taken():
    found, _ = plots.unity_gain([1, 2, 3, 4], [-5.0, 5.0, 5.0, -5.0], [-90.0] * 4)
    assert found == pytest.approx(3.5)


def test_no_crossing_fails():
    with pytest.raises(plots.PlotError, match="never crosses"):
        plots.unity_gain([1, 2, 3], [20.0, 10.0, 5.0], [-90.0] * 3)


def test_margin_beyond_180_fails():
    with pytest.raises(plots.PlotError, match="outside 0 to 180"):
        plots.unity_gain([1e6, 2e6], [6.0, -6.0], [-200.0, -200.0])


# unit capacitance from charge

def test_capacitance_of_quadratic_charge():
    c0, k, units = 300e-15, 20e-15, 56
    volts = np.sort(np.random.default_rng(3).uniform(0.45, 1.55, 400))
    charge = units * (c0 * volts + k * volts**2)
    found = plots.unit_capacitance(volts, charge, units)
    assert found == pytest.approx(c0 + 2 * k * volts, rel=1e-9, abs=0)


def test_capacitance_of_falling_slope_keeps_sign():
    volts = np.linspace(0.5, 1.5, 50)
    found = plots.unit_capacitance(volts, 2 * (100e-15 * volts - 30e-15 * volts**2), 2)
    assert found == pytest.approx(100e-15 - 60e-15 * volts, rel=1e-9, abs=0)


def test_falling_voltage_fails():
    with pytest.raises(plots.PlotError, match="does not rise"):
        plots.unit_capacitance([1.0, 0.9, 0.8], [1e-13, 2e-13, 3e-13], 1)


# spectrum record

def test_levels_read_and_sorted():
    table = plots.load_levels(case("spectrum.csv"))
    assert table.shape == (21, 2)
    assert np.all(np.diff(table[:, 0]) > 0)
    assert table[np.argmax(table[:, 1]), 0] == -5


@pytest.mark.parametrize("name, message", [
    ("spectrum_header.csv", "header must read"),
    ("spectrum_columns.csv", "expected 2 finite columns, found 3"),
    ("spectrum_nan.csv", "expected 2 finite columns"),
    ("absent.csv", "cannot read"),
])
def test_garbled_levels_fail(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.load_levels(case(name))


# ota1 run folder

def test_ota1_folder_read(tmp_path):
    loop = plots.load_ota1(wrdata_folder(tmp_path, "ota1_good.txt", "ota1_loop.dat"))
    assert loop["unity"] == pytest.approx(1.5e6)
    assert loop["margin"] == pytest.approx(80.0)


@pytest.mark.parametrize("name, message", [("ota1_columns.txt", "expected 4 finite columns"),
                                           ("ota1_flat.txt", "never crosses")])
def test_garbled_ota1_fails(tmp_path, name, message):
    with pytest.raises((plots.PlotError, plots.MeasureError), match=message):
        plots.load_ota1(wrdata_folder(tmp_path, name, "ota1_loop.dat"))


# loop run folder

def write_loop(folder, bits, frame=4e-6, first=0.5e-6, high=1.8):
    """loop.dat with the bit on the frame grid and u1 = 10 mV, u2 = -20 mV throughout."""
    times = np.arange(0, first + (len(bits) + 0.5) * frame, 0.1e-6)
    index = np.floor((times - first) / frame).astype(int)
    bit = np.where((index >= 0) & (index < len(bits)), np.array(list(bits) + [0])[np.clip(index, 0, len(bits))], -1)
    waves = {name: np.zeros_like(times) for name in plots.LOOP_NAMES}
    waves["bit"] = np.where(bit > 0, high, 0.0)
    waves["out1p"], waves["out1n"] = np.full_like(times, 1.04), np.full_like(times, 1.03)
    waves["out2p"], waves["out2n"] = np.full_like(times, 1.02), np.full_like(times, 1.04)
    columns = [column for name in plots.LOOP_NAMES for column in (times, waves[name])]
    np.savetxt(os.path.join(folder, "loop.dat"), np.column_stack(columns), fmt="%.10e")


def write_start(folder, bits, **changes):
    arrays = {"position": np.full(len(bits), -0.12), "v1": np.zeros(len(bits)), "v2": np.zeros(len(bits)),
              "bits": np.array(bits, float)}
    arrays.update(changes)
    np.savez(os.path.join(folder, "model_start.npz"), **arrays)


def test_loop_folder_read(tmp_path):
    bits = [1, -1, -1, 1, 1]
    write_loop(tmp_path, bits)
    write_start(tmp_path, bits)
    loop = plots.load_loop(str(tmp_path))
    assert list(loop["bits"]) == bits
    assert loop["u1"] == pytest.approx(0.01)
    assert loop["u2"] == pytest.approx(-0.02)


def test_loop_wrong_column_count_fails(tmp_path):
    write_start(tmp_path, [1, -1])
    with pytest.raises(plots.MeasureError, match="expected 24 finite columns, found 20"):
        plots.load_loop(wrdata_folder(tmp_path, "loop_columns.txt", "loop.dat"))


def test_loop_start_missing_array_fails(tmp_path):
    bits = [1, -1, 1]
    write_loop(tmp_path, bits)
    np.savez(tmp_path / "model_start.npz", position=np.zeros(3), v1=np.zeros(3), bits=np.array(bits, float))
    with pytest.raises(plots.PlotError, match="no array v2"):
        plots.load_loop(str(tmp_path))


def test_loop_start_not_finite_fails(tmp_path):
    bits = [1, -1, 1]
    write_loop(tmp_path, bits)
    write_start(tmp_path, bits, v1=np.array([0.0, np.inf, 0.0]))
    with pytest.raises(plots.PlotError, match="v1 holds a value that is not finite"):
        plots.load_loop(str(tmp_path))


def test_loop_shorter_than_model_fails(tmp_path):
    write_loop(tmp_path, [1, -1, 1])
    write_start(tmp_path, [1, -1, 1, 1, 1, 1])
    with pytest.raises(plots.MeasureError, match="outside the run"):
        plots.load_loop(str(tmp_path))


# model run folder

def test_model_missing_array_fails(tmp_path):
    np.savez(tmp_path / "model_curves.npz", sine_bits=np.ones(plots.FFT_FRAMES))
    with pytest.raises(plots.PlotError, match="no array envelopes"):
        plots.load_model(str(tmp_path))


def test_model_garbled_file_fails(tmp_path):
    (tmp_path / "model_curves.npz").write_text("not an archive\n")
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.load_model(str(tmp_path))


# command line

def test_levels_curve_written_with_run_label(tmp_path, capsys):
    label = "test run of commit 0000000"
    assert plots.main(["--run", label, "--spectrum", case("spectrum.csv"), "--out", str(tmp_path)]) == 0
    image = Image.open(tmp_path / "sndr_level.png")
    assert image.size == (640, 400)
    assert image.text["Software"] == "tools/plots.py"
    assert image.text["Description"] == label
    assert os.path.getsize(tmp_path / "sndr_level.png") < 100e3
    assert capsys.readouterr().out.strip() == f"wrote {tmp_path / 'sndr_level.png'}"


def test_missing_input_stops_before_any_curve(tmp_path, capsys):
    out = tmp_path / "out"
    code = plots.main(["--run", "x", "--spectrum", case("spectrum.csv"), "--ota1", case("absent"), "--out", str(out)])
    assert code != 0
    assert "no such folder" in error_line(capsys)
    assert not out.exists()


def test_garbled_input_gives_one_error_line(tmp_path, capsys):
    code = plots.main(["--run", "x", "--spectrum", case("spectrum_nan.csv"), "--out", str(tmp_path)])
    assert code != 0
    assert "spectrum_nan.csv:3" in error_line(capsys)
    assert not list(tmp_path.iterdir())


def test_nothing_to_draw_fails(capsys):
    assert plots.main(["--run", "x"]) != 0
    assert "nothing to draw" in error_line(capsys)
