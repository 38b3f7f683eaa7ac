"""Known answers and refusals of benches/dccrange.py."""
import numpy as np
import pytest

import helpers
from helpers import ROOT, write

DCCRANGE = ROOT / "benches" / "dccrange.py"
F0 = 200e6


def run(rundir, **kw):
    return helpers.run(DCCRANGE, rundir, **kw)


def zt(f, low, high, r0=500.0, bump_db=0.0, f_bump=1e6):
    """|Zt| of a one-pole high-pass at `low` and a one-pole low-pass at `high`, in ohm, with a
    resonant lift of exactly bump_db at f_bump (Q = 1), as a loop's bump below 10 MHz."""
    s = 1j * f
    x = s / f_bump
    k = 10 ** (bump_db / 20)
    lift = (1 + k * x + x ** 2) / (1 + x + x ** 2)
    return np.abs(r0 * (s / low) / (1 + s / low) / (1 + s / high) * lift)


def sine(amp, hd2, periods=9):
    t = np.linspace(0, periods / F0, periods * 400 + 1)
    w = 2 * np.pi * F0
    return t, 0.5 + amp * (np.sin(w * t) + hd2 * np.sin(2 * w * t + 0.4))


def grid(start=1e3):
    return np.logspace(np.log10(start), np.log10(20e9), 50 * int(np.log10(20e9 / start)) + 1)


def case(folder, lows=(100e3, 300e3), highs=(1.5e9, 1.8e9), hd2s=(0.01, 0.02), start=1e3,
         bumps=(0.0, 0.0)):
    f = grid(start)
    for point, low, high, hd2, bump in zip(("lo", "hi"), lows, highs, hd2s, bumps):
        write(folder / f"ac_{point}.txt", ["frequency", "zt_ohm"],
              [f, zt(f, low, high, bump_db=bump)])
        t, v = sine(0.08, hd2)
        write(folder / f"thd_{point}.txt", ["time", "v(out)"], [t, v])


@pytest.mark.parametrize("lows,highs,hd2s", [
    ((100e3, 300e3), (1.5e9, 1.8e9), (0.01, 0.02)),
    ((300e3, 100e3), (1.8e9, 1.5e9), (0.02, 0.01)),
])
def test_known_figures_both_orders(tmp_path, lows, highs, hd2s):
    case(tmp_path, lows, highs, hd2s)
    p, figs = run(tmp_path)
    assert p.returncode == 0, p.stderr
    for point, low, high, hd2 in zip(("lo", "hi"), lows, highs, hd2s):
        # one-pole corners are the -3 dB points, to the grid's interpolation
        assert figs[f"fl_khz_{point}"] == pytest.approx(low / 1e3, rel=0.01)
        assert figs[f"bw_ghz_{point}"] == pytest.approx(high / 1e9, rel=0.01)
        assert figs[f"zt_dbohm_{point}"] == pytest.approx(20 * np.log10(500), abs=0.01)
        assert figs[f"peak_db_{point}"] == pytest.approx(0, abs=0.01)
        assert figs[f"thd_pct_{point}"] == pytest.approx(100 * hd2, rel=0.01)


@pytest.mark.parametrize("bumps", [(0.6, 0.3), (0.3, 0.6)])
def test_peaking_counts_a_bump_below_10_mhz(tmp_path, bumps):
    print(f"dccrange.py: lifts of {bumps} dB at 1 MHz, lo and hi")
    case(tmp_path, lows=(50e3, 50e3), bumps=bumps)
    p, figs = run(tmp_path)
    assert p.returncode == 0, p.stderr
    for point, bump in zip(("lo", "hi"), bumps):
        # the lift at 1 MHz, less what the high-pass takes there and the lift left at 10 MHz
        h = 20 * np.log10(zt(np.array([1e6, 10e6]), 50e3, 1.5e9 if point == "lo" else 1.8e9,
                             bump_db=bump))
        assert figs[f"peak_db_{point}"] == pytest.approx(h[0] - h[1], abs=0.005)
        assert figs[f"peak_db_{point}"] == pytest.approx(bump, abs=0.02)
        assert figs[f"zt_dbohm_{point}"] == pytest.approx(20 * np.log10(500), abs=0.02)


def test_low_cutoff_known_answer():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import dccrange
    f = np.logspace(3, 10, 701)
    assert dccrange.low_cutoff(f, zt(f, 42e3, 2e9)) == pytest.approx(42e3, rel=0.005)
    with pytest.raises(dccrange.Fail):
        dccrange.low_cutoff(f, zt(f, 100.0, 2e9))      # corner below the sweep


def test_refuses_sweep_that_starts_too_high(tmp_path):
    case(tmp_path, start=1e6)
    p, figs = run(tmp_path)
    assert p.returncode != 0 and "too high" in p.stderr and not figs


def test_refuses_missing_and_garbled(tmp_path):
    case(tmp_path)
    (tmp_path / "thd_hi.txt").unlink()
    p, figs = run(tmp_path)
    assert p.returncode != 0 and "thd_hi.txt" in p.stderr and not figs
    case(tmp_path)
    (tmp_path / "ac_lo.txt").write_text("frequency zt_ohm\n1e3 abc\n2e3 5\n3e3 5\n")
    p, figs = run(tmp_path)
    assert p.returncode != 0 and not figs
    case(tmp_path)
    t, v = sine(0.08, 0.01)
    write(tmp_path / "thd_lo.txt", ["time", "v(outref)"], [t, v])
    p, figs = run(tmp_path)
    assert p.returncode != 0 and "columns" in p.stderr and not figs


def test_needs_a_folder(tmp_path):
    p, figs = run(tmp_path, signoff=False)
    assert p.returncode != 0 and "SIGNOFF_DIR" in p.stderr and not figs
