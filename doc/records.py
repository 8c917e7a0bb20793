#!/usr/bin/env python3
"""Tables in doc/records from the runs that `make records` leaves in build/records."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import clamp_step  # noqa: E402
import modelfit  # noqa: E402
import power_sweep  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STARTED = re.compile(r"^# run started (\S+) at commit ([0-9a-f]+)( with uncommitted changes)?$")
CPU = re.compile(r"^# run cpu ([0-9.]+) s user ([0-9.]+) s system ([0-9.]+) s elapsed$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

SWEEP_FIGURES = ("trim_code", "vout_m10dbm_v", "least_power_1v0_dbm", "vout_p5dbm_v")
CLAMP_FIGURES = ("vout_settled_{}_v", "phase_margin_{}_deg", "phase_margin_{}_bound", "damping_{}",
                 "v_step_{}_mv", "i_shunt_{}_ua")
CLAMP_COLUMNS = ["vout_max_v"] + [figure.format(run) for run in clamp_step.RUNS
                                  for figure in CLAMP_FIGURES]
RESPONSE_COLUMNS = ["time_us"] + [f"vout_{run}_v" for run in clamp_step.RUNS]

MODEL = ("Every figure comes from the front-end envelope model (model/frontend.va) fitted at the "
         "corner to block runs of the extracted trim bank and rectifier, with the divider, bias, "
         "clamp and pgood as transistor schematics.")
GRID = (f"The fit grid spans {min(modelfit.POWERS)} to {max(modelfit.POWERS):+d} dBm and VOUT "
        f"{min(modelfit.LEVELS)} to {max(modelfit.LEVELS)} V, and outside it the model extrapolates.")


class RecordError(ValueError):
    pass


# run logs

def read_log(path):
    """Start, commit, CPU seconds and outcome of one run, from the log the make rule wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    started = STARTED.match(lines[0]) if lines else None
    if not started:
        raise RecordError(f"{path}: the first line does not give the start and commit of the run")
    cpu = [match for match in map(CPU.match, lines) if match]
    if len(cpu) != 1:
        raise RecordError(f"{path}: {len(cpu)} CPU time lines, expected 1")
    failed = "run failed" in lines
    reason = ""
    if failed:
        reasons = [line.strip() for line in lines[1:]
                   if re.search(r"exited with|failed|error|timed? ?out", line, re.IGNORECASE)
                   and line.strip() != "run failed" and not line.startswith("#")]
        reason = reasons[0] if reasons else "no reason in the run log"
    return {"started": started[1], "commit": started[2], "changes": bool(started[3]),
            "cpu_s": float(cpu[0][1]) + float(cpu[0][2]), "failed": failed, "reason": reason}


def run_folder(runs, bench, corner):
    """The bench's own folder inside the run's --out folder, or None when there is none."""
    found = sorted((Path(runs) / f"{bench}.{corner}").glob(f"**/{bench}/{corner}/command.log"))
    if len(found) > 1:
        raise RecordError(f"{len(found)} run folders of {bench} at {corner} under {runs}")
    return found[0].parent if found else None


def read_figures(path, names):
    """{name: value} of the "name = number" lines of a bench's output; every name must be there."""
    values = {}
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise RecordError(f"{path}: no figure {', '.join(missing)}")
    return {name: values[name] for name in names}


# bench tables

def read_table(path, columns):
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    if not table or table[0] != columns:
        raise RecordError(f"{path}: the header is not {','.join(columns)}")
    for number, row in enumerate(table[1:], start=2):
        if len(row) != len(columns):
            raise RecordError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
    return table[1:]


def number(path, text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: not a finite number: {text!r}")
    return value


def read_sweep(path):
    """Rows of a run's power_sweep.csv, one a swept power, in the sweep's order."""
    rows = []
    for fields in read_table(path, power_sweep.COLUMNS):
        row = dict(zip(power_sweep.COLUMNS, fields))
        for name in ("pav_dbm", "vout_v", "iout_ua", "efficiency_pct", "s11_db", "drift_mv"):
            row[name] = number(path, row[name])
        if row["settled"] not in ("yes", "no"):
            raise RecordError(f"{path}: settled is {row['settled']!r}, not yes or no")
        row["settled"] = row["settled"] == "yes"
        if row["extrapolated"] not in ("no", "power", "vout", "power and vout"):
            raise RecordError(f"{path}: extrapolated is {row['extrapolated']!r}")
        rows.append(row)
    powers = [row["pav_dbm"] for row in rows]
    if powers != power_sweep.POWERS:
        raise RecordError(f"{path}: the powers are not {power_sweep.POWERS[0]} to "
                          f"{power_sweep.POWERS[-1]} dBm in 1 dB steps")
    return rows


def read_response(path):
    """Rows of a run's clamp_step.csv as numbers, time rising."""
    rows = [[number(path, field) for field in fields]
            for fields in read_table(path, RESPONSE_COLUMNS)]
    if len(rows) < 10:
        raise RecordError(f"{path}: {len(rows)} points of step response")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise RecordError(f"{path}: time does not increase")
    return rows


# collection

def collect(runs, corners=CORNERS):
    """{bench: {corner: record}} of every run under runs; a corner not run has no log."""
    records = {}
    for bench in ("power_sweep", "clamp_step"):
        records[bench] = {}
        for corner in corners:
            log = Path(runs) / f"{bench}.{corner}.txt"
            if not log.exists():
                records[bench][corner] = None
                continue
            record = read_log(log)
            folder = run_folder(runs, bench, corner)
            table = folder / f"{bench}.csv" if folder else None
            if record["failed"]:
                # a failed run keeps the rows it wrote, and its figures are not read
                if table and table.exists():
                    record["rows"] = (read_sweep(table) if bench == "power_sweep"
                                      else read_response(table))
                records[bench][corner] = record
                continue
            if folder is None or not table.exists():
                raise RecordError(f"{log}: the run passed but left no {bench}.csv")
            if bench == "power_sweep":
                record["rows"] = read_sweep(table)
                record["figures"] = read_figures(folder / "command.log", SWEEP_FIGURES)
            else:
                record["rows"] = read_response(table)
                record["figures"] = read_figures(folder / "command.log",
                                                 ("trim_code",) + tuple(CLAMP_COLUMNS))
            records[bench][corner] = record
    return records


def run_line(corner, record):
    if record is None:
        return f"# {corner}: not run"
    line = (f"# {corner}: run started {record['started']} at commit {record['commit']}"
            + (" with uncommitted changes" if record["changes"] else "")
            + f", CPU {record['cpu_s']:.0f} s")
    if record["failed"]:
        line += f", RUN FAILED: {record['reason']}"
        if record.get("rows"):
            line += " (the rows it wrote are kept)"
    return line


def header(title, about):
    return [f"# {title}",
            "# Generated by doc/records.py from the runs of `make records` (benches/records.toml); "
            "do not edit.",
            f"# {MODEL}"] + [f"# {line}" for line in about]


def write(path, comments, columns, rows):
    with open(path, "w", newline="") as stream:
        for line in comments:
            stream.write(line + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def sweep_table(records, path):
    about = [
        f"Available power rises from {power_sweep.POWERS[0]} to {power_sweep.POWERS[-1]:+d} dBm "
        f"in 1 dB steps, from an empty {power_sweep.STORE * 1e9:g} nF store into "
        f"{power_sweep.LOAD_OHM / 1e3:g} kohm, in one transient.",
        f"Each row is the mean over the last {power_sweep.WINDOW * 1e3:g} ms of its step. A step "
        f"is settled when that mean is within {power_sweep.SETTLE_MV:g} mV of the one before "
        "(drift_mv).",
        "iout_ua is the model's current into the load and the IP, and efficiency_pct is "
        "VOUT^2/R over the available power.",
        GRID + " Column extrapolated names the input that lies outside it "
        f"(every row below {min(modelfit.POWERS)} dBm).",
        "Power only rises, from an empty store. The trim switches snap on at a VOUT near 0.7 V, "
        "so a falling sweep can hold a higher VOUT just below that step, which this table does "
        "not show.",
    ]
    comments = header("VOUT against available power on the front-end model", about)
    rows = []
    for corner, record in records.items():
        line = run_line(corner, record)
        if record and not record["failed"]:
            figures = record["figures"]
            line += (f", trim code {figures['trim_code']:.0f}, VOUT at -10 dBm "
                     f"{figures['vout_m10dbm_v']:.3f} V, least power for 1.0 V "
                     f"{figures['least_power_1v0_dbm']:g} dBm, VOUT at +5 dBm "
                     f"{figures['vout_p5dbm_v']:.3f} V")
        comments.append(line)
        for row in (record or {}).get("rows", []):
            rows.append([corner] + power_sweep.formatted(row))
    write(path, comments, ["corner"] + power_sweep.COLUMNS, rows)


def clamp_about(records):
    above = []
    for corner, record in records.items():
        if record and not record["failed"]:
            runs = [f"{clamp_step.RUNS[run]['p_dbm']:+d}" for run in clamp_step.RUNS
                    if record["figures"][f"vout_settled_{run}_v"] > max(modelfit.LEVELS)]
            if runs:
                above.append(f"{corner} ({' and '.join(runs)} dBm)")
    extrapolated = (f" VOUT settles above {max(modelfit.LEVELS)} V at {', '.join(above)}."
                    if above else "")
    return [
        f"+5 dBm arrives on an empty {clamp_step.STORE * 1e9:g} nF store with "
        f"{clamp_step.LOAD_OHM / 1e3:g} kohm (RF up in {clamp_step.RAMP * 1e6:g} us), and "
        "vout_max_v is the highest VOUT before the step.",
        f"Once VOUT has settled within {clamp_step.SETTLE_MV:g} mV, vref steps down "
        f"{clamp_step.STEP_MV} mV through its 10 kohm, at +5 dBm and in a second run at -3 dBm.",
        f"Phase margins are from sacharvest.phase on VOUT averaged in {clamp_step.BIN * 1e6:g} us "
        "bins. A response without overshoot gives only the bound (bound = 1), and a damping of "
        "20 is the top of the fit's range.",
        GRID + extrapolated,
    ]


def clamp_tables(records, summary_path, response_path):
    comments = header("Clamp on the front-end model, 100 nF store", clamp_about(records))
    summary = []
    response = []
    for corner, record in records.items():
        comments.append(run_line(corner, record))
        if record is None:
            summary.append([corner, "not run"] + [""] * (len(CLAMP_COLUMNS) + 1))
            continue
        if record["failed"]:
            summary.append([corner, "failed"] + [""] * (len(CLAMP_COLUMNS) + 1))
        else:
            figures = record["figures"]
            summary.append([corner, "passed", f"{figures['trim_code']:.0f}"]
                           + [f"{figures[name]:.6g}" for name in CLAMP_COLUMNS])
        for row in record.get("rows", []):
            response.append([corner, f"{row[0]:.2f}"] + [f"{value:.5f}" for value in row[1:]])
    write(summary_path, comments, ["corner", "status", "trim_code"] + CLAMP_COLUMNS, summary)

    about = clamp_about(records)[1:] + ["time_us is the time after the step, and each VOUT is "
                                        "the mean over its bin."]
    comments = header("Clamp step responses on the front-end model, 100 nF store", about)
    comments += [run_line(corner, record) for corner, record in records.items()]
    write(response_path, comments, ["corner"] + RESPONSE_COLUMNS, response)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the record runs into doc/records.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "records")
    args = parser.parse_args(argv)

    try:
        records = collect(args.runs)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    sweep_table(records["power_sweep"], args.out / "power_sweep.csv")
    clamp_tables(records["clamp_step"], args.out / "clamp_step_summary.csv",
                 args.out / "clamp_step_response.csv")
    for bench, corners in records.items():
        for corner, record in corners.items():
            print(f"{bench} {run_line(corner, record)[2:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
