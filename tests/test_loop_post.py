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


def fixture_run(folder, frames):
    """A loop.dat of steady waveforms over the given frames, 0.5 us of start-up ahead of them."""
    stop = 0.5e-6 + frames * 4e-6
    levels = [1.8, -1e-4, -1e-6, -1e-6, 1.1, 1.0, 1.1, 1.0, 0.0, 0.8, 1.2]
    rows = []
    for index in range(101):
        time = stop * index / 100
        rows.append(" ".join(f"{time:.9e} {level:.6e}" for level in levels))
    (folder / "loop.dat").write_text("\n".join(rows) + "\n")


def post(folder, frames):
    command = [sys.executable, os.path.join(ROOT, "tools", "loop_post.py"), "--first-frame", "0.5e-6",
               "--discard", "0", "--count", str(frames)]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def test_cost_figures_known_answer(tmp_path):
    fixture_run(tmp_path, 2)
    (tmp_path / "loop_cost.txt").write_text("Accepted timepoints = 1700\n\nTransient iterations = 6800\n\nRejected timepoints = 17\n")
    result = post(tmp_path, 2)
    assert result.returncode == 0, result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["timepoints_per_frame"]) == pytest.approx(800.0)
    assert float(figures["iterations_per_frame"]) == pytest.approx(3200.0)
    assert float(figures["rejected_per_frame"]) == pytest.approx(8.0)


@pytest.mark.parametrize("text", [None, "", "Accepted timepoints = 1700\nTransient iterations = many\nRejected timepoints = 17\n"])
def test_cost_missing_or_garbled_fails(tmp_path, text):
    fixture_run(tmp_path, 2)
    if text is not None:
        (tmp_path / "loop_cost.txt").write_text(text)
    result = post(tmp_path, 2)
    assert result.returncode != 0
    assert result.stdout.startswith("error: ")
    assert "_per_frame" not in result.stdout
