"""Known answers and refusals of tools/datasheet.py."""
import importlib.util
import json
import math
import re
import shutil
import struct
import subprocess
import sys

import pytest

from helpers import ROOT

sys.path.insert(0, str(ROOT / "tools"))
SCRIPT = ROOT / "tools" / "datasheet.py"
RUN = "CI run of abc1234, 2026-12-23, signoff 1.6c"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
Fail = datasheet.Fail
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
PLOTS = ["zt", "zt_dcc", "noise", "thd", "eye", "dccmode"]

EXTRACTED = """* The cells of bench ac
* tia_core, extracted by Magic
.subckt tia_core in out ibias rl d1 g3 fb vdd vss
X0 d1 vcg in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
* tia_tf
.subckt tia_tf rl d1 g3
l1 rl n1 15n
.ends
"""
LEAVES = """* The cells of bench biasloop
* tia_bias
.subckt tia_bias ibias vbn vbs vcg vbno vbr vdd vss
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
.ends
"""
DCC = """
* tia_dcc: DC photocurrent cancellation loop and reference output
.subckt tia_dcc in out outref ibias dcc_en vc vcm vdd vss
xsink in vcm vss tia_sink
.ends tia_dcc
* tia_sink: Mc, the sink of the average photocurrent at in
.subckt tia_sink in vcm vss
xmc in vcm sc vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16
.ends tia_sink
"""
DCC_EXTRACTED = """
* tia_dcc, extracted by Magic
.subckt tia_dcc in out outref ibias dcc_en vc vcm vdd vss
xxsink_xmc in vcm xsink_sc vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16
.ends tia_dcc
"""
NOISE = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"

# The product level and its blocks' ports, as cells/*.sp give them
NETLISTS = {
    "cells/tia.sp": "* tia\n.subckt tia in out outref ibias dcc_en vdd vss\n"
                    "xcore in out ibias rl d1 g3 g3 vdd vss tia_core\nxtf rl d1 g3 tia_tf\n"
                    "xdcc in out outref ibias dcc_en vc vc vdd vss tia_dcc\n"
                    "cw_rl rl vss 20f\n.ends tia\n",
    "cells/tia_core.sp": "* tia_core\n.subckt tia_core in out ibias rl d1 g3 fb vdd vss\n.ends\n",
    "cells/tia_dcc.sp": "* tia_dcc\n.subckt tia_dcc in out outref ibias dcc_en vc vcm vdd vss\n"
                        ".ends\n",
    "cells/tia_tf.sp": "* tia_tf\n.subckt tia_tf rl d1 g3\n.ends\n",
}

# LEF views: origin, size, and each pin's layer and rectangle
LEFS = {
    "tia_core": ((4.7, 6.0), (92.495, 218.425), {
        "in": ("met3", "-4.100 2.700 -3.500 9.300"), "d1": ("met3", "-0.900 -6.000 -0.300 9.810"),
        "rl": ("met3", "-2.500 -6.000 -1.900 20.220"), "g3": ("met3", "33.575 -6.000 34.175 18.375"),
        "fb": ("met3", "50.705 -6.000 51.305 -4.980"), "vdd": ("met4", "-4.700 54.570 6.040 57.570"),
        "ibias": ("met4", "-4.700 61.770 7.015 62.370"), "vss": ("met4", "-4.700 50.570 0.640 53.570"),
        "out": ("met4", "66.015 63.370 87.795 63.970")}),
    "tia_dcc": ((0.6, 0.0), (161.68, 99.0), {
        "vss": ("met4", "154.940 0.500 161.080 2.000"), "vdd": ("met4", "154.040 2.500 161.080 4.500"),
        "ibias": ("met4", "154.940 5.000 161.080 5.600"), "out": ("met3", "158.980 6.560 159.580 70.200"),
        "outref": ("met3", "158.080 7.660 158.680 68.200"), "in": ("met3", "159.880 10.000 160.480 14.690"),
        "vcm": ("met3", "157.180 16.265 157.780 17.265"), "vc": ("met3", "156.280 40.750 156.880 41.750"),
        "dcc_en": ("met3", "155.380 45.550 155.980 46.550")}),
}


def lef(cell):
    (x, y), (width, height), pins = LEFS[cell]
    text = f"VERSION 5.7 ;\nMACRO {cell}\n  CLASS BLOCK ;\n  FOREIGN {cell} ;\n  ORIGIN {x} {y} ;\n"
    text += f"  SIZE {width} BY {height} ;\n"
    for name, (layer, rect) in pins.items():
        text += f"  PIN {name}\n    PORT\n      LAYER {layer} ;\n        RECT {rect} ;\n    END\n"
        text += f"  END {name}\n"
    return text + f"  OBS\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n  END\nEND {cell}\nEND LIBRARY\n"


# Printed figures of each bench at tt; the other corners add 1% a step, but for the Rf loop
PRINTED = {
    "ac": {"d1_v": 1.069, "in_v": 0.376, "d3_v": 1.042, "d4_v": 1.167, "out_v": 0.513,
           "vbn_v": 0.847, "idd_ma": 7.02, "zt1_ohm": 348.0, "a_cs1": 0.786, "a_cs2": 2.224,
           "a_sf": 0.864, "zt_dbohm": 54.41, "bw_ghz": 1.703, "peak_db": 0.011,
           "zt_hold_dbohm": 54.38, "bw_hold_ghz": 1.698, "peak_hold_db": 0.012, "out_mv": 513.0,
           "gd_min_ps": 234.5, "gd_var_ps": 44.4},
    "noise": {"irn_ua": 1.071, "onoise_uv": 557.8},
    "thd": {"thd_pct": 0.446, "hd2_out_pct": 0.441, "hd2_d3_pct": 0.086, "hd2_d4_pct": 0.574,
            "fund_out_mvpp": 165.1},
    "power": {"p_mw": 12.64, "startup_err_pct": 2.7e-05},
    "prbs": {"eye_mv": 162.8, "eye_latency_ps": 406.25, "swing_mv": 165.6, "eye_pct": 98.29},
    "loop": {"loop_gain_dc_db": -42.67, "loop_gain_max_db": -42.67, "loop_fc_ghz": 0,
             "pm_deg": 180},
    "biasloop": {"loop_gain_dc_db": 36.9, "loop_phase_dc_deg": 0, "loop_gain_max_db": 36.9,
                 "loop_fc_mhz": 128.7, "pm_deg": 66.57},
    "ratio": {"bw_tf_ghz": 1.704, "bw_short_ghz": 0.955, "bw_ratio": 1.784},
    "margins": {"sat_m1_v": 0.31, "sat_mc_1ma_v": 0.121, "ic_1ma_ma": 1.27, "sat_min_v": 0.18,
                "sat_bias_min_v": 0.12,
                "standing_share_ma": 0.274},
    "dccloop": {"loop_gain_dc_db_25u": 59.59, "pm_deg_25u": 84.54, "fc_khz_25u": 109.6,
                "loop_gain_dc_db_160u": 61.75, "pm_deg_160u": 83.12, "fc_khz_160u": 137.8,
                "loop_gain_dc_db_1m": 64.44, "pm_deg_1m": 80.52, "fc_khz_1m": 190.3,
                "fl_khz_25u": 158.4, "flatness_db_25u": 0.28, "fl_khz_160u": 177.7,
                "flatness_db_160u": 0.31, "fl_khz_1m": 224.3, "flatness_db_1m": 0.38,
                "pm_deg": 80.52, "flatness_db": 0.38},
    "dccrange": {"offset_mv_lo": 0.2225, "out_v_lo": 0.5, "irn_ua_lo": 1.062,
                 "out_noise_mv_lo": 0.4894, "outref_noise_mv_lo": 0.1217,
                 "psr_out_1mhz_ua_per_mv_lo": 1.461, "psr_out_10mhz_ua_per_mv_lo": 1.588,
                 "psr_out_100mhz_ua_per_mv_lo": 1.628, "psr_diff_1mhz_ua_per_mv_lo": 0.4726,
                 "psr_diff_10mhz_ua_per_mv_lo": 0.5193, "psr_diff_100mhz_ua_per_mv_lo": 0.8201,
                 "offset_mv_hi": 0.5667, "out_v_hi": 0.51, "irn_ua_hi": 1.107,
                 "out_noise_mv_hi": 0.5055, "outref_noise_mv_hi": 0.1218,
                 "psr_out_1mhz_ua_per_mv_hi": 1.353, "psr_out_10mhz_ua_per_mv_hi": 1.582,
                 "psr_out_100mhz_ua_per_mv_hi": 1.631, "psr_diff_1mhz_ua_per_mv_hi": 0.4805,
                 "psr_diff_10mhz_ua_per_mv_hi": 0.5468, "psr_diff_100mhz_ua_per_mv_hi": 0.8315,
                 "zt_dbohm_lo": 52.82, "bw_ghz_lo": 1.99, "peak_db_lo": 1.044, "fl_khz_lo": 80.24,
                 "thd_pct_lo": 0.138, "zt_dbohm_hi": 52.74, "bw_ghz_hi": 1.994, "peak_db_hi": 1.05,
                 "fl_khz_hi": 185.5, "thd_pct_hi": 0.7746},
    "model": {"bw_err_pct": 2.5, "eye_pct": 91.0, "fl_err_pct_lo": 3.0, "fl_err_pct_hi": 4.0,
              "flatness_err_db": 0.01, "model_cg_poles": 1.0, "model_cg_fit_err_pct": 1.5,
              "model_cs1_poles": 2.0, "model_cs1_fit_err_pct": 2.5, "model_cs2_poles": 3.0,
              "model_cs2_fit_err_pct": 3.5, "model_sf_poles": 4.0,
              "model_sf_fit_err_pct": 4.5, "model_zt_dbohm": 5.0,
              "model_bw_ghz": 5.5, "transistor_bw_ghz": 6.0, "model_peak_db": 6.5,
              "model_irn_ua": 7.0, "model_noise_1ghz_pa_rthz": 7.5,
              "model_noise_fit_err_pct": 8.0, "model_thd_pct": 8.5, "model_eye_mv": 9.0,
              "model_swing_mv": 9.5, "model_fl_khz_lo": 10.0, "transistor_fl_khz_lo": 10.5,
              "model_fl_khz_hi": 11.0, "transistor_fl_khz_hi": 11.5,
              "model_flatness_db_25u": 12.0, "transistor_flatness_db_25u": 12.5, "model_flatness_db_160u": 13.0,
              "transistor_flatness_db_160u": 13.5, "model_flatness_db_1m": 14.0,
              "transistor_flatness_db_1m": 14.5, "model_runs_eye_mv": 15.0,
              "model_runs_swing_mv": 15.5, "runs_eye_pct": 16.0},
    "dccmode": {"settle_us_mode_off": 0.12, "out_min_v_mode_off": 0.5443,
                "out_max_v_mode_off": 0.5584, "offset_mv_mode_off": -13.46,
                "settle_us_mode_on": 0.36, "out_min_v_mode_on": 0.5437,
                "out_max_v_mode_on": 0.5584, "offset_mv_mode_on": 0.5235,
                "settle_us_fall1": 2.56, "out_min_v_fall1": 0.43, "out_max_v_fall1": 0.56,
                "offset_mv_fall1": 0.61, "settle_us_fall2": 2.42, "out_min_v_fall2": 0.44,
                "out_max_v_fall2": 0.56, "offset_mv_fall2": 0.62, "settle_us_rise2": 2.48,
                "out_min_v_rise2": 0.55, "out_max_v_rise2": 0.68, "offset_mv_rise2": 0.63,
                "settle_us_rise1": 6.42, "out_min_v_rise1": 0.5583, "out_max_v_rise1": 0.9738,
                "offset_mv_rise1": 0.8173,
                "settle_us_large_fall1": 7.1, "out_min_v_large_fall1": 0.1003,
                "out_max_v_large_fall1": 0.5587, "offset_mv_large_fall1": 0.4572,
                "settle_us": 6.42, "out_min_v": 0.5437, "out_max_v": 0.9738, "recovery_us": 7.1,
                "recovery_offset_mv": 0.4572},
}
POSTED = {"thd": ["thd_pct", "hd2_out_pct", "hd2_d3_pct", "hd2_d4_pct", "fund_out_mvpp"],
          "prbs": ["eye_mv", "eye_latency_ps", "swing_mv", "eye_pct"],
          "dccrange": [f"{name}_{end}" for name in ["zt_dbohm", "bw_ghz", "peak_db", "fl_khz",
                                                    "thd_pct"] for end in ["lo", "hi"]],
          "dccmode": list(PRINTED["dccmode"])}
SCHEMATIC_BENCHES = {"biasloop", "margins"}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def limit_of(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"


def status_table(rows):
    """signoff's table.md of (spec, status) pairs, with its limit and unit and made-up values."""
    head = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
    head += "|---|---|---|---|---|---|---|---|\n"
    return head + "".join(f"| {spec['about']} | {limit_of(spec)} | worst | {spec.get('unit', '')} | "
                          f"where | least | greatest | {status} |\n" for spec, status in rows)


def report(name, failed=()):
    return json.dumps({"version": "1.6c", "name": name, "verdict": "OPEN" if failed else "PASS",
                       "checks": {"spec": {"status": "open", "items": [
                           {"name": row, "status": "fail"} for row in failed]}}})


def dccmode_wave(scale):
    """A short wrdata record of the mode bench: out, outref, dcc_en and the average."""
    lines = ["time v(out) v(outref) v(den) v(avg)"]
    for n in range(50):
        t = n * 1e-6
        lines.append(f"{t:.6e} {0.5 * scale + 0.01 * math.sin(n):.6e} {0.5 * scale:.6e} "
                     f"{0 if 5 <= n < 15 else 1.8:.6e} {0.16 if n < 25 else 1.0:.6e}")
    return "\n".join(lines) + "\n"


def build_run(root, config=None):
    """A whole signoff run of tia and tia_core under root/build/signoff."""
    limits = datasheet.runs.read_data(ROOT / datasheet.LIMITS)
    own = datasheet.runs.read_data(root / datasheet.CONFIG)["spec"]
    run = root / datasheet.RUN
    values, status = ["row,where,value,unit,netlist"], []
    for row in limits["spec"] + own:
        bench, name = row["figure"].split(".")
        stretch = " (stretch)" if row.get("stretch") else ""
        status.append((row, "met on the schematic" + stretch))
        if row.get("samples"):
            base = PRINTED[bench][name]
            statistic = row.get("statistic", "3sigma")
            spread = (base * 0.98, base * 1.02) if statistic == "3sigma" else (base * 0.1,)
            for value in spread:
                values.append(f'{row["name"]},"tt, {statistic} of 10 samples",{value},'
                              f'{row.get("unit", "")},schematic')
            continue
        for k, corner in enumerate(CORNERS):
            scale = 1 if bench == "loop" else 1 + 0.01 * k
            if corner in row.get("corners", CORNERS):
                values.append(f'{row["name"]},{corner},{PRINTED[bench][name] * scale},'
                              f'{row.get("unit", "")},schematic')
    write(run / "spec" / "values.csv", "\n".join(values) + "\n")
    write(run / "spec" / "table.md", status_table(status))
    write(run / "report.json", report("tia"))
    for bench, figures in PRINTED.items():
        for k, corner in enumerate(CORNERS):
            folder = run / "spec" / bench / corner
            scale = 1 if bench == "loop" else 1 + 0.01 * k
            lines = [f"{name} = {value * scale:g}" for name, value in figures.items()
                     if name not in POSTED.get(bench, [])]
            posted = [f"{name} = {figures[name] * scale:g}" for name in POSTED.get(bench, [])]
            write(folder / "run.log", NOISE + "\n".join(lines) + "\n")
            cells = LEAVES if bench in SCHEMATIC_BENCHES else EXTRACTED
            write(folder / "cells.spice", cells + DCC)
            if posted:
                write(folder / "post.log", "\n".join(posted) + "\n")
            if bench == "dccmode":
                write(folder / "dccmode.txt", dccmode_wave(scale))
    core = root / f"{datasheet.RUN}_core"
    write(core / "spec" / "values.csv", "row,where,value,unit,netlist\n" + "".join(
        f"zt_core,{corner},{54.0 - 0.5 * k},dBohm,layout\n" for k, corner in enumerate(CORNERS)))
    write(core / "spec" / "table.md", status_table([({
        "about": "Transimpedance of the core alone at 10 MHz, transformer ports tied", "min": 50,
        "unit": "dBohm"}, "met")]))
    write(core / "report.json", report("tia_core"))
    for corner in CORNERS:
        write(core / "spec" / "core" / corner / "run.log", NOISE + "zt_dbohm = 54.0\n")
        write(core / "spec" / "core" / corner / "cells.spice", EXTRACTED)


def build_sweeps(root, bits=127, per_ui=16):
    """Small sweeps as tools/sweeps.py leaves them, with ff_cold the worst THD and ss_hot the
    worst flatness."""
    folder = root / datasheet.SWEEPS
    for k, corner in enumerate(CORNERS):
        bw = 1.3e9 + 0.15e9 * k
        rows = ["f_hz,zt_dbohm"]
        for n in range(211):
            f = 1e6 * 10 ** (n / 50)
            rows.append(f"{f:.6e},{54 - 10 * math.log10(1 + (f / bw) ** 4):.4f}")
        write(folder / f"zt_{corner}.csv", "\n".join(rows) + "\n")
    write(folder / "noise_tt.csv", "f_hz,in_pa_rthz\n" + "".join(
        f"{1e7 * 10 ** (n / 10):.6e},{20 + 5 * n / 21:.4f}\n" for n in range(22)))
    for corner in ["tt", "ff_cold"]:
        write(folder / f"thd_amp_{corner}.csv", "ipp_ua,thd_pct,hd2_pct,hd3_pct\n" + "".join(
            f"{a},{a / 600:.4f},{a / 700:.4f},{a / 3000:.4f}\n" for a in (50, 100, 200, 315)))
        write(folder / f"thd_freq_{corner}.csv", "f_mhz,thd_pct,hd2_pct,hd3_pct\n" + "".join(
            f"{f},{0.4 + f / 2000:.4f},{0.4:.4f},{f / 5000:.4f}\n" for f in (50, 200, 400, 600)))
        write(folder / f"thd_avg_{corner}.csv", "iavg_ua,thd_pct,hd2_pct,hd3_pct\n" + "".join(
            f"{a},{a / 1000:.4f},{a / 1200:.4f},{a / 4000:.4f}\n" for a in (160, 500, 1000)))
    for corner in ["tt", "ss_hot"]:
        rows = ["f_hz,zt_25u_dbohm,zt_160u_dbohm,zt_1m_dbohm"]
        for n in range(331):
            f = 1e3 * 10 ** (n / 50)
            rows.append(f"{f:.6e}," + ",".join(
                f"{54 - 10 * math.log10(1 + (fl / f) ** 2) - 10 * math.log10(1 + (f / 1.6e9) ** 4):.4f}"
                for fl in (1e5, 1.5e5, 2e5)))
        write(folder / f"zt_dcc_{corner}.csv", "\n".join(rows) + "\n")
    ui, step, t0 = 400e-12, 400e-12 / per_ui, 1e-9
    state, pattern = 0x7F, []
    for _ in range(bits + 8):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        pattern.append(bit)
    rows = ["t_s,v_out"]
    for n in range(int((t0 + (bits + 4) * ui) / step)):
        t = n * step
        k = int((t - t0) // ui) if t >= t0 else 0
        rows.append(f"{t:.6e},{0.43 + 0.165 * pattern[k]:.5f}")
    write(folder / "prbs15_tt.csv", "\n".join(rows) + "\n")
    write(folder / "prbs15_tt.json", json.dumps(
        {"ui_s": ui, "t0_s": t0, "latency_s": 200e-12, "eye_mv": 150.0, "eye_pct": 90.9,
         "swing_mv": 165.0, "bits": bits}))
    write(folder / "run.json", json.dumps(
        {"commit": "abc1234", "dirty": False, "date": "2026-12-23", "signoff": "1.6c",
         "worst_thd_corner": "ff_cold", "worst_flatness_corner": "ss_hot", "failed": []}))


@pytest.fixture
def tree(tmp_path):
    for path in [ROOT / datasheet.TEMPLATE] + sorted((ROOT / "signoff").glob("*.toml")):
        write(tmp_path / path.relative_to(ROOT), path.read_text())
    for name, text in NETLISTS.items():
        write(tmp_path / name, text)
    for cell in LEFS:
        write(tmp_path / "build" / "layout" / f"{cell}.lef", lef(cell))
    write(tmp_path / "README.md", f"# x\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nafter\n")
    build_run(tmp_path)
    build_sweeps(tmp_path)
    return tmp_path


def generate(root, *options):
    return subprocess.run([sys.executable, str(SCRIPT), "--run", RUN, "--root", str(root),
                           *options], capture_output=True, text=True)


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


# A whole run

def test_whole_run(tree):
    print("datasheet: a whole made-up run, its tables, plots and the README's table")
    p = generate(tree)
    assert p.returncode == 0, p.stderr
    assert "datasheet: wrote doc/datasheet.md" in p.stdout
    sheet = (tree / datasheet.SHEET).read_text()
    assert sheet.startswith("<!-- Generated by tools/datasheet.py")
    assert RUN in sheet.splitlines()[0]
    assert "{{" not in sheet and "Template of doc/datasheet.md" not in sheet
    assert "| zt | Low-frequency transimpedance (at 10 MHz) | at least 50 | dBohm | 54.41 |" in sheet
    assert "| model_bw | Model bandwidth against the transistors' at the same corner | at most 10 " \
           "| % | 2.5 | 2.525 | 2.55 | 2.575 | 2.6 | model | met |" in sheet
    assert "| Low cut-off of the closed loop, 25 uA (kHz) | 10 | 10.1 |" in sheet
    assert "0.5 to 0.5335 V" in sheet
    assert "signoff's verdict on this run is PASS. A dash marks" in " ".join(sheet.split())
    assert "| stability_dcc | Phase margin of the DC photocurrent cancellation loop, worst over " \
           "25 uA to 1 mA | at least 45 | deg | 80.52 | 81.33 | 82.13 | 82.94 | 83.74 | " \
           "extracted tia_core, schematic tia_dcc | met |" in sheet
    assert "| Rf loop crossover (GHz) | none | none | none | none | none |" in sheet
    assert "| Margin (deg) at 1 mA | 80.52 | 81.33 | 82.13 | 82.94 | 83.74 |" in sheet
    assert "| Flatness (dB) at 160 uA | 0.31 | 0.3131 |" in sheet
    assert "| Group delay variation over 100 MHz to 1.2 GHz (ps) | 44.4 | 44.84 |" in sheet

    # Each of the project's own rows in its table of the cancellation release
    range_table = sheet.split("### Range of average photocurrent")[1].split("### outref")[0]
    outref = sheet.split("### outref")[1].split("### Modes of dcc_en")[0]
    modes = sheet.split("### Modes of dcc_en")[1].split("## Typical curves")[0]
    assert "| dcc_low_cutoff_lo | Low cut-off of the transimpedance, 25 uA average | 20 to 500 | " \
           "kHz | 80.24 |" in range_table
    assert "| dcc_mc_headroom | Mc's VDS - Vdsat at 1 mA + S | at least 0.05 | V | 0.121 | " \
           "0.1222 | 0.1234 | 0.1246 | 0.1258 | schematic | met |" in range_table
    assert "| dcc_flatness |" in range_table and "dcc_offset" not in range_table
    assert "| Standing share S in Mc at 25 uA (mA) | 0.274 |" in range_table
    assert "| dcc_offset_lo | Offset, mean of out - outref, 25 uA average | -10 to 10 | mV | " \
           "0.2225 |" in outref
    assert "| dcc_outref_noise_hi |" in outref
    assert "| dcc_offset_mismatch | Offset at 25 uA under mismatch, mean and 3 sigma | -10 to 10 " \
           "| mV | tt, 3sigma of 10 samples | 0.218 | 0.227 |" in outref
    assert "| dcc_out_level | Sigma of out's level at 160 uA under mismatch | at most 5 | mV | " \
           "tt, sigma of 10 samples | 51.3 | 51.3 |" in outref
    assert "| Supply ripple of out - outref at 100 MHz, 1 mA (uA/mV) | 0.8315 |" in outref
    assert "| hold_bw | -3 dB bandwidth with dcc_en low, 160 uA | at least 1.2 | GHz | 1.698 |" \
        in modes
    assert "| dcc_recovery | Settling to 1% after a fall of 1 mA to 25 uA |" in modes
    assert "| Fall of 1 mA to 25 uA, least out (V) | 0.1003 | 0.1013 |" in modes
    assert "| dcc_en to 0, final offset (mV) | -13.46 |" in modes
    assert "![Mode changes and steps of the average](dccmode.png)" in modes

    # The sweeps, the integration and the README
    prose = " ".join(sheet.split())
    assert "at tt and ff_cold." in prose and "at tt and ss_hot." in prose
    assert "tia_core is 92.495 by 218.425 um and tia_dcc 161.68 by 99 um" in prose
    assert "| in | in (left, met3) | in (right, met3) | - | yes |" in sheet
    assert "| g3 | g3 (bottom, met3) and fb (bottom, met3) | - | yes | - |" in sheet
    assert "| vc | - | vc (right, met3) and vcm (right, met3) | - | - |" in sheet
    assert "| vss | vss (left, met4) | vss (right, met4) | - | yes |" in sheet
    readme = (tree / "README.md").read_text()
    assert readme.startswith("# x\n\n" + datasheet.BEGIN + "\n| Row | Limit | Worst |")
    own, after = readme.split("The project's own rows for the cancellation loop")
    assert "| Phase margin of the DC photocurrent cancellation loop, worst over 25 uA to 1 mA | " \
           "at least 45 | worst | deg | where | least | greatest | extracted tia_core, schematic " \
           "tia_dcc | met |" in own
    assert "dcc_" not in own and "Offset, mean of out - outref" not in own
    assert "| Offset, mean of out - outref, 1 mA average | -10 to 10 | worst | mV | where | least " \
           "| greatest | extracted tia_core, schematic tia_dcc | met |" in after
    assert readme.endswith(f"Generated by tools/datasheet.py from the {RUN}.\n"
                           f"{datasheet.END}\n\nafter\n")
    for name in PLOTS:
        assert png_size(tree / "doc" / f"{name}.png") == (640, 400)


def test_new_rows_appear_without_code(tree):
    print("datasheet: a new model row and a new range row of the configuration appear")
    config = tree / datasheet.CONFIG
    config.write_text(config.read_text() + """
[[spec]]
name = "model_new_row"
figure = "model.new_err_pct"
max = 20
unit = "%"
about = "A new row on the model bench"

[[spec]]
name = "dcc_irn_lo"
figure = "dccrange.irn_ua_lo"
max = 2
unit = "uA"
about = "A new row on the range bench"
""")
    PRINTED["model"]["new_err_pct"] = 2.5
    try:
        build_run(tree)
    finally:
        del PRINTED["model"]["new_err_pct"]
    p = generate(tree)
    assert p.returncode == 0, p.stderr
    sheet = (tree / datasheet.SHEET).read_text()
    section = sheet.split("## Model")[1].split("## Integration")[0]
    assert "| model_new_row | A new row on the model bench | at most 20 | % | 2.5 | 2.525 | 2.55 | " \
           "2.575 | 2.6 | model | met |" in section
    assert "| dcc_irn_lo | A new row on the range bench | at most 2 | uA | 1.062 |" in sheet


# Rows and tables

def rows_of(tmp_path, specs, lines, status, views):
    write(tmp_path / "spec" / "values.csv", "row,where,value,unit,netlist\n" + lines)
    write(tmp_path / "spec" / "table.md", status_table([(spec, status[spec["about"]])
                                                         for spec in specs]))
    for bench, corner, text in views:
        write(tmp_path / "spec" / bench / corner / "cells.spice", text)
    return datasheet.judged_rows(specs, ["tt", "ff_hot"], tmp_path)


def test_known_values_give_known_table(tmp_path):
    specs = [
        {"name": "zt", "figure": "ac.zt_dbohm", "min": 50, "unit": "dBohm", "about": "Zt"},
        {"name": "peaking", "figure": "ac.peak_db", "max": 1.5, "unit": "dB", "about": "Peak"},
        {"name": "thd_mismatch", "figure": "thd.thd_pct", "max": 3, "unit": "%", "samples": 10,
         "statistic": "3sigma", "about": "THD"},
        {"name": "model_bw", "figure": "model.bw_err_pct", "max": 10, "unit": "%",
         "about": "Model"},
    ]
    rows = rows_of(tmp_path, specs, "zt,tt,54.4094,dBohm,schematic\n"
                                    "zt,ff_hot,51.8134,dBohm,schematic\n"
                                    "peaking,tt,0.01105,dB,schematic\n"
                                    "peaking,ff_hot,0.474178,dB,schematic\n"
                                    'thd_mismatch,"tt, 3sigma of 10 samples",0.8589,%,schematic\n'
                                    'thd_mismatch,"tt, 3sigma of 10 samples",-0.166,%,schematic\n',
                   {"Zt": "met on the schematic", "Peak": "met on the schematic",
                    "THD": "met on the schematic", "Model": "not measured"},
                   [("ac", "tt", EXTRACTED), ("ac", "ff_hot", EXTRACTED), ("thd", "tt", LEAVES)])
    assert datasheet.row_table(rows, readme=True).splitlines() == [
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | View | Status |",
        "|---|---|---|---|---|---|---|---|---|",
        "| Zt | at least 50 | worst | dBohm | where | least | greatest | extracted | met |",
        "| Peak | at most 1.5 | worst | dB | where | least | greatest | extracted | met |",
        "| THD | at most 3 | worst | % | where | least | greatest | schematic | met |",
        "| Model | at most 10 | worst | % | where | least | greatest | model | not measured |",
    ]
    assert datasheet.row_table(rows[:2], ["tt", "ff_hot"]).splitlines()[2] == \
        "| zt | Zt | at least 50 | dBohm | 54.41 | 51.81 | extracted | met |"
    assert datasheet.row_table(rows[2:3]).splitlines()[2] == \
        "| thd_mismatch | THD | at most 3 | % | tt, 3sigma of 10 samples | -0.166 | 0.8589 | " \
        "schematic | met |"


def test_project_row_with_min_and_max(tmp_path):
    samples = '"tt, 3sigma of 10 samples"'
    specs = [
        {"name": "dcc_offset", "figure": "dccrange.offset_mv_lo", "min": -10, "max": 10,
         "unit": "mV", "about": "Offset"},
        {"name": "dcc_offset_mismatch", "figure": "dccrange.offset_mv_lo", "min": -10, "max": 10,
         "unit": "mV", "samples": 10, "statistic": "3sigma", "about": "Offset under mismatch"},
        {"name": "dcc_low_cutoff", "figure": "dccrange.fl_khz_lo", "min": 20, "max": 500,
         "unit": "kHz", "about": "Low cut-off"},
    ]
    rows = rows_of(tmp_path, specs, "dcc_offset,tt,3.0,mV,schematic\n"
                                    "dcc_offset,ff_hot,-8.0,mV,schematic\n"
                                    f"dcc_offset_mismatch,{samples},4.2,mV,schematic\n"
                                    f"dcc_offset_mismatch,{samples},-9.1,mV,schematic\n"
                                    "dcc_low_cutoff,tt,490,kHz,schematic\n"
                                    "dcc_low_cutoff,ff_hot,40,kHz,schematic\n",
                   {spec["about"]: "met on the schematic" for spec in specs},
                   [("dccrange", c, EXTRACTED + DCC) for c in ["tt", "ff_hot"]])
    view = "extracted tia_core, schematic tia_dcc"
    assert [line.split(" | ")[-2] for line in datasheet.row_table(
        rows, readme=True).splitlines()[2:]] == [view] * 3
    assert datasheet.row_table([rows[0], rows[2]], ["tt", "ff_hot"]).splitlines()[2:] == [
        f"| dcc_offset | Offset | -10 to 10 | mV | 3 | -8 | {view} | met |",
        f"| dcc_low_cutoff | Low cut-off | 20 to 500 | kHz | 490 | 40 | {view} | met |"]
    assert datasheet.row_table(rows[1:2]).splitlines()[2] == \
        f"| dcc_offset_mismatch | Offset under mismatch | -10 to 10 | mV | tt, 3sigma of 10 " \
        f"samples | -9.1 | 4.2 | {view} | met |"


def sigma_rows(tmp_path, lines):
    specs = [{"name": "dcc_out_level", "figure": "ac.out_mv", "max": 5, "unit": "mV",
              "samples": 10, "statistic": "sigma", "about": "Sigma of out's level"}]
    return rows_of(tmp_path, specs, lines, {"Sigma of out's level": "missed on the schematic"},
                   [("ac", "tt", EXTRACTED + DCC)])


def test_sigma_row_has_one_value(tmp_path):
    print("datasheet: a sigma row under mismatch reads one value")
    rows = sigma_rows(tmp_path, '"dcc_out_level","tt, sigma of 10 samples",12.66,mV,schematic\n')
    assert datasheet.row_table(rows).splitlines()[2] == (
        "| dcc_out_level | Sigma of out's level | at most 5 | mV | tt, sigma of 10 samples | 12.66 "
        "| 12.66 | extracted tia_core, schematic tia_dcc | missed |")


@pytest.mark.parametrize("text,expected", [
    (EXTRACTED, "extracted"),
    (EXTRACTED + DCC, "extracted tia_core, schematic tia_dcc"),
    (LEAVES + DCC, "schematic"),
    (LEAVES + DCC_EXTRACTED, "schematic"),
    (EXTRACTED + DCC_EXTRACTED, "extracted"),
    (DCC_EXTRACTED + EXTRACTED, "extracted"),
])
def test_view_of_the_cells(tmp_path, text, expected):
    write(tmp_path / "cells.spice", text)
    assert datasheet.view(tmp_path) == expected


# Refusals of a whole run: nothing is written

def refused(root, match):
    p = generate(root)
    assert p.returncode != 0
    assert match in p.stderr, p.stderr
    assert not (root / datasheet.SHEET).exists()
    assert not any((root / "doc" / f"{name}.png").exists() for name in PLOTS)
    assert "\nold\n" in (root / "README.md").read_text()


@pytest.mark.parametrize("name", ["zt_ss_hot.csv", "noise_tt.csv", "thd_amp_ff_cold.csv",
                                  "thd_freq_tt.csv", "thd_avg_ff_cold.csv", "zt_dcc_ss_hot.csv",
                                  "zt_dcc_tt.csv", "prbs15_tt.csv", "prbs15_tt.json", "run.json"])
def test_missing_sweep_fails(tree, name):
    (tree / datasheet.SWEEPS / name).unlink()
    refused(tree, f"{name} is missing")


def test_failed_sweep_fails(tree):
    path = tree / datasheet.SWEEPS / "run.json"
    run = json.loads(path.read_text())
    run["failed"] = [{"sweep": "zt_dcc", "reason": "it did not run (no log)"}]
    path.write_text(json.dumps(run))
    refused(tree, "lists failed sweeps")


def test_short_prbs_fails(tree):
    path = tree / datasheet.SWEEPS / "prbs15_tt.csv"
    lines = path.read_text().splitlines(True)
    path.write_text("".join(lines[:len(lines) // 2]))
    refused(tree, "does not hold the 127 evaluated bits")


@pytest.mark.parametrize("key,value", [("failed", None),
                                       ("worst_thd_corner", "ff_warm"),
                                       ("worst_flatness_corner", None)])
def test_garbled_sweep_run_fails(tree, key, value):
    path = tree / datasheet.SWEEPS / "run.json"
    run = json.loads(path.read_text())
    run[key] = value
    path.write_text(json.dumps(run))
    refused(tree, "run.json")


def test_missing_values_file_fails(tree):
    (tree / datasheet.RUN / "spec" / "values.csv").unlink()
    refused(tree, "values.csv is missing")


def test_missing_report_fails(tree):
    (tree / datasheet.RUN / "report.json").unlink()
    refused(tree, "report.json is missing")


def test_report_of_another_configuration_fails(tree):
    (tree / datasheet.RUN / "report.json").write_text(report("tia_core"))
    refused(tree, "is not a report of tia")


def test_missing_row_fails(tree):
    path = tree / datasheet.RUN / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("noise,")))
    refused(tree, "row noise: ")


def test_stray_row_fails(tree):
    print("datasheet: a row that the configuration does not hold means another configuration")
    path = tree / datasheet.RUN / "spec" / "values.csv"
    path.write_text(path.read_text() + "stability_ref,tt,89.8,deg,schematic\n")
    refused(tree, "holds rows that the configuration does not (stability_ref)")


def test_missing_corner_fails(tree):
    path = tree / datasheet.RUN / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("bw,ss_cold,")))
    refused(tree, "row bw:")


def test_missing_log_figure_fails(tree):
    path = tree / datasheet.RUN / "spec" / "ac" / "ff_hot" / "run.log"
    path.write_text(path.read_text().replace("out_v", "outv"))
    refused(tree, "ac/ff_hot: no figure out_v")


def test_garbled_log_in_run_fails(tree):
    path = tree / datasheet.RUN / "spec" / "loop" / "tt" / "run.log"
    path.write_text(path.read_text() + "pm_deg = ?\n")
    refused(tree, "'?' is not a finite number")


@pytest.mark.parametrize("bench,corner,log,name", [
    ("dccloop", "ss_hot", "run.log", "pm_deg_1m"),
    ("dccloop", "tt", "run.log", "flatness_db_25u"),
    ("dccrange", "ff_cold", "run.log", "psr_diff_100mhz_ua_per_mv_hi"),
    ("dccrange", "tt", "run.log", "out_v_lo"),
    ("dccrange", "ss_cold", "run.log", "out_noise_mv_hi"),
    ("dccmode", "ss_cold", "post.log", "out_min_v_large_fall1"),
    ("dccmode", "ff_hot", "post.log", "offset_mv_mode_off"),
    ("margins", "ff_hot", "run.log", "standing_share_ma"),
    ("ac", "tt", "run.log", "gd_var_ps"),
])
def test_missing_dcc_figure_fails(tree, bench, corner, log, name):
    path = tree / datasheet.RUN / "spec" / bench / corner / log
    lines = path.read_text().splitlines(True)
    path.write_text("".join(line for line in lines if not line.startswith(f"{name} =")))
    refused(tree, f"{bench}/{corner}: no figure {name}")


def test_dccmode_without_events_fails(tree):
    (tree / datasheet.RUN / "spec" / "dccmode" / "tt" / "post.log").unlink()
    refused(tree, "dccmode/tt: no figure")


@pytest.mark.parametrize("case", ["missing", "columns", "garbled"])
def test_dccmode_waveform_refused(tree, case):
    path = tree / datasheet.RUN / "spec" / "dccmode" / "ss_hot" / "dccmode.txt"
    if case == "missing":
        path.unlink()
    elif case == "columns":
        path.write_text(path.read_text().replace("v(outref)", "v(ref)"))
    else:
        path.write_text(path.read_text().replace("e-06 ", "e-06x ", 1))
    refused(tree, {"missing": "dccmode.txt: no such file", "columns": "columns time v(out) v(ref)",
                   "garbled": "is not numeric"}[case])


def test_missing_dcc_bench_run_fails(tree):
    shutil.rmtree(tree / datasheet.RUN / "spec" / "dccloop" / "ff_hot")
    refused(tree, "dccloop/ff_hot/cells.spice is missing")


def test_missing_project_row_fails(tree):
    path = tree / datasheet.RUN / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("dcc_offset_hi,")))
    refused(tree, "row dcc_offset_hi: ")


def test_config_without_the_lock_fails(tree):
    path = tree / datasheet.CONFIG
    path.write_text(path.read_text().replace('include = "signoff/tia.limits.toml"', ""))
    refused(tree, "does not include signoff/tia.limits.toml")


def test_missing_readme_marker_fails(tree):
    (tree / "README.md").write_text(f"# x\n\n{datasheet.BEGIN}\nold\n")
    p = generate(tree)
    assert p.returncode != 0 and "results marker" in p.stderr


@pytest.mark.parametrize("cell", ["tia_core", "tia_dcc"])
def test_missing_lef_fails(tree, cell):
    (tree / "build" / "layout" / f"{cell}.lef").unlink()
    refused(tree, f"build/layout/{cell}.lef is missing")


@pytest.mark.parametrize("case,match", [
    ("lost", "tia_dcc.lef does not hold every port of tia_dcc"),
    ("size", "tia_dcc.lef has no ORIGIN and SIZE")])
def test_lef_against_the_cells_fails(tree, case, match):
    path = tree / "build" / "layout" / "tia_dcc.lef"
    text = path.read_text()
    if case == "lost":
        text = re.sub(r"  PIN vcm\n.*?  END vcm\n", "", text, flags=re.S)
    else:
        text = text.replace("  SIZE", "  BOX")
    path.write_text(text)
    refused(tree, match)


def test_garbled_template_table_fails(tree):
    path = tree / datasheet.TEMPLATE
    path.write_text(path.read_text().replace("Power (mW) = power.p_mw", "Power (mW) = p_mw"))
    refused(tree, "a line of a figures table is not 'label = bench.figure'")


def test_missing_template_fails(tree):
    (tree / datasheet.TEMPLATE).unlink()
    refused(tree, "doc/datasheet.in.md is missing")


def test_template_value_unknown_fails(tree):
    path = tree / datasheet.TEMPLATE
    path.write_text(path.read_text().replace("{{eye}}", "{{eyes}}"))
    refused(tree, "no value for, or no use of, eye, eyes")
