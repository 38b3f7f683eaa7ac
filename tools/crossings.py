#!/usr/bin/env python3
"""Crossings record: doc/crossings.md from the output of `make crossings`."""
import datetime
import glob
import os
import re
import subprocess
import sys
import textwrap
import tomllib

RUN = "build/crossings"
RECORD = "doc/crossings.md"
MISMATCHED = [("dccmode", "out_min_v"), ("margins", "sat_mc_1ma_v")]
BENCHES = ["ac", "margins", "noise", "thd", "loop", "biasloop", "power", "dccloop", "dccrange",
           "dccmode"]

# Figures shown beside the rows, by bench
EXTRA = [
    ("biasloop", "pm_deg", "Bias loop phase margin (deg)"),
    ("biasloop", "loop_fc_mhz", "Bias loop crossover (MHz)"),
    ("biasloop", "loop_gain_dc_db", "Bias loop gain at 1 Hz (dB)"),
    ("loop", "loop_gain_max_db", "Rf loop gain, largest (dB)"),
    ("ac", "d1_v", "d1 (V)"),
    ("ac", "in_v", "in (V)"),
    ("ac", "out_v", "out (V)"),
    ("margins", "sat_m1_iph_lo_v", "M1 margin at a 2.5 uA bit (V)"),
    ("margins", "sat_m2_iph_lo_v", "M2 margin at a 2.5 uA bit (V)"),
    ("margins", "sat_m6_v", "M6 margin (V)"),
    ("margins", "sat_mc_1ma_v", "Mc margin at 1 mA + S (V)"),
    ("margins", "standing_share_ma", "Standing share S in Mc (mA)"),
    ("dccloop", "fc_khz_25u", "Cancellation loop crossover at 25 uA (kHz)"),
    ("dccloop", "fc_khz_1m", "Cancellation loop crossover at 1 mA (kHz)"),
]


def fail(message):
    sys.exit(f"crossings: {message}")


def read(path):
    if not os.path.exists(path):
        fail(f"{path} is missing; run `make crossings`")
    with open(path) as handle:
        return handle.read()


def figures(log):
    """Printed figures of each 'BENCH CORNER: name=value, ...' line, by corner and bench."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) (\w+): (\w+=.*)$", line)
        if match and match.group(1) in BENCHES:
            pairs = dict(item.split("=", 1) for item in match.group(3).split(", "))
            found.setdefault(match.group(2), {})[match.group(1)] = pairs
    return found


def mismatch(log):
    """Spread of each figure over the samples, from 'BENCH CORNER mismatch: name=lo..hi(sigma s)'
    lines, by bench."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) (\w+) mismatch: (.*)$", line)
        if match and match.group(1) in BENCHES:
            for item in re.finditer(r"(\w+)=(\S+)\.\.(\S+)\(sigma (\S+)\)", match.group(3)):
                found.setdefault(match.group(1), {})[item.group(1)] = item.group(2, 3, 4)
    return found


def table(text):
    """signoff's spec/table.md, by the row's 'about' text."""
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            rows[cells[0]] = {"limit": cells[1], "value": cells[2], "unit": cells[3],
                              "status": cells[7]}
    return rows


def printed_figure(found, where, bench, key):
    """One printed figure; a figure that was not printed stops the record."""
    value = found.get(bench, {}).get(key)
    if value is None:
        fail(f"{bench}.{key} was not printed at {where}; see build/crossings")
    return value


def judged_rows(specs, rows, names):
    """Table lines of the specs as signoff judged them at each crossing, the misses, and the
    specs that no crossing judged."""
    lines, missed, absent = [], [], []
    for spec in specs:
        judged = {name: rows[name].get(spec["about"]) for name in names}
        if not any(judged.values()):
            absent.append(spec)
            continue
        first = next(item for item in judged.values() if item)
        cells = []
        for name in names:
            item = judged[name]
            if not item:
                cells.append("not run")
                continue
            word = item["status"].split(" ")[0]
            cells.append(f"{item['value']} ({word})")
            if word != "met":
                missed.append(f"{spec['name']} at {name} ({item['value']} {item['unit']}, "
                              f"{item['limit']})")
        lines.append(f"| {spec['name']} | {first['limit']} | {first['unit']} | "
                     + " | ".join(cells) + " |")
    return lines, missed, absent


def command(args):
    try:
        return subprocess.run(args, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main():
    with open("signoff/tia.limits.toml", "rb") as handle:
        lock = tomllib.load(handle)
    with open("crossings/tia.toml", "rb") as handle:
        crossings = tomllib.load(handle)["corner"]
    with open("signoff/tia.toml", "rb") as handle:
        locked = {spec["name"] for spec in lock["spec"]}
        own = [spec for spec in tomllib.load(handle).get("spec", []) if spec["name"] not in locked]
    names = [corner["name"] for corner in crossings]
    corners = [corner["name"] for corner in lock["corner"]]

    # Read each crossing's rows, figures and exit code
    rows, printed, codes = {}, {}, {}
    for name in names:
        print(f"crossings: reading {name}")
        codes[name] = read(f"{RUN}/{name}.rc").strip()
        printed[name] = figures(read(f"{RUN}/{name}.log")).get(name, {})
        summary = f"{RUN}/{name}/spec/table.md"
        rows[name] = table(read(summary)) if codes[name] == "0" or os.path.exists(summary) else {}
    print("crossings: reading the corners")
    at_corners = figures(read(f"{RUN}/corners.log"))
    print("crossings: reading the mismatch samples")
    spread = mismatch(read(f"{RUN}/mismatch.log"))
    samples = len(glob.glob(f"{RUN}/mismatch/spec/dccmode/ss_cold_sample_*"))
    if samples == 0:
        fail(f"no mismatch samples in {RUN}/mismatch/spec/dccmode")

    # Name the run
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(f"{RUN}/corners.log"),
                                            datetime.timezone.utc)
    commit = command(["git", "rev-parse", "--short", "HEAD"])
    changed = [line for line in command(["git", "status", "--porcelain"]).splitlines()
               if not line.endswith(RECORD)]
    state = "with uncommitted changes" if changed else "clean"
    signoff = (command(["signoff", "--version"]).splitlines() or ["unknown"])[-1]
    ngspice = re.search(r"ngspice-\d+", command(["ngspice", "--version"]))
    tools = f"{signoff}, {ngspice.group(0) if ngspice else 'ngspice (version unknown)'}"

    out = ["# Crossings", "",
           "This file is generated by tools/crossings.py from the output of `make crossings`. "
           "Edit the script and rerun the command, never this file.", "",
           "The locked corners pair slow transistors with high resistors and capacitors, and "
           "fast transistors with low ones. The crossings below pair them the other way. Each "
           f"block's shortest bench ({', '.join(BENCHES[:-1])} and {BENCHES[-1]}) is run once at "
           "each crossing, outside CI, with the cancellation loop on, the extracted core and "
           "tia_dcc (their layout keys in signoff/tia.toml) and the lumped transformer. The "
           "margins and biasloop benches build the core, and tia_dcc with it, from their leaf "
           "schematics. "
           "The configuration is crossings/tia.toml, which adds the crossings to "
           "signoff/tia.toml, so that every row status below is signoff's own.", "",
           "## Run", "",
           "| Item | Value |", "|---|---|",
           "| Command | `make crossings` (`signoff sim crossings/tia.toml BENCHES --corner C "
           "--samples 0` at each crossing, and the margins bench at the five corners) |",
           f"| Commit | {commit} ({state}) |",
           f"| Date | {stamp:%Y-%m-%d %H:%M} UTC |",
           f"| Tools | {tools} |", "",
           "## Crossings", "",
           "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
           "|---|---|---|---|---|"]
    for corner in crossings:
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | "
                   f"{corner['temp']} | {corner['res']} |")

    # Locked rows, as signoff judged them
    out += ["", "## Locked rows", "",
            "| Row | Limit | Unit | " + " | ".join(names) + " |",
            "|---|---|---|" + "---|" * len(names)]
    lines, missed, absent = judged_rows(lock["spec"], rows, names)
    out += lines
    notes = []
    if missed:
        notes.append("These locked rows would be missed at the crossings: "
                     + "; ".join(missed) + ".")
    else:
        notes.append("No locked row would be missed at the crossings.")
    failed = [name for name in names if codes[name] != "0"]
    if failed:
        notes.append("The run failed (signoff sim returned an error) at: " + ", ".join(failed)
                     + ". Its log is in build/crossings.")
    fewer = [spec["name"] for spec in lock["spec"] if "corners" in spec and spec not in absent]
    if fewer:
        notes.append("The lock binds " + ", ".join(fewer) + " at " + ", ".join(
            sorted({c for spec in lock["spec"] if spec["name"] in fewer for c in spec["corners"]}))
            + " alone; its figure at the crossings is shown for comparison.")
    reasons = []
    for spec in absent:
        bench = spec["figure"].split(".")[0]
        if spec.get("samples"):
            reasons.append(f"{spec['name']} (mismatch, at the typical corner)")
        elif bench not in BENCHES:
            reasons.append(f"{spec['name']} (bench {bench} not run here)")
        else:
            reasons.append(spec["name"])
    notes.append("Not judged at the crossings: " + ", ".join(reasons) + ".")
    for note in notes:
        out += [""] + textwrap.wrap(note, 100)

    # The project's own rows of the cancellation loop, as signoff judged them
    out += ["", "## Rows of the cancellation loop", "",
            "These rows are the project's own (signoff/tia.toml), not locked.", "",
            "| Row | Limit | Unit | " + " | ".join(names) + " |",
            "|---|---|---|" + "---|" * len(names)]
    lines, own_missed, own_absent = judged_rows(own, rows, names)
    out += lines
    out += [""] + textwrap.wrap(
        ("These rows would be missed at the crossings: " + "; ".join(own_missed) + "."
         if own_missed else "No row of the cancellation loop would be missed at the crossings.")
        + (" Not judged at the crossings: " + ", ".join(spec["name"] for spec in own_absent)
           + "." if own_absent else ""), 100)

    # Other figures of the same runs
    out += ["", "## Other figures", "",
            "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for bench, key, label in EXTRA:
        values = [printed_figure(printed[name], name, bench, key) for name in names]
        out.append(f"| {label} | " + " | ".join(values) + " |")

    # Bias saturation margin at the corners and the crossings
    out += ["", "## Saturation margin of the bias devices", "",
            "The margins bench's sat_bias_min_v is the least VDS - Vdsat of the loop amplifier's tail "
            "and output side (xmpt, xmb, xmnb), the replica's fingers of M2 and M1 (xmsr, xm1r) and "
            "the pfet mirror that feeds vcg (xmp1), and sat_min_v that of the signal path (M1 to "
            "M6). Each should keep at least 50 mV at every corner and crossing (architecture, "
            "DC plan).", "",
            "| Where | Kind | sat_bias_min_v (V) | sat_min_v (V) |", "|---|---|---|---|"]
    for name in corners:
        found = at_corners.get(name, {})
        out.append(f"| {name} | corner | {printed_figure(found, name, 'margins', 'sat_bias_min_v')} | "
                   f"{printed_figure(found, name, 'margins', 'sat_min_v')} |")
    for name in names:
        out.append(f"| {name} | crossing | "
                   f"{printed_figure(printed[name], name, 'margins', 'sat_bias_min_v')} | "
                   f"{printed_figure(printed[name], name, 'margins', 'sat_min_v')} |")

    # Least out and Mc's headroom under mismatch at ss_cold, against their rows' limits
    limits = {spec["figure"]: spec for spec in own}
    out += ["", "## Mismatch at ss_cold", "",
            "The dccmode and margins benches run again at ss_cold with "
            f"{samples} mismatch samples (fixed seeds), since the least out and Mc's headroom have "
            "the least room there.", "",
            "| Figure | Row | Limit | Least | Greatest | Sigma | Every sample |",
            "|---|---|---|---|---|---|---|"]
    for bench, key in MISMATCHED:
        spec = limits.get(f"{bench}.{key}")
        found = spread.get(bench, {}).get(key)
        if spec is None or found is None:
            fail(f"{bench}.{key} has no row or no mismatch spread; see {RUN}/mismatch.log")
        least, greatest, sigma = found
        holds = float(least) >= spec.get("min", float("-inf")) and \
            float(greatest) <= spec.get("max", float("inf"))
        bound = " to ".join(str(spec[k]) for k in ("min", "max") if k in spec)
        out.append(f"| {bench}.{key} | {spec['name']} | {bound} {spec['unit']} | {least} | "
                   f"{greatest} | {sigma} | {'holds' if holds else 'misses'} |")

    with open(RECORD, "w") as handle:
        for line in out:
            prose = line and not line.startswith(("|", "#"))
            handle.write("\n".join(textwrap.wrap(line, 100)) if prose else line)
            handle.write("\n")
    print(f"crossings: wrote {RECORD}"
          + (f"; missed: {len(missed) + len(own_missed)}" if missed or own_missed else ""))


if __name__ == "__main__":
    main()
