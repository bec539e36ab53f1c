import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "flow", "report.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(tmp_path):
    for name in os.listdir(CASES):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def report(folder):
    command = [sys.executable, SCRIPT, "--reports", str(folder), "--logs", str(folder)]
    return subprocess.run(command, capture_output=True, text=True)


def figures(folder):
    result = report(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert list(values) == ["setup_slack_ns", "hold_slack_ns", "violations"]
    return values


def assert_fails(folder, words):
    result = report(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    assert words in lines[0]


def test_known_answer(tmp_path):
    values = figures(case(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(-0.123, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.075, abs=1e-9)


# the case has the worse setup slack at the first corner and the worse hold slack at the second
def test_worst_corner_in_either_order(tmp_path):
    folder = case(tmp_path)
    edit(folder / "6_corner_slack.rpt", "setup worst_slack_ns -0.1230", "setup worst_slack_ns 0.7890")
    edit(folder / "6_corner_slack.rpt", "setup worst_slack_ns 0.4560", "setup worst_slack_ns -0.0120")
    edit(folder / "6_corner_slack.rpt", "hold worst_slack_ns 0.2500", "hold worst_slack_ns -0.0300")
    values = figures(folder)
    assert values["setup_slack_ns"] == pytest.approx(-0.012, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(-0.030, abs=1e-9)


def test_violations_summed(tmp_path):
    # two markers, one net at the last antenna check, three slew, no capacitance, one fanout
    assert figures(case(tmp_path))["violations"] == 7


def test_clean_route_has_empty_drc_report(tmp_path):
    folder = case(tmp_path)
    (folder / "5_route_drc.rpt").write_text("")
    assert figures(folder)["violations"] == 5


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt", "5_2_route.log", "6_finish.rpt"])
def test_missing_file_fails(tmp_path, name):
    folder = case(tmp_path)
    (folder / name).unlink()
    assert_fails(folder, name)


def test_missing_corner_fails(tmp_path):
    folder = case(tmp_path)
    text = (folder / "6_corner_slack.rpt").read_text()
    (folder / "6_corner_slack.rpt").write_text(text[:text.index("corner fast")])
    assert_fails(folder, "corner fast")


def test_missing_hold_line_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder / "6_corner_slack.rpt", "hold worst_slack_ns 0.0750\n", "")
    assert_fails(folder, "no hold worst slack")


def test_missing_derate_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder / "6_corner_slack.rpt", "derate late 1.0500\n", "")
    assert_fails(folder, "late derate")


def test_missing_finish_section_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder / "6_finish.rpt", "finish max_cap_violation_count", "finish other_count")
    assert_fails(folder, "max_cap_violation_count")


def test_missing_antenna_check_fails(tmp_path):
    folder = case(tmp_path)
    (folder / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert_fails(folder, "ANT-0002")


def test_garbled_slack_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder / "6_corner_slack.rpt", "-0.1230", "-0.1z30")
    assert_fails(folder, "-0.1z30")


def test_garbled_count_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder / "6_finish.rpt", "max slew violation count 3", "max slew violation count three")
    assert_fails(folder, "three")


def test_garbled_marker_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder / "5_route_drc.rpt", "( 40.02, 12.1 )", "( 40.02; 12.1 )")
    assert_fails(folder, "5_route_drc.rpt")


def test_untimed_corner_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder / "6_corner_slack.rpt", "hold worst_slack_ns 0.2500", "hold worst_slack_ns " + "1" * 40 + ".0000")
    assert_fails(folder, "no hold path")
