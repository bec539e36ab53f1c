"""Force-balance loop, frame by frame.

In frame n, with b[n-1] = +1 or -1 the bit registered at the frame's start:
  integrator 2 (h0 to h2)   q2[n] = P2 q2[n-1] + g0 q1[n-1] - b[n-1] Qref2
  comparator (h3)           b[n] = sign(v2[n] - offset)
  integrator 1 (h3 to h6)   q1[n] = P1 q1[n-1] + qx[n] - b[n-1] Qref1
with P = 1 - 1/Av, qx the position charge of the frame's two sensing edges, q the differential
charge on Am1 and Am2, and v the differential output that holds it through the fitted C(V)."""

from dataclasses import dataclass, field, replace

import numpy as np

from model.sensor import SLOTS, Mass, Sensor

HOLD_FRAMES = 256


@dataclass
class Parameters:
    # sensor and references
    calpha: float
    kdelta: float
    omega0: float
    damping: float
    vforce: float
    frame: float

    # first integrator
    qref1: float
    gain1: float
    am1: object
    clip1: float

    # second integrator: g0 = Ao/Am1 as charge gain
    g0: float
    qref2: float
    gain2: float
    am2: object
    clip2: float

    comparator_offset: float = 0.0

    # input-referred charge noise a frame, rms
    noise1: float = 0.0
    noise2: float = 0.0
    seed: int = 1
    labels: dict = field(default_factory=dict)

    def linear(self):
        """The same loop with linear capacitors of the fitted value at the bias point."""
        return replace(self, am1=self.am1.linear(), am2=self.am2.linear())

    def noiseless(self):
        return replace(self, noise1=0.0, noise2=0.0)


@dataclass
class State:
    mass: Mass
    q1: float
    q2: float
    bit: int


@dataclass
class Trace:
    """bits[n] is the decision of frame n; applied[n] is the bit that frame n ran with, b[n-1],
    which is what the bit pin shows during frame n."""
    bits: np.ndarray
    applied: np.ndarray
    position: np.ndarray
    velocity: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    states: list

    def mean(self, discard=25, count=100):
        window = self.applied[discard:discard + count]
        if len(window) != count:
            raise ValueError(f"{len(self.applied)} frames hold no window of {count} after {discard}")
        return float(np.mean(window))


class Loop:
    def __init__(self, parameters):
        self.parameters = parameters
        p = parameters
        self.sensor = Sensor(p.omega0, p.damping, p.kdelta, p.calpha, p.vforce, p.frame / 4)
        self.leak1 = 1 - 1 / p.gain1
        self.leak2 = 1 - 1 / p.gain2

    def reset(self, acceleration, hold_frames=HOLD_FRAMES):
        """State at the end of the reset hold. Under rst_n the electrodes rest with e3 high, which
        puts the mass on its stop; the hold then alternates bit-1 and bit-0 frames, starting with bit
        1, while both integrators are held, and the loop starts with b = 0."""
        mass = self.sensor.rest(acceleration, force=-2 * self.parameters.kdelta)
        for index in range(hold_frames):
            _, mass = self.sensor.frame(mass, 1 if index % 2 == 0 else -1, acceleration)
        return State(mass, 0.0, 0.0, -1)

    def lead_in(self, state, duration, acceleration, previous=1):
        """The h7 that the transistor deck runs before its first frame: the electrodes stay in the
        majority pattern of the previous frame's bit for a time, and the integrators hold."""
        majority = self.sensor.slot_forces(previous)[SLOTS - 1]
        mass = self.sensor.hold(state.mass, majority, acceleration, duration)
        return replace(state, mass=mass)

    def run(self, acceleration, state):
        """Frames from a state, with the acceleration of each frame held over it."""
        p = self.parameters
        random = np.random.default_rng(p.seed)
        count = len(acceleration)
        noise1 = random.standard_normal(count) * p.noise1
        noise2 = random.standard_normal(count) * p.noise2
        bits, applied = np.empty(count), np.empty(count)
        position, velocity, v1s, v2s = (np.empty(count) for _ in range(4))
        states = []

        mass, q1, q2, bit = state.mass, state.q1, state.q2, state.bit
        for n in range(count):
            states.append(State(mass, q1, q2, bit))
            applied[n] = bit

            q2 = self.leak2 * q2 + p.g0 * q1 - bit * p.qref2 + noise2[n]
            q2, v2 = self._clip(q2, p.am2, p.clip2)
            decision = 1 if v2 > p.comparator_offset else -1

            sensed, mass = self.sensor.frame(mass, bit, acceleration[n])
            q1 = self.leak1 * q1 + self.sensor.position_charge(sensed) - bit * p.qref1 + noise1[n]
            q1, v1 = self._clip(q1, p.am1, p.clip1)

            bit = decision
            bits[n] = decision
            position[n], velocity[n], v1s[n], v2s[n] = mass.position, mass.velocity, v1, v2
        states.append(State(mass, q1, q2, bit))
        return Trace(bits, applied, position, velocity, v1s, v2s, states)

    @staticmethod
    def _clip(charge, pair, limit):
        """Charge and voltage of an integrator that stops at +-limit; the charge is compared first, so
        the C(V) fit is never inverted beyond the clip."""
        if charge >= pair.charge(limit):
            return pair.charge(limit), limit
        if charge <= pair.charge(-limit):
            return pair.charge(-limit), -limit
        return charge, pair.voltage(charge)
