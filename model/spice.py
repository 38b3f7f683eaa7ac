"""ngspice runs and their tables for the model."""
import os
import re
import subprocess

import numpy as np

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class Fail(Exception):
    pass


def number(text):
    """A SPICE number: 9.52e-15, 20f, 1.5meg."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise Fail(f"'{text}' is not a number")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def run(name, deck, workdir):
    """Run one deck in batch mode; a non-zero exit or an error line fails."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(workdir, name + ".log")
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", path], cwd=workdir, stdout=out,
                             stderr=subprocess.STDOUT)
    with open(log) as f:
        errors = [ln.strip() for ln in f if re.match(r"\s*error", ln, re.I)]
    if rc != 0 or errors:
        raise Fail(f"{name}: ngspice exit {rc}; {'; '.join(errors[:3]) or 'see ' + log}")
    print(f"model: ran {name}", flush=True)


def read_table(path, pairs=True):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale. With pairs, a name
    that appears twice in a row is a complex vector (real, imaginary); else the first is kept."""
    if not os.path.isfile(path):
        raise Fail(f"{path}: no such file")
    with open(path) as f:
        rows = [ln.split() for ln in f if ln.strip()]
    if len(rows) < 3:
        raise Fail(f"{path}: fewer than 2 data rows")
    head = [n.lower() for n in rows[0]]
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError:
        raise Fail(f"{path}: a data line is not numeric")
    if data.ndim != 2 or data.shape[1] != len(head):
        raise Fail(f"{path}: data lines do not match the header's {len(head)} columns")
    if not np.all(np.isfinite(data)):
        raise Fail(f"{path}: NaN or infinite values")
    table, k = {}, 0
    while k < len(head):
        if pairs and k + 1 < len(head) and head[k + 1] == head[k]:
            table[head[k]] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            table.setdefault(head[k], data[:, k])
            k += 1
    return table


def read_values(path):
    """'name = number' lines of a log."""
    values = {}
    with open(path) as f:
        for ln in f:
            m = re.match(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", ln, re.I)
            if m:
                try:
                    values[m.group(1).lower()] = float(m.group(2))
                except ValueError:
                    pass
    return values


def wire_caps(netlist, cell="tia_core"):
    """Capacitors of the cell's extracted netlist as (net, net, farads); none in a schematic."""
    if not os.path.isfile(netlist):
        raise Fail(f"{netlist}: no such file")
    with open(netlist) as f:
        text = f.read().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise Fail(f"{netlist}: no subcircuit {cell}")
    caps = []
    for ln in m.group(0).splitlines():
        f = ln.split()
        if f and f[0][0] in "cC" and len(f) >= 4:
            caps.append((f[1].lower(), f[2].lower(), number(f[3])))
    return caps
