"""Known answers and refusals of benches/dccmode.py."""
import numpy as np
import pytest

import helpers
from helpers import ROOT, write

DCCMODE = ROOT / "benches" / "dccmode.py"
STEP = 20e-9
COLUMNS = ["time", "v(out)", "v(outref)", "v(den)", "v(avg)"]


def record(tau, kick, level=0.5, large_latch=False, short=False):
    """A dccmode record: dcc_en low from 5 to 65 us, then steps of the average (v(avg) in mA)
    every 60 us. After each event out jumps by kick[name] and relaxes to `level` with time
    constant tau[name]; a latched large fall stays 0.3 V low."""
    t = np.arange(0, (305e-6 if short else 365e-6) + STEP / 2, STEP)
    den = np.where((t > 5e-6) & (t <= 65e-6), 0.0, 1.8)
    avg = np.full_like(t, 0.16)
    steps = [(125e-6, 0.025), (185e-6, 1.0), (245e-6, 0.75)]
    if not short:
        steps.append((305e-6, 0.025))
    for t0, value in steps:
        ramp = (t >= t0) & (t < t0 + 100e-9)
        avg[ramp] = avg[np.searchsorted(t, t0) - 1] + (value - avg[np.searchsorted(t, t0) - 1]) * (
            (t[ramp] - t0) / 100e-9)
        avg[t >= t0 + 100e-9] = value
    out = np.full_like(t, level)
    names = [(5e-6, "mode_off"), (65e-6, "mode_on"), (125e-6, "fall1"), (185e-6, "rise1"),
             (245e-6, "fall2")] + ([] if short else [(305e-6, "large_fall1")])
    for t0, name in names:
        after = t > t0
        out[after] = level + kick[name] * np.exp(-(t[after] - t0) / tau[name])
    if large_latch:
        out[t > 305e-6] = level - 0.3
    ref = np.full_like(t, level - 0.002)
    return t, out, ref, den, avg


def settle(tau, kick, level=0.5, span=60e-6):
    """Time for level + kick * exp(-t/tau) to come within 1% of its final value, the mean over
    the last 5 us of a segment of `span`."""
    final = level + kick * tau / 5e-6 * (np.exp(-(span - 5e-6) / tau) - np.exp(-span / tau))
    gap = final - level + np.sign(kick) * 0.01 * abs(final)
    return tau * np.log(kick / gap) if kick / gap > 1 else 0.0


TAU = {"mode_off": 0.2e-6, "mode_on": 3e-6, "fall1": 4e-6, "rise1": 6e-6, "fall2": 5e-6,
       "large_fall1": 9e-6}
KICK = {"mode_off": 0.01, "mode_on": -0.02, "fall1": -0.1, "rise1": 0.45, "fall2": -0.2,
        "large_fall1": -0.45}


def test_known_settling_and_range(tmp_path):
    write(tmp_path / "dccmode.txt", COLUMNS, list(record(TAU, KICK)))
    p, figs = helpers.run(DCCMODE, tmp_path)
    assert p.returncode == 0, p.stderr
    for name in TAU:
        assert figs[f"settle_us_{name}"] == pytest.approx(settle(TAU[name], KICK[name]) * 1e6,
                                                          abs=0.05)
    assert figs["settle_us"] == pytest.approx(settle(TAU["rise1"], KICK["rise1"]) * 1e6, abs=0.05)
    # the first sample after each event is one step into the relaxation
    first = {name: 0.5 + KICK[name] * np.exp(-STEP / TAU[name]) for name in TAU}
    assert figs["out_max_v"] == pytest.approx(first["rise1"], abs=1e-5)
    assert figs["out_min_v"] == pytest.approx(first["fall2"], abs=1e-5)   # large fall left out
    assert figs["out_min_v_large_fall1"] == pytest.approx(first["large_fall1"], abs=1e-5)
    assert figs["recovery_us"] == pytest.approx(settle(9e-6, -0.45) * 1e6, abs=0.05)
    # out less outref over the last 5 us, where the large fall has not quite relaxed
    tail = KICK["large_fall1"] * TAU["large_fall1"] / 5e-6 * (
        np.exp(-55e-6 / TAU["large_fall1"]) - np.exp(-60e-6 / TAU["large_fall1"]))
    assert figs["recovery_offset_mv"] == pytest.approx(2.0 + 1e3 * tail, abs=0.01)


def test_worst_in_either_order(tmp_path):
    tau = dict(TAU, rise1=1e-6, fall1=8e-6)
    write(tmp_path / "dccmode.txt", COLUMNS, list(record(tau, KICK)))
    p, figs = helpers.run(DCCMODE, tmp_path)
    assert p.returncode == 0, p.stderr
    assert figs["settle_us"] == pytest.approx(settle(8e-6, -0.1) * 1e6, abs=0.05)


def test_latch_shows(tmp_path):
    write(tmp_path / "dccmode.txt", COLUMNS, list(record(TAU, KICK, large_latch=True)))
    p, figs = helpers.run(DCCMODE, tmp_path)
    assert p.returncode == 0, p.stderr
    assert figs["recovery_offset_mv"] == pytest.approx(-298, abs=0.5)


def test_refuses(tmp_path):
    write(tmp_path / "dccmode.txt", COLUMNS, list(record(TAU, KICK, short=True)))
    p, figs = helpers.run(DCCMODE, tmp_path)
    assert p.returncode != 0 and "large fall" in p.stderr and not figs
    t, out, ref, den, avg = record(TAU, KICK)
    write(tmp_path / "dccmode.txt", COLUMNS, [t, out, ref, np.full_like(t, 1.8), avg])
    p, figs = helpers.run(DCCMODE, tmp_path)
    assert p.returncode != 0 and "mode" in p.stderr and not figs
    write(tmp_path / "dccmode.txt", ["time", "v(out)", "v(den)", "v(avg)"], [t, out, den, avg])
    p, figs = helpers.run(DCCMODE, tmp_path)
    assert p.returncode != 0 and "columns" in p.stderr and not figs
    p, figs = helpers.run(DCCMODE, tmp_path, signoff=False)
    assert p.returncode != 0 and not figs
