#!/usr/bin/env python3
"""Crossings record: doc/crossings.md from the output of `make crossings`."""
import datetime
import sys
from pathlib import Path

import runs
from runs import Fail, figure, read_text, row, sim_lines, table

LIMITS, CONFIG, CROSSINGS = "signoff/tia.limits.toml", "signoff/tia.toml", "crossings/tia.toml"
RUN, RECORD, TEMPLATE = Path("build/crossings"), "doc/crossings.md", "doc/crossings.in.md"
MISMATCHED = [("dccmode", "out_min_v"), ("margins", "sat_mc_1ma_v")]
BENCHES = ["ac", "margins", "noise", "thd", "loop", "biasloop", "power", "dccloop", "dccrange",
           "dccmode"]


def judged_rows(specs, rows, names, kind):
    """The specs as signoff judged them at each crossing, then the misses and those not judged."""
    lines, missed, absent = [], [], []
    for spec in specs:
        judged = [rows[name].get(spec["about"]) for name in names]
        first = next((item for item in judged if item), None)
        if first is None:
            absent.append(spec["name"] + (" (mismatch, at the typical corner)" if spec.get(
                "samples") else f" (bench {spec['figure'].split('.')[0]} not run here)"
                if spec["figure"].split(".")[0] not in BENCHES else ""))
            continue
        lines.append([spec["name"], first["limit"], first["unit"]] + [
            f"{item['worst']} ({item['status'].split(' ')[0]})" if item else "not run"
            for item in judged])
        missed += [f"{spec['name']} at {name} ({item['worst']} {item['unit']}, {item['limit']})"
                   for name, item in zip(names, judged)
                   if item and not item["status"].startswith("met")]
    return table(["Row", "Limit", "Unit"] + names, lines) + "\n\n" + (
        f"These rows would be missed at the crossings: {'; '.join(missed)}." if missed
        else f"No {kind} would be missed at the crossings.") + (
        f"\n\nNot judged at the crossings: {', '.join(absent)}." if absent else ""), len(missed)


def main(run=RUN):
    locked, own, _ = runs.split_rows(".", CONFIG, LIMITS)
    crossings = runs.read_data(CROSSINGS)["corner"]
    names = [corner["name"] for corner in crossings]

    # Read each crossing's rows, figures and exit code, and the mismatch samples
    rows, printed, codes = {}, {}, {}
    for name in names:
        print(f"crossings: reading {name}")
        codes[name], log = read_text(run / f"{name}.rc").strip(), read_text(run / f"{name}.log")
        printed[name] = {bench: item if isinstance(item := sim_lines(log, bench).get((name, None)),
                                                   dict) else {} for bench in BENCHES}
        summary = run / name / "spec" / "table.md"
        rows[name] = runs.read_table(summary) if codes[name] == "0" or summary.exists() else {}
    print("crossings: reading the mismatch samples")
    mismatch = read_text(run / "mismatch.log")
    samples = len(list((run / "mismatch" / "spec" / "dccmode").glob("ss_cold_sample_*")))
    if samples == 0:
        raise Fail(f"no mismatch samples in {run}/mismatch/spec/dccmode")

    # Name the run and the crossings, and give the rows as signoff judged them
    stamp = datetime.datetime.fromtimestamp((run / "mismatch.log").stat().st_mtime,
                                            datetime.timezone.utc)
    parts = {"benches": f"{', '.join(BENCHES[:-1])} and {BENCHES[-1]}", "samples": samples}
    parts["run"] = runs.run_table(
        runs.stamp(RECORD), "`make crossings` (`signoff sim crossings/tia.toml BENCHES "
        "--corner C --samples 0` at each crossing, and two benches under mismatch at ss_cold)",
        f"{stamp:%Y-%m-%d %H:%M} UTC")
    parts["crossings"] = "\n".join(row([str(corner[key]) for key in ["name", "process", "vdd",
                                                                       "temp", "res"]])
                                   for corner in crossings)
    parts["locked"], missed = judged_rows(locked, rows, names, "locked row")
    parts["own"], own_missed = judged_rows(own, rows, names, "row of the cancellation loop")
    failed = [name for name in names if codes[name] != "0"]
    parts["locked"] += f"\n\nThe run failed (signoff sim returned an error) at: " \
        f"{', '.join(failed)}. Its log is in {run}." if failed else ""

    # Other figures of the same runs
    parts["figures"] = lambda header, lines: table([header] + names, [[label] + [
        f"{figure(printed[name][bench], f'{bench} at {name} in {run}/{name}.log', key):g}"
        for name in names] for label, bench, key in runs.figure_entries(TEMPLATE, lines)])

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
    Path(RECORD).write_text(runs.fill(TEMPLATE, parts))
    print(f"crossings: wrote {RECORD}" + (f"; missed: {missed + own_missed}"
                                              if missed + own_missed else ""))


if __name__ == "__main__":
    try:
        main()
    except Fail as error:
        sys.exit(f"crossings: {error}")
