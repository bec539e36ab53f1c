import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import split_gates  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "split_gates.spice")
SPLITS = ["cmctl:foldp,foldn:cmsink", "sump:tail:gatep", "sumn:tail:gaten"]


def split(text, splits=SPLITS, cell="amp"):
    return split_gates.split_gates(text, cell, [split_gates.parse_split(one) for one in splits])


def devices(text, cell):
    inside, found = False, {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside, found["ports"] = True, words[2:]
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith(("X", "C")):
            found[words[0]] = words[1:5]
    return found


def case():
    with open(CASE) as handle:
        return handle.read()


def test_known_answer():
    found = devices(split(case()), "amp")
    assert found["ports"] == ["sump", "sumn", "outp", "outn", "vdd", "vss", "cmctl", "cmsink", "gatep", "gaten"]
    assert found["X0"][:3] == ["foldp", "cmsink", "vss"]
    assert found["X1"][:3] == ["vss", "cmsink", "foldn"]
    assert found["X2"][:2] == ["cmctl", "cmctl"]
    assert found["X3"][:3] == ["tail", "gatep", "foldn"]
    assert found["X4"][:3] == ["foldp", "gaten", "tail"]
    assert found["X5"][1] == "cmctl"
    assert found["C0"][:2] == ["cmctl", "foldp"]


def test_other_cells_untouched():
    assert devices(split(case()), "other") == devices(case(), "other")


def test_ports_follow_the_splits_order():
    found = devices(split(case(), ["sumn:tail:gaten", "cmctl:foldp,foldn:cmsink"]), "amp")
    assert found["ports"][6:] == ["gaten", "cmctl", "cmsink"]


@pytest.mark.parametrize("splits, message", [
    (["cmctl:vdd:cmsink"], "no device"),
    (["absent:foldp:cmsink"], "no net absent"),
    (["cmctl:foldp:tail"], "already has a net tail"),
])
def test_bad_splits(splits, message):
    with pytest.raises(split_gates.SplitError, match=message):
        split(case(), splits)


@pytest.mark.parametrize("text", ["cmctl:foldp", "cmctl::cmsink", ":foldp:cmsink", "a:b:c:d"])
def test_garbled_split(text):
    with pytest.raises(split_gates.SplitError):
        split_gates.parse_split(text)


def test_missing_cell_and_ends():
    with pytest.raises(split_gates.SplitError, match="0 subcircuits"):
        split(case(), cell="absent")
    with pytest.raises(split_gates.SplitError, match="no .ends"):
        split(case().replace(".ends amp", ""))


def test_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "absent.spice"),
               SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, os.path.join(TOOLS, "split_gates.py"), "deck.sp", "--cell", "amp", "--split", SPLITS[0]],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read" in done.stdout
