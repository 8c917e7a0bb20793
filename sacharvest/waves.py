"""Large-signal S11 and conversion efficiency from transient waveforms."""

import math
import sys

import numpy as np
import skrf

from . import wrdata
from .cli import Parser, count_argument, number_argument, print_figures, run
from .errors import InputError
from .signals import average_product, fundamentals


class NotPeriodicError(InputError):
    pass


def power_waves(voltage, current, z0=50.0):
    """Incident and reflected waves (a, b) from port voltage and current into the network."""
    root = 2.0 * math.sqrt(z0)
    return (voltage + z0 * current) / root, (voltage - z0 * current) / root


def s11(t, v, i, f0, periods, z0=50.0, tolerance=0.01):
    """Reflection coefficient at f0 over the last `periods` whole periods.

    The same figure over the `periods` before must agree within `tolerance` (for |a|
    and for gamma), otherwise the run has not settled and NotPeriodicError is raised.
    """
    if not (math.isfinite(z0) and z0 > 0):
        raise InputError(f"z0 must be positive, got {z0:g}")
    if not tolerance > 0:
        raise InputError(f"tolerance must be positive, got {tolerance:g}")

    a_last, b_last = power_waves(*fundamentals(t, [v, i], f0, periods), z0)
    a_before, b_before = power_waves(*fundamentals(t, [v, i], f0, periods, skip=periods), z0)
    if abs(a_last) <= 1e-9 * (abs(a_last) + abs(b_last)):
        raise InputError(f"no incident wave at {f0:g} Hz; check the current direction")
    gamma_last, gamma_before = b_last / a_last, b_before / a_before

    # Measure gamma's drift against at least 0.1, so that a good match is not refused
    # for changes far below -20 dB that move S11 by a fraction of a dB.
    drift_a = abs(abs(a_last) - abs(a_before)) / abs(a_last)
    drift_gamma = abs(gamma_last - gamma_before) / max(abs(gamma_last), 0.1)
    if drift_a > tolerance or drift_gamma > tolerance:
        raise NotPeriodicError(
            f"not periodic yet: over the last {2 * periods} periods |a| moved by "
            f"{100 * drift_a:.3g}% and gamma by {100 * drift_gamma:.3g}% "
            f"(tolerance {100 * tolerance:.3g}%)")

    magnitude = abs(gamma_last)
    return {
        "s11_db": 20 * math.log10(magnitude) if magnitude > 0 else -math.inf,
        "gamma_mag": magnitude,
        "gamma_deg": math.degrees(np.angle(gamma_last)),
        "gamma": gamma_last,
    }


def network(gamma, f0, z0=50.0):
    """One-port skrf.Network holding gamma at f0."""
    return skrf.Network(f=[f0], f_unit="Hz", s=np.array([[[complex(gamma)]]]), z0=z0)


def available_power(vs_peak, r_source):
    """Power a source of EMF vs_peak (peak) and resistance r_source gives a matched load."""
    if not (math.isfinite(r_source) and r_source > 0):
        raise InputError(f"source resistance must be positive, got {r_source:g}")
    return vs_peak ** 2 / (8.0 * r_source)


def efficiency(t, v_out, i_out, p_available, periods, f0):
    """Output power over whole periods, and its share of p_available in percent."""
    if not (math.isfinite(p_available) and p_available > 0):
        raise InputError(f"available power must be positive, got {p_available:g}")
    p_out = average_product(t, v_out, i_out, f0, periods)
    return {"efficiency_pct": 100.0 * p_out / p_available, "p_out": p_out,
            "p_available": p_available}


# Command line

def main(argv=None):
    parser = Parser(prog="python3 -m sacharvest.waves",
                    description="Large-signal S11 and efficiency from wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(command):
        command.add_argument("--f0", type=number_argument, required=True,
                             help="drive frequency in Hz")
        command.add_argument("--periods", type=count_argument, required=True,
                             help="whole periods at the end of the run to analyse")
        command.add_argument("--negate-current", action="store_true",
                             help="flip the current, e.g. a source branch current from ngspice")

    reflection = commands.add_parser("s11", help="S11 from port voltage and current")
    reflection.add_argument("file", help="wrdata file with the port voltage and the current "
                                         "from the source into the network")
    common(reflection)
    reflection.add_argument("--z0", type=number_argument, default=50.0)
    reflection.add_argument("--tolerance", type=number_argument, default=0.01,
                            help="allowed relative drift between the last two windows")
    reflection.add_argument("--touchstone", help="also write the result as a .s1p file")

    conversion = commands.add_parser("efficiency", help="RF to DC efficiency")
    conversion.add_argument("file", help="wrdata file with the output voltage and load current")
    common(conversion)
    source = conversion.add_mutually_exclusive_group(required=True)
    source.add_argument("--p-available", type=number_argument, help="available power in W")
    source.add_argument("--vs-peak", type=number_argument, help="source EMF, peak, in V")
    conversion.add_argument("--r-source", type=number_argument, default=50.0,
                            help="source resistance for --vs-peak")

    args = parser.parse_args(argv)
    t, columns = wrdata.read(args.file, ["v", "i"])
    current = -columns["i"] if args.negate_current else columns["i"]

    if args.command == "s11":
        figures = s11(t, columns["v"], current, args.f0, args.periods, args.z0, args.tolerance)
        if args.touchstone:
            try:
                network(figures["gamma"], args.f0, args.z0).write_touchstone(args.touchstone)
            except OSError as error:
                raise InputError(f"cannot write {args.touchstone}: {error}") from None
        del figures["gamma"]
    else:
        if args.p_available is not None:
            p_available = args.p_available
        else:
            p_available = available_power(args.vs_peak, args.r_source)
        figures = efficiency(t, columns["v"], current, p_available, args.periods, args.f0)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, "waves"))
