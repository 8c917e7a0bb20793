"""Command-line helpers shared by the tools."""

import argparse
import math
import re
import sys

from .errors import InputError

_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def parse_number(text, allow_infinite=False):
    """Parse a real number, with an optional SPICE scale suffix (5.5k, 915meg)."""
    text = text.strip()
    if allow_infinite and text.lower() in ("inf", "infinity", "+inf"):
        return math.inf
    match = _NUMBER.fullmatch(text)
    if not match:
        raise InputError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIXES[match.group(2).lower()]
    return value


def parse_complex(text):
    """Parse an impedance such as 40-20j, 200 or 5.5k."""
    try:
        return complex(parse_number(text))
    except InputError:
        pass
    try:
        value = complex(text.strip().replace(" ", ""))
    except ValueError:
        raise InputError(f"not a number: {text!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise InputError(f"not a finite number: {text!r}")
    return value


def number_argument(text):
    try:
        return parse_number(text)
    except InputError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def q_argument(text):
    try:
        return parse_number(text, allow_infinite=True)
    except InputError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def complex_argument(text):
    try:
        return parse_complex(text)
    except InputError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def count_argument(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text!r}")
    return value


class Parser(argparse.ArgumentParser):
    """Argument parser whose usage errors are one line on stderr."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def print_figures(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures.items():
        if isinstance(value, bool):
            value = int(value)
        if isinstance(value, int):
            print(f"{name} = {value}", file=stream)
        else:
            print(f"{name} = {float(value):.7g}", file=stream)


def run(main, name, argv=None):
    """Run a tool's main, turning bad input into a one-line message and exit status 1."""
    try:
        return main(argv)
    except InputError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
