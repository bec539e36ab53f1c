import math
import os
import sys

import numpy as np
import pytest
from numpy.polynomial import Polynomial

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.capacitor import CapacitorPair  # noqa: E402
from model.design import design  # noqa: E402
from model.loop import Loop, Parameters  # noqa: E402
from model.measure import MeasureError, envelope, settle_frames, sndr_db  # noqa: E402
from model.poles import largest_pole, loop_matrix  # noqa: E402
from model.sensor import Mass, Sensor  # noqa: E402

FRAMES = 32768
BAND = 131
TONE = 41


def tone(amplitude=0.5, frames=FRAMES, bin_=TONE):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(frames) / frames)


def modulator(inputs, second_order=True):
    u1 = u2 = 0.0
    bit = -1.0
    bits = np.empty(len(inputs))
    for n, x in enumerate(inputs):
        if second_order:
            u2 += 0.5 * u1 - bit
        u1 += x - bit
        bit = 1.0 if (u2 if second_order else u1) > 0 else -1.0
        bits[n] = bit
    return bits


# sndr

def test_sine_in_white_noise():
    # sine of power 0.125 and white noise of variance s^2 spread over FRAMES/2 bins; a wide band
    # keeps the estimate's own spread near 0.1 dB
    band = 4000
    sigma = 1e-3
    random = np.random.default_rng(7)
    samples = tone() + sigma * random.standard_normal(FRAMES)
    noise_bins = band + 1 - 4 - 7
    expected = 10 * math.log10(0.125 / (sigma**2 * noise_bins / (FRAMES / 2)))
    assert sndr_db(samples, TONE, band) == pytest.approx(expected, abs=0.3)


def test_ideal_loops():
    # linear theory at OSR 125 and -6 dBFS: 87.7 dB for MOD2, 53.5 dB for MOD1; a one-bit
    # quantiser leaves MOD2 about 6 dB under its line
    second = sndr_db(modulator(tone()), TONE, BAND)
    first = sndr_db(modulator(tone(), second_order=False), TONE, BAND)
    assert 79 < second < 85
    assert 51 < first < 58


def test_sndr_rejects_bad_input():
    samples = tone()
    with pytest.raises(MeasureError):
        sndr_db(samples[:1], TONE, BAND)
    samples[100] = np.nan
    with pytest.raises(MeasureError):
        sndr_db(samples, TONE, BAND)
    with pytest.raises(MeasureError):
        sndr_db(tone(), 2, BAND)
    with pytest.raises(MeasureError):
        sndr_db(tone(), TONE, FRAMES)


# settling

def test_envelope():
    assert envelope([1.0, 3.0, 2.0], margin=0.1) == pytest.approx((0.8, 3.2))


def test_settle_frames_picks_the_latest_exit_in_either_order():
    early = np.zeros(100)
    early[:10] = 5.0
    late = np.zeros(100)
    late[:30] = 5.0
    late[40] = -5.0
    band = (-1.0, 1.0)
    assert settle_frames([early, late], [band, band]) == 41
    assert settle_frames([late, early], [band, band]) == 41
    assert settle_frames([early], [band]) == 10


def test_settle_frames_never():
    record = np.zeros(50)
    record[-1] = 2.0
    assert settle_frames([record], [(-1.0, 1.0)]) == 50


def test_settle_frames_rejects_bad_input():
    with pytest.raises(MeasureError):
        settle_frames([np.zeros(5)], [])
    with pytest.raises(MeasureError):
        settle_frames([np.zeros(5), np.zeros(6)], [(0, 1), (0, 1)])
    with pytest.raises(MeasureError):
        settle_frames([np.array([0.0, np.inf])], [(0, 1)])


# poles

def test_poles_by_hand():
    # with no position charge the mechanics and the modulator part: exp(s1 T) for the slow pole,
    # and z^2 - (2 - c) z + (1 - c + a) = 0 for the modulator, |z| = sqrt(0.5) at a = 0.5, c = 1
    d = design()
    sensor = Sensor(d.omega0, d.damping, d.kdelta, 0.0, d.vforce, 1e-6)
    slow = math.exp(-d.omega0 * (d.damping - math.sqrt(d.damping**2 - 1)) * 4e-6)
    radii = sorted(np.abs(np.linalg.eigvals(loop_matrix(sensor, d.cref))))
    assert radii[-1] == pytest.approx(slow, rel=1e-9)
    assert radii[0] == pytest.approx(math.sqrt(0.5), rel=1e-9)
    assert largest_pole(sensor, d.cref) == pytest.approx(0.96990, abs=1e-5)


def test_poles_with_the_sensor():
    # the mechanical feedback pulls the slow pole in at the design ratio
    d = design()
    sensor = Sensor(d.omega0, d.damping, d.kdelta, d.calpha, d.vforce, 1e-6)
    assert 0.85 < largest_pole(sensor, d.cref) < 0.95


# sensor

def test_slot_against_fine_steps():
    d = design()
    sensor = Sensor(d.omega0, d.damping, d.kdelta, d.calpha, d.vforce, 1e-6)
    mass = Mass(-0.1, 300.0)
    exact = sensor.hold(mass, 0.896, 0.232)
    position, velocity = mass.position, mass.velocity
    steps = 10000
    step = 1e-6 / steps

    def slope(p, v):
        return v, d.omega0**2 * (0.896 - 0.232 - p) - 2 * d.damping * d.omega0 * v

    for _ in range(steps):
        k1 = slope(position, velocity)
        k2 = slope(position + step / 2 * k1[0], velocity + step / 2 * k1[1])
        k3 = slope(position + step / 2 * k2[0], velocity + step / 2 * k2[1])
        k4 = slope(position + step * k3[0], velocity + step * k3[1])
        position += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        velocity += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    assert exact.position == pytest.approx(position, abs=1e-12)
    assert exact.velocity == pytest.approx(velocity, rel=1e-9)


def test_forces_and_charge_signs():
    d = design()
    sensor = Sensor(d.omega0, d.damping, d.kdelta, d.calpha, d.vforce, 1e-6)
    assert sensor.slot_forces(1) == pytest.approx([0.896, 0.896, -0.896, 0.896])
    assert sensor.slot_forces(-1) == pytest.approx([-0.896, -0.896, 0.896, -0.896])
    # towards e3 (p < 0) gives positive charge, 2 Calpha |p| VF
    assert sensor.position_charge([-0.1, -0.1]) == pytest.approx(2 * d.calpha * 0.1 * d.vforce)
    assert sensor.hold(Mass(0.0, 0.0), 0.0, 5.0, duration=1.0).position == -0.9


# capacitors

def test_pair_cancels_even_order():
    bias = 0.87
    pair = CapacitorPair(Polynomial([1e-12, 2e-13]) + Polynomial([0, 0, 5e-13]), bias)
    linear_part = 1e-12 + 2e-13 * bias + 5e-13 * bias**2
    # only the even part about the bias cancels; the odd part C'' gives vd^3 C''/24
    assert pair.charge(0.2) == pytest.approx(linear_part * 0.2 + 2 * 5e-13 * 0.2**3 / 24, rel=1e-12)
    assert pair.voltage(pair.charge(0.15)) == pytest.approx(0.15, abs=1e-12)
    assert pair.linear().charge(0.2) == pytest.approx(linear_part * 0.2, rel=1e-12)


# the loop

def ideal_parameters(d):
    unit = Polynomial([0.31e-12])
    return Parameters(calpha=d.calpha, kdelta=d.kdelta, omega0=d.omega0, damping=d.damping, vforce=d.vforce,
                      frame=4e-6, qref1=2 * d.vforce * d.cref, gain1=1e6, am1=CapacitorPair(56 * unit, d.bias),
                      clip1=1.0, g0=0.125, qref2=0.25 * 2 * d.vforce * d.cref, gain2=1e6,
                      am2=CapacitorPair(12 * unit, d.bias), clip2=1.0)


@pytest.mark.parametrize("level", [0.25, -0.25, 0.6])
def test_loop_mean_follows_the_input(level):
    d = design()
    loop = Loop(ideal_parameters(d))
    acceleration = level * d.full_scale
    trace = loop.run(np.full(4000, acceleration), loop.reset(acceleration))
    assert trace.mean(discard=1000, count=3000) == pytest.approx(level, abs=0.005)
