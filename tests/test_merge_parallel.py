import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import merge_parallel  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_parallel.spice")


def instances(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            found[tokens[0]] = (tokens[1:6], dict(item.split("=") for item in tokens[6:]))
    return found


def test_known_answer():
    with open(CASE) as handle:
        merged, devices_in, devices_out, _ = merge_parallel.merge(handle.read())
    found = instances(merged)
    assert (devices_in, devices_out) == (10, 5)
    assert sorted(found) == ["X0", "X3", "X4", "X6", "X7"]
    nodes, params = found["X0"]
    assert nodes == ["a", "g", "a", "a", "sky130_fd_pr__nfet_01v8_lvt"]
    assert float(params["m"]) == 3
    assert float(params["mult"]) == 3
    assert float(params["as"]) == pytest.approx(3.0)
    assert float(params["ps"]) == pytest.approx(50 / 3, rel=1e-4)
    assert float(params["ad"]) == pytest.approx(2.0)
    assert "m" not in found["X3"][1] and "mult" not in found["X3"][1]
    assert "m" not in found["X6"][1]


def test_swapped_fingers_and_existing_m():
    with open(CASE) as handle:
        merged, _, _, _ = merge_parallel.merge(handle.read())
    found = instances(merged)
    nodes, params = found["X4"]
    assert nodes[:4] == ["b", "g", "vdd", "vdd"]
    assert float(params["m"]) == 2
    assert float(params["ad"]) == pytest.approx(2.0)
    nodes, params = found["X7"]
    assert float(params["m"]) == 3
    assert float(params["ad"]) == pytest.approx(2.0)
    assert "C0 a vss 1.5f" in merged


def test_no_merge_across_nets_or_sizes():
    text = "X0 a g b b sky130_fd_pr__nfet_01v8 w=1 l=1\nX1 a g c b sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    text += "X2 a g b b sky130_fd_pr__nfet_01v8 w=1 l=2\n"
    _, devices_in, devices_out, _ = merge_parallel.merge(text)
    assert (devices_in, devices_out) == (3, 3)


@pytest.mark.parametrize("line", [
    "X0 a g a a sky130_fd_pr__nfet_01v8_lvt l=6.5",
    "X0 a g a a sky130_fd_pr__nfet_01v8_lvt w=6.5u5 l=6.5",
    "X0 a g a a sky130_fd_pr__nfet_01v8_lvt w=6.5 l=6.5 as",
    "X0 a g a a sky130_fd_pr__nfet_01v8_lvt w=6.5 l=6.5 m=2 mult=3",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(line + "\n")


def test_missing_or_empty_input_fails(tmp_path):
    script = os.path.join(TOOLS, "merge_parallel.py")
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt block a vss\nC0 a vss 1f\n.ends block\n")
    result = subprocess.run([sys.executable, script, str(empty), str(tmp_path / "out.spice")])
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_couplings_under_the_cutoff_are_left_out():
    text = "X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 a b 9e-18\nC1 a c 11e-18\nC2 b c 2.5f\n"
    merged, _, _, (count, farads) = merge_parallel.merge(text)
    assert "C0 " not in merged
    assert "C1 a c 11e-18" in merged and "C2 b c 2.5f" in merged
    assert count == 1
    assert farads == pytest.approx(9e-18)


def test_garbled_capacitor_value_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 a b lots\n")


def test_lumped_couplings_known_answer():
    text = (".subckt cell a b c vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "C0 a b 2f\nC1 a vss 1f\nC2 b c 0.5f\nC3 c vss 3f\n.ends cell\n")
    merged, _, _, _ = merge_parallel.merge(text, lump_to="vss")
    caps = {line.split()[1]: (line.split()[2], merge_parallel.value(line.split()[3]))
            for line in merged.splitlines() if line.startswith("C")}
    assert caps["a"] == ("vss", pytest.approx(3e-15))
    assert caps["b"] == ("vss", pytest.approx(2.5e-15))
    assert caps["c"] == ("vss", pytest.approx(3.5e-15))
    assert len(caps) == 3
    assert merged.splitlines()[-1] == ".ends cell"


def test_lumped_couplings_without_ends_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge("X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 a b 2f\n", lump_to="vss")
