#!/usr/bin/env python3
"""Sweeps record: data files, run.json and doc/sweeps.md from the output of `make sweeps`."""
import argparse
import datetime
import json
import sys
from pathlib import Path

import numpy as np

import runs
from runs import AVERAGES, Fail, fmt, read_wrdata, row, sim_lines, table, write_csv

# Import benches/eye.py (on the path through runs) before the model's folder, which has an eye.py
# of its own, goes ahead of it
import eye as bench_eye  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import response  # noqa: E402
from spice import Fail as ModelFail  # noqa: E402

RUN, RECORD, TEMPLATE = "build/sweeps", "doc/sweeps.md", "doc/sweeps.in.md"
LIMITS = "signoff/tia.limits.toml"
ZT_SPAN, ZTDCC_SPAN, NOISE_SPAN = (1e6, 20e9), (1e3, 5e9), (10e6, 1.2e9)
NOISE_AT = [10e6, 100e6, 500e6, 1e9, 1.2e9]
ZTDCC_FIGURES = ["zt_dbohm", "fl_khz", "flatness_db", "bw_ghz", "peak_db"]
HARMONICS = ["thd_pct", "hd2_out_pct", "hd3_out_pct"]

# The sweeps of `make sweeps` in the order they run: the name of each one's log
# (build/sweeps/NAME.log, .rc and .seconds) and the bench it runs
BENCHES = {"zt": "zt", "noise": "noisedensity", "thd_amp": "thd", "thd_freq": "thd",
           "thd_avg": "thd", "zt_dcc": "ztdcc", "prbs15": "prbs15"}

# THD sweeps: the scale of the swept value in the CSV and the record, and its column's title
SWEPT = {"thd_amp": (1e6, "Photocurrent (uA pp)"), "thd_freq": (1e-6, "Frequency (MHz)"),
         "thd_avg": (1e6, "Average (uA)")}


def curve(path, column, span):
    """Frequency and one column of an .ac or .noise wrdata file that covers span."""
    names, data = read_wrdata(path, scale="frequency")
    if column not in names[1:]:
        raise Fail(f"{path}: no column '{column}' in {names}")
    f, y = data[:, 0], data[:, names.index(column)]
    if f[0] > span[0] * (1 + 1e-6) or f[-1] < span[1] * (1 - 1e-6):
        raise Fail(f"{path}: {f[0]:.6g}..{f[-1]:.6g} Hz does not cover "
                   f"{span[0]:.6g}..{span[1]:.6g} Hz")
    return f, y


def at(f, y, where):
    """y at frequency `where`, interpolated in log frequency."""
    if not f[0] <= where <= f[-1]:
        raise Fail(f"{where:.6g} Hz lies outside {f[0]:.6g}..{f[-1]:.6g} Hz")
    return float(np.interp(np.log(where), np.log(f), y))


def zt_figures(f, zdb, low=10e6):
    """Zt at `low`, bandwidth and peaking as the model's band reads them, and Zt at 1.2 GHz."""
    _, bw, peak = response.band(f, 10 ** (zdb / 20), low)
    return {"zt_dbohm": at(f, zdb, low), "bw_ghz": bw / 1e9, "peak_db": peak,
            "zt_1g2_dbohm": at(f, zdb, 1.2e9)}


class Sweep:
    """One sweep's log, exit status and run time, the figures of each corner and point that printed
    those needed, and a failure for each other."""

    def __init__(self, name, corners=("tt",), points=(None,), needed=()):
        self.name, self.bench, self.corners, self.points = name, BENCHES[name], corners, points
        paths = [Path(RUN) / f"{name}.{end}" for end in ["log", "rc", "seconds"]]
        self.log, self.rc, seconds = (p.read_text().strip() if p.exists() else None for p in paths)
        self.seconds = int(seconds) if (seconds or "").isdigit() else None
        self.failed, self.found, printed = [], {}, {}
        try:
            printed = sim_lines(self.log or "", self.bench)
        except Fail as error:
            self.fail(str(error))
        scale = SWEPT.get(name, (1,))[0]
        for corner, value in [(c, v) for c in corners for v in points] if self.log else []:
            result = next((r for (c, v), r in printed.items() if c == corner and (
                v == value or None not in (v, value) and abs(v - value) <= 1e-9 * value)), None)
            missing = [figure for figure in needed if figure not in (result or {})]
            if isinstance(result, dict) and not missing:
                self.found[corner, value] = result
            else:
                self.fail(result if isinstance(result, str) else "the run printed nothing"
                          if result is None else f"no {', '.join(missing)} printed",
                          corner if value is None else f"{corner} at {value * scale:g}")
        if self.log is None:
            self.fail("it did not run (no log)")

    def fail(self, reason, where=None):
        self.failed.append({"sweep": self.name + (f" {where}" if where else ""), "reason": reason})

    def convert(self, convert):
        """{corner: convert(corner, figures)} at each corner that printed its figures."""
        found = {}
        for (corner, _), figures in self.found.items():
            try:
                found[corner] = convert(corner, figures)
            except (Fail, ModelFail) as error:
                self.fail(str(error), corner)
        return found


def zt(corner, _):
    f, zdb = curve(f"{RUN}/zt/spec/zt/{corner}/zt.txt", "zt_dbohm", ZT_SPAN)
    write_csv(f"{RUN}/zt_{corner}.csv", "zt", zip(f, zdb))
    return zt_figures(f, zdb)


def zt_dcc(corner, result):
    """Zt with the loop running at the three averages, in one CSV, and the figures printed."""
    curves = [curve(f"{RUN}/zt_dcc/spec/ztdcc/{corner}/zt_{suffix}.txt", "zt_dbohm", ZTDCC_SPAN)
              for suffix, _ in AVERAGES]
    if any(len(f) != len(curves[0][0]) or np.any(f != curves[0][0]) for f, _ in curves):
        raise Fail(f"the frequencies of the three averages differ at {corner}")
    write_csv(f"{RUN}/zt_dcc_{corner}.csv", "zt_dcc",
              np.column_stack([curves[0][0]] + [zdb for _, zdb in curves]))
    return result


def noise(corner, result):
    f, density = curve(f"{RUN}/noise/spec/noisedensity/{corner}/noise.txt", "inoise_spectrum",
                       NOISE_SPAN)
    write_csv(f"{RUN}/noise_{corner}.csv", "noise", zip(f, density * 1e12))
    return {"irn_ua": result["irn_ua"], "end_ghz": result["irn_end_ghz"], "from_mhz": f[0] / 1e6,
            "to_ghz": f[-1] / 1e9, "at": {where: at(f, density, where) * 1e12 for where in NOISE_AT}}


def prbs15(corner, result):
    """The eye's figures and one PRBS15 period of out on the record's own uniform step."""
    head, bits = bench_eye.read_bits(f"{RUN}/prbs15.bits")
    if len(bits) != int(head["length"]) or head["length"] != 2 ** 15 - 1:
        raise Fail(f"{RUN}/prbs15.bits: not one PRBS15 period")
    path = f"{RUN}/prbs15/spec/prbs15/{corner}/prbs15.txt"
    names, data = read_wrdata(path)
    t, step = data[:, 0], (data[-1, 0] - data[0, 0]) / (len(data) - 1)
    if names != ["time", "v(out)"] or np.max(np.abs(np.diff(t) - step)) > 0.01 * step:
        raise Fail(f"{path}: columns {names}, not time and v(out), or the time step is not uniform "
                   "(linearize missing?)")
    if t[0] > head["t0"] or t[-1] < head["t0"] + len(bits) * head["ui"]:
        raise Fail(f"{path}: {t[0]:.6g}..{t[-1]:.6g} s does not hold the whole period")
    eye = {"ui_s": head["ui"], "t0_s": head["t0"], "latency_s": result["eye_latency_ps"] * 1e-12,
           "eye_mv": result["eye_mv"], "eye_pct": result["eye_pct"],
           "swing_mv": result["swing_mv"], "bits": len(bits)}
    (Path(RUN) / f"prbs15_{corner}.json").write_text(json.dumps(eye) + "\n")
    write_csv(f"{RUN}/prbs15_{corner}.csv", "prbs15", np.column_stack(
        (t[0] + step * np.arange(len(t)), data[:, 1])), form=["%.12g", "%.9g"])
    return dict(eye, step_s=step, end_s=t[-1])


def thd_sweep(name, corners, points):
    """THD against one swept parameter at each corner, one CSV a corner."""
    sweep, scale = Sweep(name, corners, points, HARMONICS), SWEPT[name][0]
    for corner in corners:
        lines = [[value * scale] + [figures[key] for key in HARMONICS]
                 for (c, value), figures in sweep.found.items() if c == corner]
        if lines:
            write_csv(f"{RUN}/{name}_{corner}.csv", name, lines)
    return sweep


def record(points):
    corners = [corner["name"] for corner in runs.read_data(LIMITS)["corner"]]

    # Read and convert each sweep
    print("sweeps: reading zt, noise, the THD sweeps, zt_dcc and prbs15")
    zt_run, noise_run = Sweep("zt", corners), Sweep("noise", needed=["irn_ua", "irn_end_ghz"])
    zt_found, density = zt_run.convert(zt), noise_run.convert(noise).get("tt")
    thd = {name: thd_sweep(name, corners, points[name]) for name in SWEPT}
    zt_dcc_run = Sweep("zt_dcc", corners, needed=[f"{name}_{suffix}" for suffix, _ in AVERAGES
                                                  for name in ZTDCC_FIGURES])
    prbs15_run = Sweep("prbs15", needed=["eye_mv", "eye_latency_ps", "swing_mv", "eye_pct"])
    zt_dcc_found, eye = zt_dcc_run.convert(zt_dcc), prbs15_run.convert(prbs15).get("tt")
    sweeps = [zt_run, noise_run, *thd.values(), zt_dcc_run, prbs15_run]

    # The worst THD at the largest amplitude, and the least flat Zt of the three averages; None
    # where a corner has no figure
    worst_thd, worst_flatness = (max(values, key=values.get) if set(values) == set(corners)
                                 else None for values in [
        {c: f["thd_pct"] for (c, v), f in thd["thd_amp"].found.items()
         if v == max(points["thd_amp"])},
        {c: max(f[f"flatness_db_{s}"] for s, _ in AVERAGES) for c, f in zt_dcc_found.items()}])
    failed = [item for sweep in sweeps for item in sweep.failed] + [
        {"sweep": name, "reason": f"the worst {what} corner is unknown, since a corner failed"}
        for known, name, what in [(worst_thd, "thd_amp", "THD"), (worst_flatness, "zt_dcc",
                                                                   "flatness")] if known is None]

    # Name the run
    log = Path(RUN) / "zt.log"
    date = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc) \
        if log.exists() else datetime.datetime.now(datetime.timezone.utc)
    tree = runs.stamp(RECORD)
    run = {"commit": tree["commit"], "dirty": tree["dirty"], "date": f"{date:%Y-%m-%d}",
           "signoff": tree["signoff"].removeprefix("signoff ").strip(),
           "worst_thd_corner": worst_thd, "worst_flatness_corner": worst_flatness, "failed": failed}
    (Path(RUN) / "run.json").write_text(json.dumps(run, indent=1) + "\n")

    # Fill the record, with "failed" for each figure of a sweep that failed
    parts = {"run": runs.run_table(tree, "`make sweeps`", run["date"],
                                   ["Worst THD corner", worst_thd or "unknown (see Failures)"],
                                   ["Worst flatness corner", worst_flatness or "unknown (see "
                                                                               "Failures)"])}
    parts["sweeps"] = "\n".join(row([s.name, s.bench, ", ".join(s.corners), str(len(s.points)),
                                     "not run" if s.seconds is None else str(s.seconds),
                                     s.rc or "none", str(len(s.failed))]) for s in sweeps)
    parts["zt"] = "\n".join(row([c] + [f"{zt_found[c][key]:{form}}" if c in zt_found else "failed"
                                       for key, form in [("zt_dbohm", ".2f"), ("zt_1g2_dbohm", ".2f"),
                                                         ("bw_ghz", ".3f"), ("peak_db", ".2f")]])
                            for c in corners)
    parts.update({f"noise_{key}": f"{density[key]:{form}}" if density else "failed" for key, form in [
        ("from_mhz", ".4g"), ("to_ghz", ".4g"), ("end_ghz", ".3f"), ("irn_ua", ".3f")]})
    parts["noise_at"] = " | ".join(f"{density['at'][f]:.2f}" if density else "failed"
                                   for f in NOISE_AT)
    for name, (scale, title) in SWEPT.items():
        parts[name] = table([title] + corners, [[f"{value * scale:g}"] + [
            fmt(thd[name].found[c, value]["thd_pct"]) if (c, value) in thd[name].found
            else "failed" for c in corners] for value in points[name]])
    parts["zt_dcc"] = "\n".join(row([c, text] + (
        [fmt(zt_dcc_found[c][f"{name}_{suffix}"]) for name in ZTDCC_FIGURES]
        if c in zt_dcc_found else ["failed"] * len(ZTDCC_FIGURES)))
        for c in corners for suffix, text in AVERAGES)
    parts.update({f"eye_{key}": f"{eye[key] * scale:{form}}" if eye else "failed"
                  for key, scale, form in [("eye_mv", 1, ".1f"), ("eye_pct", 1, ".1f"),
                                           ("swing_mv", 1, ".1f"), ("latency_s", 1e12, ".1f"),
                                           ("bits", 1, "d"), ("end_s", 1e6, ".3f"),
                                           ("step_s", 1e12, "g")]})
    parts["failed"] = table(["Sweep", "Reason"], [
        [item["sweep"], item["reason"].replace("|", "/")] for item in failed]) if failed else \
        "No sweep failed: every point gave its figures and data."
    Path(RECORD).write_text(runs.fill(TEMPLATE, parts))
    print(f"sweeps: wrote {RECORD} and {RUN}/run.json; failed: {len(failed)}")


def main(argv=None):
    global RUN, RECORD
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=RUN, help="folder of the sweeps' output and data")
    parser.add_argument("--record", default=RECORD, help="the record written")
    for name, option in [("thd_amp", "--amplitudes"), ("thd_freq", "--frequencies"),
                         ("thd_avg", "--averages")]:
        parser.add_argument(option, dest=name, type=float, nargs="+", required=True,
                            help="the points swept, A or Hz")
    args = parser.parse_args(argv)
    RUN, RECORD = args.run, args.record
    try:
        record({name: getattr(args, name) for name in SWEPT})
    except Fail as error:
        sys.exit(f"sweeps: {error}")


if __name__ == "__main__":
    main()
