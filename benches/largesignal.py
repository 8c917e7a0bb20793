#!/usr/bin/env python3
"""Large-signal input of the rectifier against input power, and the L-network it asks for."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sacharvest import largesignal, match, wrdata  # noqa: E402
F0 = 915e6
PERIODS = 20
SETTLE = 1.5e-6

DECK = """* rectifier large-signal input
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp {temp}
.include {root}/ip/rectifier.spice
.options method=gear
vdrive drive 0 sin(0 {peak} {f0} 0 0 0)
vsense drive rf 0
xrect rf vout 0 rectifier
rload vout 0 100k
.tran 20p {stop} {start}
.control
run
wrdata {out} v(rf) i(vsense)
meas tran vout_avg avg v(vout) from={start_avg} to={stop}
echo "vout = $&vout_avg"
.endc
.end
"""


def run_point(peak, corner, temp, folder):
    out = Path(folder) / f"rf_{peak:.3f}.txt"
    deck = Path(folder) / f"rect_{peak:.3f}.sp"
    stop = SETTLE + PERIODS / F0
    deck.write_text(DECK.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"), corner=corner,
                                temp=temp, root=ROOT, peak=peak, f0=F0, stop=stop,
                                start=SETTLE - PERIODS / F0, start_avg=SETTLE, out=out))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=folder)
    vout = [line.split("=")[1] for line in result.stdout.splitlines()
            if line.startswith("vout =")]
    if result.returncode != 0 or not vout:
        sys.exit(f"largesignal: ngspice failed at {peak} V peak, see {deck}")
    t, columns = wrdata.read(out, ["v", "i"])
    figures = largesignal.parallel_rc(t, columns["v"], columns["i"], F0, PERIODS)
    figures["vout"] = float(vout[0])
    return figures


def at_vout(rows, target):
    """Interpolate the table's figures at the output voltage target."""
    for low, high in zip(rows, rows[1:]):
        if low["vout"] <= target <= high["vout"]:
            share = (target - low["vout"]) / (high["vout"] - low["vout"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise SystemExit(f"largesignal: VOUT {target} V is outside the swept range")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--peaks", default="0.7,0.75,0.8,0.85,0.9,0.95")
    parser.add_argument("--target", type=float, default=1.05)
    parser.add_argument("--output", type=Path)
    args = parser.parse_args()

    rows = []
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        for peak in (float(text) for text in args.peaks.split(",")):
            rows.append(run_point(peak, args.corner, args.temp, folder))

    lines = [f"# rectifier alone into 100 kohm, {args.corner} at {args.temp:g} C, "
             f"written by benches/largesignal.py",
             f"{'p_in_dbm':>9}{'p_in_uw':>9}{'v_peak':>8}{'r_kohm':>8}{'c_ff':>7}{'vout':>7}"]
    for row in rows:
        lines.append(f"{10 * math.log10(row['p_in'] / 1e-3):9.2f}{row['p_in'] * 1e6:9.2f}"
                     f"{row['v_peak']:8.3f}{row['r_parallel'] / 1e3:8.3f}"
                     f"{row['c_parallel'] * 1e15:7.1f}{row['vout']:7.3f}")

    point = at_vout(rows, args.target)
    network = match.l_network(50.0, match.parallel_load(point["r_parallel"], point["c_parallel"], F0),
                              F0, "lowpass", 50.0)
    lossless = match.l_network(50.0, match.parallel_load(point["r_parallel"], point["c_parallel"], F0),
                               F0, "lowpass")
    lines += ["",
              f"# at VOUT {args.target} V: {point['p_in'] * 1e6:.2f} uW, "
              f"{point['r_parallel'] / 1e3:.3f} kohm parallel {point['c_parallel'] * 1e15:.1f} fF",
              f"# loss-aware L-network, inductor Q 50: L1 {network['l_series'] * 1e9:.2f} nH, "
              f"shunt total {network['c_shunt_total'] * 1e15:.1f} fF, "
              f"added {network['c_shunt_added'] * 1e15:.1f} fF, loss {network['loss_db']:.2f} dB",
              f"# lossless: L1 {lossless['l_series'] * 1e9:.2f} nH, "
              f"added {lossless['c_shunt_added'] * 1e15:.1f} fF"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.output:
        args.output.write_text(text)


if __name__ == "__main__":
    main()
