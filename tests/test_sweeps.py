"""Known answers and refusals of tools/sweeps.py."""
import json
import subprocess
import sys

import numpy as np
import pytest

from helpers import ROOT, write

sys.path.insert(0, str(ROOT / "tools"))
import sweeps  # noqa: E402
from runs import Fail  # noqa: E402

SCRIPT = ROOT / "tools" / "sweeps.py"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
AMPS = [40e-6, 160e-6, 315e-6]
FREQS = [50e6, 200e6, 600e6]
AVGS = [160e-6, 500e-6, 1e-3]


def grid(start=1e6, stop=20e9, per_decade=50):
    return np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)


def second_order(f, f0, q, z0=54.0):
    """Zt in dBohm of z0 dBohm times a second-order low-pass at f0 with quality q."""
    x = f / f0
    return z0 - 10 * np.log10((1 - x**2) ** 2 + (x / q) ** 2)


# Curves

@pytest.mark.parametrize("f0,q", [(1.5e9, 0.5), (2.2e9, 0.8), (1.2e9, 1.2)])
def test_zt_figures_second_order(f0, q):
    f = grid()
    figures = sweeps.zt_figures(f, second_order(f, f0, q))
    # -3 dB point and peak of a second-order low-pass
    a = 1 - 1 / (2 * q**2)
    bw = f0 * np.sqrt(a + np.sqrt(a**2 + 1))
    peak = -10 * np.log10(1 / q**2 - 1 / (4 * q**4)) if q > 1 / np.sqrt(2) else 0.0
    assert figures["bw_ghz"] == pytest.approx(bw / 1e9, rel=0.003)
    assert figures["peak_db"] == pytest.approx(peak, abs=0.01)
    assert figures["zt_dbohm"] == pytest.approx(54.0, abs=0.01)
    assert figures["zt_1g2_dbohm"] == pytest.approx(float(second_order(np.array(1.2e9), f0, q)),
                                                    abs=0.01)


def test_zt_that_never_falls_fails():
    f = grid()
    with pytest.raises(sweeps.ModelFail, match="does not fall 3 dB"):
        sweeps.zt_figures(f, -second_order(f, 1.5e9, 0.5) + 108)       # sign swapped: rises


@pytest.mark.parametrize("case,message", [
    ("missing", "no such file"), ("short", "does not cover"),
    ("column", "no column"), ("time", "must start with 'frequency'"), ("garbled", "not numeric")])
def test_curve_refuses(tmp_path, case, message):
    path = tmp_path / "zt.txt"
    f = grid(1e6, 10e9 if case == "short" else 20e9)
    names = ["time" if case == "time" else "frequency", "v(out)" if case == "column" else "zt_dbohm"]
    if case != "missing":
        write(path, names, [f, second_order(f, 1.5e9, 0.7)])
    if case == "garbled":
        lines = path.read_text().splitlines(keepends=True)
        lines[10] = lines[10].split()[0] + " 5x.1\n"
        path.write_text("".join(lines))
    with pytest.raises(Fail, match=message):
        sweeps.curve(path, "zt_dbohm", (1e6, 20e9))


# A whole record from a made-up run

def fake_run(run, worst="ff_cold", flattest="ss_hot", drop=()):
    """A run folder as `make sweeps` leaves it: logs, exit codes, times and the wrdata files. THD
    rises with the point, and is largest at `worst`; flatness is largest at `flattest`."""
    def log(name, lines, rc=0):
        (run / f"{name}.log").write_text("\n".join(lines) + "\n")
        (run / f"{name}.rc").write_text(f"{rc}\n")
        (run / f"{name}.seconds").write_text("7\n")

    run.mkdir(parents=True, exist_ok=True)
    f = grid()
    for k, corner in enumerate(CORNERS):
        folder = run / "zt" / "spec" / "zt" / corner
        folder.mkdir(parents=True)
        write(folder / "zt.txt", ["frequency", "zt_dbohm"], [f, second_order(f, 1.5e9 + 1e8 * k, 0.6)])
    log("zt", [f"zt {c}: zt_10mhz_dbohm=54" for c in CORNERS])

    fn = grid(1e6, 19.95e9, 50)
    folder = run / "noise" / "spec" / "noisedensity" / "tt"
    folder.mkdir(parents=True)
    write(folder / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
          [fn, np.full_like(fn, 30e-12), np.full_like(fn, 1e-8)])
    log("noise", ["noisedensity tt: irn_end_ghz=1.122, irn_ua=1.0"])

    for name, key, points in (("thd_amp", "ipp", AMPS), ("thd_freq", "fsig", FREQS),
                              ("thd_avg", "iavg", AVGS)):
        lines = []
        for corner in CORNERS:
            for k, value in enumerate(points):
                thd = k + 1 + (0.5 if corner == worst else 0)
                lines.append(f"thd {corner} {key}={value!r}: the post of bench thd exited with 1"
                             if (name, corner, value) in drop else
                             f"thd {corner} {key}={value!r}: thd_pct={thd}, hd2_out_pct={k + 0.5}, "
                             f"hd3_out_pct={k + 0.25}, fund_out_mvpp=100")
        log(name, lines, rc=1 if drop else 0)

    fd = grid(1e3, 5e9, 50)
    lines = []
    for corner in CORNERS:
        folder = run / "zt_dcc" / "spec" / "ztdcc" / corner
        folder.mkdir(parents=True)
        items = []
        for k, point in enumerate(("25u", "160u", "1m")):
            zdb = second_order(fd, 1.6e9, 0.6) - 10 * np.log10(1 + (1e5 * (k + 1) / fd) ** 2)
            write(folder / f"zt_{point}.txt", ["frequency", "zt_dbohm"], [fd, zdb])
            flat = 0.45 if corner == flattest and point == "160u" else 0.3 + 0.01 * k
            items += [f"zt_dbohm_{point}=54.{k}", f"fl_khz_{point}={100 * (k + 1)}",
                      f"flatness_db_{point}={flat}", f"bw_ghz_{point}=1.6{k}",
                      f"peak_db_{point}=0.{k}"]
        lines.append(f"ztdcc {corner}: " + ", ".join(items))
    log("zt_dcc", lines)

    subprocess.run([sys.executable, str(ROOT / "tools" / "prbs.py"), "--order", "15",
                    "--periods", "1", "--outdir", str(run), "--name", "prbs15"], check=True)
    folder = run / "prbs15" / "spec" / "prbs15" / "tt"
    folder.mkdir(parents=True)
    t = np.arange(0, 13.11e-6, 200e-12)
    write(folder / "prbs15.txt", ["time", "v(out)"], [t, 0.5 + 0.05 * np.sin(t * 1e9)])
    log("prbs15", ["prbs15 tt: eye_mv=150.5, eye_latency_ps=406.25, swing_mv=160, eye_pct=94"])


def record(tmp_path, cwd=ROOT, run=None, sheet=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--run", str(run or tmp_path / "run"), "--record",
         str(sheet or tmp_path / "sweeps.md"), "--amplitudes", *map(repr, AMPS),
         "--frequencies", *map(repr, FREQS), "--averages", *map(repr, AVGS)], cwd=cwd,
        capture_output=True, text=True)


def read_csv(path):
    lines = path.read_text().splitlines()
    return lines[0], np.array([[float(x) for x in line.split(",")] for line in lines[1:]])


def failures(tmp_path):
    return {item["sweep"]: item["reason"]
            for item in json.loads((tmp_path / "run" / "run.json").read_text())["failed"]}


@pytest.mark.parametrize("worst,flattest", [("ff_cold", "ss_hot"), ("ss_hot", "ff_cold")])
def test_record_of_a_whole_run(tmp_path, worst, flattest):
    print(f"sweeps: a whole made-up run, worst THD at {worst}, least flat at {flattest}")
    fake_run(tmp_path / "run", worst=worst, flattest=flattest)
    p = record(tmp_path)
    assert p.returncode == 0, p.stderr
    run = tmp_path / "run"
    info = json.loads((run / "run.json").read_text())
    assert info["worst_thd_corner"] == worst and info["failed"] == []
    assert info["worst_flatness_corner"] == flattest
    assert set(info) == {"commit", "dirty", "date", "signoff", "worst_thd_corner",
                         "worst_flatness_corner", "failed"}

    # Curves converted, units included, at every corner
    head, zt = read_csv(run / "zt_ss_hot.csv")
    assert head == "f_hz,zt_dbohm" and zt[0, 0] == pytest.approx(1e6) and zt[-1, 0] == pytest.approx(20e9)
    head, noise = read_csv(run / "noise_tt.csv")
    assert head == "f_hz,in_pa_rthz" and noise[:, 1] == pytest.approx(30.0)
    for corner in CORNERS:
        head, loop = read_csv(run / f"zt_dcc_{corner}.csv")
        assert head == "f_hz,zt_25u_dbohm,zt_160u_dbohm,zt_1m_dbohm"
        assert loop[0, 0] == pytest.approx(1e3) and loop[-1, 0] == pytest.approx(5e9)
        assert loop[0, 1] > loop[0, 2] > loop[0, 3]         # the low cut-off rises with the average

        # THD tables in uA pp, MHz and uA
        head, amp = read_csv(run / f"thd_amp_{corner}.csv")
        assert head == "ipp_ua,thd_pct,hd2_pct,hd3_pct"
        assert amp[:, 0] == pytest.approx([40, 160, 315])
        assert amp[2, 1:] == pytest.approx([3.5 if corner == worst else 3, 2.5, 2.25])
        head, freq = read_csv(run / f"thd_freq_{corner}.csv")
        assert head == "f_mhz,thd_pct,hd2_pct,hd3_pct" and freq[:, 0] == pytest.approx([50, 200, 600])
        head, avg = read_csv(run / f"thd_avg_{corner}.csv")
        assert head == "iavg_ua,thd_pct,hd2_pct,hd3_pct" and avg[:, 0] == pytest.approx([160, 500, 1000])

    # PRBS15 eye and its record on a uniform step
    eye = json.loads((run / "prbs15_tt.json").read_text())
    assert eye == {"ui_s": pytest.approx(400e-12), "t0_s": pytest.approx(1e-9),
                   "latency_s": pytest.approx(406.25e-12), "eye_mv": 150.5, "eye_pct": 94,
                   "swing_mv": 160, "bits": 32767}
    head, wave = read_csv(run / "prbs15_tt.csv")
    assert head == "t_s,v_out" and np.ptp(np.diff(wave[:, 0])) < 1e-15

    text = (tmp_path / "sweeps.md").read_text()
    assert text.startswith("# Sweeps\n\nThis file is generated by tools/sweeps.py")
    assert f"| Worst THD corner | {worst} |" in text
    assert f"| Worst flatness corner | {flattest} |" in text
    assert "| zt_dcc | ztdcc | tt, ss_hot, ss_cold, ff_cold, ff_hot | 1 | 7 | 0 | 0 |" in text
    assert "| thd_avg | thd | tt, ss_hot, ss_cold, ff_cold, ff_hot | 3 | 7 | 0 | 0 |" in text
    assert "| Average (uA) | tt | ss_hot | ss_cold | ff_cold | ff_hot |" in text
    assert "| 1000 | " + " | ".join("3.5" if c == worst else "3" for c in CORNERS) + " |" in text
    assert f"| {flattest} | 160 uA | 54.1 | 200 | 0.45 | 1.61 | 0.1 |" in text
    assert "| Density (pA/rtHz) | 30.00 | 30.00 | 30.00 | 30.00 | 30.00 |" in text
    assert "| Bits evaluated | 32767 |" in text
    assert "No sweep failed" in text


def test_record_lists_what_failed(tmp_path):
    fake_run(tmp_path / "run", drop={("thd_freq", "ff_cold", 600e6), ("thd_avg", "tt", 500e-6)})
    (tmp_path / "run" / "noise" / "spec" / "noisedensity" / "tt" / "noise.txt").unlink()
    (tmp_path / "run" / "zt_dcc" / "spec" / "ztdcc" / "ss_hot" / "zt_1m.txt").unlink()
    for name in ("prbs15.log", "prbs15.rc", "prbs15.seconds"):
        (tmp_path / "run" / name).unlink()
    p = record(tmp_path)
    assert p.returncode == 0, p.stderr
    run, failed = tmp_path / "run", failures(tmp_path)
    assert set(failed) == {"thd_freq ff_cold at 600", "thd_avg tt at 500", "noise tt",
                           "zt_dcc ss_hot", "zt_dcc", "prbs15"}
    assert "exited with 1" in failed["thd_freq ff_cold at 600"]
    assert "no such file" in failed["noise tt"] and "zt_1m.txt: no such file" in failed["zt_dcc ss_hot"]
    assert failed["zt_dcc"] == "the worst flatness corner is unknown, since a corner failed"
    _, freq = read_csv(run / "thd_freq_ff_cold.csv")
    assert freq[:, 0] == pytest.approx([50, 200])
    assert not (run / "noise_tt.csv").exists() and not (run / "prbs15_tt.json").exists()
    assert not (run / "zt_dcc_ss_hot.csv").exists() and (run / "zt_dcc_tt.csv").exists()
    text = (tmp_path / "sweeps.md").read_text()
    assert "| prbs15 | it did not run (no log) |" in text
    assert "| ss_hot | 1 mA | failed | failed | failed | failed | failed |" in text
    assert "| 600 | 3 | 3 | 3 | failed | 3 |" in text
    assert "| Vertical opening (mV) | failed |" in text


@pytest.mark.parametrize("name", ["thd_avg", "zt_dcc"])
def test_absent_sweep_is_failed(tmp_path, name):
    print(f"sweeps: {name} absent from the run is printed as failed")
    fake_run(tmp_path / "run")
    for end in ("log", "rc", "seconds"):
        (tmp_path / "run" / f"{name}.{end}").unlink()
    p = record(tmp_path)
    assert p.returncode == 0, p.stderr
    text = (tmp_path / "sweeps.md").read_text()
    assert f"| {name} | {sweeps.BENCHES[name]} |" in text and "| not run | none | 1 |" in text
    assert f"| {name} | it did not run (no log) |" in text
    failed = json.loads((tmp_path / "run" / "run.json").read_text())["failed"]
    assert {"sweep": name, "reason": "it did not run (no log)"} in failed


def test_record_refuses_a_raw_time_base(tmp_path):
    fake_run(tmp_path / "run")
    path = tmp_path / "run" / "prbs15" / "spec" / "prbs15" / "tt" / "prbs15.txt"
    t = np.cumsum(np.random.default_rng(2).uniform(1e-12, 9e-12, 1000))
    write(path, ["time", "v(out)"], [t, np.zeros_like(t)])
    p = record(tmp_path)
    assert p.returncode == 0, p.stderr
    assert "not uniform" in failures(tmp_path)["prbs15 tt"]


def test_record_without_a_worst_thd_corner(tmp_path):
    fake_run(tmp_path / "run")
    log = tmp_path / "run" / "thd_amp.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("thd ss_cold ipp=0.000315")) + "\n")
    p = record(tmp_path)
    assert p.returncode == 0, p.stderr
    info = json.loads((tmp_path / "run" / "run.json").read_text())
    assert info["worst_thd_corner"] is None and info["worst_flatness_corner"] == "ss_hot"
    assert set(failures(tmp_path)) == {"thd_amp ss_cold at 315", "thd_amp"}
    assert (tmp_path / "run" / "thd_amp_ss_cold.csv").exists()


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_record_refuses_its_template(tmp_path, case):
    print(f"sweeps: the record's template {case}")
    fake_run(tmp_path / "run")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tia.limits.toml").write_text(
        (ROOT / "signoff" / "tia.limits.toml").read_text())
    if case == "garbled":
        (tmp_path / "doc").mkdir()
        (tmp_path / "doc" / "sweeps.in.md").write_text(
            (ROOT / "doc" / "sweeps.in.md").read_text().replace("{{eye_bits}}", "{{eyes}}"))
    p = record(tmp_path, cwd=tmp_path, run="run", sheet="sweeps.md")
    assert p.returncode != 0 and not (tmp_path / "sweeps.md").exists()
    assert ("doc/sweeps.in.md is missing" if case == "missing"
            else "doc/sweeps.in.md: no value for, or no use of, eye_bits, eyes") in p.stderr, p.stderr
