#!/usr/bin/env python3
"""Settling and output range of the cancellation loop after mode changes and average steps."""
import argparse
import os
import sys

import numpy as np

from wrdata import Fail, read_wrdata, report

AMPS_PER_VOLT = 1e-3     # v(avg) is the average photocurrent at 1 mA per volt
SMALL_STEP = 0.25e-3     # a fall up to this is held inside the output range
BAND = 0.01              # settled: within 1% of the segment's final level
FINAL = 5e-6             # the final level is the mean over the segment's last 5 us
COLUMNS = ["v(out)", "v(outref)", "v(den)", "v(avg)"]


def events(t, den, avg):
    """(time, name, kind) of each mode change (den through half its swing) and each step of
    the average (a run of samples where v(avg) moves), in time order. Kinds: mode, rise, fall
    (up to SMALL_STEP) and large_fall."""
    found = []
    mid = (den.max() + den.min()) / 2
    if den.max() - den.min() < 0.5:
        raise Fail("v(den) never changes mode")
    high = den > mid
    for k in np.flatnonzero(high[1:] != high[:-1]):
        found.append((t[k], "mode_on" if high[k + 1] else "mode_off", "mode"))

    moving = np.abs(np.diff(avg)) > 1e-9
    counts = {"rise": 0, "fall": 0, "large_fall": 0}
    k = 0
    while k < len(moving):
        if not moving[k]:
            k += 1
            continue
        j = k
        while j < len(moving) and moving[j]:
            j += 1
        step = (avg[j] - avg[k]) * AMPS_PER_VOLT
        kind = "rise" if step > 0 else "fall" if -step <= SMALL_STEP * 1.001 else "large_fall"
        counts[kind] += 1
        found.append((t[k], f"{kind}{counts[kind]}", kind))
        k = j
    if not any(kind == "large_fall" for _, _, kind in found):
        raise Fail("no large fall of the average in the record")
    return sorted(found)


def segment(t, out, ref, t0, t1):
    """Settling time after t0, the range of out and the final offset, over [t0, t1)."""
    inside = (t >= t0) & (t < t1)
    tail = inside & (t >= t1 - FINAL)
    if t1 - t0 < 2 * FINAL or tail.sum() < 2:
        raise Fail(f"segment {t0:.6g}..{t1:.6g} s is too short to settle")
    final = out[tail].mean()
    away = np.flatnonzero(np.abs(out[inside] - final) > BAND * abs(final))
    settle = t[inside][away[-1]] - t0 if len(away) else 0.0
    offset = (out[tail] - ref[tail]).mean()
    return settle, out[inside].min(), out[inside].max(), offset


def measure(path):
    names, data = read_wrdata(path)
    if names[1:] != COLUMNS:
        raise Fail(f"{path}: columns {names}, expected time {' '.join(COLUMNS)}")
    t, out, ref, den, avg = data.T
    marks = events(t, den, avg)
    result, held, large = {}, [], []
    for i, (t0, name, kind) in enumerate(marks):
        t1 = marks[i + 1][0] if i + 1 < len(marks) else t[-1]
        settle, low, high, offset = segment(t, out, ref, t0, t1)
        result[f"settle_us_{name}"] = settle * 1e6
        result[f"out_min_v_{name}"] = low
        result[f"out_max_v_{name}"] = high
        result[f"offset_mv_{name}"] = offset * 1e3
        (large if kind == "large_fall" else held).append((settle, low, high, offset))

    # Worst over the held events; the large falls only have to recover, without latching
    result["settle_us"] = max(s for s, _, _, _ in held) * 1e6
    result["out_min_v"] = min(lo for _, lo, _, _ in held)
    result["out_max_v"] = max(hi for _, _, hi, _ in held)
    result["recovery_us"] = max(s for s, _, _, _ in large) * 1e6
    result["recovery_offset_mv"] = max((o for _, _, _, o in large), key=abs) * 1e3
    return result


def main(argv=None):
    run = os.environ.get("SIGNOFF_DIR")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=os.path.join(run, "dccmode.txt") if run else None,
                    help="wrdata file (default $SIGNOFF_DIR/dccmode.txt)")
    a = ap.parse_args(argv)
    if a.file is None:
        print("dccmode.py: no --file and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return report("dccmode.py", lambda: measure(a.file))


if __name__ == "__main__":
    sys.exit(main())
