#!/usr/bin/env python3
"""Transimpedance, low cut-off and THD at the ends of the cancellation range."""
import argparse
import os
import sys

import numpy as np

from thd import harmonics
from wrdata import Fail, read_wrdata, report

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import response  # noqa: E402
from spice import Fail as ModelFail  # noqa: E402

POINTS = ("lo", "hi")
F_REF = 10e6            # Zt is read at 10 MHz, as in the ac bench
F_PEAK = 100e3          # peaking is read from here up, as in the ac bench
F0 = 200e6              # THD drive
PERIODS = 8
HMAX = 9


def low_cutoff(f, zt, f_ref=F_REF):
    """Low -3 dB frequency of Zt: the first fall below Zt(f_ref) less 3 dB going down from
    f_ref, interpolated in log frequency."""
    f = np.asarray(f, dtype=float)
    try:
        db, k0, k = response.low_edge(f, zt, f_ref)
    except ModelFail as e:
        raise Fail(str(e))
    frac = (db[k0] - 3 - db[k]) / (db[k + 1] - db[k])
    return float(np.exp(np.log(f[k]) + frac * (np.log(f[k + 1]) - np.log(f[k]))))


def thd(t, v):
    """THD in % of the last PERIODS periods of the F0 drive, harmonics 2 to HMAX."""
    amp = harmonics(t, v, F0, PERIODS, HMAX)
    if not amp[0] > 1e-9:
        raise Fail(f"no fundamental at {F0:.6g} Hz")
    return 100.0 * np.sqrt(np.sum(amp[1:] ** 2)) / amp[0]


def measure(folder):
    result = {}
    for point in POINTS:
        names, data = read_wrdata(os.path.join(folder, f"ac_{point}.txt"), scale="frequency")
        if names[1:] != ["zt_ohm"]:
            raise Fail(f"ac_{point}.txt: columns {names}, expected frequency zt_ohm")
        f, zt = data[:, 0], data[:, 1]
        if f[0] > F_REF / 100:
            raise Fail(f"ac_{point}.txt starts at {f[0]:.6g} Hz, too high for the low cut-off")
        try:
            zt_db, bw, peak = response.band(f, zt, F_REF, F_PEAK)
        except ModelFail as e:
            raise Fail(f"ac_{point}.txt: {e}")
        result[f"zt_dbohm_{point}"] = zt_db
        result[f"bw_ghz_{point}"] = bw / 1e9
        result[f"peak_db_{point}"] = peak
        result[f"fl_khz_{point}"] = low_cutoff(f, zt) / 1e3

        names, data = read_wrdata(os.path.join(folder, f"thd_{point}.txt"))
        if names[1:] != ["v(out)"]:
            raise Fail(f"thd_{point}.txt: columns {names}, expected time v(out)")
        result[f"thd_pct_{point}"] = thd(data[:, 0], data[:, 1])
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                    help="the run's folder (default $SIGNOFF_DIR)")
    a = ap.parse_args(argv)
    if a.dir is None:
        print("dccrange.py: no --dir and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return report("dccrange.py", lambda: measure(a.dir))


if __name__ == "__main__":
    sys.exit(main())
