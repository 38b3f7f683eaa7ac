#!/usr/bin/env python3
"""Vertical eye opening of the TIA output from a PRBS transient."""
import argparse
import os
import sys

import numpy as np

from wrdata import Fail, read_wrdata, report


def read_bits(path):
    """Header fields and the bit array of a tools/prbs.py bits file."""
    if not os.path.isfile(path):
        raise Fail(f"{path}: no such file")
    with open(path) as f:
        lines = [ln.strip() for ln in f if ln.strip()]
    if len(lines) != 2 or not lines[0].startswith("# prbs"):
        raise Fail(f"{path}: expected a '# prbs...' header line and one line of bits")
    head = {}
    for tok in lines[0][1:].split():
        if "=" in tok:
            k, v = tok.split("=", 1)
            try:
                head[k] = float(v)
            except ValueError:
                raise Fail(f"{path}: header field '{tok}' is not numeric")
    for k in ("ui", "t0", "periods", "length"):
        if k not in head:
            raise Fail(f"{path}: header has no '{k}='")
    if set(lines[1]) - {"0", "1"}:
        raise Fail(f"{path}: bits line holds characters other than 0 and 1")
    bits = np.frombuffer(lines[1].encode(), dtype=np.uint8) - ord("0")
    if len(bits) != int(head["periods"]) * int(head["length"]):
        raise Fail(f"{path}: {len(bits)} bits, header says "
                   f"{int(head['periods'])} x {int(head['length'])}")
    return head, bits.astype(bool)


def measure(a):
    """The figures, from the parsed options; raises Fail on anything it cannot measure."""
    if a.file is None:
        raise Fail("no --file and SIGNOFF_DIR is not set")
    if a.ui <= 0 or a.phases < 1 or a.max_latency_ui < 0 or a.period_index < 0:
        raise Fail("--ui, --phases, --max-latency-ui and --period-index out of range")
    head, bits = read_bits(a.bits)
    if abs(head["ui"] - a.ui) > 1e-9 * a.ui:
        raise Fail(f"{a.bits}: stimulus ui={head['ui']:.6g} s, evaluated with {a.ui:.6g} s")
    t0 = head["t0"] if a.t0 is None else a.t0
    n = int(head["length"])
    first, last = a.period_index * n, (a.period_index + 1) * n
    if last > len(bits):
        raise Fail(f"{a.bits}: no pattern period {a.period_index} in {len(bits)} bits")
    b = bits[first:last]
    if b.all() or not b.any():
        raise Fail(f"{a.bits}: period {a.period_index} has no ones or no zeros")

    names, data = read_wrdata(a.file)
    col = a.col.lower()
    if col not in names[1:]:
        raise Fail(f"{a.file}: no column '{a.col}' in {names}")
    t, v = data[:, 0], data[:, names.index(col)]

    steps = int(round(a.max_latency_ui * a.phases))
    d = np.arange(steps + 1) * (a.ui / a.phases)
    tk = t0 + np.arange(first, last) * a.ui
    need_lo, need_hi = tk[0], tk[-1] + d[-1]
    tol = 1e-6 * a.ui
    if need_lo < t[0] - tol or need_hi > t[-1] + tol:
        raise Fail(f"{a.file}: record {t[0]:.6g}..{t[-1]:.6g} s does not cover "
                   f"{need_lo:.6g}..{need_hi:.6g} s (period {a.period_index} "
                   f"plus {a.max_latency_ui:g} UI latency)")
    # Sample once a bit at each latency d: opening(d) = min(v | 1) - max(v | 0), best over d.
    # A '1' is the larger photocurrent, so an inverted output reads a negative opening.
    vs = np.interp(d[:, None] + tk[None, :], t, v)      # (latencies, bits)
    opening = vs[:, b].min(axis=1) - vs[:, ~b].max(axis=1)
    best = int(np.argmax(opening))

    # Swing between the means of ones and zeros at the best latency; eye_pct keeps the sign
    swing = vs[best, b].mean() - vs[best, ~b].mean()
    if abs(swing) < 1e-12:
        raise Fail(f"{a.file}: no swing between ones and zeros")
    return {
        "eye_mv": opening[best] * 1e3,
        "eye_latency_ps": d[best] * 1e12,
        "swing_mv": swing * 1e3,
        "eye_pct": 100.0 * opening[best] / abs(swing),
    }


def main(argv=None):
    run = os.environ.get("SIGNOFF_DIR")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=os.path.join(run, "prbs.txt") if run else None,
                    help="wrdata file (default $SIGNOFF_DIR/prbs.txt)")
    ap.add_argument("--bits", default="tests/cases/prbs7.bits", help="bits file of the stimulus")
    ap.add_argument("--ui", type=float, default=400e-12, help="unit interval, s")
    ap.add_argument("--t0", type=float, default=None,
                    help="start of bit 0, s (default: from the bits file)")
    ap.add_argument("--period-index", type=int, default=1, help="pattern period evaluated")
    ap.add_argument("--max-latency-ui", type=float, default=4, help="latency searched, UI")
    ap.add_argument("--phases", type=int, default=64, help="sampling phases per UI")
    ap.add_argument("--col", default="v(out)", help="output column name")
    a = ap.parse_args(argv)
    return report("eye.py", lambda: measure(a))


if __name__ == "__main__":
    sys.exit(main())
