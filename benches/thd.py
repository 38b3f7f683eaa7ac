#!/usr/bin/env python3
"""Harmonic distortion of the TIA output from an ngspice transient.

The deck writes $SIGNOFF_DIR/thd.txt with wr_singlescale, wr_vecnames and
numdgt=9 after linearize: one header line of vector names starting with
`time`, then rows of floats.

Over exactly the last `periods` periods of f0 the record is resampled to
periods*128 uniform points, the mean removed and transformed. The fundamental
sits in bin `periods`, harmonic k in bin k*periods, so no window is needed:

    A_k  = 2 |X[k*periods]| / n
    THD  = sqrt(A_2^2 + ... + A_hmax^2) / A_1
    HD2  = A_2 / A_1                      (for the output and each other column)

Prints thd_pct, hd2_out_pct, hd2_<node>_pct for every other column and
fund_out_mvpp = 2 A_1 of the output in mV. Anything it cannot measure exits
non-zero with the reason on stderr.
"""
import argparse
import os
import re
import sys

import numpy as np

POINTS_PER_PERIOD = 128
MIN_FUND_V = 1e-9


class Fail(Exception):
    pass


def read_wrdata(path):
    """Header names and an (rows, columns) array from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise Fail(f"{path}: no such file")
    with open(path) as f:
        lines = [ln.split() for ln in f]
    lines = [ln for ln in lines if ln]
    if not lines:
        raise Fail(f"{path}: empty file")
    names = [n.lower() for n in lines[0]]
    if names[0] != "time":
        raise Fail(f"{path}: header must start with 'time', got '{lines[0][0]}'"
                   " (wr_vecnames and wr_singlescale set?)")
    if len(names) < 2:
        raise Fail(f"{path}: fewer than 2 columns")
    if len(set(names)) != len(names):
        raise Fail(f"{path}: repeated column names in header {lines[0]}")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        if len(ln) != len(names):
            raise Fail(f"{path}: line {i} has {len(ln)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in ln])
        except ValueError:
            raise Fail(f"{path}: line {i} is not numeric: {' '.join(ln)}")
    if len(rows) < 2:
        raise Fail(f"{path}: fewer than 2 data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise Fail(f"{path}: NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise Fail(f"{path}: time does not increase strictly")
    return names, data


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
    n = periods * POINTS_PER_PERIOD
    tu = t_start + np.arange(n) * (span / n)
    vu = np.interp(tu, t, v)
    spec = np.fft.rfft(vu - vu.mean())
    amp = 2.0 * np.abs(spec) / n
    return np.array([amp[k * periods] for k in range(1, hmax + 1)])


def main(argv=None):
    run = os.environ.get("SIGNOFF_DIR")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=os.path.join(run, "thd.txt") if run else None,
                    help="wrdata file (default $SIGNOFF_DIR/thd.txt)")
    ap.add_argument("--f0", type=float, default=200e6, help="fundamental, Hz")
    ap.add_argument("--periods", type=int, default=8, help="periods analysed, at the end")
    ap.add_argument("--hmax", type=int, default=9, help="highest harmonic in the THD")
    ap.add_argument("--out-col", default="v(out)", help="output column name")
    a = ap.parse_args(argv)
    try:
        if a.file is None:
            raise Fail("no --file and SIGNOFF_DIR is not set")
        if a.f0 <= 0 or a.periods < 1:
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
            amp = harmonics(t, data[:, j], a.f0, a.periods, a.hmax)
            if not amp[0] >= MIN_FUND_V:
                raise Fail(f"{a.file}: column '{name}' has no fundamental "
                           f"({amp[0]:.3g} V at {a.f0:.6g} Hz)")
            fund[key] = amp
        amp = fund.pop("out")
        result["thd_pct"] = 100.0 * np.sqrt(np.sum(amp[1:] ** 2)) / amp[0]
        result["hd2_out_pct"] = 100.0 * amp[1] / amp[0]
        for key, side in fund.items():
            result[f"hd2_{key}_pct"] = 100.0 * side[1] / side[0]
        result["fund_out_mvpp"] = 2.0 * amp[0] * 1e3
        for k, v in result.items():
            if not np.isfinite(v):
                raise Fail(f"{k} is not finite")
    except Fail as e:
        print(f"thd.py: {e}", file=sys.stderr)
        return 1
    for k, v in result.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
