import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
from datasheet import DataError  # noqa: E402

VALUES = """row,where,value,unit,netlist
vout_m10dbm,tt,1.29427,V,schematic
vout_m10dbm,ss_cold,1.19611,V,schematic
pg_rise,"tt, 3sigma of 30 samples",0.940212,V,schematic
pg_rise,"tt, 3sigma of 30 samples",0.971034,V,schematic
pg_brownout,tt sample 1,0.0131,V,schematic
pg_brownout,tt sample 2,0.0024,V,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT at -10 dBm | at least 1 | 1.1961 | V | ss_cold | 1.1961 | 1.2943 | met on the schematic |
| Rising threshold | 0.91 to 0.99 | 0.9402 | V | tt, 3sigma | 0.9402 | 0.971 | met on the schematic |
| Brown-out | at most 0.2 | 0.0131 | V | tt sample 1 | 0.0024 | 0.0131 | missed (stretch) |
"""

CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"

[[spec]]
name = "vout_m10dbm"
figure = "harvest.vout_v"
min = 1.0
unit = "V"
about = "VOUT at -10 dBm"

[[spec]]
name = "pg_rise"
figure = "pgood.vth_rise_v"
min = 0.91
max = 0.99
unit = "V"
samples = 30
statistic = "3sigma"
corners = ["tt"]
about = "Rising threshold"

[[spec]]
name = "pg_brownout"
figure = "pgood_brownout.pg_brownout_max_v"
max = 0.2
unit = "V"
samples = 30
stretch = true
corners = ["tt"]
about = "Brown-out"
"""


def spec_folder(path, values=VALUES, table=TABLE):
    path.mkdir(parents=True, exist_ok=True)
    (path / "values.csv").write_text(values)
    (path / "table.md").write_text(table)
    return path


def bench_log(spec, bench, corner, text, name="command.log"):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


# values.csv and table.md

def test_values_plain_and_sampled(tmp_path):
    values = datasheet.read_values(spec_folder(tmp_path) / "values.csv")
    assert [(value.row, value.corner, value.statistic, value.samples) for value in values] == [
        ("vout_m10dbm", "tt", "", 0), ("vout_m10dbm", "ss_cold", "", 0),
        ("pg_rise", "tt", "3sigma", 30), ("pg_rise", "tt", "3sigma", 30),
        ("pg_brownout", "tt", "worst", 1), ("pg_brownout", "tt", "worst", 1)]
    assert values[1].value == pytest.approx(1.19611)
    assert values[0].netlist == "schematic"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nvout,tt,1.0\n",
    "row,where,value,unit,netlist\nvout,tt,1.0x,V,schematic\n",
    "row,where,value,unit,netlist\nvout,tt,nan,V,schematic\n",
    "row,where,value,unit,netlist\nvout,tt,1.0,V\n",
    "row,where,value,unit,netlist\nvout,tt vdd=1.0,1.0,V,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(DataError):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_statuses(tmp_path):
    statuses = datasheet.read_statuses(spec_folder(tmp_path) / "table.md")
    assert statuses == {"VOUT at -10 dBm": ("met", False), "Rising threshold": ("met", False),
                        "Brown-out": ("missed", True)}


@pytest.mark.parametrize("line", ["| VOUT | at least 1 | 1.2 | V | tt | 1.2 | 1.2 | passed |",
                                  "| VOUT | at least 1 | 1.2 | V | tt | met |"])
def test_garbled_statuses_fail(tmp_path, line):
    (tmp_path / "table.md").write_text("\n".join(TABLE.splitlines()[:2] + [line]) + "\n")
    with pytest.raises(DataError):
        datasheet.read_statuses(tmp_path / "table.md")


def test_results_table(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    rows = datasheet.read_rows(config)
    runs = datasheet.open_runs([spec_folder(tmp_path / "spec")], "abc1234", "today")
    problems = []
    table = datasheet.results_table(rows, datasheet.collect(runs), runs, problems)
    lines = table.splitlines()
    assert lines[2] == ("| vout_m10dbm | VOUT at -10 dBm | at least 1 | V | 1.294 | 1.196 "
                        "| n/a | met | extracted |")
    assert lines[3] == ("| pg_rise | Rising threshold, mean -/+ 3 sigma of 30 samples "
                        "| 0.91 to 0.99 | V | 0.9402 to 0.971 | n/a | n/a | met | schematic |")
    assert lines[4] == ("| pg_brownout | Brown-out, worst of 2 samples | at most 0.2 | V | 0.0131 "
                        "| n/a | n/a | missed (stretch) | schematic |")
    assert problems == []


def test_missing_corner_is_reported(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    values = VALUES.replace("vout_m10dbm,ss_cold,1.19611,V,schematic\n", "")
    spec = spec_folder(tmp_path / "spec", values)
    runs = datasheet.open_runs([spec], "abc1234", "today")
    problems = []
    table = datasheet.results_table(datasheet.read_rows(config), datasheet.collect(runs), runs,
                                    problems)
    assert "| 1.294 | not run | n/a | met where run |" in table
    assert problems == ["row vout_m10dbm: no value at ss_cold"]


def test_row_in_two_runs_fails(tmp_path):
    runs = datasheet.open_runs([spec_folder(tmp_path / "a"), spec_folder(tmp_path / "b")],
                               "abc1234", "today")
    with pytest.raises(DataError, match="in run A and in run B"):
        datasheet.collect(runs)


# bench figures

def test_trim_search(tmp_path):
    folder = bench_log(tmp_path, "whole", "tt", "trim_code2_ua = 15.1\ntrim_code3_ua = 15.8138\n"
                       "trim_code4_ua = 15.6\ntrim_code = 3\nvout_end_v = 1.30\n")
    code, currents = datasheet.trim_search(folder)
    assert code == 3
    assert currents == {2: 15.1, 3: 15.8138, 4: 15.6}


@pytest.mark.parametrize("text", [
    "trim_code3_ua = 15.8\n",
    "trim_code3_ua = 15.8\ntrim_code = 3x\n",
    "trim_code3_ua = 15.8\ntrim_code = 9\n",
    "trim_code3_ua = 15.8\ntrim_code = 3.5\n",
    "trim_code = 3\n",
    "trim_code3_ua = 15.8\ntrim_code4_ua = 16.1\ntrim_code = 3\n",
    "trim_code3_ua = 15.8\ntrim_code = 3\ntrim_code = 4\n",
])
def test_garbled_trim_search_fails(tmp_path, text):
    folder = bench_log(tmp_path, "model", "tt", text)
    with pytest.raises(DataError):
        datasheet.trim_search(folder)


def test_harvest_codes_from_a_deck_log(tmp_path):
    folder = bench_log(tmp_path, "harvest", "ss_cold",
                       "code2_vout_v = 1.1500\ncode2_s11_db = -14.20\n"
                       "harvest: code 6 did not settle, VOUT up to 0.9300 V\n"
                       "code3_vout_v = 1.1961\ncode3_s11_db = -18.70\nbest_code = 3\n")
    codes, best = datasheet.harvest_codes(folder)
    assert codes == {2: (1.15, -14.2), 3: (1.1961, -18.7)}
    assert best == 3


def test_harvest_code_without_s11_fails(tmp_path):
    folder = bench_log(tmp_path, "harvest", "tt", "code2_vout_v = 1.15\nbest_code = 2\n")
    with pytest.raises(DataError, match="no figure code2_s11_db"):
        datasheet.harvest_codes(folder)


def test_missing_bench_and_log_fail(tmp_path):
    runs = datasheet.open_runs([spec_folder(tmp_path / "spec")], "abc1234", "today")
    with pytest.raises(DataError, match="no run of bench whole at tt"):
        datasheet.bench_folder(runs, "whole", "tt")
    (tmp_path / "spec" / "whole" / "tt").mkdir(parents=True)
    with pytest.raises(DataError, match="no command.log or run.log"):
        datasheet.read_figures(tmp_path / "spec" / "whole" / "tt")


# records

def test_coldstart_record(tmp_path):
    t = np.concatenate([np.linspace(0, 1e-6, 501), np.linspace(2e-6, 60e-3, 3000)])
    vout = 1.3 * (1 - np.exp(-t / 5e-3))
    pgood = np.where(vout > 0.95, vout, 0.0)
    path = write_wrdata(tmp_path / "coldstart.txt", t, vout, pgood)
    shown, vout_shown, pgood_shown = datasheet.read_coldstart(path, points=200)
    assert len(shown) <= 202
    assert shown[0] == 0 and shown[-1] == pytest.approx(60e-3)
    assert np.all(np.diff(np.diff(shown)[1:-1]) < 1e-3 * 60e-3)
    assert vout_shown == pytest.approx(1.3 * (1 - np.exp(-shown / 5e-3)), rel=1e-6)
    assert pgood_shown[-1] == pytest.approx(vout_shown[-1])


def test_garbled_coldstart_record_fails(tmp_path):
    path = tmp_path / "coldstart.txt"
    path.write_text("0 0 0 0\n1e-9 0.1 1e-9\n")
    with pytest.raises(DataError):
        datasheet.read_coldstart(path)
    with pytest.raises(DataError, match="no such file"):
        datasheet.read_coldstart(tmp_path / "none.txt")
    write_wrdata(path, np.array([0.0, 1e-9]), np.array([0.0, 0.1]))
    with pytest.raises(DataError):
        datasheet.read_coldstart(path)


SWEEP = """# power sweep, extracted rectifier and bank, commit abc1234
# one run a corner and power
corner,pav_dbm,vout_v,iout_ua,efficiency_pct,s11_db,settled
tt,-10,1.29,12.9,16.7,-16.3,1
tt,-15,0.70,7.0,12.0,-12.0,0
ss_cold,-10,1.19,11.9,14.2,-18.7,1
ff_hot,-10,1.27,12.7,16.1,-12.4,True
"""


def with_drift_column(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("corner"):
            line += ",drift_mv"
        elif line and not line.startswith("#"):
            line += ",0.1"
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("extra", [False, True])
def test_sweep(tmp_path, extra):
    path = tmp_path / "power_sweep.csv"
    path.write_text(with_drift_column(SWEEP) if extra else SWEEP)
    comments, corners = datasheet.read_sweep(path)
    assert comments[0] == "power sweep, extracted rectifier and bank, commit abc1234"
    assert list(corners["tt"]["pav_dbm"]) == [-15, -10]
    assert list(corners["tt"]["settled"]) == [False, True]
    assert corners["ff_hot"]["settled"][0]
    assert corners["ss_cold"]["efficiency_pct"][0] == pytest.approx(14.2)


@pytest.mark.parametrize("old, new", [
    ("# power sweep, extracted rectifier and bank, commit abc1234\n# one run a corner and power\n",
     ""),
    ("settled\n", "\n"),
    ("pav_dbm,vout_v", "pav_dbm,pav_dbm"),
    ("tt,-15,0.70,7.0,12.0,-12.0,0", "tt,-15,0.70,7.0,12.0,-12.0"),
    ("ff_hot,-10", "ff,-10"),
    ("16.7,-16.3,1", "16.7,-16.3,maybe"),
    ("16.7,-16.3,1", "16.7,x,1"),
    ("tt,-15,0.70", "tt,-10,0.70"),
])
def test_garbled_sweep_fails(tmp_path, old, new):
    path = tmp_path / "power_sweep.csv"
    path.write_text(SWEEP.replace(old, new))
    with pytest.raises(DataError):
        datasheet.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        datasheet.read_sweep(tmp_path / "power_sweep.csv")


# datasheet text

def test_blocks_are_replaced():
    text = ("# Sheet\n\n<!-- generated by doc/datasheet.py: trim -->\nold\n"
            "<!-- end of generated trim -->\n\nhand\n")
    assert datasheet.replace_blocks(text, {"trim": "new\n"}) == (
        "# Sheet\n\n<!-- generated by doc/datasheet.py: trim -->\nnew\n"
        "<!-- end of generated trim -->\n\nhand\n")


@pytest.mark.parametrize("text", [
    "<!-- generated by doc/datasheet.py: trim -->\n",
    "<!-- end of generated trim -->\n<!-- generated by doc/datasheet.py: trim -->\n",
    "<!-- generated by doc/datasheet.py: trim -->\n<!-- end of generated trim -->\n"
    "<!-- generated by doc/datasheet.py: other -->\n<!-- end of generated other -->\n",
])
def test_bad_markers_fail(text):
    with pytest.raises(DataError):
        datasheet.replace_blocks(text, {"trim": "new"})


@pytest.mark.parametrize("value, text", [(1.29427, "1.294"), (0.119, "0.119"), (-16.3, "-16.3"),
                                         (85.93, "85.93"), (0.0002, "0.0002"),
                                         (1.2e-05, "0.000012"), (0, "0")])
def test_numbers(value, text):
    assert datasheet.number(value) == text


def test_missing_parts_write_nothing(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    spec = spec_folder(tmp_path / "spec")
    sheet = tmp_path / "datasheet.md"
    text = "".join(f"{datasheet.BEGIN.format(name)}\nold\n{datasheet.END.format(name)}\n"
                   for name in ("runs", "trim", "results", "codes", "coldstart", "power"))
    sheet.write_text(text)
    arguments = [str(spec), "--config", str(config), "--out", str(tmp_path), "--commit", "abc1234",
                 "--sweep", str(tmp_path / "power_sweep.csv")]
    with pytest.raises(SystemExit, match="nothing written"):
        datasheet.main(arguments)
    assert sheet.read_text() == text
    assert not list(tmp_path.glob("*.png"))

    datasheet.main(arguments + ["--draft"])
    written = sheet.read_text()
    assert "| vout_m10dbm | VOUT at -10 dBm | at least 1 | V | 1.294 | 1.196 |" in written
    assert "| tt | not run | not run | not run | not run | not run |" in written
    assert "The power sweep plot is not drawn" in written
    assert "This is a draft." in written
