import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import states_post  # noqa: E402

STATES = ["int_cm1", "int_cm2", "sample_cm1", "sample_cm2", "hold_cm1", "hold_cm2"]


def values(figure, numbers):
    return {f"{figure}_{state}": str(number) for state, number in zip(STATES, numbers)}


def test_known_answer():
    numbers = [66.5, 66.0, 51.7, 51.7, 50.1, 51.7]
    assert states_post.worst(values("cm_pm_deg", numbers), "cm_pm_deg") == 50.1


@pytest.mark.parametrize("numbers", [[40.0, 80, 80, 80, 80, 80], [80, 80, 80, 80, 80, 40.0]])
def test_worst_in_either_order(numbers):
    assert states_post.worst(values("pm_deg", numbers), "pm_deg") == 40.0


def test_figures_present_only():
    found = {**values("pm_deg", [71, 72, 73, 74, 75, 76]), **values("cm_pm_deg", [60, 61, 62, 63, 64, 65])}
    assert states_post.worst_figures(found) == {"pm_deg": 71, "cm_pm_deg": 60}


def test_margin_names_are_not_mixed():
    found = {**values("pm_deg", [80] * 6), **values("cm_pm_deg", [50] * 6)}
    assert states_post.worst_figures(found)["pm_deg"] == 80


def test_missing_state_fails():
    found = values("pm_deg", [70] * 6)
    del found["pm_deg_hold_cm1"]
    with pytest.raises(states_post.StateError, match="pm_deg_hold_cm1"):
        states_post.worst_figures(found)


def test_garbled_value_fails():
    found = values("gain_db", [80] * 6)
    found["gain_db_sample_cm2"] = "failed"
    with pytest.raises(states_post.StateError, match="not a number"):
        states_post.worst(found, "gain_db")
    found["gain_db_sample_cm2"] = "nan"
    with pytest.raises(states_post.StateError, match="not finite"):
        states_post.worst(found, "gain_db")


def test_no_figure_fails():
    with pytest.raises(states_post.StateError, match="no figure"):
        states_post.worst_figures({"settle_ns": "190"})


def run(folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(TOOLS, "states_post.py"), *arguments], env=env, capture_output=True, text=True)


def test_log_read_and_printed(tmp_path):
    lines = [f"pm_deg_{state} = {70 + index}" for index, state in enumerate(STATES)]
    (tmp_path / "run.log").write_text("\n".join(["Circuit: ota", *lines, "settle_ns = 190"]) + "\n")
    done = run(tmp_path)
    assert done.returncode == 0
    assert done.stdout.split("\n")[0] == "pm_deg = 70"


def test_missing_log_fails(tmp_path):
    done = run(tmp_path, "absent.log")
    assert done.returncode == 1
    assert "cannot read" in done.stdout


def test_log_with_error_fails(tmp_path):
    lines = [f"pm_deg_{state} = 70" for state in STATES]
    (tmp_path / "run.log").write_text("\n".join([*lines, "Error: measure  ugf  when(WHEN) : out of interval"]) + "\n")
    assert run(tmp_path).returncode == 1
