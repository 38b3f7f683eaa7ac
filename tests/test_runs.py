"""Known answers and refusals of tools/runs.py, the reader of signoff's outputs."""
import json
import sys

import pytest

from helpers import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import runs  # noqa: E402
from runs import Fail  # noqa: E402

NOISE = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"
TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
         "|---|---|---|---|---|---|---|---|\n")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# Configuration and lock

LOCK = """kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[spec]]
name = "zt"
figure = "ac.zt_dbohm"
min = 50
about = "Zt"
"""
OWN = """[[spec]]
name = "dcc_zt_lo"
figure = "dccrange.zt_dbohm_lo"
min = 50
about = "Zt at 25 uA"
"""


def test_configuration_with_its_lock(tmp_path):
    print("runs: a configuration that includes its lock")
    write(tmp_path / "signoff" / "a.limits.toml", LOCK)
    write(tmp_path / "signoff" / "a.toml", 'include = "signoff/a.limits.toml"\n' + OWN)
    locked, own, corners = runs.split_rows(tmp_path, "signoff/a.toml", "signoff/a.limits.toml")
    assert [spec["name"] for spec in locked] == ["zt"]
    assert [spec["name"] for spec in own] == ["dcc_zt_lo"] and corners == ["tt", "ss_hot"]


@pytest.mark.parametrize("config,match", [
    (OWN, "does not include signoff/a.limits.toml"),
    ('include = "signoff/a.limits.toml"\n' + LOCK.split("[[corner]]")[-1].split("\n", 2)[2],
     "repeats a locked row"),
    ('include = "signoff/a.limits.toml"\n' + OWN.replace("Zt at 25 uA", "Zt"), "share an about"),
    ('include = "signoff/a.limits.toml"\n[[spec]\n', "a.toml"),
    ('include = "signoff/missing.toml"\n', "does not include signoff/a.limits.toml"),
])
def test_configuration_refused(tmp_path, config, match):
    write(tmp_path / "signoff" / "a.limits.toml", LOCK)
    write(tmp_path / "signoff" / "a.toml", config)
    with pytest.raises(Fail, match=match):
        runs.split_rows(tmp_path, "signoff/a.toml", "signoff/a.limits.toml")


# A run's rows and report

def test_values_in_file_order(tmp_path):
    write(tmp_path / "values.csv", 'row,where,value,unit,netlist\nzt,tt,54.4094,dBohm,layout\n'
                                   'zt,ff_hot,51.8134,dBohm,schematic\n'
                                   'thd,"tt, 3sigma of 10 samples",-0.166,%,schematic\n')
    assert runs.read_values(tmp_path / "values.csv") == {
        "zt": [("tt", 54.4094), ("ff_hot", 51.8134)], "thd": [("tt, 3sigma of 10 samples", -0.166)]}


@pytest.mark.parametrize("text,match", [
    ("row,where,value,unit\nzt,tt,54.4,dBohm\n", "header"),
    ("row,where,value,unit,netlist\nzt,tt,54.4,dBohm\n", "line 2: 4 fields"),
    ("row,where,value,unit,netlist\nzt,tt,fifty,dBohm,schematic\n", "'fifty' is not a finite"),
    ("row,where,value,unit,netlist\nzt,tt,inf,dBohm,schematic\n", "'inf' is not a finite"),
    ("row,where,value,unit,netlist\nzt,tt,,dBohm,schematic\n", "'' is not a finite number"),
    ("row,where,value,unit,netlist\n,tt,54.4,dBohm,schematic\n", "no row or place"),
])
def test_garbled_values_fail(tmp_path, text, match):
    write(tmp_path / "values.csv", text)
    with pytest.raises(Fail, match=match):
        runs.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(Fail, match="values.csv is missing"):
        runs.read_values(tmp_path / "values.csv")


def test_status_table(tmp_path):
    write(tmp_path / "table.md", TABLE + "| Zt | at least 50 | 51.982 | dBohm | ff_hot | 51.982 | "
                                         "55.785 | met on the schematic |\n"
                                         "| Sigma | at most 5 | 6.1751 | mV | tt | 6.1751 | "
                                         "6.1751 | missed on the schematic |\n")
    rows = runs.read_table(tmp_path / "table.md")
    assert rows["Zt"]["worst"] == "51.982" and rows["Zt"]["limit"] == "at least 50"
    assert rows["Sigma"]["status"] == "missed on the schematic"


@pytest.mark.parametrize("text,match", [
    ("| Row | Limit | Worst |\n|---|---|---|\n", "header"),
    (TABLE + "| Zt | at least 50 | 51.9 | dBohm | ff_hot | 51.9 | met |\n", "line 3: not a row"),
    (TABLE + "| Zt | at least 50 | 51.9 | dBohm | ff_hot | 51.9 | 55.7 |  |\n", "line 3"),
])
def test_garbled_status_table_fails(tmp_path, text, match):
    write(tmp_path / "table.md", text)
    with pytest.raises(Fail, match=match):
        runs.read_table(tmp_path / "table.md")


def test_json_object(tmp_path):
    write(tmp_path / "report.json", json.dumps({"version": "1.6c", "name": "tia",
                                                "verdict": "OPEN", "checks": {}}))
    assert runs.read_data(tmp_path / "report.json", ["name", "verdict"])["verdict"] == "OPEN"
    write(tmp_path / "report.json", '{"version": "1.6c", "name": "tia"')
    with pytest.raises(Fail, match="report.json: Expecting"):
        runs.read_data(tmp_path / "report.json", ["name"])
    write(tmp_path / "report.json", '{"version": "1.6c", "name": "tia", "checks": {}}')
    with pytest.raises(Fail, match="not an object with name, verdict, checks"):
        runs.read_data(tmp_path / "report.json", ["name", "verdict", "checks"])


# Bench logs

def test_figures_of_a_log(tmp_path):
    write(tmp_path / "run.log", NOISE + "out_v = 0.513243\nstartup_err_pct = 2.73042E-05\n")
    write(tmp_path / "post.log", "eye_mv = 162.8\n")
    write(tmp_path / "whole.log", "v = not a figure\n")
    assert runs.read_figures(tmp_path) == {"out_v": 0.513243, "startup_err_pct": 2.73042e-05,
                                           "eye_mv": 162.8}
    write(tmp_path / "post.log", "out_v = 0.6\n")
    with pytest.raises(Fail, match="post.log line 1: out_v printed twice"):
        runs.read_figures(tmp_path)


@pytest.mark.parametrize("line", ["out_v = 0.51x", "out_v = $&out_v", "out_v = nan", "out_v ="])
def test_garbled_log_line_fails(tmp_path, line):
    write(tmp_path / "run.log", NOISE + line + "\n")
    with pytest.raises(Fail, match="run.log line 3"):
        runs.read_figures(tmp_path)


def test_log_missing_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    write(tmp_path / "tt" / "post.log", "eye_mv = 1\n")
    with pytest.raises(Fail, match="neither run.log nor command.log"):
        runs.read_figures(tmp_path / "tt")


def test_figure_left_out_of_a_line():
    found = runs.sim_lines("dccrange tt: a=1, b=2 and 3 more\n", "dccrange")[("tt", None)]
    assert runs.figure(found, "dccrange tt", "b") == 2
    with pytest.raises(Fail, match="dccrange tt: no figure c \\(3 more left out\\)"):
        runs.figure(found, "dccrange tt", "c")


# Lines of signoff sim

def test_sim_lines_figures_reasons_and_parameters():
    log = "\n".join([
        "thd tt: thd_pct=0.44587, hd2_out_pct=0.44057, hd3_out_pct=-0.068562",
        "thd ss_hot fsig=600000000.0: the post of bench thd exited with 1: thd.py: short",
        "thd ff_cold ipp=4e-05: thd_pct=0.066674, hd3_out_pct=7.2509e-04",
        "row thd, met on the schematic: 0.52612 % (at most 3) at ff_cold",
        "thdavg tt iavg=0.001: thd_pct=0.7",
        "zt tt: zt_10mhz_dbohm=54.409",
    ])
    found = runs.sim_lines(log, "thd")
    assert found[("tt", None)] == {"thd_pct": 0.44587, "hd2_out_pct": 0.44057,
                                   "hd3_out_pct": -0.068562}
    assert found[("ss_hot", 600e6)].startswith("the post of bench thd exited with 1")
    assert found[("ff_cold", 4e-5)]["hd3_out_pct"] == pytest.approx(7.2509e-4)
    assert len(found) == 3
    assert runs.sim_lines(log, "zt") == {("tt", None): {"zt_10mhz_dbohm": 54.409}}
    assert runs.sim_lines(log, "thdavg") == {("tt", 1e-3): {"thd_pct": 0.7}}


@pytest.mark.parametrize("text", ["no line 'name = number' was printed", "a=1, b=x", "a=nan",
                                  "a=1,b=2"])
def test_garbled_figures_read_as_a_reason(text):
    assert runs.sim_lines(f"thd tt: {text}\n", "thd")[("tt", None)] == text


def test_garbled_parameter_value_fails():
    with pytest.raises(Fail, match="not a finite number"):
        runs.sim_lines("thd tt fsig=fast: thd_pct=1", "thd")


def test_spread_under_mismatch():
    log = ("dccmode ss_cold mismatch: settle_us=8.14..12.32(sigma 1.17), out_min_v=0.25707..0.27212"
           "(sigma 0.00582) and 3 more\nmargins ss_cold mismatch: sat_mc_1ma_v=0.13106..0.21196"
           "(sigma 0.027)\n")
    found = runs.spreads(log, "dccmode")
    assert found == {"settle_us": (8.14, 12.32, 1.17), "out_min_v": (0.25707, 0.27212, 0.00582)}
    assert found.more == 3
    assert runs.spreads(log, "margins") == {"sat_mc_1ma_v": (0.13106, 0.21196, 0.027)}
    with pytest.raises(Fail, match="mismatch out_min_v: '0.2x' is not a finite number"):
        runs.spreads(log.replace("0.25707", "0.2x"), "dccmode")


# Sweeps' data files

def test_sweep_csv_round_trip(tmp_path):
    runs.write_csv(tmp_path / "zt_tt.csv", "zt", [(1e6, 54.25), (2e6, 53.125)])
    assert (tmp_path / "zt_tt.csv").read_text() == "f_hz,zt_dbohm\n1000000,54.25\n2000000,53.125\n"
    data = runs.read_csv(tmp_path / "zt_tt.csv", "zt")
    assert list(data) == ["f_hz", "zt_dbohm"] and list(data["zt_dbohm"]) == [54.25, 53.125]


@pytest.mark.parametrize("text,match", [
    ("f_hz,zt\n1e6,54\n2e6,54\n", "header"),
    ("f_hz,zt_dbohm\n1e6,54\n2e6\n", "line 3: 1 fields"),
    ("f_hz,zt_dbohm\n1e6,54\n2e6,high\n", "'high' is not a finite number"),
    ("f_hz,zt_dbohm\n1e6,54\n2e6,nan\n", "'nan' is not a finite number"),
    ("f_hz,zt_dbohm\n2e6,54\n1e6,54\n", "does not rise"),
    ("f_hz,zt_dbohm\n1e6,54\n", "fewer than two rows"),
])
def test_garbled_sweep_csv_fails(tmp_path, text, match):
    write(tmp_path / "zt_tt.csv", text)
    with pytest.raises(Fail, match=f"zt_tt.csv.*{match}"):
        runs.read_csv(tmp_path / "zt_tt.csv", "zt")


def test_missing_sweep_csv_fails(tmp_path):
    with pytest.raises(Fail, match="zt_tt.csv is missing"):
        runs.read_csv(tmp_path / "zt_tt.csv", "zt")


# Records

def test_table():
    assert runs.table(["A", "B"], [["1", "2"]]) == "| A | B |\n|---|---|\n| 1 | 2 |"


TEMPLATE = """<!-- Template of a record: {{name}} is a value. -->
# Record

The run of {{run}} gave {{count}} rows, and this sentence runs on long enough that the fill has to
wrap it.

{{figures Figure
Zt (dBohm) = ac.zt_dbohm
Bandwidth (GHz) = ac.bw_ghz
}}
"""


def test_fill_a_template(tmp_path):
    print("runs: a template with a value, a number and a table declared in it")
    write(tmp_path / "a.in.md", TEMPLATE)
    tables = []

    def figures(header, lines):
        tables.append((header, lines))
        entries = runs.figure_entries("a.in.md", lines)
        return runs.table([header, "Bench"], [[label, bench] for label, bench, _ in entries])

    text = runs.fill(tmp_path / "a.in.md", {"run": "`make x`", "count": 12, "figures": figures})
    assert tables == [("Figure", ["Zt (dBohm) = ac.zt_dbohm", "Bandwidth (GHz) = ac.bw_ghz"])]
    assert text == ("# Record\n\nThe run of `make x` gave 12 rows, and this sentence runs on long "
                    "enough that the fill has to\nwrap it.\n\n| Figure | Bench |\n|---|---|\n"
                    "| Zt (dBohm) | ac |\n| Bandwidth (GHz) | ac |\n")


@pytest.mark.parametrize("values,match", [
    ({"run": "x", "figures": str}, "no value for, or no use of, count"),
    ({"run": "x", "count": 1, "figures": str, "extra": "y"}, "no value for, or no use of, extra"),
])
def test_fill_refuses_a_name_without_a_value_or_a_value_without_a_use(tmp_path, values, match):
    write(tmp_path / "a.in.md", TEMPLATE)
    with pytest.raises(Fail, match=f"a.in.md: {match}"):
        runs.fill(tmp_path / "a.in.md", values)


def test_fill_of_a_missing_template_fails(tmp_path):
    with pytest.raises(Fail, match="a.in.md is missing"):
        runs.fill(tmp_path / "a.in.md", {})


def test_garbled_figure_line_fails():
    assert runs.figure_entries("t.md", ["Zt = ac.zt_dbohm"]) == [("Zt", "ac", "zt_dbohm")]
    for line in ["Zt = zt_dbohm", "Zt ac.zt_dbohm", "Zt = ac.zt.dbohm"]:
        with pytest.raises(Fail, match="t.md: a line of a figures table is not"):
            runs.figure_entries("t.md", [line])
