"""Known answers and refusals of benches/eye.py."""
import shutil
import subprocess
import sys

import numpy as np
import pytest

import helpers
from helpers import ROOT, write

EYE = ROOT / "benches" / "eye.py"
PRBS = ROOT / "tools" / "prbs.py"
BITS = ROOT / "tests" / "cases" / "prbs7.bits"
UI, T0, N = 400e-12, 1e-9, 127
STEP = UI / 64                                                   # one sampling phase


def pattern():
    head, line = BITS.read_text().splitlines()
    return np.array([int(c) for c in line])


def run(rundir, *args):
    return helpers.run(EYE, rundir, *args)


def centres(bits, mid, a1, a0, c1, c0):
    """Bit-centre levels: a 1 sits a1 above mid, a 0 sits a0 below; ISI of the
    previous bit lowers a 1 after a 0 by c1 and raises a 0 after a 1 by c0."""
    prev = np.roll(bits, 1)
    return np.where(bits == 1, mid + a1 - c1 * (1 - prev), mid - a0 + c0 * prev)


def waveform(bits, vk, latency, extra_ui=6):
    """Output reaching the level of bit k at t0 + k*UI + latency and ramping
    linearly to the next: the eye is widest at exactly that latency."""
    tk = T0 + np.arange(len(bits)) * UI + latency
    t = np.arange(int(round((T0 + (len(bits) + extra_ui) * UI) / (UI / 32))) + 1) * (UI / 32)
    return t, np.interp(t, tk, vk)


@pytest.mark.parametrize("a1,a0,c1,c0", [
    (0.12, 0.05, 0.02, 0.005),                                   # ones larger
    (0.04, 0.15, 0.003, 0.012),                                  # zeros larger
])
@pytest.mark.parametrize("latency", [612.5e-12, 1.1e-9])
def test_known_opening_latency_swing(tmp_path, a1, a0, c1, c0, latency):
    bits = pattern()
    vk = centres(bits, 0.9, a1, a0, c1, c0)
    t, v = waveform(bits, vk, latency)
    write(tmp_path / "prbs.txt", ["time", "v(out)"], [t, v])
    p, f = run(tmp_path)
    assert p.returncode == 0, p.stderr
    eye = a1 + a0 - c1 - c0
    ones, per = bits[N:] == 1, vk[N:]
    swing = per[ones].mean() - per[~ones].mean()
    assert f["eye_mv"] == pytest.approx(1e3 * eye, rel=0.01)
    assert abs(f["eye_latency_ps"] - latency * 1e12) <= STEP * 1e12 + 1e-6
    assert f["swing_mv"] == pytest.approx(1e3 * swing, rel=0.01)
    assert f["eye_pct"] == pytest.approx(100 * eye / swing, rel=0.01)


def test_evaluates_second_period(tmp_path):
    """An error in the first period only must not show; --period-index 0 sees it."""
    bits = pattern()
    vk = centres(bits, 0.9, 0.1, 0.1, 0.0, 0.0)
    vk[np.flatnonzero(bits[:N] == 1)[10]] = 0.85                 # one weak 1 in period 0
    t, v = waveform(bits, vk, 600e-12)
    write(tmp_path / "prbs.txt", ["time", "v(out)"], [t, v])
    p, f = run(tmp_path)
    assert f["eye_mv"] == pytest.approx(200, rel=0.01)
    p, f = run(tmp_path, "--period-index", "0")
    assert f["eye_mv"] == pytest.approx(50, rel=0.01)


def test_inverted_reads_negative(tmp_path):
    bits = pattern()
    vk = centres(bits, 0.9, 0.12, 0.05, 0.02, 0.005)
    t, v = waveform(bits, vk, 612.5e-12)
    write(tmp_path / "prbs.txt", ["time", "v(out)"], [t, 1.8 - v])
    p, f = run(tmp_path)
    assert p.returncode == 0, p.stderr
    assert f["eye_mv"] == pytest.approx(-1e3 * (0.12 + 0.05), rel=0.01)
    assert f["eye_pct"] < 0                                      # the sign survives the ratio


def test_t0_from_bits_file_and_option(tmp_path):
    """A stimulus starting later: its bits file carries t0, or --t0 overrides."""
    subprocess.run([sys.executable, str(PRBS), "--outdir", str(tmp_path), "--t0", "3e-9"],
                   cwd=ROOT, check=True)
    bits = pattern()
    vk = centres(bits, 0.9, 0.1, 0.1, 0.02, 0.02)
    t, v = waveform(bits, vk, 2e-9 + 612.5e-12, extra_ui=12)                 # same as t0 = 3 ns, 612.5 ps
    write(tmp_path / "prbs.txt", ["time", "v(out)"], [t, v])
    p, f = run(tmp_path, "--bits", str(tmp_path / "prbs7.bits"))
    assert f["eye_mv"] == pytest.approx(160, rel=0.01)
    assert abs(f["eye_latency_ps"] - 612.5) <= STEP * 1e12 + 1e-6
    p, f = run(tmp_path, "--t0", "3e-9")
    assert abs(f["eye_latency_ps"] - 612.5) <= STEP * 1e12 + 1e-6


def test_ngspice_source_and_polarity(tmp_path):
    """The committed source through a fast RC in ngspice: the n side takes the
    photocurrent, so it opens a positive eye of R * (high - low); reversed, negative."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    res = {}
    for name, pins in (("fwd", "0 out"), ("rev", "out 0")):
        d = tmp_path / name
        d.mkdir()
        (d / "deck.sp").write_text(f"""* eye.py source check
.include {ROOT / 'tests' / 'cases' / 'prbs7_src.sp'}
xsrc {pins} prbs7_src
R1 out 0 1k
C1 out 0 20f
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 105n
linearize
wrdata prbs.txt v(out)
.endc
.end
""")
        s = subprocess.run([ngspice, "-b", "deck.sp"], cwd=d, capture_output=True, text=True)
        assert s.returncode == 0, s.stdout + s.stderr
        p, res[name] = run(d)
        assert p.returncode == 0, p.stderr
    assert res["fwd"]["eye_mv"] == pytest.approx(315.0, rel=0.01)
    assert res["fwd"]["eye_latency_ps"] < 400
    assert res["rev"]["eye_mv"] == pytest.approx(-315.0, rel=0.01)


def good(tmp_path):
    bits = pattern()
    return waveform(bits, centres(bits, 0.9, 0.1, 0.1, 0.0, 0.0), 600e-12)


REFUSALS = {
    "missing": "no such file",
    "no_header": "must start with 'time'",
    "garbled": "not numeric",
    "short_record": "does not cover",
    "late_start": "does not cover",
    "no_bits_file": "no such file",
    "garbled_bits": "other than 0 and 1",
    "bits_no_header": "header",
    "bits_count": "bits, header says",
    "no_zeros": "no ones or no zeros",
    "no_ones": "no ones or no zeros",
    "ui_mismatch": "stimulus ui",
    "no_period": "no pattern period",
    "no_out_col": "no column",
}


@pytest.mark.parametrize("case", sorted(REFUSALS))
def test_refuses(tmp_path, case):
    t, v = good(tmp_path)
    args = []
    if case == "short_record":                                   # ends 1 UI short of 2N-1+4
        keep = t <= T0 + (2 * N + 2) * UI
        t, v = t[keep], v[keep]
    if case == "late_start":
        keep = t >= T0 + (N + 0.5) * UI
        t, v = t[keep], v[keep]
    if case != "missing":
        write(tmp_path / "prbs.txt", ["time", "v(outp)" if case == "no_out_col" else "v(out)"],
              [t, v])
    lines = (tmp_path / "prbs.txt").read_text().splitlines(keepends=True) \
        if case != "missing" else []
    if case == "no_header":
        (tmp_path / "prbs.txt").write_text("".join(lines[1:]))
    if case == "garbled":
        lines[len(lines) // 2] = lines[len(lines) // 2].split()[0] + " 0.9x\n"
        (tmp_path / "prbs.txt").write_text("".join(lines))
    head = "# prbs7 ui=400e-12 t0=1e-9 periods=2 length=127 generated by tools/prbs.py\n"
    body = BITS.read_text().splitlines()[1]
    bits = {
        "no_bits_file": None,
        "garbled_bits": head + body[:200] + "2" + body[201:] + "\n",
        "bits_no_header": body + "\n",
        "bits_count": head + body[:-1] + "\n",
        "no_zeros": head + "1" * 254 + "\n",
        "no_ones": head + "0" * 254 + "\n",
    }
    if case in bits:
        if bits[case] is not None:
            (tmp_path / "x.bits").write_text(bits[case])
        args = ["--bits", str(tmp_path / "x.bits")]
    if case == "ui_mismatch":
        args = ["--ui", "200e-12"]
    if case == "no_period":
        args = ["--period-index", "2"]
    p, f = run(tmp_path, *args)
    assert p.returncode != 0
    assert REFUSALS[case] in p.stderr, p.stderr
    assert not p.stdout.strip()
