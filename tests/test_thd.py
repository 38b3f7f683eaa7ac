"""Known answers and refusals of benches/thd.py."""
import shutil
import subprocess

import numpy as np
import pytest

import helpers
from helpers import ROOT, write

THD = ROOT / "benches" / "thd.py"
F0 = 200e6


def run(rundir, *args, signoff=True, env=None):
    return helpers.run(THD, rundir, *args, signoff=signoff, env=env)


def timebase(periods=10, f0=F0):
    """Non-uniform steps of 1 to 3 ps, so the bench must resample."""
    steps = np.random.default_rng(1).uniform(1e-12, 3e-12, int(periods / f0 / 2e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods / f0]


def tone(t, amp, hd, dc=0.9, f0=F0):
    """dc + amp*(sin wt + sum hd[k] sin(k wt + phase)), hd as fractions."""
    w = 2 * np.pi * f0
    v = np.sin(w * t)
    for k, h in hd.items():
        v = v + h * np.sin(k * w * t + 0.3 * k)
    return dc + amp * v


def settled(t, v, f0=F0, periods=2):
    """Spoil the first periods with clipping: only the last 8 may be read."""
    v = v.copy()
    early = t < periods / f0
    v[early] = np.clip(v[early], 0.88, 0.92)
    return v


@pytest.mark.parametrize("order", ["out_first", "out_last"])
@pytest.mark.parametrize("hd_a,hd_b", [(0.02, 0.01), (0.01, 0.02)])
def test_known_thd_and_side_columns(tmp_path, order, hd_a, hd_b):
    t = timebase()
    cols = {
        "v(out)": settled(t, tone(t, 0.1, {2: 0.01, 3: 0.005})),
        "v(xdut.xcore.d3)": tone(t, 0.05, {2: hd_a, 3: 0.03}),
        "v(xdut.d4)": tone(t, 0.2, {2: hd_b}),
    }
    names = list(cols) if order == "out_first" else list(cols)[::-1]
    write(tmp_path / "thd.txt", ["time"] + names, [t] + [cols[n] for n in names])
    p, f = run(tmp_path)
    assert p.returncode == 0, p.stderr
    assert f["thd_pct"] == pytest.approx(100 * np.hypot(0.01, 0.005), abs=0.01)
    assert f["hd2_out_pct"] == pytest.approx(1.0, abs=0.01)
    assert f["hd3_out_pct"] == pytest.approx(0.5, abs=0.01)
    assert f["hd2_d3_pct"] == pytest.approx(100 * hd_a, abs=0.01)
    assert f["hd2_d4_pct"] == pytest.approx(100 * hd_b, abs=0.01)
    assert f["fund_out_mvpp"] == pytest.approx(200.0, rel=1e-3)
    assert list(f)[0] == "thd_pct" and set(f) == {
        "thd_pct", "hd2_out_pct", "hd3_out_pct", "hd2_d3_pct", "hd2_d4_pct", "fund_out_mvpp"}


def test_amplitude_scales_fundamental_only(tmp_path):
    t = timebase()
    res = []
    for amp in (0.05, 0.1):
        d = tmp_path / str(amp)
        d.mkdir()
        write(d / "thd.txt", ["time", "v(out)"], [t, tone(t, amp, {2: 0.01, 3: 0.005})])
        p, f = run(d)
        assert p.returncode == 0, p.stderr
        res.append(f)
    assert res[1]["fund_out_mvpp"] / res[0]["fund_out_mvpp"] == pytest.approx(2.0, rel=1e-4)
    assert res[0]["fund_out_mvpp"] == pytest.approx(100.0, rel=1e-3)
    assert res[1]["thd_pct"] == pytest.approx(res[0]["thd_pct"], abs=1e-3)


def test_options_f0_periods_hmax(tmp_path):
    f0 = 100e6
    t = timebase(periods=6, f0=f0)
    v = tone(t, 0.1, {2: 0.01, 5: 0.02, 10: 0.05}, f0=f0)
    write(tmp_path / "in.txt", ["time", "v(node)"], [t, v])
    base = ["--file", str(tmp_path / "in.txt"), "--f0", "100e6", "--periods", "4",
            "--out-col", "v(node)"]
    p, f = run(tmp_path, *base, signoff=False)
    assert p.returncode == 0, p.stderr
    assert f["thd_pct"] == pytest.approx(100 * np.hypot(0.01, 0.02), abs=0.01)   # 10th left out
    p, f = run(tmp_path, *base, "--hmax", "2", signoff=False)
    assert f["thd_pct"] == pytest.approx(1.0, abs=0.01)
    p, f = run(tmp_path, *base, "--hmax", "10", signoff=False)
    assert f["thd_pct"] == pytest.approx(100 * np.sqrt(0.01**2 + 0.02**2 + 0.05**2), abs=0.01)


@pytest.mark.parametrize("hd2,hd3", [(0.02, 0.004), (0.004, 0.02)])
def test_hd3_apart_from_hd2(tmp_path, hd2, hd3):
    t = timebase()
    write(tmp_path / "thd.txt", ["time", "v(out)"], [t, tone(t, 0.1, {2: hd2, 3: hd3, 5: 0.01})])
    p, f = run(tmp_path)
    assert p.returncode == 0, p.stderr
    assert f["hd2_out_pct"] == pytest.approx(100 * hd2, abs=0.01)
    assert f["hd3_out_pct"] == pytest.approx(100 * hd3, abs=0.01)
    assert f["thd_pct"] == pytest.approx(100 * np.sqrt(hd2**2 + hd3**2 + 0.01**2), abs=0.01)


def test_fundamental_from_signoff_fsig(tmp_path):
    """A swept deck passes fsig through signoff's SIGNOFF_FSIG; --f0 still overrides it."""
    f0 = 50e6
    t = timebase(periods=9, f0=f0)
    write(tmp_path / "thd.txt", ["time", "v(out)"], [t, tone(t, 0.1, {2: 0.01, 3: 0.02}, f0=f0)])
    p, f = run(tmp_path, env={"SIGNOFF_FSIG": "50000000.0"})
    assert p.returncode == 0, p.stderr
    assert f["hd2_out_pct"] == pytest.approx(1.0, abs=0.01)
    assert f["hd3_out_pct"] == pytest.approx(2.0, abs=0.01)
    assert f["fund_out_mvpp"] == pytest.approx(200.0, rel=1e-3)
    p, f = run(tmp_path, "--f0", "50e6", env={"SIGNOFF_FSIG": "200000000.0"})
    assert p.returncode == 0, p.stderr
    assert f["hd3_out_pct"] == pytest.approx(2.0, abs=0.01)
    p, f = run(tmp_path)                                 # 200 MHz holds no tone here
    assert p.returncode != 0
    assert "no fundamental" in p.stderr, p.stderr


@pytest.mark.parametrize("text", ["fifty", "", "-50e6", "nan", "inf"])
def test_refuses_bad_signoff_fsig(tmp_path, text):
    t = timebase()
    write(tmp_path / "thd.txt", ["time", "v(out)"], [t, good(t)])
    p, f = run(tmp_path, env={"SIGNOFF_FSIG": text})
    assert p.returncode != 0
    assert "SIGNOFF_FSIG" in p.stderr or "--f0" in p.stderr, p.stderr
    assert not p.stdout.strip()


def test_ngspice_wrdata(tmp_path):
    """The deck's own output format and node names, through ngspice."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    (tmp_path / "deck.sp").write_text("""* thd.py format check
.subckt core in o
Bd3 d3 0 V = v(in) + 0.04*v(in)*v(in)
Rd3 d3 o 1k
.ends
.subckt dut in out
xcore in c core
Bout out 0 V = v(in) + 0.02*v(in)*v(in) + 0.01*v(in)*v(in)*v(in)
Bd4 d4 0 V = v(in) + 0.02*v(in)*v(in)
Rc c 0 1k
.ends
V1 in 0 SIN(0 1 200e6)
xdut in out dut
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 50n
linearize
wrdata thd.txt v(out) v(xdut.xcore.d3) v(xdut.d4)
.endc
.end
""")
    s = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert s.returncode == 0, s.stdout + s.stderr
    p, f = run(tmp_path)
    assert p.returncode == 0, p.stderr
    a1 = 1 + 0.0075                                     # x^3 adds 3/4 to the fundamental
    assert f["hd2_out_pct"] == pytest.approx(100 * 0.01 / a1, abs=0.01)
    assert f["thd_pct"] == pytest.approx(100 * np.hypot(0.01, 0.0025) / a1, abs=0.01)
    assert f["hd2_d3_pct"] == pytest.approx(2.0, abs=0.01)
    assert f["hd2_d4_pct"] == pytest.approx(1.0, abs=0.01)
    assert f["fund_out_mvpp"] == pytest.approx(2000 * a1, rel=1e-3)


def good(t):
    return tone(t, 0.1, {2: 0.01})


REFUSALS = {
    "missing": "no such file",
    "no_signoff_dir": "SIGNOFF_DIR",
    "empty": "empty",
    "no_header": "must start with 'time'",
    "header_not_time": "must start with 'time'",
    "only_time": "fewer than 2 columns",
    "garbled": "not numeric",
    "short_row": "fields",
    "one_row": "fewer than 2 data rows",
    "short_record": "shorter than",
    "no_out_col": "no column",
    "flat": "no fundamental",
    "nan": "NaN",
    "time_backwards": "does not increase",
    "same_short_name": "two columns",
}


@pytest.mark.parametrize("case", sorted(REFUSALS))
def test_refuses(tmp_path, case):
    t = timebase()
    path = tmp_path / "thd.txt"
    names, cols = ["time", "v(out)", "v(xdut.d3)"], [t, good(t), good(t)]
    if case == "only_time":
        names, cols = ["time"], [t]
    elif case == "header_not_time":
        names = ["v(out)", "time", "v(xdut.d3)"]
    elif case == "short_record":
        keep = t < 7.5 / F0
        cols = [c[keep] for c in cols]
    elif case == "no_out_col":
        names = ["time", "v(outp)", "v(xdut.d3)"]
    elif case == "flat":
        cols[1] = np.full_like(t, 0.9)
    elif case == "nan":
        cols[1] = cols[1].copy()
        cols[1][len(t) // 2] = np.nan
    elif case == "time_backwards":
        cols[0] = t.copy()
        cols[0][100], cols[0][101] = t[101], t[100]
    elif case == "same_short_name":
        names = ["time", "v(out)", "v(xdut.d3)", "v(xdut.xcore.d3)"]
        cols = cols + [good(t)]
    elif case == "one_row":
        cols = [c[:1] for c in cols]
    if case != "missing":
        write(path, names, cols)
        lines = path.read_text().splitlines(keepends=True)
        mid = len(lines) // 2
        stamp = lines[mid].split()[0]
        if case == "empty":
            path.write_text("")
        elif case == "no_header":
            path.write_text("".join(lines[1:]))
        elif case == "garbled":
            lines[mid] = f"{stamp} 0.9 abc\n"
            path.write_text("".join(lines))
        elif case == "short_row":
            lines[mid] = f"{stamp} 0.9\n"
            path.write_text("".join(lines))
    p, f = run(tmp_path, signoff=case != "no_signoff_dir")
    assert p.returncode != 0
    assert REFUSALS[case] in p.stderr, p.stderr
    assert not p.stdout.strip()
