import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks, spice  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from model.spice import SpiceError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def case(name):
    return os.path.join(CASES, name)


# C(V) fit

C0, K, M = 310e-15, 6e-15, -2.5e-15


def test_cv_fit_known_answer():
    volts = np.linspace(0.5, 1.5, 400)
    fit = blocks.fit_charge(volts, C0 * volts + K * volts**2 + M * volts**3 + 1e-12)
    assert fit["degree"] == 4
    probe = np.linspace(0.5, 1.5, 21)
    assert blocks.capacitance(fit, probe) == pytest.approx(C0 + 2 * K * probe + 3 * M * probe**2, rel=1e-6)
    assert fit["c_coef"][:3] == pytest.approx([C0, 2 * K, 3 * M], rel=1e-6)


def test_cv_fit_raises_degree_for_a_sharp_curve():
    volts = np.linspace(0.5, 1.5, 400)
    charge = 300e-15 * volts + 20e-15 * np.log(np.cosh(4 * (volts - 0.6)))
    assert blocks.fit_charge(volts, charge)["degree"] > 4


def test_cv_fit_out_of_reach_fails():
    volts = np.linspace(0.5, 1.5, 400)
    with pytest.raises(BlockError, match="no fit"):
        blocks.fit_charge(volts, 300e-15 * volts + 30e-15 * np.abs(volts - 1.0))


def test_cv_charge_from_ammeter_record():
    waves = spice.read_wave(case("cv_small.txt"), ["v", "q"])
    volts, charge = waves["v"][1], blocks.ammeter_charge(waves["q"][1])
    assert np.diff(charge) / np.diff(volts) == pytest.approx(310e-15, rel=1e-9)


# comparator offset

STEP = 0.1e-3


def ramp_record(rising, falling, down_first=False, span=1.5e-3):
    """Decisions of a comparator with the given rising and falling thresholds over a ramp that goes up and
    then down (or down and then up) in steps of STEP, every threshold halfway between two levels."""
    up = np.arange(-span + STEP / 2, span, STEP)
    if down_first:
        parts = [(up[::-1], falling), (up[1:], rising)]
    else:
        parts = [(up, rising), (up[-2::-1], falling)]
    levels = np.concatenate([part for part, _ in parts])
    bits = np.concatenate([(part > threshold).astype(int) for part, threshold in parts])
    return levels, bits


@pytest.mark.parametrize("rising, falling", [(0.4e-3, 0.2e-3), (0.2e-3, 0.4e-3), (-0.6e-3, -0.8e-3)])
@pytest.mark.parametrize("down_first", [False, True])
def test_offset_known_answer(rising, falling, down_first):
    levels, bits = ramp_record(rising, falling, down_first)
    assert blocks.thresholds(levels, bits) == pytest.approx((rising, falling), abs=1e-12)
    assert blocks.comparator_offset(levels, bits) == pytest.approx((rising + falling) / 2, abs=1e-12)


def test_offset_sign():
    levels, bits = ramp_record(0.3e-3, 0.3e-3)
    assert blocks.comparator_offset(levels, bits) > 0
    levels, bits = ramp_record(-0.3e-3, -0.3e-3)
    assert blocks.comparator_offset(levels, bits) < 0


def test_offset_without_a_flip_fails():
    levels, bits = ramp_record(2e-3, 2e-3)
    with pytest.raises(BlockError, match="flips 0 times"):
        blocks.comparator_offset(levels, bits)


def test_offset_chattering_fails():
    levels, bits = ramp_record(0.2e-3, 0.2e-3)
    bits[3] = 1
    with pytest.raises(BlockError, match="flips 3 times"):
        blocks.comparator_offset(levels, bits)


def test_offset_inverted_decision_fails():
    levels, bits = ramp_record(0.2e-3, 0.2e-3)
    with pytest.raises(BlockError, match="turns 0"):
        blocks.comparator_offset(levels, 1 - bits)


def test_decisions_from_waveforms():
    period, high = 1e-6, 1.8
    times = np.arange(0, 12e-6, 1e-9)
    phase = (times - 0.75e-6) % period
    clock = np.where((phase > 0) & (phase < 0.5e-6), high, 0.0)
    level = 1e-4 * (times / 1e-6 - 6)
    # each decision is registered 0.25 us after its clock edge and held to the next registration
    edges = np.arange(0.75e-6, 12e-6, period)
    bit = np.zeros_like(times)
    for edge in edges:
        bit[times >= edge + 0.25e-6] = high if 1e-4 * (edge / 1e-6 - 6) > 0.05e-3 else 0.0
    levels, bits = blocks.decisions(times, clock, level, bit, high)
    assert levels == pytest.approx(1e-4 * (edges[:-1] / 1e-6 - 6), abs=2e-7)
    assert list(bits) == [int(value > 0.05e-3) for value in 1e-4 * (edges[:-1] / 1e-6 - 6)]


# clip level

GAIN0, DYNAMIC = 1.0e4, 3e-3


def knee_error(vod, positive, negative, order=4):
    """Summing-node error of an amplifier whose gain is GAIN0 / (1 + (vod / knee)**order), so that it falls
    to half at exactly the knee of each side."""
    knee = np.where(vod >= 0, positive, negative)
    return (vod + np.sign(vod) * knee / (order + 1) * (np.abs(vod) / knee) ** (order + 1)) / GAIN0


def clip_record(positive, negative, step=1e-3, span=1.5, jitter=0.0):
    """Output and error of the clip ramp: down to -0.2 V, up to span, down to -span, with the error of
    the drive current itself changing sign with the ramp; jitter spreads the samples unevenly, as the
    transient's steps do."""
    parts = [np.arange(0, -0.2, -step), np.arange(-0.2, span, step), np.arange(span, -span - step / 2, -step)]
    vod = np.concatenate(parts) + np.random.default_rng(7).uniform(-jitter, jitter, sum(map(len, parts)))
    direction = np.concatenate([np.full(len(part), sign) for part, sign in zip(parts, (-1, 1, -1))])
    return vod, knee_error(vod, positive, negative) + DYNAMIC * direction


@pytest.mark.parametrize("positive, negative", [(0.5, 0.3), (0.3, 0.5), (0.71, 0.7)])
def test_clip_level_known_answer(positive, negative):
    level, sides = blocks.clip_level(*clip_record(positive, negative))
    assert sides == pytest.approx([positive, negative], abs=2e-3)
    assert level == min(sides)


def test_clip_level_from_uneven_samples():
    level, sides = blocks.clip_level(*clip_record(0.45, 0.4, step=2e-3, jitter=0.4e-3))
    assert sides == pytest.approx([0.45, 0.4], abs=3e-3)
    assert level == sides[1]


def test_clip_without_a_knee_fails():
    waves = spice.read_wave(case("clip_never.txt"), ["vod", "verror"])
    with pytest.raises(BlockError, match="positive side: no clip"):
        blocks.clip_level(waves["vod"][1], waves["verror"][1])


def test_clip_garbled_record_fails():
    waves = spice.read_wave(case("clip_garbled.txt"), ["vod", "verror"])
    with pytest.raises(BlockError, match="positive side: 0 samples within 40 mV of zero"):
        blocks.clip_level(waves["vod"][1], waves["verror"][1])


def test_clip_record_that_starts_clipped_fails():
    vod, error = clip_record(0.5, 0.3)
    with pytest.raises(BlockError, match="crosses zero 0 times"):
        blocks.clip_level(vod + 2.0, error)


def test_clip_drive():
    text = blocks.clip_drive(0.5e-6)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    times, levels = values[::2], values[1::2]
    assert times[0] == 0 and all(later > earlier for earlier, later in zip(times, times[1:]))
    assert levels[:4] == [0, 0, -0.5e-6, -0.5e-6] and max(levels) == 0.5e-6
    assert times[-1] == pytest.approx(sum(seconds for _, seconds in blocks.CLIP_STEPS))
    opposite = [float(word) for word in blocks.clip_drive(-0.5e-6)[len("pwl("):-1].split()]
    assert opposite[::2] == times and opposite[1::2] == [-level for level in levels]


# deck assembly

def test_assemble_bench():
    netlist = str(case("cells.spice"))
    text = spice.assemble(case("bench.sp"), "/corner/header.spice", netlist,
                          control=["dc vinjp -1 1 0.1"], replace={"vinjn": "einjn gn sn gp sp -1"})
    lines = text.splitlines()
    assert lines[:3] == ["orpine assembly case", ".include /corner/header.spice", f".include {netlist}"]
    assert not any(line.startswith(".param vdd") for line in lines)

    # the netlist's cells are left out, a cell that it lacks is kept
    assert not any("gatecap.spice" in line or "cref1_array.spice" in line for line in lines)
    assert "* from cells/am1_array.spice" in lines and ".subckt am1_array g ch" in lines
    assert ".param vcmi=0.16" in lines
    assert f'sim_args=["{spice.ROOT}/build/phasegen_loop.vvp"]' in text
    assert "einjn gn sn gp sp -1" in lines and not any(line.startswith("vinjn") for line in lines)
    assert lines[lines.index(".control") + 1] == "dc vinjp -1 1 0.1"
    assert "tran 1n 1u" not in lines and lines[-1] == ".end"


def test_assemble_unknown_element_fails():
    with pytest.raises(SpiceError, match="no element or parameter vsweep"):
        spice.assemble(case("bench.sp"), "h", str(case("cells.spice")), replace={"vsweep": "vsweep a 0 0"})


# logs and output files

def test_log_figure():
    assert spice.number(spice.read_log(case("qref.log")), "qref_pc", "qref.log") == pytest.approx(1.20508)


def test_failed_measure_fails():
    with pytest.raises(SpiceError, match="failed"):
        spice.read_log(case("qref_failed_measure.log"))


def test_missing_measure_fails():
    values = spice.read_log(case("qref_no_figure.log"))
    with pytest.raises(SpiceError, match="no value printed for qref_pc"):
        spice.number(values, "qref_pc", "qref_no_figure.log")


def test_garbled_number_fails():
    values = spice.read_log(case("qref_garbled.log"))
    with pytest.raises(SpiceError, match="not a number"):
        spice.number(values, "qref_pc", "qref_garbled.log")


def test_missing_output_file_fails():
    with pytest.raises(SpiceError, match="cannot read"):
        spice.read_wave(case("cv_absent.txt"), ["v", "q"])


def test_garbled_output_file_fails():
    with pytest.raises(SpiceError, match="not a row of numbers"):
        spice.read_wave(case("cv_garbled.txt"), ["v", "q"])


def test_output_file_with_wrong_columns_fails():
    with pytest.raises(SpiceError, match="columns"):
        spice.read_wave(case("cv_small.txt"), ["v", "q", "c"])


def test_g0_deck_replaces_the_input_and_the_stop():
    deck = ("title\nve1 e1_src 0 pwl(0 1.5 8u 1.5\n+ 9u 0.06 10u 1.5)\nrdrive1 e1_src e1 100\n.tran 40n 48u\n.end\n")
    edited = blocks.g0_deck(deck)
    assert [line[:4] for line in edited.splitlines()].count("ve1 ") == 1 and "9u 0.06" not in edited
    assert "15.005u 0.000)\nrdrive1 e1_src e1 100" in edited
    assert ".tran 40n 18u" in edited and "48u" not in edited


def test_g0_deck_without_its_input_fails():
    with pytest.raises(SpiceError):
        blocks.g0_deck("title\nrdrive1 e1_src e1 100\n.tran 40n 48u\n.end\n")
    with pytest.raises(SpiceError):
        blocks.g0_deck("title\nve1 e1_src 0 1.5\n.end\n")
