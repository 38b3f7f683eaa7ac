#!/usr/bin/env python3
"""Sweeps record: data files, run.json and doc/sweeps.md from the output of `make sweeps`."""
import argparse
import datetime
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

import runs
from runs import AVERAGES, Fail, fmt, read_wrdata, row, sim_lines, table, worst_corner, write_csv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import response  # noqa: E402
from spice import Fail as ModelFail  # noqa: E402

# Load the bench's eye.py under its own name, since the model has an eye module too
_spec = importlib.util.spec_from_file_location("bench_eye", ROOT / "benches" / "eye.py")
bench_eye = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_eye)

RUN, RECORD, TEMPLATE = "build/sweeps", "doc/sweeps.md", "doc/sweeps.in.md"
LIMITS = "signoff/tia.limits.toml"
ZT_SPAN, ZTDCC_SPAN, NOISE_SPAN = (1e6, 20e9), (1e3, 5e9), (10e6, 1.2e9)
NOISE_AT = [10e6, 100e6, 500e6, 1e9, 1.2e9]
ZTDCC_FIGURES = ["zt_dbohm", "fl_khz", "flatness_db", "bw_ghz", "peak_db"]
HARMONICS = ["thd_pct", "hd2_out_pct", "hd3_out_pct"]

# The sweeps of `make sweeps` in the order they run: the name of each one's log
# (build/sweeps/NAME.log, .rc and .seconds) and the bench it runs
BENCHES = {"zt": "zt", "noise": "noisedensity", "thd_corners": "thd", "thd_amp": "thd",
           "thd_freq": "thd", "thd_avg": "thd", "flatness_corners": "dccloop",
           "zt_dcc": "ztdcc", "prbs15": "prbs15"}

# THD sweeps: the scale of the swept value in the CSV and the record, and its column's title
SWEPT = {"thd_amp": (1e6, "Photocurrent (uA pp)"), "thd_freq": (1e-6, "Frequency (MHz)"),
         "thd_avg": (1e6, "Average (uA)")}


def curve(path, column, span, per_decade=None):
    """Frequency and one column of an .ac or .noise wrdata file that covers span."""
    names, data = read_wrdata(path, scale="frequency")
    if column not in names[1:]:
        raise Fail(f"{path}: no column '{column}' in {names}")
    f, y = data[:, 0], data[:, names.index(column)]
    if f[0] > span[0] * (1 + 1e-6) or f[-1] < span[1] * (1 - 1e-6):
        raise Fail(f"{path}: {f[0]:.6g}..{f[-1]:.6g} Hz does not cover "
                   f"{span[0]:.6g}..{span[1]:.6g} Hz")
    if per_decade and len(f) < per_decade * np.log10(span[1] / span[0]):
        raise Fail(f"{path}: {len(f)} points, fewer than {per_decade} a decade")
    return f, y


def at(f, y, where):
    """y at frequency `where`, interpolated in log frequency."""
    if not f[0] <= where <= f[-1]:
        raise Fail(f"{where:.6g} Hz lies outside {f[0]:.6g}..{f[-1]:.6g} Hz")
    return float(np.interp(np.log(where), np.log(f), y))


def zt_figures(f, zdb, low=10e6):
    """Zt at `low`, bandwidth and peaking as the model's band reads them, and Zt at 1.2 GHz."""
    try:
        _, bw, peak = response.band(f, 10 ** (zdb / 20), low)
    except ModelFail as error:
        raise Fail(str(error))
    return {"zt_dbohm": at(f, zdb, low), "bw_ghz": bw / 1e9, "peak_db": peak,
            "zt_1g2_dbohm": at(f, zdb, 1.2e9)}


def rms_over(f, density, band):
    """rms of a density (unit/rtHz) over band, taking its square as a power of f between points,
    as ngspice integrates .noise."""
    if band[0] < f[0] * (1 - 1e-9) or band[1] > f[-1] * (1 + 1e-9):
        raise Fail(f"band {band[0]:.6g}..{band[1]:.6g} Hz lies outside the data")
    inside = (f > band[0]) & (f < band[1])
    grid = np.concatenate(([band[0]], f[inside], [band[1]]))
    power = np.exp(np.interp(np.log(grid), np.log(f), np.log(density ** 2)))
    ratio = grid[1:] / grid[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    lift = np.where(flat, 1.0, slope + 1)
    parts = np.where(flat, power[:-1] * grid[:-1] * np.log(ratio),
                     power[:-1] * grid[:-1] * (ratio ** lift - 1) / lift)
    return float(np.sqrt(np.sum(parts)))


class Sweep:
    """One sweep's log, exit status, run time, what it printed and what failed in it."""

    def __init__(self, name, corners=("tt",)):
        self.name, self.bench, self.corners, self.points = name, BENCHES[name], corners, 1
        paths = [Path(RUN) / f"{name}.{end}" for end in ["log", "rc", "seconds"]]
        self.log, self.rc, seconds = (p.read_text().strip() if p.exists() else None for p in paths)
        self.seconds = int(seconds) if (seconds or "").isdigit() else None
        self.failed, self.found = [], {}
        if self.log is None:
            self.fail("it did not run (no log)")
        try:
            self.found = sim_lines(self.log or "", self.bench)
        except Fail as error:
            self.fail(str(error))

    def fail(self, reason, where=None):
        self.failed.append({"sweep": self.name + (f" {where}" if where else ""), "reason": reason})

    def result(self, corner, where, needed, value=None):
        """The figures printed at a corner (and a swept value), or None and a failure."""
        result = next((r for (c, v), r in self.found.items() if c == corner and (
            v == value or None not in (v, value) and abs(v - value) <= 1e-9 * value)), None)
        missing = [name for name in needed if name not in (result or {})]
        if self.log is not None and (not isinstance(result, dict) or missing):
            self.fail(result if isinstance(result, str) else "the run printed nothing"
                      if result is None else f"no {', '.join(missing)} printed", where)
        return result if isinstance(result, dict) and not missing else None

    def each(self, needed, convert):
        """convert(corner, figures) at each corner that printed the figures needed."""
        found = {}
        for corner in self.corners:
            try:
                found[corner] = (result := self.result(corner, corner, needed)) and convert(
                    corner, result)
            except Fail as error:
                self.fail(str(error), corner)
        return {corner: value for corner, value in found.items() if value}

    def worst(self, figure):
        """The corner with the largest figure and the figures, or None and a failure."""
        try:
            return worst_corner(self.found, self.corners, figure)
        except Fail as error:
            if self.log is not None:
                self.fail(str(error))
            return None, {}


def zt(corner, _):
    f, zdb = curve(f"{RUN}/zt/spec/zt/{corner}/zt.txt", "zt_dbohm", ZT_SPAN, 50)
    write_csv(f"{RUN}/zt_{corner}.csv", "zt", zip(f, zdb))
    return zt_figures(f, zdb)


def zt_dcc(corner, result):
    """Zt with the loop running at the three averages, in one CSV, and the figures printed."""
    curves = [curve(f"{RUN}/zt_dcc/spec/ztdcc/{corner}/zt_{suffix}.txt", "zt_dbohm", ZTDCC_SPAN, 50)
              for suffix, _ in AVERAGES]
    if any(len(f) != len(curves[0][0]) or np.any(f != curves[0][0]) for f, _ in curves):
        raise Fail(f"the frequencies of the three averages differ at {corner}")
    write_csv(f"{RUN}/zt_dcc_{corner}.csv", "zt_dcc",
              np.column_stack([curves[0][0]] + [zdb for _, zdb in curves]))
    return result


def noise(corner, result):
    f, density = curve(f"{RUN}/noise/spec/noisedensity/{corner}/noise.txt", "inoise_spectrum",
                       NOISE_SPAN)
    if np.any(density <= 0):
        raise Fail("the noise density is not positive everywhere")
    write_csv(f"{RUN}/noise_{corner}.csv", "noise", zip(f, density * 1e12))
    end = result["irn_end_ghz"] * 1e9
    return {"irn_ua": result["irn_ua"], "end_ghz": end / 1e9, "span": (f[0], f[-1]),
            "rms_ua": rms_over(f, density, NOISE_SPAN) * 1e6,
            "rms_to_end_ua": rms_over(f, density, (NOISE_SPAN[0], end)) * 1e6,
            "at": {where: at(f, density, where) * 1e12 for where in NOISE_AT}}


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
    """THD against one swept parameter: one CSV a corner, and each point that gave nothing."""
    sweep, scale, found = Sweep(name, corners), SWEPT[name][0], {}
    if points is None:
        points = sorted({v for (_, v) in sweep.found if v is not None})
        if not points and sweep.log is not None:
            sweep.fail("the run printed no swept point")
    sweep.points = len(points)
    for corner in corners if sweep.log is not None else []:
        results = [(value, sweep.result(corner, f"{corner} at {value * scale:g}", HARMONICS, value))
                   for value in points]
        found[corner] = [[value * scale] + [result[key] for key in HARMONICS]
                         for value, result in results if result]
        if found[corner]:
            write_csv(f"{RUN}/{name}_{corner}.csv", name, found[corner])
    return sweep, found


def corner_row(values, label, failed):
    """A table of one figure at each corner, or the text of a failed run."""
    return table(["Corner"] + list(values), [[label] + [fmt(x) for x in values.values()]]) \
        if values else failed


def record(amplitudes, frequencies, averages):
    corners = [corner["name"] for corner in runs.read_toml(LIMITS)["corner"]]

    # Read and convert each sweep
    print("sweeps: reading zt, noise and the corners' THD and flatness")
    zt_run, noise_run = Sweep("zt", corners), Sweep("noise")
    zt_found = zt_run.each([], zt)
    density = noise_run.each(["irn_ua", "irn_end_ghz"], noise).get("tt")
    thd_corners, flat_corners = Sweep("thd_corners", corners), Sweep("flatness_corners", corners)
    worst, thd_values = thd_corners.worst("thd_pct")
    flattest, flat_values = flat_corners.worst("flatness_db")
    swept, flat_swept = (list(dict.fromkeys(["tt", found or "tt"])) for found in [worst, flattest])
    print(f"sweeps: reading the THD sweeps at {', '.join(swept)}, zt_dcc at "
          f"{', '.join(flat_swept)}, and prbs15")
    thd = {name: thd_sweep(name, swept, points)
           for name, points in zip(SWEPT, [amplitudes, frequencies, averages])}
    zt_dcc_run, prbs15_run = Sweep("zt_dcc", flat_swept), Sweep("prbs15")
    zt_dcc_found = zt_dcc_run.each([f"{name}_{suffix}" for suffix, _ in AVERAGES
                                    for name in ZTDCC_FIGURES], zt_dcc)
    eye = prbs15_run.each(["eye_mv", "eye_latency_ps", "swing_mv", "eye_pct"], prbs15).get("tt")
    sweeps = [zt_run, noise_run, thd_corners, *(thd[name][0] for name in SWEPT), flat_corners,
              zt_dcc_run, prbs15_run]
    failed = [item for sweep in sweeps for item in sweep.failed]
    for known, names, what in [(worst, ", ".join(SWEPT), "THD"), (flattest, "zt_dcc", "flatness")]:
        if known is None:
            failed.append({"sweep": names, "reason": f"swept at tt alone, because the worst "
                                                     f"{what} corner is unknown"})

    # Name the run
    log = Path(RUN) / "zt.log"
    date = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc) \
        if log.exists() else datetime.datetime.now(datetime.timezone.utc)
    tree = runs.stamp(RECORD)
    run = {"commit": tree["commit"], "dirty": tree["dirty"], "date": f"{date:%Y-%m-%d}",
           "signoff": tree["signoff"].removeprefix("signoff ").strip(),
           "worst_thd_corner": worst, "worst_flatness_corner": flattest, "failed": failed}
    (Path(RUN) / "run.json").write_text(json.dumps(run, indent=1) + "\n")

    # Fill the record
    parts = {"run": runs.run_table(tree, "`make sweeps`", run["date"],
                                   ["Worst THD corner", worst or "unknown (see Failures)"],
                                   ["Worst flatness corner", flattest or "unknown (see Failures)"])}
    parts["sweeps"] = "\n".join(row([s.name, s.bench, ", ".join(s.corners), str(s.points),
                                     "not run" if s.seconds is None else str(s.seconds),
                                     s.rc or "none", str(len(s.failed))]) for s in sweeps)
    parts["zt"] = "\n".join(row([c] + ([f"{zt_found[c][key]:{form}}" for key, form in [
        ("zt_dbohm", ".2f"), ("zt_1g2_dbohm", ".2f"), ("bw_ghz", ".3f"), ("peak_db", ".2f")]]
        if zt_found.get(c) else ["failed", "", "", ""])) for c in corners)
    parts["noise"] = "This sweep failed (see Failures)." if not density else (
        f"The density runs from {density['span'][0] / 1e6:.4g} MHz to "
        f"{density['span'][1] / 1e9:.4g} GHz, the last point of the grid below 20 GHz.\n\n"
        + table(["Frequency (MHz)"] + [f"{f / 1e6:g}" for f in NOISE_AT],
                [["Density (pA/rtHz)"] + [f"{density['at'][f]:.2f}" for f in NOISE_AT]])
        + f"\n\nIntegrated over 10 MHz to 1.2 GHz, the density gives {density['rms_ua']:.3f} uA "
        f"rms. The noise bench's grid (1 MHz steps from 10 MHz) ends at "
        f"{density['end_ghz']:.3f} GHz. On that grid the deck's own .noise gives "
        f"{density['irn_ua']:.3f} uA rms, and the density integrated to the same end gives "
        f"{density['rms_to_end_ua']:.3f} uA rms.")
    parts["thd"] = corner_row(thd_values, "THD (%)", "This sweep failed (see Failures), so the "
                                                     "THD sweeps ran at tt alone.")
    for name, (_, title) in SWEPT.items():
        parts[name] = "\n\n".join(f"At {corner}:\n\n" + (table(
            [title, "THD (%)", "HD2 (%)", "HD3 (%)"],
            [[f"{line[0]:g}"] + [fmt(x) for x in line[1:]] for line in thd[name][1][corner]])
            if thd[name][1].get(corner) else "No point gave figures (see Failures).")
            for corner in swept)
    parts["flatness"] = corner_row(flat_values, "Flatness (dB)", "This sweep failed (see "
                                   "Failures), so the zt_dcc sweep ran at tt alone.")
    parts["zt_dcc"] = "\n".join(row([c, text] + (
        [fmt(zt_dcc_found[c][f"{name}_{suffix}"]) for name in ZTDCC_FIGURES]
        if zt_dcc_found.get(c) else ["failed"] * 5))
        for c in flat_swept for suffix, text in AVERAGES)
    parts["eye"] = "This sweep failed (see Failures)." if not eye else table(["Figure", "Value"], [
        ["Vertical opening (mV)", f"{eye['eye_mv']:.1f}"],
        ["Opening over the swing (%)", f"{eye['eye_pct']:.1f}"],
        ["Swing between the means of ones and zeros (mV)", f"{eye['swing_mv']:.1f}"],
        ["Best sampling delay after the bit's start (ps)", f"{eye['latency_s'] * 1e12:.1f}"],
        ["Bits evaluated", str(eye["bits"])],
        ["Record", f"0 to {eye['end_s'] * 1e6:.3f} us, {eye['step_s'] * 1e12:g} ps step"]])
    parts["failed"] = table(["Sweep", "Reason"], [
        [item["sweep"], item["reason"].replace("|", "/")] for item in failed]) if failed else \
        "No sweep failed: every point gave its figures and data."
    Path(RECORD).write_text(runs.fill(TEMPLATE, parts))
    print(f"sweeps: wrote {RECORD} and {RUN}/run.json; failed: {len(failed)}")
    return 0


def main(argv=None):
    global RUN, RECORD
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=RUN, help="folder of the sweeps' output and data")
    ap.add_argument("--record", default=RECORD, help="the record written")
    sub = ap.add_subparsers(dest="step", required=True)
    worst = sub.add_parser("worst", help="print the corner with the largest figure of a log")
    worst.add_argument("log")
    worst.add_argument("--bench", default="thd")
    worst.add_argument("--figure", default="thd_pct")
    worst.add_argument("--limits", default=LIMITS)
    write = sub.add_parser("record", help="write the data files, run.json and doc/sweeps.md")
    write.add_argument("--amplitudes", type=float, nargs="+", required=True, help="ipp, A")
    write.add_argument("--frequencies", type=float, nargs="+", required=True, help="fsig, Hz")
    write.add_argument("--averages", type=float, nargs="+",
                       help="iavg of thd_avg, A (by default the points that its log holds)")
    a = ap.parse_args(argv)
    RUN, RECORD = a.run, a.record
    try:
        if a.step == "record":
            return record(a.amplitudes, a.frequencies, a.averages)

        # Print the corner with the largest figure of a run at the locked corners
        corners = [corner["name"] for corner in runs.read_toml(a.limits)["corner"]]
        if not Path(a.log).exists():
            raise Fail(f"{a.log}: no such file")
        name, values = worst_corner(sim_lines(Path(a.log).read_text(), a.bench), corners, a.figure)
        print(name)
        print(f"sweeps: {a.figure} " + ", ".join(f"{c} {v:g}" for c, v in values.items())
              + f"; worst {name}", file=sys.stderr)
        return 0
    except Fail as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
