"""Reader of signoff's outputs, and the writer of the records and the datasheet"""
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wrdata import Fail, read_wrdata  # noqa: E402,F401

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
AVERAGES = [("25u", "25 uA"), ("160u", "160 uA"), ("1m", "1 mA")]
THD = ["thd_pct", "hd2_pct", "hd3_pct"]

# Columns of each sweep's CSV (build/sweeps/KEY_CORNER.csv)
COLUMNS = {"zt": ["f_hz", "zt_dbohm"], "noise": ["f_hz", "in_pa_rthz"],
           "thd_amp": ["ipp_ua"] + THD, "thd_freq": ["f_mhz"] + THD, "thd_avg": ["iavg_ua"] + THD,
           "zt_dcc": ["f_hz"] + [f"zt_{suffix}_dbohm" for suffix, _ in AVERAGES],
           "prbs15": ["t_s", "v_out"]}


class Figures(dict):
    """Figures of one log line, and how many more the line leaves out."""
    more = 0


def number(text, where):
    try:
        if math.isfinite(value := float(text)):
            return value
    except (TypeError, ValueError):
        pass
    raise Fail(f"{where}: '{text}' is not a finite number")


def fmt(value):
    return f"{value:.4g}"


def read_text(path):
    if not Path(path).is_file():
        raise Fail(f"{path} is missing")
    return Path(path).read_text()


def read_data(path, keys=()):
    """A TOML or JSON file, which must hold a table or an object with the keys given."""
    try:
        data = (tomllib.loads if str(path).endswith(".toml") else json.loads)(read_text(path))
    except (tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        raise Fail(f"{path}: {error}")
    if not isinstance(data, dict) or not set(keys) <= set(data):
        raise Fail(f"{path}: not an object with {', '.join(keys)}")
    return data


def split_rows(root, path, lock_path):
    """The locked rows, the configuration's own rows, and the locked corners."""
    config, lock = read_data(Path(root) / path), read_data(Path(root) / lock_path)
    own, locked = config.get("spec", []), lock["spec"]
    if config.get("include") != lock_path or {s["name"] for s in own} & {s["name"] for s in locked}:
        raise Fail(f"{path} does not include {lock_path}, or repeats a locked row")
    if len({spec.get("about") for spec in locked + own}) != len(locked + own):
        raise Fail(f"{path}: two rows share an about text, so table.md cannot tell them apart")
    return locked, own, [corner["name"] for corner in lock["corner"]]


def read_values(path):
    """spec/values.csv: {row: [(where, value), ...]} in file order."""
    lines = read_text(path).splitlines()
    if not lines or next(csv.reader([lines[0]])) != VALUES_HEADER:
        raise Fail(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = {}
    for index, record in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{path} line {index}"
        if len(record) != len(VALUES_HEADER):
            raise Fail(f"{where}: {len(record)} fields, not {len(VALUES_HEADER)}")
        row, place, text = (field.strip() for field in record[:3])
        if not row or not place:
            raise Fail(f"{where}: no row or place")
        rows.setdefault(row, []).append((place, number(text, where)))
    return rows


def read_table(path):
    """spec/table.md: each row's cells by its about text."""
    lines = [[cell.strip() for cell in line.strip().strip("|").split("|")]
             for line in read_text(path).splitlines()]
    if len(lines) < 2 or lines[0] != TABLE_HEADER:
        raise Fail(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    for index, row in enumerate(lines[2:], start=3):
        if len(row) != len(TABLE_HEADER) or not row[0] or not row[-1]:
            raise Fail(f"{path} line {index}: not a row of {len(TABLE_HEADER)} cells")
    return {row[0]: dict(zip([key.lower() for key in TABLE_HEADER], row)) for row in lines[2:]}


def read_figures(folder):
    """Every 'name = value' line of a bench run's run.log or command.log, and post.log."""
    logs = [Path(folder) / name for name in ["run.log", "command.log", "post.log"]]
    if not logs[0].is_file() and not logs[1].is_file():
        raise Fail(f"{folder} has neither run.log nor command.log")
    figures = {}
    for log in [log for log in logs if log.is_file()]:
        for index, line in enumerate(log.read_text().splitlines(), start=1):
            match = re.match(r"^([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
            value = match and number(match[2], f"{log} line {index}")
            if match and figures.setdefault(match[1], value) != value:
                raise Fail(f"{log} line {index}: {match[1]} printed twice with different values")
    return figures


def figure(figures, where, name):
    if name not in figures:
        more = getattr(figures, "more", 0)
        raise Fail(f"{where}: no figure {name}" + (f" ({more} more left out)" if more else ""))
    return figures[name]


def sim_lines(log, bench):
    """Each 'BENCH CORNER [NAME=VALUE]: a=1, b=2 [and N more]' line of a signoff sim log, as
    {(corner, value or None): Figures, or the reason that the run failed}."""
    found = {}
    for match in re.finditer(rf"(?m)^{re.escape(bench)} (\w+)(?: (\w+)=(\S+))?: (.*?)"
                             r"(?: and (\d+) more)?$", log):
        key = (match[1], match[3] and number(match[3], f"{bench} {match[1]}: parameter value"))
        pairs = [re.fullmatch(r"(\w+)=(\S+)", item) for item in match[4].split(", ")]
        try:
            found[key] = Figures({pair[1]: number(pair[2], "") for pair in pairs})
            found[key].more = int(match[5] or 0)
        except (TypeError, Fail):
            found[key] = match[4] + (f" and {match[5]} more" if match[5] else "")
    return found


def spreads(log, bench):
    """{name: (least, greatest, sigma)} of 'BENCH CORNER mismatch: name=lo..hi(sigma s)'."""
    found = Figures()
    for match in re.finditer(rf"(?m)^{bench} \w+ mismatch: (.*?)(?: and (\d+) more)?$", log):
        for item in re.finditer(r"(\w+)=(\S+)\.\.(\S+)\(sigma (\S+)\)", match[1]):
            found[item[1]] = tuple(number(x, f"{bench} mismatch {item[1]}")
                                   for x in item.groups()[1:])
        found.more = int(match[2] or 0)
    return found


def read_csv(path, key):
    """A sweep's CSV: the header, then two rows or more of numbers, the first column rising."""
    columns, lines = COLUMNS[key], read_text(path).splitlines()
    if lines[:1] != [",".join(columns)] or len(lines) < 3:
        raise Fail(f"{path}: the header is not {','.join(columns)}, or fewer than two rows follow")
    data = []
    for index, fields in enumerate([line.split(",") for line in lines[1:]], start=2):
        if len(fields) != len(columns):
            raise Fail(f"{path} line {index}: {len(fields)} fields, not {len(columns)}")
        data.append([number(field, f"{path} line {index}") for field in fields])
    if any(b[0] <= a[0] for a, b in zip(data, data[1:])):
        raise Fail(f"{path}: {columns[0]} does not rise from row to row")
    return dict(zip(columns, np.array(data).T))


def write_csv(path, key, rows, form="%.9g"):
    np.savetxt(path, np.array(list(rows)), fmt=form, delimiter=",", header=",".join(COLUMNS[key]),
               comments="")


def stamp(record):
    """Commit, other files changed, and tools of the tree that ran."""
    def command(*args):
        try:
            return subprocess.run(args, capture_output=True, text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            return "unknown"

    changed = any(not line.endswith(str(record))
                  for line in command("git", "status", "--porcelain").splitlines())
    ngspice = re.search(r"ngspice-\d+", command("ngspice", "--version"))
    return {"commit": command("git", "rev-parse", "--short", "HEAD"), "dirty": changed,
            "state": "with uncommitted changes" if changed else "clean",
            "signoff": (command("signoff", "--version").splitlines() or ["unknown"])[-1],
            "ngspice": ngspice[0] if ngspice else "ngspice (version unknown)"}


def run_table(tree, command, date, *more):
    """A record's table of the command, the tree and the tools that ran, then more rows."""
    return table(["Item", "Value"], [
        ["Command", command], ["Commit", f"{tree['commit']} ({tree['state']})"], ["Date", date],
        ["Tools", f"{tree['signoff']}, {tree['ngspice']}"], *more])


def row(cells):
    return "| " + " | ".join(cells) + " |"


def table(header, rows):
    return "\n".join([row(header), "|" + "---|" * len(header)] + [row(cells) for cells in rows])


def figure_entries(path, lines):
    """(label, bench, figure) of each line 'label = bench.figure' of a template's table."""
    entries = [(label, *name.split(".")) for label, _, name in
               [line.partition(" = ") for line in lines]]
    if any(len(entry) != 3 for entry in entries):
        raise Fail(f"{path}: a line of a figures table is not 'label = bench.figure'")
    return entries


def fill(path, values):
    """A template without its leading comment, each {{name}} replaced by its value. A callable
    value takes the header and the lines of {{name HEADER LINES}}."""
    text = re.sub(r"\A<!--.*?-->\n", "", read_text(path), flags=re.S)
    pattern = re.compile(r"\{\{(\w+)(?: ([^\n}]*))?(?:\n(.*?))?\}\}", re.S)
    unknown = {match[1] for match in pattern.finditer(text)} ^ set(values)
    if unknown:
        raise Fail(f"{path}: no value for, or no use of, {', '.join(sorted(unknown))}")
    return pattern.sub(lambda match: values[match[1]](match[2], match[3].splitlines())
                       if callable(values[match[1]]) else str(values[match[1]]), text)
