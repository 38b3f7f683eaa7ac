"""Shared by the tests of the measurement scripts: wrdata files and script runs."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write(path, names, cols):
    """An ngspice wrdata file: a header of names, then rows of the columns."""
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in np.column_stack(cols):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def run(script, rundir, *args, signoff=True, env=None):
    """Run a script from the root, as signoff does, with SIGNOFF_DIR = rundir (or unset) and the
    SIGNOFF_ variables of env; the completed process and its figures ({} unless it exited 0)."""
    given = env or {}
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(given)
    if signoff:
        env["SIGNOFF_DIR"] = str(rundir)
    p = subprocess.run([sys.executable, str(script), *args], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    figs = {}
    if p.returncode == 0:
        for ln in p.stdout.splitlines():
            k, v = ln.split(" = ")
            figs[k] = float(v)
    return p, figs
