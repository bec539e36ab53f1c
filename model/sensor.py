"""Proof mass mechanics and the position charge of the differential capacitor."""

import math
from dataclasses import dataclass

import numpy as np

SLOTS = 4
MINORITY_SLOT = 2
STOP = 0.9


@dataclass
class Mass:
    position: float
    velocity: float


class Sensor:
    """p'' + 2 zeta w0 p' + w0^2 p = w0^2 (f - a), solved exactly over each slot with the force held.

    p is the normalised position (positive towards e1), a the acceleration in units of position
    (positive towards e3) and f the electrostatic force in the same units."""

    def __init__(self, omega0, damping, kdelta, calpha, vforce, slot):
        self.omega0 = omega0
        self.kdelta = kdelta
        self.calpha = calpha
        self.vforce = vforce
        self.slot = slot

        # overdamped poles s1 (slow) and s2 (fast), and the state transition over one slot by
        # Sylvester's formula, exp(A t) = (s1 e^{s2 t} - s2 e^{s1 t}) I / (s1 - s2) + (e^{s1 t} - e^{s2 t}) A / (s1 - s2)
        root = math.sqrt(damping**2 - 1)
        self.poles = (-omega0 * (damping - root), -omega0 * (damping + root))
        self.system = np.array([[0.0, 1.0], [-omega0**2, -2 * damping * omega0]])
        self.transition = self._transition(slot)
        self.slot_step = self.transition.tolist()

    def slot_forces(self, bit):
        """Force in each slot of a frame: the majority slots pull towards e1 for bit 1 (2 Kdelta, so
        the frame's mean is Kdelta), the minority slot pulls the other way."""
        majority = 2 * self.kdelta * (1 if bit > 0 else -1)
        return [-majority if index == MINORITY_SLOT else majority for index in range(SLOTS)]

    def hold(self, mass, force, acceleration, duration=None):
        """Mass state after a time with the force held; the equilibrium position is f - a."""
        if duration is None:
            transition = self.slot_step
        else:
            transition = self._transition(duration).tolist()
        rest = force - acceleration
        (pp, pv), (vp, vv) = transition
        offset = mass.position - rest
        position = rest + pp * offset + pv * mass.velocity
        velocity = vp * offset + vv * mass.velocity

        # end stop, inelastic
        if abs(position) > STOP:
            position = math.copysign(STOP, position)
            velocity = 0.0 if velocity * position > 0 else velocity
        return Mass(position, velocity)

    def _transition(self, duration):
        s1, s2 = self.poles
        e1, e2 = math.exp(s1 * duration), math.exp(s2 * duration)
        return ((s1 * e2 - s2 * e1) * np.eye(2) + (e1 - e2) * self.system) / (s1 - s2)

    def frame(self, mass, bit, acceleration):
        """One frame with the electrode pattern of the bit: the mass state at the two sensing
        edges (starts of h4 and h6, the minority slot's edges) and at the frame's end."""
        sensed = []
        for index, force in enumerate(self.slot_forces(bit)):
            if index in (MINORITY_SLOT, MINORITY_SLOT + 1):
                sensed.append(mass.position)
            mass = self.hold(mass, force, acceleration)
        return sensed, mass

    def position_charge(self, sensed):
        """Differential charge of the two sensing edges, x Qref = -2 Calpha p VF with p taken at each edge."""
        return -self.calpha * self.vforce * sum(sensed)

    def rest(self, acceleration, force=0.0):
        return Mass(max(-STOP, min(STOP, force - acceleration)), 0.0)
