#!/usr/bin/env python3
"""Harmonic distortion of the TIA output from a sine transient."""
import argparse
import os
import re
import sys

import numpy as np

from wrdata import Fail, read_wrdata, report

POINTS_PER_PERIOD = 128
MIN_FUND_V = 1e-9
DEFAULT_F0 = 200e6


def short_name(name):
    """v(xdut.xcore.d3) -> d3"""
    m = re.fullmatch(r"v\((.*)\)", name)
    s = (m.group(1) if m else name).split(".")[-1]
    if not re.fullmatch(r"[a-z0-9_]+", s):
        raise Fail(f"column '{name}' gives no usable figure name")
    return s


def harmonics(t, v, f0, periods, hmax):
    """Amplitudes A_1..A_hmax of v over the last `periods` periods of f0."""
    span = periods / f0
    t_start = t[-1] - span
    if t_start < t[0] - 1e-9 * span:
        raise Fail(f"record lasts {t[-1] - t[0]:.6g} s, shorter than {periods} periods "
                   f"of {f0:.6g} Hz ({span:.6g} s)")
    # Resample exactly `periods` periods: f0 sits in bin `periods`, harmonic k in bin
    # k*periods, so no window is needed; A_k = 2 |X[k*periods]| / n
    n = periods * POINTS_PER_PERIOD
    tu = t_start + np.arange(n) * (span / n)
    vu = np.interp(tu, t, v)
    spec = np.fft.rfft(vu - vu.mean())
    amp = 2.0 * np.abs(spec) / n
    return np.array([amp[k * periods] for k in range(1, hmax + 1)])


def fundamental(option):
    """--f0 if given, else the deck's fsig as signoff passes it (SIGNOFF_FSIG), else 200 MHz."""
    if option is not None:
        return option
    text = os.environ.get("SIGNOFF_FSIG")
    if text is None:
        return DEFAULT_F0
    try:
        return float(text)
    except ValueError:
        raise Fail(f"SIGNOFF_FSIG='{text}' is not a frequency in Hz")


def measure(a):
    """The figures, from the parsed options; raises Fail on anything it cannot measure."""
    if a.file is None:
        raise Fail("no --file and SIGNOFF_DIR is not set")
    a.f0 = fundamental(a.f0)
    if not (np.isfinite(a.f0) and a.f0 > 0) or a.periods < 1:
        raise Fail("--f0 and --periods must be positive")
    if not 2 <= a.hmax < POINTS_PER_PERIOD // 2:
        raise Fail(f"--hmax must lie in 2..{POINTS_PER_PERIOD // 2 - 1}")
    names, data = read_wrdata(a.file)
    out = a.out_col.lower()
    if out not in names[1:]:
        raise Fail(f"{a.file}: no column '{a.out_col}' in {names}")
    t = data[:, 0]
    result = {}
    fund = {}
    for j, name in enumerate(names[1:], start=1):
        key = "out" if name == out else short_name(name)
        if key in fund:
            raise Fail(f"{a.file}: two columns give the figure name '{key}'")
        amp = harmonics(t, data[:, j], a.f0, a.periods, max(a.hmax, 3))
        if not amp[0] >= MIN_FUND_V:
            raise Fail(f"{a.file}: column '{name}' has no fundamental "
                       f"({amp[0]:.3g} V at {a.f0:.6g} Hz)")
        fund[key] = amp
    # THD = sqrt(A_2^2 + ... + A_hmax^2) / A_1 and HD3 = A_3 / A_1 at the output;
    # HD2 = A_2 / A_1 at every column
    amp = fund.pop("out")
    result["thd_pct"] = 100.0 * np.sqrt(np.sum(amp[1:a.hmax] ** 2)) / amp[0]
    result["hd2_out_pct"] = 100.0 * amp[1] / amp[0]
    result["hd3_out_pct"] = 100.0 * amp[2] / amp[0]
    for key, side in fund.items():
        result[f"hd2_{key}_pct"] = 100.0 * side[1] / side[0]
    result["fund_out_mvpp"] = 2.0 * amp[0] * 1e3
    return result


def main(argv=None):
    run = os.environ.get("SIGNOFF_DIR")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=os.path.join(run, "thd.txt") if run else None,
                    help="wrdata file (default $SIGNOFF_DIR/thd.txt)")
    ap.add_argument("--f0", type=float, default=None,
                    help="fundamental, Hz (default $SIGNOFF_FSIG, else 200e6)")
    ap.add_argument("--periods", type=int, default=8, help="periods analysed, at the end")
    ap.add_argument("--hmax", type=int, default=9, help="highest harmonic in the THD")
    ap.add_argument("--out-col", default="v(out)", help="output column name")
    a = ap.parse_args(argv)
    return report("thd.py", lambda: measure(a))


if __name__ == "__main__":
    sys.exit(main())
