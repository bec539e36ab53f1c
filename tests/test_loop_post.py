import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import loop_post  # noqa: E402
import measure  # noqa: E402

RC_DECK = """rc step
v1 in 0 pulse(0 1 1u 1n 1n 5u 10u)
r1 in out 1k
c1 out 0 1n
.tran 10n 30u
.control
run
{rusage}
wrdata rc.dat v(out)
.endc
.end
"""


def rusage_line():
    lines = [line for line in open(os.path.join(ROOT, "benches", "loop.sp")) if line.startswith("rusage")]
    assert len(lines) == 1
    return lines[0].strip()


def test_loop_deck_counts_read_back(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.format(rusage=rusage_line()))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    counts = measure.read_rusage(tmp_path / "loop_cost.txt", list(loop_post.COSTS.values()))
    rows = measure.read_wrdata(tmp_path / "rc.dat", ["out"])["out"][0]
    assert counts[loop_post.COSTS["timepoints"]] == len(rows)
    assert counts[loop_post.COSTS["iterations"]] > len(rows)


def fixture_run(folder, frames, outputs=(1.1, 1.0, 1.1, 1.0), clock=True, log="loop at 0.25 FS\n"):
    """A loop.dat of steady waveforms over the given frames, 0.5 us of start-up ahead of them, with the
    comparator clock high in the second half-slot of every frame, and its log."""
    stop = 0.5e-6 + frames * 4e-6
    levels = [1.8, -1e-4, -1e-6, -1e-6, *outputs, 0.0, 0.8, 1.2]
    rows = []
    for index in range(401):
        time = stop * index / 400
        phase = (time - 0.5e-6) % 4e-6
        high = clock and time > 0.5e-6 and 0.5e-6 <= phase < 1e-6
        rows.append(" ".join(f"{time:.9e} {level:.6e}" for level in [*levels, 1.8 if high else 0.0]))
    (folder / "loop.dat").write_text("\n".join(rows) + "\n")
    (folder / "loop.log").write_text(log)
    (folder / "loop_cost.txt").write_text("Accepted timepoints = 1700\n\nTransient iterations = 6800\n\nRejected timepoints = 17\n")


def post(folder, frames, model=None):
    command = [sys.executable, os.path.join(ROOT, "tools", "loop_post.py"), "--first-frame", "0.5e-6",
               "--discard", "0", "--count", str(frames)]
    if model:
        u1, u2, bits = model
        (folder / "model_bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
        command += ["--model-u1", str(u1), "--model-u2", str(u2), "--model-bits", str(folder / "model_bits.txt")]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_cost_figures_known_answer(tmp_path):
    fixture_run(tmp_path, 2)
    figures = figures_of(post(tmp_path, 2))
    assert figures["timepoints_per_frame"] == pytest.approx(800.0)
    assert figures["iterations_per_frame"] == pytest.approx(3200.0)
    assert figures["rejected_per_frame"] == pytest.approx(8.0)


@pytest.mark.parametrize("text", [None, "", "Accepted timepoints = 1700\nTransient iterations = many\nRejected timepoints = 17\n"])
def test_cost_missing_or_garbled_fails(tmp_path, text):
    fixture_run(tmp_path, 2)
    if text is None:
        (tmp_path / "loop_cost.txt").unlink()
    else:
        (tmp_path / "loop_cost.txt").write_text(text)
    result = post(tmp_path, 2)
    assert result.returncode != 0
    assert result.stdout.startswith("error: ")
    assert "_per_frame" not in result.stdout


# start state against the model's; vcmo is 1.03 V in benches/sensor_params.spice

@pytest.mark.parametrize("outputs, model_u1, u1_error", [((1.03, 1.03), 0.05, 50.0), ((1.045, 1.015), 0.05, 20.0),
                                                           ((1.045, 1.015), -0.05, 80.0)])
def test_start_u1_error_known_answer(tmp_path, outputs, model_u1, u1_error):
    fixture_run(tmp_path, 2, outputs=(*outputs, 1.03, 1.03))
    figures = figures_of(post(tmp_path, 2, model=(model_u1, 0.0, [1, 1])))
    assert figures["start_u1_error_mv"] == pytest.approx(u1_error, abs=1e-3)
    assert figures["start_u2_error_mv"] == pytest.approx(0.0, abs=1e-3)


def test_start_u2_error_known_answer(tmp_path):
    fixture_run(tmp_path, 2, outputs=(1.03, 1.03, 1.02, 1.04))
    figures = figures_of(post(tmp_path, 2, model=(0.0, 0.01, [1, 1])))
    assert figures["start_u2_error_mv"] == pytest.approx(30.0, abs=1e-3)
    assert figures["start_u1_error_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("outputs", [(1.04, 1.04, 1.025, 1.025), (1.025, 1.025, 1.04, 1.04)])
def test_start_cm_error_takes_the_larger_output(tmp_path, outputs):
    fixture_run(tmp_path, 2, outputs=outputs)
    figures = figures_of(post(tmp_path, 2, model=(0.0, 0.0, [1, 1])))
    assert figures["start_cm_error_mv"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("model_bits, frames", [([1, 1, 1], 3), ([1, -1, 1], 1), ([-1, 1, 1], 0)])
def test_bits_agree_frames_known_answer(tmp_path, model_bits, frames):
    fixture_run(tmp_path, 3)
    figures = figures_of(post(tmp_path, 3, model=(0.0, 0.0, model_bits)))
    assert figures["bits_agree_frames"] == frames


@pytest.mark.parametrize("text", ["", "1\n0\n1\n", "1\nnone\n"])
def test_model_bits_garbled_fails(tmp_path, text):
    fixture_run(tmp_path, 2)
    (tmp_path / "bits.txt").write_text(text)
    command = [sys.executable, os.path.join(ROOT, "tools", "loop_post.py"), "--first-frame", "0.5e-6", "--discard", "0",
               "--count", "2", "--model-u1", "0", "--model-u2", "0", "--model-bits", str(tmp_path / "bits.txt")]
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.startswith("error: ")


# the cosimulated logic: a log that says it did not load, or a phase output that never moves, voids the run

@pytest.mark.parametrize("log", [
    "Unable to open input file /tmp/tmp.f62tpmhfb8/build/phasegen_loop.vvp\n",
    "Warning: mismatched XSPICE/co-simulator input counts: 3/0\n"])
def test_logic_not_loaded_fails(tmp_path, log):
    fixture_run(tmp_path, 2, log=log)
    result = post(tmp_path, 2)
    assert result.returncode != 0
    assert result.stdout.startswith("error: the cosimulated phase generator did not load")


def test_logic_never_toggled_fails(tmp_path):
    fixture_run(tmp_path, 2, clock=False)
    result = post(tmp_path, 2)
    assert result.returncode != 0
    assert "comparator clock rose 0 times" in result.stdout


def test_missing_log_fails(tmp_path):
    fixture_run(tmp_path, 2)
    (tmp_path / "loop.log").unlink()
    result = post(tmp_path, 2)
    assert result.returncode != 0
    assert result.stdout.startswith("error: cannot read")
