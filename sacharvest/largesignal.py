"""Large-signal input of the rectifier as a parallel R and C, from a transient run."""

import math
import sys

import numpy as np

from . import wrdata
from .cli import Parser, count_argument, number_argument, parse_number, print_figures, run
from .errors import InputError
from .signals import check_record, phasor, resample


def parallel_rc(t, v, i, f0, periods):
    """Input R and C from the fundamentals of v and of i, the current into the network."""
    t, (v, i) = check_record(t, v, i)
    grid, (v_grid, i_grid) = resample(t, [v, i], f0, periods)
    voltage, current = phasor(grid, v_grid, f0), phasor(grid, i_grid, f0)
    if abs(voltage) <= 1e-6 * np.max(np.abs(v_grid)):
        raise InputError(f"the voltage has no component at {f0:g} Hz")

    admittance = current / voltage
    return {
        "r_parallel": 1.0 / admittance.real if admittance.real != 0 else math.inf,
        "c_parallel": admittance.imag / (2 * math.pi * f0),
        "v_peak": abs(voltage),
        "p_in": float(np.mean(v_grid * i_grid)),
    }


def read_input(path, negate_current=False):
    t, columns = wrdata.read(path, ["v", "i"])
    current = -columns["i"] if negate_current else columns["i"]
    return t, columns["v"], current


def table(rows, stream=None):
    """Write (power in dBm, parallel_rc figures) rows as a text table."""
    stream = stream or sys.stdout
    names = ("r_parallel", "c_parallel", "v_peak", "p_in")
    print(f"{'p_dbm':>8}" + "".join(f"{name:>14}" for name in names), file=stream)
    for p_dbm, figures in rows:
        print(f"{p_dbm:8.2f}" + "".join(f"{figures[name]:14.6g}" for name in names), file=stream)


# Command line

def _common(parser):
    parser.add_argument("--f0", type=number_argument, required=True, help="drive frequency in Hz")
    parser.add_argument("--periods", type=count_argument, required=True,
                        help="whole periods at the end of the run to analyse")
    parser.add_argument("--negate-current", action="store_true",
                        help="flip the current, e.g. a source branch current from ngspice")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["table"]:
        return table_main(argv[1:])

    parser = Parser(prog="python3 -m sacharvest.largesignal",
                    description="Rectifier input as a parallel R and C from a transient run. "
                                "Use 'table' as the first argument to tabulate several runs.")
    parser.add_argument("file", help="wrdata file with v(rf) and the input current")
    _common(parser)
    args = parser.parse_args(argv)

    t, v, i = read_input(args.file, args.negate_current)
    print_figures(parallel_rc(t, v, i, args.f0, args.periods))
    return 0


def table_main(argv):
    parser = Parser(prog="python3 -m sacharvest.largesignal table",
                    description="Tabulate the rectifier input over several drive levels.")
    parser.add_argument("--run", nargs=2, action="append", required=True,
                        metavar=("DBM", "FILE"), help="drive power in dBm and its wrdata file")
    parser.add_argument("--output", help="write the table here instead of standard output")
    _common(parser)
    args = parser.parse_args(argv)

    rows = []
    for level, path in args.run:
        p_dbm = parse_number(level)
        t, v, i = read_input(path, args.negate_current)
        rows.append((p_dbm, parallel_rc(t, v, i, args.f0, args.periods)))

    if args.output:
        with open(args.output, "w") as stream:
            table(rows, stream)
    else:
        table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, "largesignal"))
