import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import symmetry  # noqa: E402

SCRIPT = os.path.join(TOOLS, "symmetry.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SMALL = os.path.join(CASES, "symmetry_small.spice")
SWAPPED = os.path.join(CASES, "symmetry_swapped.spice")
MAPPING = os.path.join(CASES, "symmetry_mapping.spice")
TABLE = os.path.join(CASES, "symmetry_table.spice")
PAIRS = ["--pair", "sump:sumn", "--pair", "outp:outn"]


def run(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, env=env)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            found[name] = float(number)
    return found


def worst(stdout):
    return [line for line in stdout.splitlines() if line.startswith("worst:")]


def failed(result):
    return result.returncode != 0 and result.stderr.startswith("error:")


# known answers
def test_known_answer():
    result = run(SMALL, *PAIRS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"pair_imbalance_ff": 3.0, "compared": 3}
    assert "pair_imbalance_ff = 3.00" in result.stdout
    assert worst(result.stdout) == ["worst: sump-vss 10.00 fF against sumn-vss 7.00 fF"]


def test_larger_side_on_minus_and_worst_last():
    result = run(SWAPPED, *PAIRS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"pair_imbalance_ff": 3.0, "compared": 3}
    assert worst(result.stdout) == ["worst: sumn-vss 10.00 fF against sump-vss 7.00 fF"]


@pytest.mark.parametrize("worst_first", [True, False])
@pytest.mark.parametrize("plus_larger", [True, False])
def test_worst_in_any_order(worst_first, plus_larger):
    sum_plus, sum_minus = (10e-15, 7e-15) if plus_larger else (7e-15, 10e-15)
    found = {
        frozenset(("sump", "vss")): sum_plus,
        frozenset(("sumn", "vss")): sum_minus,
        frozenset(("outp", "vdda")): 2e-15,
        frozenset(("outn", "vdda")): 1e-15,
    }
    items = list(found.items())
    if not worst_first:
        items.reverse()
    mirror = symmetry.mirror_map([("sump", "sumn"), ("outp", "outn")])
    results = list(symmetry.imbalances(dict(items), mirror))
    difference, side, value, image, image_value = max(results)
    assert len(results) == 2
    assert difference == pytest.approx(3e-15)
    assert (side, image) == (("sump-vss", "sumn-vss") if plus_larger else ("sumn-vss", "sump-vss"))
    assert (value, image_value) == (pytest.approx(10e-15), pytest.approx(7e-15))


def test_coupling_summed_in_either_order():
    with open(SMALL) as handle:
        found = symmetry.couplings(symmetry.statements(handle.read()))
    assert found[frozenset(("sumn", "vss"))] == pytest.approx(7e-15)
    assert found[frozenset(("outn", "sumn"))] == pytest.approx(1.5e-15)
    assert frozenset(["outp"]) not in found
    assert len(found) == 8


def test_mirrored_table_is_balanced():
    result = run(TABLE)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"pair_imbalance_ff": 0.0, "compared": 17}


# a wrong map changes the figure
@pytest.mark.parametrize("pairs, figure", [
    (PAIRS, 0.0),
    (["--pair", "outp:outn"], 1.0),
    (["--pair", "sump:outn", "--pair", "outp:sumn"], 3.0),
])
def test_mapping_decides_the_figure(pairs, figure):
    result = run(MAPPING, *pairs)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pair_imbalance_ff"] == figure


def test_netlist_from_environment():
    result = run(*PAIRS, env={**os.environ, "SIGNOFF_NETLIST": SMALL})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pair_imbalance_ff"] == 3.0


# failures
def test_missing_file_fails(tmp_path):
    assert failed(run(str(tmp_path / "absent.spice"), *PAIRS))
    assert failed(run(*PAIRS, env={key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}))


def test_no_capacitor_fails(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt block sump sumn outp outn vss\nR0 sump sumn 1k\n.ends block\n")
    result = run(str(path), *PAIRS)
    assert failed(result)
    assert "no capacitor" in result.stderr


@pytest.mark.parametrize("line", [
    "C10 sump vss 1.5x",
    "C10 sump vss 1.5f5",
    "C10 sump vss f",
    "C10 sump vss -1f",
    "C10 sump vss",
    "C10 sump vss 1f 2f",
])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "block.spice"
    with open(SMALL) as handle:
        path.write_text(handle.read() + line + "\n")
    assert failed(run(str(path), *PAIRS))


def test_missing_paired_net_fails(tmp_path):
    path = tmp_path / "block.spice"
    with open(TABLE) as handle:
        path.write_text("".join(line for line in handle if "d1l_b" not in line))
    result = run(str(path))
    assert failed(result)
    assert "d1l_b" in result.stderr


def test_bad_pair_fails():
    assert failed(run(SMALL, "--pair", "sump:sump"))
    assert failed(run(SMALL, "--pair", "sump:sumn", "--pair", "sumn:outn"))
    assert failed(run(SMALL, "--pair", "sump"))


# the pairs of another block come from its layout script
INTEGRATOR2 = os.path.join(CASES, "symmetry_integrator2.spice")


def test_block_table_from_its_layout():
    assert ("d2h", "d2l") in symmetry.block_pairs("integrator2")
    assert ("aogp", "aogn") in symmetry.block_pairs("integrator1")
    result = run(INTEGRATOR2, "--block", "integrator2")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"pair_imbalance_ff": 0.5, "compared": 9}
    assert worst(result.stdout) == ["worst: refcp-sense 2.00 fF against refcn-sense 1.50 fF"]


def test_other_block_netlist_fails():
    result = run(INTEGRATOR2)
    assert failed(result)
    assert "integrator2" in result.stderr
    assert failed(run(SMALL, "--block", "integrator9"))
