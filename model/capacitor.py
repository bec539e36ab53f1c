"""Differential pair of gate capacitors with the C(V) fitted from ngspice."""

from numpy.polynomial import Polynomial


def horner(coefficients, x):
    """Polynomial value from coefficients lowest order first; plain floats, because the loop calls
    it several times a frame and numpy's per-call cost dominates there."""
    value = 0.0
    for coefficient in reversed(coefficients):
        value = value * x + coefficient
    return value


class CapacitorPair:
    """Two equal arrays biased at `bias` gate to channel; a differential voltage vd puts
    bias + vd/2 on one and bias - vd/2 on the other, so the even-order part of C(V) cancels.

    capacitance is C(V) of one array in farads, a numpy Polynomial in volts."""

    def __init__(self, capacitance, bias, linear=False):
        self.bias = bias
        if linear:
            capacitance = Polynomial([capacitance(bias)])
        self.capacitance = capacitance
        self.c = [float(value) for value in capacitance.coef]
        self.q = [float(value) for value in capacitance.integ(lbnd=bias).coef]
        self.at_bias = horner(self.c, bias)

    def linear(self):
        return CapacitorPair(self.capacitance, self.bias, linear=True)

    def charge(self, vd):
        """Differential charge Q(bias + vd/2) - Q(bias - vd/2), Q the integral of C(V) from the bias."""
        return horner(self.q, self.bias + vd / 2) - horner(self.q, self.bias - vd / 2)

    def slope(self, vd):
        return (horner(self.c, self.bias + vd / 2) + horner(self.c, self.bias - vd / 2)) / 2

    def voltage(self, charge, tolerance=1e-9, iterations=20):
        """Differential voltage that holds the charge, by Newton's method from the linear guess."""
        vd = charge / self.at_bias
        for _ in range(iterations):
            step = (self.charge(vd) - charge) / self.slope(vd)
            vd -= step
            if abs(step) < tolerance:
                return vd
        raise ArithmeticError(f"no voltage found for {charge:g} C")
