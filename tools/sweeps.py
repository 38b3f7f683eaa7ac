#!/usr/bin/env python3
"""Sweeps record: data files, run.json and doc/sweeps.md from the output of `make sweeps`."""
import argparse
import datetime
import importlib.util
import json
import os
import re
import subprocess
import sys
import textwrap
import tomllib

import numpy as np

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
from wrdata import Fail, read_wrdata  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import response  # noqa: E402
from spice import Fail as ModelFail  # noqa: E402

# Load the bench's eye.py under its own name, since the model has an eye module too
_spec = importlib.util.spec_from_file_location("bench_eye", os.path.join(BENCHES, "eye.py"))
bench_eye = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_eye)
read_bits = bench_eye.read_bits

RUN = "build/sweeps"
RECORD = "doc/sweeps.md"
LIMITS = "signoff/tia.limits.toml"
ZT_SPAN = (1e6, 20e9)
NOISE_SPAN = (10e6, 1.2e9)
NOISE_AT = [10e6, 100e6, 500e6, 1e9, 1.2e9]


# Figures printed by signoff sim

def sim_lines(log, bench):
    """Each 'BENCH CORNER [NAME=VALUE]: ...' line of a signoff sim log, as
    {(corner, value or None): figures dict, or the reason the run failed (a string)}."""
    found = {}
    pattern = rf"^{re.escape(bench)} (\w+)(?: (\w+)=(\S+))?: (.*)$"
    for line in log.splitlines():
        match = re.match(pattern, line)
        if not match:
            continue
        corner, _, value, rest = match.groups()
        if value is not None:
            try:
                value = float(value)
            except ValueError:
                raise Fail(f"{bench} {corner}: parameter value '{value}' is not a number")
        found[(corner, value)] = figures_or_reason(rest)
    return found


def figures_or_reason(text):
    """'a=1.5, b=-2' gives {'a': 1.5, 'b': -2.0}; anything else is a failed run's reason."""
    figures = {}
    for item in text.split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item)
        if not match:
            return text
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            return text
    if not all(np.isfinite(list(figures.values()))):
        return text
    return figures


def worst_corner(found, corners, figure="thd_pct"):
    """The corner with the largest figure; every corner must have one."""
    values = {}
    for corner in corners:
        result = found.get((corner, None))
        if result is None:
            raise Fail(f"no {figure} at {corner}: the run printed nothing there")
        if isinstance(result, str):
            raise Fail(f"no {figure} at {corner}: {result}")
        if figure not in result:
            raise Fail(f"no {figure} at {corner}")
        values[corner] = result[figure]
    if not values:
        raise Fail("no corners to choose from")
    return max(values, key=values.get), values


# Curves

def curve(path, column, span, per_decade=None):
    """Frequency and one column of an .ac or .noise wrdata file that covers span."""
    names, data = read_wrdata(path, scale="frequency")
    if column not in names[1:]:
        raise Fail(f"{path}: no column '{column}' in {names}")
    f, y = data[:, 0], data[:, names.index(column)]
    if f[0] > span[0] * (1 + 1e-6) or f[-1] < span[1] * (1 - 1e-6):
        raise Fail(f"{path}: {f[0]:.6g}..{f[-1]:.6g} Hz does not cover {span[0]:.6g}..{span[1]:.6g} Hz")
    if per_decade and len(f) < per_decade * np.log10(span[1] / span[0]):
        raise Fail(f"{path}: {len(f)} points, fewer than {per_decade} a decade")
    return f, y


def at(f, y, where):
    """y at frequency `where`, interpolated in log frequency."""
    if not f[0] <= where <= f[-1]:
        raise Fail(f"{where:.6g} Hz lies outside {f[0]:.6g}..{f[-1]:.6g} Hz")
    return float(np.interp(np.log(where), np.log(f), y))


def zt_figures(f, zdb, low=10e6):
    """Zt at `low`, the -3 dB bandwidth and the peaking as the model and the ac bench measure
    them (the model's band), and Zt at 1.2 GHz."""
    z0 = at(f, zdb, low)
    try:
        _, bw, peak = response.band(f, 10 ** (zdb / 20), low)
    except ModelFail as error:
        raise Fail(str(error))
    return {"zt_dbohm": z0, "bw_ghz": bw / 1e9, "peak_db": peak, "zt_1g2_dbohm": at(f, zdb, 1.2e9)}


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


def uniform(t, v, name):
    """Times rebuilt on their own uniform step, after a check that the step is uniform."""
    step = (t[-1] - t[0]) / (len(t) - 1)
    if np.max(np.abs(np.diff(t) - step)) > 0.01 * step:
        raise Fail(f"{name}: the time step is not uniform (linearize missing?)")
    return t[0] + step * np.arange(len(t)), v, step


# Sweeps

class Sweep:
    """One sweep's logs, exit status, run time and what failed in it."""

    def __init__(self, name):
        self.name = name
        self.failed = []
        self.log = self.read(f"{name}.log")
        self.rc = (self.read(f"{name}.rc") or "").strip()
        seconds = (self.read(f"{name}.seconds") or "").strip()
        self.seconds = int(seconds) if seconds.isdigit() else None
        if self.log is None:
            self.fail("it did not run (no log)")

    def read(self, name):
        path = os.path.join(RUN, name)
        if not os.path.exists(path):
            return None
        with open(path) as handle:
            return handle.read()

    def fail(self, reason, where=None):
        self.failed.append({"sweep": self.name + (f" {where}" if where else ""), "reason": reason})

    def lines(self, bench):
        if self.log is None:
            return {}
        try:
            return sim_lines(self.log, bench)
        except Fail as error:
            self.fail(str(error))
            return {}


def write_csv(name, header, rows):
    with open(os.path.join(RUN, name), "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{x:.9g}" for x in row) + "\n")


def zt_sweep(corners):
    sweep = Sweep("zt")
    found = sweep.lines("zt")
    table = {}
    for corner in corners:
        if sweep.log is None:
            break
        result = found.get((corner, None))
        if not isinstance(result, dict):
            sweep.fail(result or "the run printed nothing", corner)
            continue
        try:
            f, zdb = curve(f"{RUN}/zt/spec/zt/{corner}/zt.txt", "zt_dbohm", ZT_SPAN, 50)
            table[corner] = zt_figures(f, zdb)
        except Fail as error:
            sweep.fail(str(error), corner)
            continue
        write_csv(f"zt_{corner}.csv", "f_hz,zt_dbohm", zip(f, zdb))
    return sweep, table


def noise_sweep():
    sweep = Sweep("noise")
    result = sweep.lines("noisedensity").get(("tt", None))
    if sweep.log is None:
        return sweep, None
    if not isinstance(result, dict) or not {"irn_ua", "irn_end_ghz"} <= set(result):
        sweep.fail(result if isinstance(result, str) else "no irn_ua or irn_end_ghz printed", "tt")
        return sweep, None
    try:
        f, density = curve(f"{RUN}/noise/spec/noisedensity/tt/noise.txt", "inoise_spectrum",
                           NOISE_SPAN)
        if np.any(density <= 0):
            raise Fail("the noise density is not positive everywhere")
        end = result["irn_end_ghz"] * 1e9
        figures = {"irn_ua": result["irn_ua"], "end_ghz": result["irn_end_ghz"],
                   "span": (f[0], f[-1]),
                   "rms_ua": rms_over(f, density, NOISE_SPAN) * 1e6,
                   "rms_to_end_ua": rms_over(f, density, (NOISE_SPAN[0], end)) * 1e6,
                   "at": {where: at(f, density, where) * 1e12 for where in NOISE_AT}}
    except Fail as error:
        sweep.fail(str(error), "tt")
        return sweep, None
    write_csv("noise_tt.csv", "f_hz,in_pa_rthz", zip(f, density * 1e12))
    return sweep, figures


def thd_corner_sweep(corners):
    sweep = Sweep("thd_corners")
    found = sweep.lines("thd")
    if sweep.log is None:
        return sweep, None, {}
    try:
        worst, values = worst_corner(found, corners)
    except Fail as error:
        sweep.fail(str(error))
        return sweep, None, {}
    return sweep, worst, values


def thd_sweep(name, corners, points, scale, header):
    """THD against one swept parameter: one CSV a corner, and each point that gave nothing."""
    sweep = Sweep(name)
    found = sweep.lines("thd")
    table = {}
    for corner in corners:
        if sweep.log is None:
            break
        rows = []
        for value in points:
            result = next((r for (c, v), r in found.items()
                           if c == corner and v is not None and abs(v - value) <= 1e-9 * value),
                          None)
            label = f"{value * scale:g}"
            if not isinstance(result, dict):
                sweep.fail(result or "the run printed nothing", f"{corner} at {label}")
                continue
            if not {"thd_pct", "hd2_out_pct", "hd3_out_pct"} <= set(result):
                sweep.fail("thd.py printed no thd_pct, hd2_out_pct or hd3_out_pct",
                           f"{corner} at {label}")
                continue
            rows.append((value * scale, result["thd_pct"], result["hd2_out_pct"],
                         result["hd3_out_pct"]))
        if rows:
            write_csv(f"{name}_{corner}.csv", header, rows)
        table[corner] = rows
    return sweep, table


def prbs15_sweep():
    sweep = Sweep("prbs15")
    result = sweep.lines("prbs15").get(("tt", None))
    if sweep.log is None:
        return sweep, None
    needed = {"eye_mv", "eye_latency_ps", "swing_mv", "eye_pct"}
    if not isinstance(result, dict) or not needed <= set(result):
        sweep.fail(result if isinstance(result, str) else "eye.py printed no eye", "tt")
        return sweep, None
    try:
        head, bits = read_bits(f"{RUN}/prbs15.bits")
        if len(bits) != int(head["length"]) or head["length"] != 2 ** 15 - 1:
            raise Fail(f"{RUN}/prbs15.bits: not one PRBS15 period")
        path = f"{RUN}/prbs15/spec/prbs15/tt/prbs15.txt"
        names, data = read_wrdata(path)
        if names != ["time", "v(out)"]:
            raise Fail(f"{path}: columns {names}, not time and v(out)")
        t, v, step = uniform(data[:, 0], data[:, 1], path)
        end = head["t0"] + len(bits) * head["ui"]
        if t[0] > head["t0"] or t[-1] < end:
            raise Fail(f"{path}: {t[0]:.6g}..{t[-1]:.6g} s does not hold the whole period")
    except Fail as error:
        sweep.fail(str(error), "tt")
        return sweep, None
    eye = {"ui_s": head["ui"], "t0_s": head["t0"], "latency_s": result["eye_latency_ps"] * 1e-12,
           "eye_mv": result["eye_mv"], "eye_pct": result["eye_pct"],
           "swing_mv": result["swing_mv"], "bits": len(bits)}
    with open(os.path.join(RUN, "prbs15_tt.json"), "w") as handle:
        json.dump(eye, handle)
        handle.write("\n")
    with open(os.path.join(RUN, "prbs15_tt.csv"), "w") as handle:
        handle.write("t_s,v_out\n")
        np.savetxt(handle, np.column_stack((t, v)), fmt=["%.12g", "%.9g"], delimiter=",")
    return sweep, dict(eye, step_s=step, end_s=t[-1])


# The record

def command(args):
    try:
        return subprocess.run(args, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def number(x, digits=4):
    return f"{x:.{digits}g}"


def record(amplitudes, frequencies):
    with open(LIMITS, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]

    # Read and convert each sweep
    print("sweeps: reading zt")
    zt, zt_table = zt_sweep(corners)
    print("sweeps: reading noise")
    noise, noise_figures = noise_sweep()
    print("sweeps: reading thd_corners")
    thd_corners, worst, thd_values = thd_corner_sweep(corners)
    swept = ["tt"] + ([worst] if worst and worst != "tt" else [])
    print(f"sweeps: reading thd_amp and thd_freq at {', '.join(swept)}")
    thd_amp, amp_table = thd_sweep("thd_amp", swept, amplitudes, 1e6,
                                   "ipp_ua,thd_pct,hd2_pct,hd3_pct")
    thd_freq, freq_table = thd_sweep("thd_freq", swept, frequencies, 1e-6,
                                     "f_mhz,thd_pct,hd2_pct,hd3_pct")
    print("sweeps: reading prbs15")
    prbs15, eye = prbs15_sweep()
    sweeps = [zt, noise, thd_corners, thd_amp, thd_freq, prbs15]
    failed = [item for sweep in sweeps for item in sweep.failed]
    if worst is None:
        failed.append({"sweep": "thd_amp, thd_freq", "reason": "swept at tt alone, because "
                       "the worst THD corner is unknown"})

    # Name the run
    stamp = datetime.datetime.now(datetime.timezone.utc)
    if os.path.exists(f"{RUN}/zt.log"):
        stamp = datetime.datetime.fromtimestamp(os.path.getmtime(f"{RUN}/zt.log"),
                                                datetime.timezone.utc)
    commit = command(["git", "rev-parse", "--short", "HEAD"])
    changed = [line for line in command(["git", "status", "--porcelain"]).splitlines()
               if not line.endswith(RECORD)]
    signoff = (command(["signoff", "--version"]).splitlines() or ["unknown"])[-1]
    version = re.search(r"ngspice-\d+", command(["ngspice", "--version"]))
    run = {"commit": commit, "dirty": bool(changed), "date": f"{stamp:%Y-%m-%d}",
           "signoff": signoff.removeprefix("signoff ").strip(),
           "worst_thd_corner": worst, "failed": failed}
    with open(os.path.join(RUN, "run.json"), "w") as handle:
        json.dump(run, handle, indent=1)
        handle.write("\n")

    out = ["# Sweeps", "",
           "This file is generated by tools/sweeps.py from the output of `make sweeps`. "
           "Edit the script and rerun the command, never this file.", "",
           "The long sweeps of abbey-peak run outside CI, on transistors: every deck instantiates "
           "tia_core, so it simulates the extracted core (the layout key of tia_core in "
           "signoff/tia.toml) with the lumped transformer tia_tf. The configuration is "
           "sweeps/tia.toml, which adds the sweep decks (sweeps/*.sp) to signoff/tia.toml, and the "
           "THD sweeps run the CI bench thd with its amplitude (ipp) or frequency (fsig) set by "
           "`signoff sim --at`. The data of each sweep is left in build/sweeps as CSV and JSON "
           "files, which the datasheet reads.", "",
           "## Run", "",
           "| Item | Value |", "|---|---|",
           "| Command | `make sweeps` |",
           f"| Commit | {commit} ({'with uncommitted changes' if changed else 'clean'}) |",
           f"| Date | {stamp:%Y-%m-%d} |",
           f"| Tools | {signoff}, {version.group(0) if version else 'ngspice (version unknown)'} |",
           f"| Worst THD corner | {worst or 'unknown (see Failures)'} |", "",
           "Each sweep is one `signoff sim sweeps/tia.toml BENCH --samples 0 -j 2` command. Its "
           "exit status is 1 when a run failed, and also when a swept point misses a row that "
           "the included limits hold at their own conditions, so a point is counted as failed "
           "only where it gave no figures.", "",
           "| Sweep | Bench | Corners | Points a corner | Run time (s) | Exit status | Failed points |",
           "|---|---|---|---|---|---|---|"]
    plan = [(zt, "zt", corners, 1), (noise, "noisedensity", ["tt"], 1),
            (thd_corners, "thd", corners, 1), (thd_amp, "thd", swept, len(amplitudes)),
            (thd_freq, "thd", swept, len(frequencies)), (prbs15, "prbs15", ["tt"], 1)]
    for sweep, bench, where, points in plan:
        seconds = "not run" if sweep.seconds is None else str(sweep.seconds)
        out.append(f"| {sweep.name} | {bench} | {', '.join(where)} | {points} | {seconds} | "
                   f"{sweep.rc or 'none'} | {len(sweep.failed)} |")

    # Zt
    out += ["", "## Transimpedance against frequency", "",
            "The zt deck runs .ac from 1 MHz to 20 GHz at 50 points a decade, with 1 A into the "
            "input (files zt_CORNER.csv). The figures below are read from those curves in the same "
            "way as the ac bench reads its own: Zt at 10 MHz, the first fall 3 dB below it, and "
            "the largest rise above it up to that fall.", "",
            "| Corner | Zt at 10 MHz (dBohm) | Zt at 1.2 GHz (dBohm) | -3 dB bandwidth (GHz) | "
            "Peaking (dB) |", "|---|---|---|---|---|"]
    for corner in corners:
        item = zt_table.get(corner)
        if item:
            out.append(f"| {corner} | {item['zt_dbohm']:.2f} | {item['zt_1g2_dbohm']:.2f} | "
                       f"{item['bw_ghz']:.3f} | {item['peak_db']:.2f} |")
        else:
            out.append(f"| {corner} | failed | | | |")

    # Noise
    out += ["", "## Input-referred noise density", "",
            "The noisedensity deck runs .noise at out with the photodiode current source as the "
            "input, so the photodiode and pad are in place, at 50 points a decade from 1 MHz, at "
            "tt (file noise_tt.csv, in pA/rtHz)."]
    if noise_figures:
        low, high = noise_figures["span"]
        out += ["", f"The density runs from {low / 1e6:.4g} MHz to {high / 1e9:.4g} GHz, the last "
                "point of the grid below 20 GHz.", "", "| Frequency (MHz) | " + " | ".join(f"{f / 1e6:g}" for f in NOISE_AT) + " |",
                "|---|" + "---|" * len(NOISE_AT),
                "| Density (pA/rtHz) | " + " | ".join(
                    f"{noise_figures['at'][f]:.2f}" for f in NOISE_AT) + " |", "",
                f"Integrated over 10 MHz to 1.2 GHz, the density gives "
                f"{noise_figures['rms_ua']:.3f} uA rms. The noise bench's grid (1 MHz steps from "
                f"10 MHz) ends at {noise_figures['end_ghz']:.3f} GHz. On that grid the deck's own "
                f".noise gives {noise_figures['irn_ua']:.3f} uA rms, and the density integrated "
                f"to the same end gives {noise_figures['rms_to_end_ua']:.3f} uA rms."]
    else:
        out += ["", "This sweep failed (see Failures)."]

    # THD
    out += ["", "## THD at the five corners", "",
            "The thd bench at 315 uA pp and 200 MHz, once at each corner, chooses the corner "
            "swept beside tt: the one with the largest THD."]
    if thd_values:
        out += ["", "| Corner | " + " | ".join(thd_values) + " |",
                "|---|" + "---|" * len(thd_values),
                "| THD (%) | " + " | ".join(number(x) for x in thd_values.values()) + " |"]
    else:
        out += ["", "This sweep failed (see Failures), so the THD sweeps ran at tt alone."]
    for title, table, key, unit, condition in (
            ("THD against amplitude", amp_table, "Photocurrent (uA pp)", "ipp_ua",
             "at 200 MHz on 160 uA average (files thd_amp_CORNER.csv)"),
            ("THD against frequency", freq_table, "Frequency (MHz)", "f_mhz",
             "at 315 uA pp on 160 uA average (files thd_freq_CORNER.csv)")):
        out += ["", f"## {title}", "",
                f"The thd bench {condition}. THD takes harmonics 2 to 9 of the output; HD2 and "
                "HD3 are the second and third harmonic over the fundamental."]
        for corner in swept:
            rows = table.get(corner) or []
            out += ["", f"At {corner}:", ""]
            if not rows:
                out.append("No point gave figures (see Failures).")
                continue
            out += [f"| {key} | THD (%) | HD2 (%) | HD3 (%) |", "|---|---|---|---|"]
            out += [f"| {row[0]:g} | {number(row[1])} | {number(row[2])} | {number(row[3])} |"
                    for row in rows]

    # PRBS15
    out += ["", "## PRBS15 eye", "",
            "The prbs15 deck drives one whole PRBS15 period (32767 bits at 2.5 Gb/s, 2.5 uA and "
            "317.5 uA, 60 ps 10-90% edges, from tools/prbs.py) into the input at tt, and "
            "benches/eye.py reads the vertical opening over that period at the best sampling "
            "delay (files prbs15_tt.csv and prbs15_tt.json). The run starts from the operating "
            "point at the pattern's mean of 160 uA, held until the first bit, so that the "
            "cancellation loop starts settled. The period begins with 15 ones, so the first bits "
            "follow the mean where a repeated pattern would have a zero before them."]
    if eye:
        out += ["", "| Figure | Value |", "|---|---|",
                f"| Vertical opening (mV) | {eye['eye_mv']:.1f} |",
                f"| Opening over the swing (%) | {eye['eye_pct']:.1f} |",
                f"| Swing between the means of ones and zeros (mV) | {eye['swing_mv']:.1f} |",
                f"| Best sampling delay after the bit's start (ps) | "
                f"{eye['latency_s'] * 1e12:.1f} |",
                f"| Bits evaluated | {eye['bits']} |",
                f"| Record | 0 to {eye['end_s'] * 1e6:.3f} us, {eye['step_s'] * 1e12:g} ps step |"]
    else:
        out += ["", "This sweep failed (see Failures)."]

    # Failures
    out += ["", "## Failures", ""]
    if failed:
        out += ["| Sweep | Reason |", "|---|---|"]
        out += [f"| {item['sweep']} | {item['reason'].replace('|', '/')} |" for item in failed]
    else:
        out.append("No sweep failed: every point gave its figures and data.")

    with open(RECORD, "w") as handle:
        for line in out:
            prose = line and not line.startswith(("|", "#"))
            handle.write("\n".join(textwrap.wrap(line, 100)) if prose else line)
            handle.write("\n")
    print(f"sweeps: wrote {RECORD} and {RUN}/run.json; failed: {len(failed)}")
    return 0


def worst(log_path, config):
    """Print the worst THD corner of a thd run at the locked corners."""
    with open(config, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    if not os.path.exists(log_path):
        raise Fail(f"{log_path}: no such file")
    with open(log_path) as handle:
        found = sim_lines(handle.read(), "thd")
    name, values = worst_corner(found, corners)
    print(name)
    print("sweeps: thd_pct " + ", ".join(f"{c} {v:g}" for c, v in values.items())
          + f"; worst {name}", file=sys.stderr)
    return 0


def main(argv=None):
    global RUN, RECORD
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=RUN, help="folder of the sweeps' output and data")
    ap.add_argument("--record", default=RECORD, help="the record written")
    sub = ap.add_subparsers(dest="step", required=True)
    pick = sub.add_parser("worst", help="print the worst THD corner of a thd run's log")
    pick.add_argument("log")
    pick.add_argument("--limits", default=LIMITS)
    write = sub.add_parser("record", help="write the data files, run.json and doc/sweeps.md")
    write.add_argument("--amplitudes", type=float, nargs="+", required=True, help="ipp, A")
    write.add_argument("--frequencies", type=float, nargs="+", required=True, help="fsig, Hz")
    a = ap.parse_args(argv)
    RUN, RECORD = a.run, a.record
    try:
        if a.step == "worst":
            return worst(a.log, a.limits)
        return record(a.amplitudes, a.frequencies)
    except Fail as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
