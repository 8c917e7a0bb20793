"""Reader for ngspice wrdata files."""

import sys
from pathlib import Path

import numpy as np

from .cli import Parser, print_figures, run
from .errors import InputError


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
