"""PRBS eye of the model: the linear response, the compression and the noise."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from prbs import prbs  # noqa: E402

from noise import samples  # noqa: E402
from spice import Fail  # noqa: E402


def photocurrent(bits, ui, per_ui, low, high, edge_10_90):
    """Periodic photocurrent of the bits with linear edges (10-90 % in edge_10_90)."""
    level = np.where(np.repeat(bits, per_ui), high, low).astype(float)
    ramp = max(int(round(edge_10_90 / 0.8 / (ui / per_ui))), 1)
    kernel = np.ones(ramp) / ramp
    spectrum = np.fft.rfft(level) * np.fft.rfft(np.concatenate([kernel, np.zeros(len(level) - ramp)]))
    return np.roll(np.fft.irfft(spectrum, len(level)), -(ramp // 2))


def opening(v, bits, per_ui, max_latency_ui=4):
    """Best vertical opening over sampling delays up to max_latency_ui after each bit's start,
    with the swing between the means of ones and zeros at that delay and the delay in samples;
    a 1 is the larger photocurrent. The record is one period of a periodic pattern."""
    bits = np.asarray(bits, dtype=bool)
    if bits.all() or not bits.any():
        raise Fail("pattern has no ones or no zeros")
    v = np.asarray(v)
    if len(v) != len(bits) * per_ui:
        raise Fail(f"{len(v)} samples for {len(bits)} bits of {per_ui} samples")
    starts = np.arange(len(bits)) * per_ui
    best = None
    for delay in range(max_latency_ui * per_ui + 1):
        s = v[(starts + delay) % len(v)]
        gap = s[bits].min() - s[~bits].max()
        if best is None or gap > best[0]:
            best = (gap, s[bits].mean() - s[~bits].mean(), delay)
    return best


def pattern_eye(bits, response, reference, polynomial, noise_density, ui=400e-12, per_ui=32,
                low=2.5e-6, high=317.5e-6, edge_10_90=60e-12, seed=15):
    """Eye opening (V), swing (V) and delay (samples) of the periodic pattern `bits` through
    response (V/A, a callable of f) over reference (V/A) and followed by polynomial (V from A
    about the mean), plus the output noise of the input density noise_density(f) (A^2/Hz)
    through response."""
    current = photocurrent(bits, ui, per_ui, low, high, edge_10_90)
    n, fs = len(current), per_ui / ui
    f = np.fft.rfftfreq(n, 1 / fs)

    # Filter the current about its mean, then compress it.
    shape = response(f) / reference
    linear = np.fft.irfft(np.fft.rfft(current - current.mean()) * shape, n)
    v = polynomial(linear)

    # Add the output noise.
    v = v + samples(lambda x: noise_density(x) * np.abs(response(x)) ** 2, fs, n, seed)
    return opening(v, bits, per_ui)


def prbs_eye(response, polynomial, noise_density, order=15, **options):
    """The eye of the periodic PRBS through response normalised to its DC gain."""
    bits = np.array(prbs(order, 2 ** order - 1), dtype=bool)
    reference = response(np.zeros(1))[0].real
    return pattern_eye(bits, response, reference, polynomial, noise_density, **options)


def with_runs(bits, run):
    """The pattern with a run of `run` ones and a run of `run` zeros inserted where a 0 meets a
    1, so that each run is exactly `run` bits long."""
    bits = np.asarray(bits, dtype=bool)
    k = next(i for i in range(1, len(bits)) if bits[i] and not bits[i - 1])
    return np.concatenate([bits[:k], np.ones(run, dtype=bool), np.zeros(run, dtype=bool),
                           bits[k:]])


def runs_eye(response, reference, polynomial, noise_density, run=31, order=15, **options):
    """The eye of the periodic PRBS with runs of `run` ones and zeros through response over
    reference. The pattern's period (13 us for PRBS15) puts its lowest tones near a loop's
    low cut-off, which a short periodic pattern would skip."""
    bits = with_runs(prbs(order, 2 ** order - 1), run)
    return pattern_eye(bits, response, reference, polynomial, noise_density, **options)
