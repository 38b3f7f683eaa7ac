#!/usr/bin/env python3
"""Crossings record: doc/crossings.md from the output of `make crossings`."""
import argparse
import datetime
import sys
from pathlib import Path

import runs
from runs import Fail, figure, read_text, row, sim_lines, table

LIMITS, CONFIG, CROSSINGS = "signoff/tia.limits.toml", "signoff/tia.toml", "crossings/tia.toml"
TEMPLATE = "doc/crossings.in.md"
MISMATCHED = [("dccmode", "out_min_v"), ("margins", "sat_mc_1ma_v")]
BENCHES = ["ac", "margins", "noise", "thd", "loop", "biasloop", "power", "dccloop", "dccrange",
           "dccmode"]


def judged_rows(specs, rows, names):
    """The specs as signoff judged them at each crossing, the misses, and those never judged."""
    lines, missed, absent = [], [], []
    for spec in specs:
        judged = {name: rows[name].get(spec["about"]) for name in names}
        first = next((item for item in judged.values() if item), None)
        if first is None:
            absent.append(spec)
            continue
        lines.append([spec["name"], first["limit"], first["unit"]] + [
            f"{item['worst']} ({item['status'].split(' ')[0]})" if item else "not run"
            for item in judged.values()])
        missed += [f"{spec['name']} at {name} ({item['worst']} {item['unit']}, {item['limit']})"
                   for name, item in judged.items()
                   if item and not item["status"].startswith("met")]
    return table(["Row", "Limit", "Unit"] + names, lines), missed, absent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/crossings", help="folder of the crossings' output")
    parser.add_argument("--record", default="doc/crossings.md", help="the record written")
    args = parser.parse_args(argv)
    run = Path(args.run)
    locked, own, corners = runs.split_rows(".", CONFIG, LIMITS)
    crossings = runs.read_toml(CROSSINGS)["corner"]
    names = [corner["name"] for corner in crossings]

    # Read each crossing's rows, figures and exit code, the corners and the mismatch samples
    rows, printed, codes = {}, {}, {}
    for name in names:
        print(f"crossings: reading {name}")
        codes[name], log = read_text(run / f"{name}.rc").strip(), read_text(run / f"{name}.log")
        found = {bench: sim_lines(log, bench).get((name, None)) for bench in BENCHES}
        printed[name] = {bench: item if isinstance(item, dict) else {}
                         for bench, item in found.items()}
        summary = run / name / "spec" / "table.md"
        rows[name] = runs.read_table(summary) if codes[name] == "0" or summary.exists() else {}
    print("crossings: reading the corners and the mismatch samples")
    at_corners = {corner: found for (corner, _), found in sim_lines(
        read_text(run / "corners.log"), "margins").items() if isinstance(found, dict)}
    mismatch = read_text(run / "mismatch.log")
    samples = len(list((run / "mismatch" / "spec" / "dccmode").glob("ss_cold_sample_*")))
    if samples == 0:
        raise Fail(f"no mismatch samples in {run}/mismatch/spec/dccmode")

    # Name the run and the crossings
    stamp = datetime.datetime.fromtimestamp((run / "corners.log").stat().st_mtime,
                                            datetime.timezone.utc)
    parts = {"benches": f"{', '.join(BENCHES[:-1])} and {BENCHES[-1]}", "samples": samples}
    parts["run"] = runs.run_table(
        runs.stamp(args.record), "`make crossings` (`signoff sim crossings/tia.toml BENCHES "
        "--corner C --samples 0` at each crossing, and the margins bench at the five corners)",
        f"{stamp:%Y-%m-%d %H:%M} UTC")
    parts["crossings"] = "\n".join(row([str(corner[key]) for key in ["name", "process", "vdd",
                                                                       "temp", "res"]])
                                   for corner in crossings)

    # Locked rows and the project's own rows, as signoff judged them
    parts["locked"], missed, absent = judged_rows(locked, rows, names)
    failed = [name for name in names if codes[name] != "0"]
    fewer = [spec for spec in locked if "corners" in spec and spec not in absent]
    reasons = [spec["name"] + (" (mismatch, at the typical corner)" if spec.get("samples") else
                               f" (bench {spec['figure'].split('.')[0]} not run here)"
                               if spec["figure"].split(".")[0] not in BENCHES else "")
               for spec in absent]
    parts["locked"] += "\n\n" + "\n\n".join(
        [f"These locked rows would be missed at the crossings: {'; '.join(missed)}." if missed
         else "No locked row would be missed at the crossings."]
        + ([f"The run failed (signoff sim returned an error) at: {', '.join(failed)}. Its log "
            "is in build/crossings."] if failed else [])
        + ([f"The lock binds {', '.join(spec['name'] for spec in fewer)} at "
            f"{', '.join(sorted({c for spec in fewer for c in spec['corners']}))} alone; its "
            "figure at the crossings is shown for comparison."] if fewer else [])
        + [f"Not judged at the crossings: {', '.join(reasons)}."])
    parts["own"], own_missed, own_absent = judged_rows(own, rows, names)
    parts["own"] += "\n\n" + (
        f"These rows would be missed at the crossings: {'; '.join(own_missed)}." if own_missed
        else "No row of the cancellation loop would be missed at the crossings.") + (
        f" Not judged at the crossings: {', '.join(spec['name'] for spec in own_absent)}."
        if own_absent else "")

    # Other figures of the same runs, and the bias devices' margins at the corners too
    parts["figures"] = lambda header, lines: table([header] + names, [[label] + [
        f"{figure(printed[name][bench], f'{bench} at {name} in {run}/{name}.log', key):g}"
        for name in names] for label, bench, key in runs.figure_entries(TEMPLATE, lines)])
    places = [(c, "corner", at_corners.get(c, {})) for c in corners] + [
        (name, "crossing", printed[name]["margins"]) for name in names]
    parts["saturation"] = "\n".join(row([name, kind] + [
        f"{figure(found, f'margins at {name}', key):g}" for key in ["sat_bias_min_v", "sat_min_v"]])
        for name, kind, found in places)

    # Least out and Mc's headroom under mismatch at ss_cold, against their rows' limits
    limits, lines = {spec["figure"]: spec for spec in own}, []
    for bench, key in MISMATCHED:
        spec = limits.get(f"{bench}.{key}")
        if spec is None:
            raise Fail(f"{bench}.{key} is the figure of no row of {CONFIG}")
        least, greatest, sigma = figure(runs.spreads(mismatch, bench),
                                        f"{run}/mismatch.log: {bench}", key)
        holds = spec.get("min", least) <= least and greatest <= spec.get("max", greatest)
        lines.append(row([f"{bench}.{key}", spec["name"], " to ".join(
            str(spec[k]) for k in ("min", "max") if k in spec) + f" {spec['unit']}",
            f"{least:g}", f"{greatest:g}", f"{sigma:g}", "holds" if holds else "misses"]))
    parts["mismatch"] = "\n".join(lines)
    Path(args.record).write_text(runs.fill(TEMPLATE, parts))
    print(f"crossings: wrote {args.record}" + (f"; missed: {len(missed) + len(own_missed)}"
                                              if missed or own_missed else ""))


if __name__ == "__main__":
    try:
        main()
    except Fail as error:
        sys.exit(f"crossings: {error}")
