"""ngspice wrdata reader for the measurement scripts."""
import os
import sys

import numpy as np


class Fail(Exception):
    pass


def read_wrdata(path, scale="time"):
    """Header names and an (rows, columns) array from an ngspice wrdata file written with
    wr_singlescale and wr_vecnames (after linearize for a transient): a header starting with
    `scale` (time, or frequency for .ac and .noise), then floats."""
    if not os.path.isfile(path):
        raise Fail(f"{path}: no such file")
    with open(path) as f:
        lines = [ln.split() for ln in f]
    lines = [ln for ln in lines if ln]
    if not lines:
        raise Fail(f"{path}: empty file")
    names = [n.lower() for n in lines[0]]
    if names[0] != scale:
        raise Fail(f"{path}: header must start with '{scale}', got '{lines[0][0]}'"
                   " (wr_vecnames and wr_singlescale set?)")
    if len(names) < 2:
        raise Fail(f"{path}: fewer than 2 columns")
    if len(set(names)) != len(names):
        raise Fail(f"{path}: repeated column names in header {lines[0]}")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        if len(ln) != len(names):
            raise Fail(f"{path}: line {i} has {len(ln)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in ln])
        except ValueError:
            raise Fail(f"{path}: line {i} is not numeric: {' '.join(ln)}")
    if len(rows) < 2:
        raise Fail(f"{path}: fewer than 2 data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise Fail(f"{path}: NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise Fail(f"{path}: {scale} does not increase strictly")
    return names, data


def report(script, measure):
    """Print the figures of measure() as 'name = value' and return 0; on Fail, or a figure
    that is not finite, print nothing on stdout, the reason on stderr, and return 1."""
    try:
        result = measure()
        for k, x in result.items():
            if not np.isfinite(x):
                raise Fail(f"{k} is not finite")
    except Fail as e:
        print(f"{script}: {e}", file=sys.stderr)
        return 1
    for k, x in result.items():
        print(f"{k} = {x:.6g}")
    return 0
