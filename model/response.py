"""Pole-zero fits of block responses and the band figures of their product."""
import numpy as np

from spice import Fail

F0 = 1e9               # frequency scale of a signal-path fit, Hz


class PoleZero:
    """H(s) = gain * prod(s - zeros) / prod(s - poles), s in rad/s."""

    def __init__(self, gain, zeros, poles):
        self.gain, self.zeros, self.poles = gain, np.asarray(zeros), np.asarray(poles)

    def __call__(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        h = np.full(s.shape, self.gain, dtype=complex)
        for z in self.zeros:
            h *= s - z
        for p in self.poles:
            h /= s - p
        return h

    def __mul__(self, other):
        return PoleZero(self.gain * other.gain, np.concatenate([self.zeros, other.zeros]),
                        np.concatenate([self.poles, other.poles]))


def fit(f, h, poles, zeros, scale=F0, iterations=40):
    """Sanathanan-Koerner fit of N(s)/D(s), D(0) = 1, to the samples h at f, weighted to
    relative error, with s taken in units of 2 pi scale; returns a PoleZero. The scale must lie
    near the middle of the fitted band, because the powers of s are the columns of the least
    squares and lose the band's far end to rounding otherwise."""
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    s = 1j * f / scale
    weight = 1.0 / np.abs(h)
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-h * s ** k for k in range(1, poles + 1)]
        a = np.array(columns).T * weight[:, None]
        b = h * weight
        x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]),
                                rcond=None)
        num, den = x[:zeros + 1], np.concatenate([[1.0], x[zeros + 1:]])
        weight = 1.0 / np.abs(h * np.polyval(den[::-1], s))
    w = 2 * np.pi * scale
    gain = num[-1] / den[-1] * w ** (poles - zeros)
    return PoleZero(gain, np.roots(num[::-1]) * w, np.roots(den[::-1]) * w)


def fit_block(name, f, h, orders, tolerance, scale=F0):
    """The first (poles, zeros) order whose fit is stable and within `tolerance` rms
    relative error; fails when none is."""
    tried = []
    for poles, zeros in orders:
        model = fit(f, h, poles, zeros, scale)
        error = np.sqrt(np.mean(np.abs(model(f) / h - 1) ** 2))
        tried.append(f"{poles}p{zeros}z {error:.2%}")
        if np.all(model.poles.real < 0) and error <= tolerance:
            return model, error
    raise Fail(f"{name}: no stable fit within {tolerance:.1%} ({', '.join(tried)})")


def band(f, h, f_low=10e6, f_peak=None):
    """Low-frequency value (dB of |h|), -3 dB bandwidth (Hz) and peaking (dB), as the ac
    bench measures them: the first fall below the low-frequency value less 3 dB,
    interpolated in log frequency, and the largest value from f_peak (default f_low) up to
    it, less the low-frequency value."""
    f = np.asarray(f, dtype=float)
    db = 20 * np.log10(np.abs(h))
    k0 = int(np.argmin(np.abs(f - f_low)))
    below = np.nonzero(db[k0:] < db[k0] - 3)[0]
    if len(below) == 0:
        raise Fail(f"Zt does not fall 3 dB below {db[k0]:.4g} dB by {f[-1]:.6g} Hz")
    k = k0 + below[0] - 1
    frac = (db[k0] - 3 - db[k]) / (db[k + 1] - db[k])
    bw = np.exp(np.log(f[k]) + frac * (np.log(f[k + 1]) - np.log(f[k])))
    if f_peak is None:
        kp = k0
    else:
        if f_peak < f[0] * (1 - 1e-6) or f_peak > f[k0]:
            raise Fail(f"peaking from {f_peak:.6g} Hz is outside {f[0]:.6g} to {f[k0]:.6g} Hz")
        kp = int(np.argmin(np.abs(f - f_peak)))
    peak = db[kp:k + 1].max() - db[k0]
    return db[k0], bw, peak


def low_edge(f, h, f_ref):
    """dB of |h|, the index of f_ref, and the index of the first point more than 3 dB below
    h(f_ref) going down from f_ref. Fails when no point is, since then the sweep holds no low
    cut-off."""
    db = 20 * np.log10(np.abs(h))
    k0 = int(np.argmin(np.abs(np.asarray(f, dtype=float) - f_ref)))
    below = np.nonzero(db[:k0 + 1][::-1] < db[k0] - 3)[0]
    if len(below) == 0:
        raise Fail(f"Zt does not fall 3 dB below {db[k0]:.4g} dB by {f[0]:.6g} Hz")
    return db, k0, k0 - below[0]


def flatness(f, h, f_ref=10e6):
    """Largest |h| from the low cut-off up to f_ref over |h(f_ref)|, in dB, as the dccloop bench
    measures it: the walk goes down from f_ref and stops before the first point more than 3 dB
    below h(f_ref)."""
    db, k0, k = low_edge(f, h, f_ref)
    return db[k + 1:k0 + 1].max() - db[k0]
