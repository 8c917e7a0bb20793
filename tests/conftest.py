import os
import subprocess
import sys
from pathlib import Path

# Keep BLAS to one thread, here and in the command-line runs, because the test
# machines share their cores with simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def write_wrdata(path, t, *vectors, singlescale=False):
    """Write vectors the way ngspice wrdata does, a time column before each unless singlescale."""
    columns = [t] if singlescale else []
    for vector in vectors:
        columns += [vector] if singlescale else [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .9e")
    return path


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def cli():
    """Run python3 -m MODULE ARGS and return the completed process."""
    def run(module, *args):
        env = dict(os.environ, PYTHONPATH=str(ROOT), OPENBLAS_NUM_THREADS="1")
        return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)
    return run


def figures(stdout):
    """Parse name = value lines."""
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values
