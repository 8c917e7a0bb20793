"""Loss-aware L, T and Pi matching networks."""

import math
import sys

import numpy as np
from scipy import optimize

from .cli import Parser, complex_argument, number_argument, print_figures, q_argument, run
from .errors import InputError

FORMS = ("lowpass", "highpass")


def arm_impedance(x, q_inductor=math.inf):
    """Impedance of a reactive arm. An inductive arm carries R = X/Q in series."""
    if x > 0 and math.isfinite(q_inductor):
        return complex(x / q_inductor, x)
    return complex(0.0, x)


def arm_admittance(b, q_inductor=math.inf):
    """Admittance of a shunt arm given by its lossless susceptance."""
    if b < 0:
        return 1.0 / arm_impedance(-1.0 / b, q_inductor)
    return complex(0.0, b)


def _walk(ladder, z_load):
    """Voltage and current at the input of a ladder carrying 1 A into the load."""
    voltage, current = complex(z_load), complex(1.0)
    for kind, value in reversed(ladder):
        if kind == "series":
            voltage += value * current
        else:
            current += value * voltage
    return voltage, current


def input_impedance(ladder, z_load):
    """Input impedance of a ladder of ("series", Z) and ("shunt", Y) arms, source side first."""
    voltage, current = _walk(ladder, z_load)
    return voltage / current


def delivered_fraction(ladder, z_load):
    """Share of the power entering the ladder that reaches the load."""
    voltage, current = _walk(ladder, z_load)
    return complex(z_load).real / (voltage * current.conjugate()).real


def loss_db(ladder, z_load):
    """Power lost in the arms' resistance, in dB of the power entering the ladder."""
    return max(0.0, -10.0 * math.log10(delivered_fraction(ladder, z_load)))


def _solve(build, seed, scale, z_load, target, what):
    """Adjust the unknowns of build() from their lossless seed until Zin equals target."""
    seed = np.asarray(seed, dtype=float)
    scale = np.asarray(scale, dtype=float)

    def residual(step):
        error = input_impedance(build(*(seed + scale * step)), z_load) - target
        return [error.real / abs(target), error.imag / abs(target)]

    # Judge by the residual alone, because hybr reports failure when it cannot improve
    # on an answer that is already exact.
    solution = optimize.root(residual, np.zeros(len(seed)), method="hybr",
                             options={"xtol": 1e-12})
    values = seed + scale * solution.x
    if max(abs(r) for r in residual(solution.x)) > 1e-9:
        raise InputError(f"no lossy {what} reaches the match; the inductor Q is too low")
    if any(value * start < 0 for value, start in zip(values, seed)):
        raise InputError(f"the lossy {what} needs an arm of the other kind; "
                         f"the inductor Q is too low")
    return [float(value) for value in values]


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise InputError(f"{name} must be a positive finite number, got {value:g}")


def _check_common(f, form, q_inductor):
    _positive("frequency", f)
    if form not in FORMS:
        raise InputError(f"form must be one of {', '.join(FORMS)}, got {form!r}")
    if not q_inductor > 0:
        raise InputError(f"inductor Q must be positive, got {q_inductor:g}")


def _component(figures, arm, x, omega, q_inductor):
    """Add the part value (and loss resistance of an inductor) for one arm."""
    if x > 0:
        figures[f"l_{arm}"] = x / omega
        figures[f"r_{arm}"] = x / q_inductor if math.isfinite(q_inductor) else 0.0
    elif x < 0:
        figures[f"c_{arm}"] = -1.0 / (omega * x)
    elif x == 0:
        figures[f"l_{arm}"] = 0.0


def parallel_load(r, c, f):
    """Series impedance of R in parallel with C at f."""
    _positive("load resistance", r)
    if not (math.isfinite(c) and c >= 0):
        raise InputError(f"load capacitance must be zero or positive, got {c:g}")
    return 1.0 / complex(1.0 / r, 2 * math.pi * f * c)


# L network

def l_network(r_source, z_load, f, form="lowpass", q_inductor=math.inf):
    """Upward L match from a resistive source to z_load.

    Low-pass: series L from the source, shunt C across the load.
    High-pass: series C from the source, shunt L across the load.
    """
    _check_common(f, form, q_inductor)
    _positive("source resistance", r_source)
    z_load = complex(z_load)
    if not z_load.real > 0:
        raise InputError(f"load resistance must be positive, got {z_load.real:g}")

    omega = 2 * math.pi * f
    y_load = 1.0 / z_load
    r_parallel = 1.0 / y_load.real
    c_parallel = y_load.imag / omega
    if r_parallel <= r_source:
        raise InputError(f"the load's parallel resistance ({r_parallel:g} ohm) must exceed the "
                         f"source resistance ({r_source:g} ohm) for an upward L network")
    q = math.sqrt(r_parallel / r_source - 1)
    figures = {"q": q}

    if form == "lowpass":
        # the load's own capacitance is part of the shunt arm, so solve for the total
        def build(x_series, b_shunt):
            return [("series", arm_impedance(x_series, q_inductor)), ("shunt", complex(0, b_shunt))]

        x_series, b_shunt = q * r_source, q / r_parallel
        if math.isfinite(q_inductor):
            x_series, b_shunt = _solve(build, [x_series, b_shunt], [r_source, 1 / r_parallel],
                                       r_parallel, r_source, "L network")
        if x_series <= 0 or b_shunt <= 0:
            raise InputError("the lossy low-pass solution has no positive L and C")
        c_total = b_shunt / omega
        if c_total < c_parallel:
            raise InputError(f"the load's own capacitance ({c_parallel:g} F) exceeds the "
                             f"{c_total:g} F shunt capacitance the match needs; "
                             f"use the high-pass form")
        figures["x_series"] = x_series
        _component(figures, "series", x_series, omega, q_inductor)
        figures["r_inductor"] = figures.pop("r_series")
        figures["c_shunt_total"] = c_total
        figures["c_shunt_added"] = c_total - c_parallel
        figures["loss_db"] = loss_db(build(x_series, b_shunt), r_parallel)
        return figures

    def build(x_shunt, x_series):
        return [("series", complex(0, x_series)),
                ("shunt", 1.0 / arm_impedance(x_shunt, q_inductor))]

    b_inductor = -q / r_parallel - omega * c_parallel
    if b_inductor >= 0:
        raise InputError("the load is too inductive for a shunt inductor; use the low-pass form")
    x_shunt, x_series = -1.0 / b_inductor, -q * r_source
    if math.isfinite(q_inductor):
        x_shunt, x_series = _solve(build, [x_shunt, x_series], [r_parallel, r_source],
                                   z_load, r_source, "L network")
    if x_shunt <= 0 or x_series >= 0:
        raise InputError("the lossy high-pass solution has no positive L and C")
    figures["x_shunt"] = x_shunt
    _component(figures, "shunt", x_shunt, omega, q_inductor)
    figures["r_inductor"] = figures.pop("r_shunt")
    figures["x_series"] = x_series
    _component(figures, "series", x_series, omega, q_inductor)
    figures["loss_db"] = loss_db(build(x_shunt, x_series), z_load)
    return figures


# T and Pi networks

def t_network(z_source, z_load, q1, f, form="lowpass", q_inductor=math.inf):
    """T match: series arm, shunt arm, series arm, with a virtual resistance above both ends.

    Q1 is the source-side section's Q. The end reactances are absorbed into the series arms.
    With a lossy inductor the shunt arm keeps its lossless value and both series arms are
    solved again.
    """
    _check_common(f, form, q_inductor)
    z_source, z_load = complex(z_source), complex(z_load)
    _positive("source resistance", z_source.real)
    _positive("load resistance", z_load.real)
    _positive("Q1", q1)

    r_source, r_load = z_source.real, z_load.real
    r_virtual = r_source * (1 + q1 ** 2)
    if r_virtual <= r_load:
        raise InputError(f"Q1 = {q1:g} is too small to reach the {r_load:g} ohm load; "
                         f"it must exceed {math.sqrt(r_load / r_source - 1):.4g}")
    q2 = math.sqrt(r_virtual / r_load - 1)

    sign = 1 if form == "lowpass" else -1
    x_series1 = sign * q1 * r_source - z_source.imag
    x_series2 = sign * q2 * r_load - z_load.imag
    x_shunt = -sign * r_virtual / (q1 + q2)

    def build(x1, x2):
        return [("series", arm_impedance(x1, q_inductor)),
                ("shunt", 1.0 / arm_impedance(x_shunt, q_inductor)),
                ("series", arm_impedance(x2, q_inductor))]

    if math.isfinite(q_inductor):
        x_series1, x_series2 = _solve(build, [x_series1, x_series2], [r_source, r_load],
                                      z_load, z_source.conjugate(), "T network")

    omega = 2 * math.pi * f
    figures = {"q1": q1, "q2": q2, "r_virtual": r_virtual,
               "x_series1": x_series1, "x_shunt": x_shunt, "x_series2": x_series2}
    for arm, x in (("series1", x_series1), ("shunt", x_shunt), ("series2", x_series2)):
        _component(figures, arm, x, omega, q_inductor)
    figures["loss_db"] = loss_db(build(x_series1, x_series2), z_load)
    return figures


def pi_network(z_source, z_load, q1, f, form="lowpass", q_inductor=math.inf):
    """Pi match: shunt arm, series arm, shunt arm, with a virtual resistance below both ends.

    Both ends are taken in parallel form and Q1 is the source-side section's Q. The end
    susceptances are absorbed into the shunt arms. With a lossy inductor the series arm
    keeps its lossless value and both shunt arms are solved again.
    """
    _check_common(f, form, q_inductor)
    z_source, z_load = complex(z_source), complex(z_load)
    _positive("source resistance", z_source.real)
    _positive("load resistance", z_load.real)
    _positive("Q1", q1)

    y_source, y_load = 1.0 / z_source, 1.0 / z_load
    r_source, r_load = 1.0 / y_source.real, 1.0 / y_load.real
    r_virtual = r_source / (1 + q1 ** 2)
    if r_virtual >= r_load:
        raise InputError(f"Q1 = {q1:g} is too small to get below the {r_load:g} ohm load "
                         f"(parallel form); it must exceed {math.sqrt(r_source / r_load - 1):.4g}")
    q2 = math.sqrt(r_load / r_virtual - 1)

    sign = 1 if form == "lowpass" else -1
    b_shunt1 = sign * q1 / r_source - y_source.imag
    b_shunt2 = sign * q2 / r_load - y_load.imag
    x_series = sign * r_virtual * (q1 + q2)

    def build(b1, b2):
        return [("shunt", arm_admittance(b1, q_inductor)),
                ("series", arm_impedance(x_series, q_inductor)),
                ("shunt", arm_admittance(b2, q_inductor))]

    if math.isfinite(q_inductor):
        b_shunt1, b_shunt2 = _solve(build, [b_shunt1, b_shunt2], [1 / r_source, 1 / r_load],
                                    z_load, z_source.conjugate(), "Pi network")

    def reactance(b):
        return -1.0 / b if b != 0 else math.inf

    omega = 2 * math.pi * f
    x_shunt1, x_shunt2 = reactance(b_shunt1), reactance(b_shunt2)
    figures = {"q1": q1, "q2": q2, "r_virtual": r_virtual,
               "x_shunt1": x_shunt1, "x_series": x_series, "x_shunt2": x_shunt2}
    for arm, x in (("shunt1", x_shunt1), ("series", x_series), ("shunt2", x_shunt2)):
        if math.isfinite(x):
            _component(figures, arm, x, omega, q_inductor)
    figures["loss_db"] = loss_db(build(b_shunt1, b_shunt2), z_load)
    return figures


# Command line

def main(argv=None):
    parser = Parser(prog="python3 -m sacharvest.match",
                    description="Synthesise L, T and Pi matching networks.")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(command):
        command.add_argument("--f", type=number_argument, required=True, help="frequency in Hz")
        command.add_argument("--form", choices=FORMS, default="lowpass")
        command.add_argument("--q-inductor", type=q_argument, default=math.inf,
                             help="unloaded Q of every inductor (default lossless)")

    l_command = commands.add_parser("l", help="upward L network from a resistive source")
    l_command.add_argument("--source", type=number_argument, default=50.0,
                           help="source resistance in ohm")
    load = l_command.add_mutually_exclusive_group(required=True)
    load.add_argument("--load-r", type=number_argument, help="load parallel resistance in ohm")
    load.add_argument("--load", type=complex_argument, help="load series impedance, e.g. 40-20j")
    l_command.add_argument("--load-c", type=number_argument,
                           help="load parallel capacitance in F, with --load-r")
    common(l_command)

    for name, text in (("t", "T network"), ("pi", "Pi network")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--source", type=complex_argument, default=50 + 0j,
                             help="source impedance in ohm, e.g. 40-20j")
        command.add_argument("--load", type=complex_argument, required=True,
                             help="load impedance in ohm")
        command.add_argument("--q1", type=number_argument, required=True,
                             help="Q of the source-side section")
        common(command)

    args = parser.parse_args(argv)

    if args.command == "l":
        if args.load is not None:
            if args.load_c is not None:
                raise InputError("--load-c goes with --load-r, not with --load")
            z_load = args.load
        else:
            z_load = parallel_load(args.load_r, args.load_c or 0.0, args.f)
        figures = l_network(args.source, z_load, args.f, args.form, args.q_inductor)
    else:
        synthesis = t_network if args.command == "t" else pi_network
        figures = synthesis(args.source, args.load, args.q1, args.f, args.form, args.q_inductor)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, "match"))
