"""Input-referred noise: the blocks' output noise over the gain before them, as flicker, white
and f^2 terms."""
import numpy as np
from scipy.optimize import nnls

from spice import Fail


def own_density(table, prefixes):
    """Output noise density (V^2/Hz) of the devices under the given instance prefixes, from a
    noise1 table of per-device densities (V/rtHz): onoise.m.<path> for transistors,
    onoise_r.<path> for resistors. A device's parts (its name with a further .part or _part)
    are left out, since its total holds them."""
    names = [n for n in table if n.startswith(("onoise.", "onoise_")) and n != "onoise_spectrum"]
    totals = set(names) - {n for n in names for m in names
                           if n != m and n.startswith((m + ".", m + "_"))}
    devices = [n for n in sorted(totals)
               if n[len("onoise."):].split(".", 1)[-1].startswith(tuple(prefixes))]
    if not devices:
        raise Fail(f"no noise of {', '.join(prefixes)} in the noise table")
    return sum(np.abs(table[n]) ** 2 for n in devices)


def fit_density(f, density):
    """Non-negative terms of density = flicker / f + white + f2 * f^2, weighted to relative
    error, as (flicker, white, f2)."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if np.any(density <= 0) or np.any(f <= 0):
        raise Fail("noise density or frequency not positive")
    a = np.array([1 / f, np.ones_like(f), f ** 2]).T / density[:, None]
    terms, _ = nnls(a, np.ones_like(f))
    if not terms.any():
        raise Fail("noise density fit is zero")
    return tuple(terms)


def density(terms, f):
    """The fitted density at f."""
    flicker, white, f2 = terms
    return flicker / f + white + f2 * f ** 2


def rms(terms, f_low, f_high):
    """Square root of the fitted density's integral from f_low to f_high."""
    flicker, white, f2 = terms
    return np.sqrt(flicker * np.log(f_high / f_low) + white * (f_high - f_low)
                   + f2 * (f_high ** 3 - f_low ** 3) / 3)


def samples(density, fs, n, seed):
    """n seeded samples at rate fs of a periodic noise with one-sided density(f) (V^2/Hz)
    over the rfft grid above DC: white unit samples shaped in frequency."""
    rng = np.random.default_rng(seed)
    spectrum = np.fft.rfft(rng.standard_normal(n))
    f = np.fft.rfftfreq(n, 1 / fs)
    scale = np.zeros_like(f)
    scale[1:] = np.sqrt(density(f[1:]) * fs / 2)
    return np.fft.irfft(spectrum * scale, n)
