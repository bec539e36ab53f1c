"""Noise of the loop as charge a frame at each integrator's input. ngspice's transient devices are
silent, so every figure here is an estimate: kT/C of each switched capacitor, and each OTA's in-band
input noise from .noise times the capacitance on its summing nodes."""

import math

BOLTZMANN = 1.380649e-23

# a 1 kHz band at 250 kHz: white noise a frame puts 1/125 of its power in band
OVERSAMPLING = 125


def ktc(capacitance, temperature_c, events=1):
    """Charge variance of `events` independent samplings of a capacitor, C^2."""
    return events * BOLTZMANN * (temperature_c + 273.15) * capacitance


def ota_charge(inband_volts, capacitance):
    """Variance a frame of a white sequence with the OTA's in-band charge, v C, in its band."""
    return (inband_volts * capacitance) ** 2 * OVERSAMPLING


def first_input(temperature_c, mass, cref1, input_capacitance, ota1_volts):
    """Variances at the first integrator: the mass node sampled at the end of h2 and left at the end
    of h4, each half of Cref1 preset once a frame, and OTA1."""
    parts = {
        "mass": ktc(mass, temperature_c, events=2),
        "cref1": ktc(cref1, temperature_c, events=2),
        "ota1": ota_charge(ota1_volts, input_capacitance),
    }
    return parts


def second_input(temperature_c, ao, cref2, input_capacitance, ota2_volts):
    """Variances at the second integrator: each half of Ao and Cref2 sampled once a frame, and OTA2."""
    parts = {
        "ao": ktc(ao, temperature_c, events=2),
        "cref2": ktc(cref2, temperature_c, events=2),
        "ota2": ota_charge(ota2_volts, input_capacitance),
    }
    return parts


def inband_dbfs(variance, qref):
    """In-band power of a white charge sequence against a full-scale sine (amplitude Qref), dBFS."""
    return 10 * math.log10(variance / qref**2 / OVERSAMPLING / 0.5)
