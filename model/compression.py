"""Third-order compression polynomials of the blocks and the harmonic distortion of their chain."""
import numpy as np
from numpy.polynomial import Polynomial

from spice import Fail


def fit_cubic(x, y, x0, y0):
    """Cubic through the operating point (x0, y0): y - y0 = a1 u + a2 u^2 + a3 u^3, u = x - x0."""
    u, v = np.asarray(x) - x0, np.asarray(y) - y0
    a = np.array([u, u ** 2, u ** 3]).T
    coef, *_ = np.linalg.lstsq(a, v, rcond=None)
    if coef[0] == 0 or not np.all(np.isfinite(coef)):
        raise Fail("DC transfer has no gain")
    return Polynomial([0.0, *coef])


def chain(polynomials):
    """The composition of the blocks' polynomials, first block innermost."""
    total = Polynomial([0.0, 1.0])
    for p in polynomials:
        total = p(total)
    return total


def thd(p, amplitude, harmonics=9, points=256):
    """THD (ratio) at the output of p for an input amplitude * cos(theta)."""
    theta = 2 * np.pi * np.arange(points) / points
    y = np.fft.rfft(p(amplitude * np.cos(theta))) / points
    fundamental = abs(y[1])
    if fundamental == 0:
        raise Fail("no fundamental")
    return np.sqrt(np.sum(np.abs(y[2:harmonics + 1]) ** 2)) / fundamental
