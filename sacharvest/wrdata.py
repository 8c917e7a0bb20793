"""Reader for ngspice wrdata files, and the command-line plumbing shared by the tools."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


class InputError(ValueError):
    pass


def read(path, names=None):
    """Return (time, {name: column}) from an ngspice wrdata file.

    Both layouts are accepted: the default one with a time column before every
    vector, and the one written with wr_singlescale. A first line made only of
    names (wr_vecnames) is skipped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if tokens:
            rows.append((number, tokens))
    if not rows:
        raise InputError(f"{path}: file is empty")

    if len(rows) > 1 and not any(_is_number(token) for token in rows[0][1]):
        header = rows.pop(0)
        if len(header[1]) != len(rows[0][1]):
            raise InputError(f"{path}:{header[0]}: header has {len(header[1])} names "
                             f"for {len(rows[0][1])} columns")

    width = len(rows[0][1])
    for number, tokens in rows:
        if len(tokens) != width:
            raise InputError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
    if width < 2:
        raise InputError(f"{path}: needs a time column and at least one vector")

    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        for number, tokens in rows:
            for token in tokens:
                if not _is_number(token):
                    raise InputError(f"{path}:{number}: not a number: {token!r}") from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        raise InputError(f"{path}:{rows[row][0]}: NaN or infinite value")

    time = data[:, 0]
    interleaved = width % 2 == 0 and all(
        np.array_equal(data[:, column], time) for column in range(2, width, 2))
    vectors = data[:, 1::2] if interleaved else data[:, 1:]

    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise InputError(f"{path}:{rows[row][0]}: time does not increase")

    if names is None:
        names = [f"column{index}" for index in range(vectors.shape[1])]
    names = list(names)
    if len(names) != vectors.shape[1]:
        raise InputError(f"{path}: holds {vectors.shape[1]} vectors, expected {len(names)} "
                         f"({', '.join(names)})")
    return time, {name: vectors[:, index] for index, name in enumerate(names)}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# Command-line plumbing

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


def main(argv=None):
    parser = Parser(prog="python3 -m sacharvest.wrdata",
                    description="Summarise an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--names", nargs="+", help="vector names in file order")
    args = parser.parse_args(argv)

    time, columns = read(args.file, args.names)
    print_figures({"points": len(time), "vectors": len(columns),
                   "t_start": time[0], "t_stop": time[-1]})
    return 0


if __name__ == "__main__":
    sys.exit(run(main, "wrdata"))
