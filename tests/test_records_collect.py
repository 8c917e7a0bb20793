import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import records  # noqa: E402

SWEEP_TT = Path("power_sweep.tt/spec/power_sweep/tt/power_sweep.csv")
STEP_TT = Path("clamp_step.tt/spec/clamp_step/tt/clamp_step.csv")


@pytest.fixture
def runs(cases, tmp_path):
    """A copy of the case runs: tt passed, ss_cold failed, ff_hot not run."""
    folder = tmp_path / "runs"
    shutil.copytree(cases / "records", folder)
    return folder


def comments(path):
    return [line for line in path.read_text().splitlines() if line.startswith("#")]


def table(path):
    return [line.split(",") for line in path.read_text().splitlines() if not line.startswith("#")]


def test_read_log_of_a_passed_and_a_failed_run(cases):
    passed = records.read_log(cases / "records" / "power_sweep.tt.txt")
    assert passed["failed"] is False
    assert passed["commit"] == "d7114780bfe6"
    assert passed["changes"] is False
    assert passed["cpu_s"] == pytest.approx(84.44 + 3.37)

    failed = records.read_log(cases / "records" / "clamp_step.ss_cold.txt")
    assert failed["failed"] is True
    assert failed["cpu_s"] == pytest.approx(101.50 + 3.21)
    assert "still moves +0.81 mV" in failed["reason"]
    assert records.read_log(cases / "records" / "clamp_step.tt.txt")["changes"] is True


def test_read_log_refuses_a_log_without_start_or_cpu_line(runs):
    log = runs / "power_sweep.tt.txt"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(records.RecordError):
        records.read_log(log)
    log.write_text("\n".join(line for line in lines if "run cpu" not in line) + "\n")
    with pytest.raises(records.RecordError):
        records.read_log(log)
    with pytest.raises(records.RecordError):
        records.read_log(runs / "missing.txt")


def test_read_sweep_of_a_run(cases):
    rows = records.read_sweep(cases / "records" / SWEEP_TT)
    assert len(rows) == 26
    minus_ten = rows[10]
    assert minus_ten["pav_dbm"] == -10
    assert minus_ten["vout_v"] == pytest.approx(1.3469)
    assert minus_ten["settled"] is True
    assert rows[0]["extrapolated"] == "power and vout"


@pytest.mark.parametrize("garble", [
    lambda lines: ["pav_dbm,vout_v"] + lines[1:],
    lambda lines: lines[:5] + lines[6:],
    lambda lines: lines[:3] + [lines[3].replace("0.1545", "0.15x5")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace(",yes,", ",maybe,")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("0.1545", "nan")] + lines[4:],
    lambda lines: [lines[0]] + lines[1:][::-1],
    lambda lines: [],
])
def test_read_sweep_refuses_a_garbled_table(runs, garble):
    path = runs / SWEEP_TT
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(records.RecordError):
        records.read_sweep(path)


def test_read_response_refuses_a_garbled_table(runs):
    path = runs / STEP_TT
    lines = path.read_text().splitlines()
    assert len(records.read_response(path)) == 300
    path.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(records.RecordError):
        records.read_response(path)
    path.write_text("\n".join(lines[:1]) + "\n")
    with pytest.raises(records.RecordError):
        records.read_response(path)


def test_read_figures_needs_every_name(runs):
    log = runs / "power_sweep.tt/spec/power_sweep/tt/command.log"
    figures = records.read_figures(log, records.SWEEP_FIGURES)
    assert figures == {"trim_code": 4, "vout_m10dbm_v": 1.3469, "least_power_1v0_dbm": -11,
                       "vout_p5dbm_v": 1.7889}
    log.write_text(log.read_text().replace("least_power_1v0_dbm = -11", "least_power_1v0_dbm = -1l"))
    with pytest.raises(records.RecordError):
        records.read_figures(log, records.SWEEP_FIGURES)


def test_collect_writes_every_corner_with_its_outcome(runs, tmp_path):
    out = tmp_path / "out"
    assert records.main(["--runs", str(runs), "--out", str(out)]) == 0

    sweep = out / "power_sweep.csv"
    notes = "\n".join(comments(sweep))
    assert "`make records`" in notes
    assert "fitted at the corner" in notes and "transistor schematics" in notes
    assert "below -13 dBm" in notes
    assert "# tt: run started 2026-12-26T00:18:11Z at commit d7114780bfe6, CPU 88 s" in notes
    assert "least power for 1.0 V -11 dBm" in notes
    assert "# ss_cold: run started 2026-12-26T01:02:03Z at commit 0123456789ab, CPU 94 s, " \
           "RUN FAILED: power_sweep ss_cold: the command of bench power_sweep exited with 1" in notes
    assert "# ff_hot: not run" in notes
    rows = table(sweep)
    assert rows[0][:3] == ["corner", "pav_dbm", "vout_v"]
    assert [row[0] for row in rows[1:]] == ["tt"] * 26 + ["ss_cold"] * 26
    assert ["ss_cold", "-11", "1.0412", "11.201", "13.645", "-14.80", "no", "2.310", "no"] in rows

    summary = table(out / "clamp_step_summary.csv")
    header = summary[0]
    by_corner = {row[0]: dict(zip(header, row)) for row in summary[1:]}
    assert by_corner["tt"]["status"] == "passed"
    assert by_corner["tt"]["phase_margin_p5dbm_deg"] == "76"
    assert by_corner["tt"]["vout_max_v"] == "1.7889"
    assert by_corner["ss_cold"]["status"] == "failed"
    assert by_corner["ss_cold"]["vout_max_v"] == ""
    assert by_corner["ff_hot"]["status"] == "not run"
    assert "VOUT settles above 1.7 V at tt (+5 and -3 dBm)." in "\n".join(
        comments(out / "clamp_step_summary.csv"))

    response = table(out / "clamp_step_response.csv")
    assert response[0] == ["corner", "time_us", "vout_p5dbm_v", "vout_m3dbm_v"]
    assert len(response) == 301


def test_collect_fails_when_a_passed_run_left_no_table(runs, tmp_path):
    (runs / SWEEP_TT).unlink()
    assert records.main(["--runs", str(runs), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_collect_fails_when_a_passed_run_lacks_a_figure(runs, tmp_path):
    log = runs / "clamp_step.tt/spec/clamp_step/tt/command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("phase_margin_m3dbm_deg")) + "\n")
    with pytest.raises(records.RecordError):
        records.collect(runs)
