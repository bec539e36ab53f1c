"""Design constants of the loop, from the sensor parameters that the benches read."""

import os
from dataclasses import dataclass

from tools.measure import spice_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SENSOR_PARAMS = os.path.join(ROOT, "benches", "sensor_params.spice")

FRAME = 4e-6
AM1_UNITS, AO_UNITS, CREF1_UNITS = 56, 7, 4
AM2_UNITS, CREF2_UNITS = 12, 1

# the mass node switched each frame: the sensor's two gaps and the bench's 0.5 pF pad
MASS_PAD = 0.5e-12


@dataclass
class Design:
    calpha: float
    kdelta: float
    omega0: float
    damping: float
    vforce: float
    vcmi: float
    vcmo: float
    cref: float

    @property
    def ratio(self):
        """R = Calpha Kdelta / Cref, the mechanical loop's gain."""
        return self.calpha * self.kdelta / self.cref

    @property
    def full_scale(self):
        """Acceleration of a bitstream mean of 1, a_FS = (1 + R) Cref / Calpha, in units of position."""
        return (1 + self.ratio) * self.cref / self.calpha

    @property
    def bias(self):
        """Gate to channel of Am1, Ao and Am2 at rest."""
        return self.vcmo - self.vcmi


def design(path=SENSOR_PARAMS):
    values = spice_params(path)
    return Design(**{name: values[name] for name in Design.__dataclass_fields__})
