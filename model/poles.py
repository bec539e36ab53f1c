"""Poles of the linearised sensor-modulator loop, frame by frame, with the loop's own delays (STF z^-1)
and a quantiser gain of 1.

State at the start of frame n: the mass (p, v), u1[n-1] and u2[n-1], in units of Qref1 and Qref2.
b[n-1] = u2[n-1]; the frame's force follows b[n-1]; x[n] = -(Calpha / Cref) (p4 + p6) / 2 from the
two sensing edges; u1[n] = u1[n-1] + x[n] - b[n-1]; u2[n] = u2[n-1] + a u1[n-1] - c b[n-1]."""

import numpy as np

from model.sensor import MINORITY_SLOT, SLOTS, Sensor


def loop_matrix(sensor, cref, a=0.5, c=1.0):
    transition = sensor.transition

    # input vector of one slot with a unit force held: (exp(A T) - I) A^-1 B, B = [0, w0^2]
    drive = np.linalg.solve(sensor.system, (transition - np.eye(2)) @ np.array([0.0, sensor.omega0**2]))

    # mass state through the frame as a map of (state at frame start, b): per unit bit, the slot
    # forces are +-2 Kdelta
    forces = sensor.slot_forces(1)
    state_map = np.eye(2)
    bit_map = np.zeros(2)
    sensed = []
    for index in range(SLOTS):
        if index in (MINORITY_SLOT, MINORITY_SLOT + 1):
            sensed.append((state_map[0].copy(), bit_map[0]))
        state_map = transition @ state_map
        bit_map = transition @ bit_map + drive * forces[index]

    gain = sensor.calpha / cref / 2
    x_state = -gain * (sensed[0][0] + sensed[1][0])
    x_bit = -gain * (sensed[0][1] + sensed[1][1])

    # columns: p, v, u1[n-1], u2[n-1]; b[n-1] = u2[n-1]
    matrix = np.zeros((4, 4))
    matrix[0:2, 0:2] = state_map
    matrix[0:2, 3] = bit_map
    matrix[2, 0:2] = x_state
    matrix[2, 2] = 1.0
    matrix[2, 3] = x_bit - 1.0
    matrix[3, 2] = a
    matrix[3, 3] = 1.0 - c
    return matrix


def largest_pole(sensor, cref, a=0.5, c=1.0):
    return float(np.max(np.abs(np.linalg.eigvals(loop_matrix(sensor, cref, a, c)))))


def ratio_limit(design, frame, a=0.5, c=1.0, high=1000.0, steps=60):
    """The smallest R = Calpha Kdelta / Cref at which the largest pole leaves the unit circle, found by
    bisection on Kdelta with the rest of the design held; None if R stays stable up to `high`."""

    def radius(ratio):
        kdelta = ratio * design.cref / design.calpha
        sensor = Sensor(design.omega0, design.damping, kdelta, design.calpha, design.vforce, frame / SLOTS)
        return largest_pole(sensor, design.cref, a, c)

    low = design.ratio
    if radius(low) >= 1:
        return low
    if radius(high) < 1:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if radius(middle) >= 1 else (middle, high)
    return high
