"""Parsing, tables and refusals of tools/datasheet.py."""
import importlib.util
import json
import math
import shutil
import struct
import subprocess
import sys

import pytest

from helpers import ROOT

SCRIPT = ROOT / "tools" / "datasheet.py"
RUN = "CI run of abc1234, 2026-12-23, signoff 1.6c"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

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
    "margins": {"sat_m1_v": 0.31, "sat_mc_1ma_v": 0.121, "ic_1ma_ma": 1.27,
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
    "dccmode": {"settle_us_mode_off": 0.12, "out_min_v_mode_off": 0.5443,
                "out_max_v_mode_off": 0.5584, "offset_mv_mode_off": -13.46,
                "settle_us_mode_on": 0.36, "out_min_v_mode_on": 0.5437,
                "out_max_v_mode_on": 0.5584, "offset_mv_mode_on": 0.5235,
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


def status_table(rows):
    head = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
    head += "|---|---|---|---|---|---|---|---|\n"
    return head + "".join(f"| {about} | x | x | x | x | x | x | {status} |\n"
                          for about, status in rows)


def build_run(root):
    """A whole signoff run of tia and tia_core under root/build/signoff, model not measured."""
    limits = datasheet.tomllib.loads((ROOT / datasheet.LIMITS).read_text())
    own = datasheet.tomllib.loads((ROOT / datasheet.CONFIG).read_text())["spec"]
    corners = [c["name"] for c in limits["corner"]]
    run = root / datasheet.RUN_TIA
    values, status = ["row,where,value,unit,netlist"], []
    for row in limits["spec"] + own:
        bench, name = row["figure"].split(".")
        stretch = " (stretch)" if row.get("stretch") else ""
        if bench == "model":
            status.append((row["about"], "not measured" + stretch))
            continue
        status.append((row["about"], "met on the schematic" + stretch))
        if row.get("samples"):
            base = PRINTED[bench][name]
            statistic = row.get("statistic", "3sigma")
            spread = (base * 0.98, base * 1.02) if statistic == "3sigma" else (base * 0.1,)
            for value in spread:
                values.append(f'{row["name"]},"tt, {statistic} of 10 samples",{value},'
                              f'{row.get("unit", "")},schematic')
            continue
        for k, corner in enumerate(corners):
            scale = 1 if bench == "loop" else 1 + 0.01 * k
            if corner in row.get("corners", corners):
                values.append(f'{row["name"]},{corner},{PRINTED[bench][name] * scale},'
                              f'{row.get("unit", "")},schematic')
    write(run / "values.csv", "\n".join(values) + "\n")
    write(run / "table.md", status_table(status))
    for bench, figures in PRINTED.items():
        for k, corner in enumerate(corners):
            folder = run / bench / corner
            scale = 1 if bench == "loop" else 1 + 0.01 * k
            lines = [f"{name} = {value * scale:g}" for name, value in figures.items()
                     if name not in POSTED.get(bench, [])]
            posted = [f"{name} = {figures[name] * scale:g}" for name in POSTED.get(bench, [])]
            write(folder / "run.log", NOISE + "\n".join(lines) + "\n")
            cells = LEAVES if bench in SCHEMATIC_BENCHES else EXTRACTED
            write(folder / "cells.spice", cells + DCC)
            if posted:
                write(folder / "post.log", "\n".join(posted) + "\n")
    core = root / datasheet.RUN_CORE
    write(core / "values.csv", "row,where,value,unit,netlist\n" + "".join(
        f"zt_core,{corner},{54.0 - 0.5 * k},dBohm,layout\n" for k, corner in enumerate(corners)))
    write(core / "table.md", status_table(
        [("Transimpedance of the core alone at 10 MHz, transformer ports tied", "met")]))
    for corner in corners:
        write(core / "core" / corner / "run.log", NOISE + "zt_dbohm = 54.0\n")
        write(core / "core" / corner / "cells.spice", EXTRACTED)


def build_sweeps(root, bits=127, per_ui=16):
    """Small sweeps in the layout of the sweep data formats, with ff_cold as the worst THD."""
    folder = root / datasheet.SWEEPS
    corners = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    for k, corner in enumerate(corners):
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
         "worst_thd_corner": "ff_cold", "failed": []}))


@pytest.fixture
def tree(tmp_path):
    for path in [ROOT / datasheet.TEMPLATE] + sorted((ROOT / "signoff").glob("*.toml")):
        name = path.relative_to(ROOT)
        write(tmp_path / name, path.read_text())
    write(tmp_path / "README.md", f"# x\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nafter\n")
    build_run(tmp_path)
    build_sweeps(tmp_path)
    return tmp_path


def generate(root):
    return subprocess.run([sys.executable, str(SCRIPT), "--run", RUN, "--root", str(root)],
                          capture_output=True, text=True)


def test_table_only_needs_no_sweeps(tree):
    print("datasheet: the README's table alone, with build/sweeps removed")
    shutil.rmtree(tree / datasheet.SWEEPS)
    p = subprocess.run([sys.executable, str(SCRIPT), "--run", RUN, "--root", str(tree),
                        "--table-only"], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    readme = (tree / "README.md").read_text()
    assert "| Phase margin of the DC photocurrent cancellation loop" in readme
    assert readme.endswith(f"Generated by tools/datasheet.py from the {RUN}.\n"
                           f"{datasheet.END}\n\nafter\n")
    assert not (tree / datasheet.SHEET).exists()


def test_table_only_fails_without_the_run(tree):
    shutil.rmtree(tree / datasheet.RUN_TIA)
    p = subprocess.run([sys.executable, str(SCRIPT), "--run", RUN, "--root", str(tree),
                        "--table-only"], capture_output=True, text=True)
    assert p.returncode != 0
    assert "old" in (tree / "README.md").read_text()


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_whole_run(tree):
    p = generate(tree)
    assert p.returncode == 0, p.stderr
    assert "datasheet: wrote doc/datasheet.md" in p.stdout
    sheet = (tree / datasheet.SHEET).read_text()
    assert sheet.startswith("<!-- Generated by tools/datasheet.py")
    assert RUN in sheet.splitlines()[0]
    assert "{{" not in sheet
    assert "| zt | Low-frequency transimpedance (at 10 MHz) | at least 50 | dBohm | 54.41 |" in sheet
    assert "| model_bw | Model bandwidth against the transistors' at the same corner | at most 10 " \
           "| % | not measured |" in sheet
    assert "so signoff reads model_bw and eye_model as not measured" in sheet
    assert "0.5 to 0.5335 V" in sheet
    assert "at tt and ff_cold" in sheet
    assert "| stability_dcc | Phase margin of the DC photocurrent cancellation loop, worst over " \
           "25 uA to 1 mA | at least 45 | deg | 80.52 | 81.33 | 82.13 | 82.94 | 83.74 | " \
           "extracted tia_core, schematic tia_dcc | met |" in sheet
    assert "| ss_hot | 1 mA | 65.08 | 192.2 | 81.33 |" in sheet
    assert "| dcc_offset_lo | Offset, mean of out - outref, 25 uA average | -10 to 10 | mV | " \
           "0.2225 |" in sheet
    assert "| dcc_mc_headroom | Mc's VDS - Vdsat at 1 mA + S | at least 0.05 | V | 0.121 | " \
           "0.1222 | 0.1234 | 0.1246 | 0.1258 | schematic | met |" in sheet
    assert "| dcc_offset_mismatch | Offset at 25 uA under mismatch, mean and 3 sigma | -10 to 10 " \
           "| mV | tt, 3sigma of 10 samples | 0.218 | 0.227 |" in sheet
    assert "| Large fall 1 of the average | Least out (V) | 0.1003 | 0.1013 |" in sheet
    assert "| hold_bw | -3 dB bandwidth with dcc_en low, 160 uA | at least 1.2 | GHz | 1.698 |" \
        in sheet
    assert "| Supply ripple of out less outref at 100 MHz, referred to in (uA/mV) | 1 mA | " \
           "0.8315 |" in sheet
    assert "| Standing share S in Mc (mA) | 25 uA | 0.274 |" in sheet
    assert "| out at 1 mA average (V) | 0.51 |" in sheet
    readme = (tree / "README.md").read_text()
    assert readme.startswith("# x\n\n" + datasheet.BEGIN + "\n| Row | Limit | Worst |")
    own, after = readme.split("The project's own rows for the cancellation loop")
    assert "| Phase margin of the DC photocurrent cancellation loop, worst over 25 uA to 1 mA | " \
           "at least 45 | 80.52 | deg | tt |" in own
    assert "dcc_" not in own and "Offset, mean of out - outref" not in own
    assert "| Offset, mean of out - outref, 1 mA average | -10 to 10 | 0.5894 | mV | ff_hot | " \
           "0.5667 | 0.5894 | extracted tia_core, schematic tia_dcc | met |" in after
    assert "| Transimpedance at 10 MHz with dcc_en low, 160 uA | at least 50 | 54.38 | dBohm | " \
           "tt |" in after
    assert readme.endswith(f"Generated by tools/datasheet.py from the {RUN}.\n"
                           f"{datasheet.END}\n\nafter\n")
    for path in datasheet.PLOTS.values():
        assert png_size(tree / path) == (640, 400)


def test_known_values_give_known_table(tmp_path):
    write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                                   "zt,tt,54.4094,dBohm,schematic\n"
                                   "zt,ff_hot,51.8134,dBohm,schematic\n"
                                   "peaking,tt,0.01105,dB,schematic\n"
                                   "peaking,ff_hot,0.474178,dB,schematic\n"
                                   'thd_mismatch,"tt, 3sigma of 10 samples",0.8589,%,schematic\n'
                                   'thd_mismatch,"tt, 3sigma of 10 samples",-0.166,%,schematic\n')
    write(tmp_path / "ac" / "tt" / "cells.spice", EXTRACTED)
    write(tmp_path / "ac" / "ff_hot" / "cells.spice", EXTRACTED)
    write(tmp_path / "thd" / "tt" / "cells.spice", LEAVES)
    specs = [
        {"name": "zt", "figure": "ac.zt_dbohm", "min": 50, "unit": "dBohm", "about": "Zt"},
        {"name": "peaking", "figure": "ac.peak_db", "max": 1.5, "unit": "dB", "about": "Peak"},
        {"name": "thd_mismatch", "figure": "thd.thd_pct", "max": 3, "unit": "%", "samples": 10,
         "statistic": "3sigma", "about": "THD"},
        {"name": "model_bw", "figure": "model.bw_err_pct", "max": 10, "unit": "%",
         "about": "Model"},
    ]
    status = {"Zt": "met on the schematic", "Peak": "met on the schematic",
              "THD": "met on the schematic", "Model": "not measured"}
    values = datasheet.read_values(tmp_path / "values.csv")
    rows = datasheet.judged_rows(specs, ["tt", "ff_hot"], values, status, tmp_path)
    assert datasheet.readme_table(rows).splitlines() == [
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | View | Status |",
        "|---|---|---|---|---|---|---|---|---|",
        "| Zt | at least 50 | 51.81 | dBohm | ff_hot | 51.81 | 54.41 | extracted | met |",
        "| Peak | at most 1.5 | 0.4742 | dB | ff_hot | 0.01105 | 0.4742 | extracted | met |",
        "| THD | at most 3 | 0.8589 | % | tt, 3sigma of 10 samples | -0.166 | 0.8589 | schematic "
        "| met |",
        "| Model | at most 10 | not measured | % | - | - | - | model | not measured |",
    ]
    assert datasheet.corner_table(rows[:2], ["tt", "ff_hot"]).splitlines()[2] == \
        "| zt | Zt | at least 50 | dBohm | 54.41 | 51.81 | extracted | met |"


def test_project_row_with_min_and_max(tmp_path):
    samples = '"tt, 3sigma of 10 samples"'
    write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                                   "dcc_offset,tt,3.0,mV,schematic\n"
                                   "dcc_offset,ff_hot,-8.0,mV,schematic\n"
                                   f"dcc_offset_mismatch,{samples},4.2,mV,schematic\n"
                                   f"dcc_offset_mismatch,{samples},-9.1,mV,schematic\n"
                                   "dcc_low_cutoff,tt,490,kHz,schematic\n"
                                   "dcc_low_cutoff,ff_hot,40,kHz,schematic\n")
    for corner in ["tt", "ff_hot"]:
        write(tmp_path / "dccrange" / corner / "cells.spice", EXTRACTED + DCC)
    specs = [
        {"name": "dcc_offset", "figure": "dccrange.offset_mv_lo", "min": -10, "max": 10,
         "unit": "mV", "about": "Offset"},
        {"name": "dcc_offset_mismatch", "figure": "dccrange.offset_mv_lo", "min": -10, "max": 10,
         "unit": "mV", "samples": 10, "statistic": "3sigma", "about": "Offset under mismatch"},
        {"name": "dcc_low_cutoff", "figure": "dccrange.fl_khz_lo", "min": 20, "max": 500,
         "unit": "kHz", "about": "Low cut-off"},
    ]
    status = {spec["about"]: "met on the schematic" for spec in specs}
    values = datasheet.read_values(tmp_path / "values.csv")
    rows = datasheet.judged_rows(specs, ["tt", "ff_hot"], values, status, tmp_path)
    view = "extracted tia_core, schematic tia_dcc"
    assert datasheet.readme_table(rows).splitlines()[2:] == [
        f"| Offset | -10 to 10 | -8 | mV | ff_hot | -8 | 3 | {view} | met |",
        f"| Offset under mismatch | -10 to 10 | -9.1 | mV | tt, 3sigma of 10 samples | -9.1 | 4.2 "
        f"| {view} | met |",
        f"| Low cut-off | 20 to 500 | 490 | kHz | tt | 40 | 490 | {view} | met |",
    ]
    assert datasheet.corner_table(rows[2:], ["tt", "ff_hot"]).splitlines()[2] == \
        f"| dcc_low_cutoff | Low cut-off | 20 to 500 | kHz | 490 | 40 | {view} | met |"


def sigma_rows(tmp_path, lines):
    write(tmp_path / "values.csv", "row,where,value,unit,netlist\n" + lines)
    write(tmp_path / "ac" / "tt" / "cells.spice", EXTRACTED + DCC)
    specs = [{"name": "dcc_out_level", "figure": "ac.out_mv", "max": 5, "unit": "mV",
              "samples": 10, "statistic": "sigma", "about": "Sigma of out's level"}]
    status = {"Sigma of out's level": "missed on the schematic"}
    values = datasheet.read_values(tmp_path / "values.csv")
    return datasheet.judged_rows(specs, ["tt"], values, status, tmp_path)


def test_sigma_row_has_one_value(tmp_path):
    print("datasheet: a sigma row under mismatch reads one value")
    rows = sigma_rows(tmp_path, '"dcc_out_level","tt, sigma of 10 samples",12.66,mV,schematic\n')
    assert datasheet.readme_table(rows).splitlines()[2] == (
        "| Sigma of out's level | at most 5 | 12.66 | mV | tt, sigma of 10 samples | 12.66 | "
        "12.66 | extracted tia_core, schematic tia_dcc | missed |")


def test_sigma_row_with_two_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="2 values"):
        sigma_rows(tmp_path, '"dcc_out_level","tt, sigma of 10 samples",12.66,mV,schematic\n'
                             '"dcc_out_level","tt, sigma of 10 samples",3.1,mV,schematic\n')


@pytest.mark.parametrize("order", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0)])
def test_worst_by_direction_in_both_orders(order):
    places = ["a", "b", "c"]
    values = dict(zip(places, order))
    least = min(places, key=values.get)
    greatest = max(places, key=values.get)
    for limit, expected in [({"min": 0}, (1.0, least)), ({"max": 9}, (3.0, greatest)),
                            ({"min": 0.5, "max": 9}, (1.0, least)),
                            ({"min": -9, "max": 3.5}, (3.0, greatest))]:
        row = {"spec": {"name": "r", **limit}, "values": values}
        assert datasheet.worst(row) == expected


@pytest.mark.parametrize("bounds", [(-9.1, 4.2), (4.2, -9.1)])
def test_worst_of_two_bounds_in_both_orders(bounds):
    where = "tt, 3sigma of 10 samples"
    for limit, expected in [({"min": -10}, -9.1), ({"max": 10}, 4.2),
                            ({"min": -10, "max": 10}, -9.1), ({"min": -20, "max": 5}, 4.2)]:
        row = {"spec": {"name": "r", "samples": 10, **limit}, "where": where,
               "bounds": list(bounds)}
        assert datasheet.worst(row) == (expected, where)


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


def test_figures_of_a_log(tmp_path):
    write(tmp_path / "run.log", NOISE + "out_v = 0.513243\nstartup_err_pct = 2.73042E-05\n")
    write(tmp_path / "post.log", "eye_mv = 162.8\n")
    write(tmp_path / "whole.log", "v = not a figure\n")
    assert datasheet.read_figures(tmp_path) == {"out_v": 0.513243, "startup_err_pct": 2.73042e-05,
                                                "eye_mv": 162.8}


@pytest.mark.parametrize("line", ["out_v = 0.51x", "out_v = $&out_v", "out_v = nan", "out_v ="])
def test_garbled_log_line_fails(tmp_path, line):
    write(tmp_path / "run.log", NOISE + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match="run.log line 3"):
        datasheet.read_figures(tmp_path)


def test_log_missing_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="neither run.log nor command.log"):
        datasheet.read_figures(tmp_path / "tt")


@pytest.mark.parametrize("text,match", [
    ("row,where,value,unit\nzt,tt,54.4,dBohm\n", "header"),
    ("row,where,value,unit,netlist\nzt,tt,54.4,dBohm\n", "line 2: 4 fields"),
    ("row,where,value,unit,netlist\nzt,tt,fifty,dBohm,schematic\n", "'fifty' is not a number"),
    ("row,where,value,unit,netlist\nzt,tt,54.4,dBohm,drawn\n", "netlist 'drawn'"),
    ("row,where,value,unit,netlist\nzt,tt,,dBohm,schematic\n", "'' is not a number"),
])
def test_garbled_values_fail(tmp_path, text, match):
    write(tmp_path / "values.csv", text)
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text,match", [
    ("f_hz,zt\n1e6,54\n2e6,54\n", "header"),
    ("f_hz,zt_dbohm\n1e6,54\n2e6\n", "line 3: 1 fields"),
    ("f_hz,zt_dbohm\n1e6,54\n2e6,high\n", "'high' is not a number"),
    ("f_hz,zt_dbohm\n2e6,54\n1e6,54\n", "does not rise"),
    ("f_hz,zt_dbohm\n1e6,54\n", "fewer than two rows"),
])
def test_garbled_sweep_fails(tmp_path, text, match):
    write(tmp_path / "zt_tt.csv", text)
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.read_sweep(tmp_path / "zt_tt.csv", ["f_hz", "zt_dbohm"])


def refused(root, match):
    p = generate(root)
    assert p.returncode != 0
    assert match in p.stderr, p.stderr
    assert not (root / datasheet.SHEET).exists()
    assert not any((root / path).exists() for path in datasheet.PLOTS.values())
    assert "\nold\n" in (root / "README.md").read_text()


@pytest.mark.parametrize("name", ["zt_ss_hot.csv", "noise_tt.csv", "thd_amp_ff_cold.csv",
                                  "thd_freq_tt.csv", "prbs15_tt.csv", "prbs15_tt.json",
                                  "run.json"])
def test_missing_sweep_fails(tree, name):
    (tree / datasheet.SWEEPS / name).unlink()
    refused(tree, f"{name} is missing")


def test_failed_sweep_fails(tree):
    path = tree / datasheet.SWEEPS / "run.json"
    run = json.loads(path.read_text())
    run["failed"] = [{"sweep": "prbs15", "reason": "ngspice stopped"}]
    path.write_text(json.dumps(run))
    refused(tree, "lists failed sweeps")


def test_short_prbs_fails(tree):
    path = tree / datasheet.SWEEPS / "prbs15_tt.csv"
    lines = path.read_text().splitlines(True)
    path.write_text("".join(lines[:len(lines) // 2]))
    refused(tree, "does not hold the 127 evaluated bits")


@pytest.mark.parametrize("key,value", [("commit", ""), ("dirty", "no"), ("failed", None),
                                       ("worst_thd_corner", "ff_warm")])
def test_garbled_sweep_run_fails(tree, key, value):
    path = tree / datasheet.SWEEPS / "run.json"
    run = json.loads(path.read_text())
    run[key] = value
    path.write_text(json.dumps(run))
    refused(tree, "run.json")


def test_missing_values_file_fails(tree):
    (tree / datasheet.RUN_TIA / "values.csv").unlink()
    refused(tree, "values.csv is missing")


def test_missing_row_fails(tree):
    path = tree / datasheet.RUN_TIA / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("noise,")))
    refused(tree, "row noise is missing from")


def test_missing_corner_fails(tree):
    path = tree / datasheet.RUN_TIA / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("bw,ss_cold,")))
    refused(tree, "row bw:")


def test_missing_log_figure_fails(tree):
    path = tree / datasheet.RUN_TIA / "ac" / "ff_hot" / "run.log"
    path.write_text(path.read_text().replace("out_v", "outv"))
    refused(tree, "ac/ff_hot: no figure out_v")


def test_garbled_log_in_run_fails(tree):
    path = tree / datasheet.RUN_TIA / "loop" / "tt" / "run.log"
    path.write_text(path.read_text() + "pm_deg = ?\n")
    refused(tree, "'?' is not a number")


@pytest.mark.parametrize("bench,corner,log,name", [
    ("dccloop", "ss_hot", "run.log", "pm_deg_1m"),
    ("dccloop", "tt", "run.log", "fc_khz_25u"),
    ("dccrange", "ff_cold", "run.log", "psr_diff_100mhz_ua_per_mv_hi"),
    ("dccrange", "tt", "run.log", "out_v_lo"),
    ("dccrange", "ss_cold", "run.log", "out_noise_mv_hi"),
    ("dccmode", "ss_cold", "post.log", "out_min_v_large_fall1"),
    ("dccmode", "ff_hot", "post.log", "offset_mv_mode_off"),
    ("margins", "ff_hot", "run.log", "standing_share_ma"),
])
def test_missing_dcc_figure_fails(tree, bench, corner, log, name):
    path = tree / datasheet.RUN_TIA / bench / corner / log
    lines = path.read_text().splitlines(True)
    path.write_text("".join(line for line in lines if not line.startswith(f"{name} =")))
    refused(tree, f"{bench}/{corner}: no figure {name}")


def test_dccmode_without_events_fails(tree):
    (tree / datasheet.RUN_TIA / "dccmode" / "tt" / "post.log").unlink()
    refused(tree, "dccmode/tt: no figure named settle_us_*")


def test_dccmode_with_other_events_fails(tree):
    path = tree / datasheet.RUN_TIA / "dccmode" / "ff_cold" / "post.log"
    path.write_text(path.read_text() + "settle_us_fall1 = 2.5\n")
    refused(tree, "dccmode/ff_cold: the events mode_off, mode_on, rise1, large_fall1, fall1 are not")


def test_missing_dcc_bench_run_fails(tree):
    folder = tree / datasheet.RUN_TIA / "dccloop" / "ff_hot"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    refused(tree, "dccloop/ff_hot/cells.spice is missing")


def test_missing_project_row_fails(tree):
    path = tree / datasheet.RUN_TIA / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("dcc_offset_hi,")))
    refused(tree, "row dcc_offset_hi is missing from")


def test_dcc_margin_not_the_least_fails(tree):
    path = tree / datasheet.RUN_TIA / "dccloop" / "ss_cold" / "run.log"
    lines = path.read_text().splitlines(True)
    path.write_text("".join("pm_deg_160u = 60\n" if line.startswith("pm_deg_160u =") else line
                            for line in lines))
    refused(tree, "dccloop/ss_cold: pm_deg is not the least of pm_deg_25u, pm_deg_160u, pm_deg_1m")


def test_config_without_the_lock_fails(tree):
    path = tree / datasheet.CONFIG
    path.write_text(path.read_text().replace('include = "signoff/tia.limits.toml"', ""))
    refused(tree, "does not include signoff/tia.limits.toml")


def test_project_rows_out_of_place_fail():
    limits = datasheet.tomllib.loads((ROOT / datasheet.LIMITS).read_text())
    locked = dict(limits["spec"][0])
    with pytest.raises(datasheet.DatasheetError, match="repeats the locked rows zt"):
        datasheet.own_rows({"spec": [locked]}, limits)
    with pytest.raises(datasheet.DatasheetError, match="has no \\[\\[spec\\]\\] row of its own"):
        datasheet.own_rows({}, limits)
    twin = {"name": "dcc_twin", "figure": "ac.zt_dbohm", "min": 50, "about": locked["about"]}
    with pytest.raises(datasheet.DatasheetError, match="share the about text"):
        datasheet.own_rows({"spec": [twin]}, limits)
    stray = {"spec": {"name": "dcc_noise_mid"}, "bench": "noise"}
    with pytest.raises(datasheet.DatasheetError, match="on bench noise, which no table"):
        datasheet.dcc_tables([stray], ["tt"])


def test_missing_readme_marker_fails(tree):
    (tree / "README.md").write_text(f"# x\n\n{datasheet.BEGIN}\nold\n")
    refused(tree, "results marker")


def test_measured_model_fills_in(tree):
    run = tree / datasheet.RUN_TIA
    limits = datasheet.tomllib.loads((ROOT / datasheet.LIMITS).read_text())
    corners = [c["name"] for c in limits["corner"]]
    values = run / "values.csv"
    values.write_text(values.read_text() + "".join(
        f"model_bw,{c},{2.5 + k},%,schematic\neye_model,{c},{80 + k},%,schematic\n"
        for k, c in enumerate(corners)))
    table = (run / "table.md").read_text()
    table = table.replace("| not measured |", "| met on the schematic |")
    table = table.replace("| not measured (stretch) |", "| met on the schematic (stretch) |")
    (run / "table.md").write_text(table)
    for k, c in enumerate(corners):
        write(run / "model" / c / "command.log",
              f"model: ran cg\nbw_err_pct = {2.5 + k}\neye_pct = {80 + k}\n"
              f"model_bw_ghz = {1.7 + 0.1 * k}\nmodel_cs1_fit_err_pct = 0.5\n")
    p = generate(tree)
    assert p.returncode == 0, p.stderr
    sheet = (tree / datasheet.SHEET).read_text()
    assert "| model_bw | Model bandwidth against the transistors' at the same corner | at most 10 " \
           "| % | 2.5 | 3.5 | 4.5 | 5.5 | 6.5 | model | met |" in sheet
    assert "| Bandwidth (GHz) | model_bw_ghz | 1.7 | 1.8 | 1.9 | 2 | 2.1 |" in sheet
    assert "| Fit error of cs1, rms (%) | model_cs1_fit_err_pct | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |" \
        in sheet
    assert "| bw_err_pct |" not in sheet

    # Refuse a model run that printed no model_* figure
    write(run / "model" / "ss_cold" / "command.log", "bw_err_pct = 4.5\neye_pct = 82\n")
    (tree / datasheet.SHEET).unlink()
    p = generate(tree)
    assert p.returncode != 0
    assert "no figure named model_*" in p.stderr
