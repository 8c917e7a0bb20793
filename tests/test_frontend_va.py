import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from test_frontend import KNOWN
from sacharvest import frontend

sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import modelfit  # noqa: E402
import rfbench  # noqa: E402

AGREEMENT = 0.005

# read-out name in the deck, key of frontend.solve and the read-out's unit
READOUTS = [("iout", "iout", 1.0), ("peak_v", "peak", 1.0), ("rp_kohm", "rp", 1e-3),
            ("cp_ff", "cp", 1e15), ("s11_db", "s11_db", 1.0)]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """Folder holding the module compiled from model/frontend.va and a one-thread .spiceinit."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    folder = tmp_path_factory.mktemp("frontend_va")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "frontend.va"), "-o",
                             str(folder / "frontend.osdi")], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"openvaf failed:\n{result.stdout}{result.stderr}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def run_model(folder, parameters, p_dbm, level, temp):
    name = f"model_{p_dbm:+d}dbm_{round(level * 1000):04d}mv_{temp:+d}c"
    log = rfbench.simulate(folder, name, model.model_deck(parameters, p_dbm, level, temp))
    values = rfbench.measures(log)
    return {key: rfbench.need(values, f"model_{key}", name) for key, _, _ in READOUTS}


def disagreement(compiled_point, equations):
    return {key: abs(compiled_point[key] / (equations[solved] * scale) - 1)
            for key, solved, scale in READOUTS}


@pytest.mark.parametrize("temp", [-40, 27])
def test_compiled_model_matches_its_equations(compiled, monkeypatch, temp):
    monkeypatch.setattr(modelfit, "OSDI", compiled / "frontend.osdi")

    # check point, both ends of the grid and just above the switches' snap
    for p_dbm, level in ((-10, 1.0), (-13, 0.3), (5, 1.7), (-7, 0.725)):
        point = run_model(compiled, KNOWN, p_dbm, level, temp)
        equations = frontend.solve(KNOWN, p_dbm, level, temp)
        errors = disagreement(point, equations)
        assert max(errors.values()) < AGREEMENT, (p_dbm, level, errors)


def test_compiled_model_at_large_switch_overdrive(compiled, monkeypatch):
    monkeypatch.setattr(modelfit, "OSDI", compiled / "frontend.osdi")

    # a weak switch with vgate at 0 V, so that its conductance still counts at 1.5 V overdrive
    weak = dict(KNOWN, vgate=0.0, rvolt=1000.0)
    point = run_model(compiled, weak, -10, 1.5, 27)
    errors = disagreement(point, frontend.solve(weak, -10, 1.5, 27))
    assert max(errors.values()) < AGREEMENT, errors
