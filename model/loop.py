"""The cancellation loop: T(s) = H_int(s) Gm_c Zt(s) and the closed loop Zt(s) / (1 + T(s))."""
import os
import sys

import numpy as np

import response
from blocks import BIAS
from spice import Fail, read_table, read_values, run

sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import dccrange  # noqa: E402

# Average photocurrents of the loop's figures, named as the dccloop bench names them; the low
# cut-off is read at the ends of the range (lo, hi), as the dccrange bench reads it.
POINTS = {"25u": 25e-6, "160u": 160e-6, "1m": 1e-3}
ENDS = {"25u": "lo", "1m": "hi"}

# The loop's band: H_int and the signal path are fitted about the loop's crossover (~100 kHz),
# on the scale of MHz, not the signal path's GHz: on 1 GHz the powers of s from 1 kHz up round
# away and no order fits.
BAND = (1e3, 20e6)
SCALE = 1e6
INT_ORDERS = [(1, 0), (2, 0), (3, 0), (3, 1), (4, 1), (4, 2), (5, 2), (5, 3), (6, 3), (6, 4)]

# Each block of the signal path is fitted again on the loop's band, tightly. The CG and
# follower runs gain ~1.7% more at 1 kHz than at 10 MHz, where the filtered bias nodes (vcg,
# vbn, vbs) follow the signal, and the GHz fits from 1 MHz up leave that out; at tt it moved
# the flatness by ~0.04 dB.
ZT_ORDERS = [(1, 0), (1, 1), (2, 1), (2, 2), (3, 2), (3, 3), (4, 3), (4, 4), (5, 4)]
ZT_TOLERANCE = 1e-4

F_FLAT = 10e6           # upper end of the flatness, as in the dccloop bench


class Loop:
    """The loop at one average photocurrent. Mc sinks Gm_c vc from in, where the photocurrent
    enters, and vc = H_int out, so out = Zt (i - Gm_c H_int out)."""

    def __init__(self, zt, h_int, gm_c):
        self.zt, self.h_int, self.gm_c = zt, h_int, gm_c

    def gain(self, f):
        """T = H_int Gm_c Zt."""
        return self.h_int(f) * self.gm_c * self.zt(f)

    def __call__(self, f):
        """Zt / (1 + T)."""
        return self.zt(f) / (1 + self.gain(f))


def deck(header, netlist, settled):
    """Deck of tia_dcc with the loop running: in held at its settled level by vin, out driven
    at its settled level, and Mc's gate on vc as in tia.sp. The .ac gives H_int = v(vc)/v(out)
    and Gm_c = d I(in sink) / d vc = -i(vin)/v(vc)."""
    low, high = BAND
    return "\n".join(
        ["model block dcc", f".include {header}", f".include {netlist}",
         "vdd vdd 0 {vdd}"] + BIAS +
        ["xdcc in out outref ibias vdd vc vc vdd 0 tia_dcc",
         "cloadref outref 0 100f",
         f"vin in 0 dc {settled['in']:.9g}",
         f"vout out 0 dc {settled['out']:.9g} ac 1",

         # Hold vc's DC level at its settled value through 1 GH: the integrator's DC gain would
         # rail vc on 0.1 mV of error on out. With the integrator's output resistance the
         # servo's corner sits near 10 mHz, and at 1 kHz its admittance is ~2e-6 of Ci's.
         "lservo vc vtarget 1e9",
         f"vtarget vtarget 0 dc {settled['vc']:.9g}",
         ".control",
         "set num_threads=1",
         "op",
         "let op_sink = -i(vin)",
         "let op_servo = i(vtarget)",
         'echo "op_sink = $&op_sink"',
         'echo "op_servo = $&op_servo"',
         f"ac dec 50 {low:g} {high:g}",
         "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
         "let h_int = v(vc)/v(out)",
         "let gm_c = -i(vin)/v(vc)",
         "wrdata dcc.txt h_int gm_c",
         ".endc", ".end", ""])


def simulate(workdir, header, netlist, settled, tolerance):
    """The tia_dcc block run at one point, H_int fitted and Gm_c read at the lowest frequency.
    Returns H_int (a PoleZero), its fit error, Gm_c (S), Mc's sink current (A) and the
    integrator's output current that the servo takes (A)."""
    os.makedirs(workdir, exist_ok=True)
    run("dcc", deck(header, netlist, settled), workdir)
    op = read_values(os.path.join(workdir, "dcc.log"))
    table = read_table(os.path.join(workdir, "dcc.txt"))
    if not {"op_sink", "op_servo"} <= set(op):
        raise Fail(f"dcc: no operating point in {workdir}/dcc.log")
    if not {"frequency", "h_int", "gm_c"} <= set(table):
        raise Fail("dcc: the run file lacks its columns")
    f = np.real(table["frequency"])
    h_int, error = response.fit_block("dcc", f, table["h_int"], INT_ORDERS, tolerance, SCALE)
    return h_int, error, table["gm_c"][0].real, op["op_sink"], op["op_servo"]


def fit_zt(runs):
    """The signal path on the loop's band: the product of its blocks' fits there (each run's
    name, f and h), and the largest fit error."""
    zt, worst = None, 0.0
    for r in runs:
        band = (r["f"] >= BAND[0] * (1 - 1e-9)) & (r["f"] <= BAND[1] * (1 + 1e-9))
        fitted, error = response.fit_block(r["name"], r["f"][band], r["h"][band], ZT_ORDERS,
                                           ZT_TOLERANCE, SCALE)
        zt = fitted if zt is None else zt * fitted
        worst = max(worst, error)
    return zt, worst


def low_cutoff(f, h):
    """Low cut-off (Hz) as the dccrange bench reads it."""
    try:
        return dccrange.low_cutoff(f, h)
    except dccrange.Fail as e:
        raise Fail(str(e))


def flatness(f, h):
    """Flatness below 10 MHz (dB) as the dccloop bench reads it."""
    return response.flatness(f, h, F_FLAT)
