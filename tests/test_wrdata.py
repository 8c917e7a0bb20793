import numpy as np
import pytest

from conftest import write_wrdata
from sacharvest import wrdata
from sacharvest.errors import InputError


def test_interleaved(cases):
    t, columns = wrdata.read(cases / "wrdata_interleaved.txt", ["v", "i"])
    assert t == pytest.approx([0, 10e-12, 25e-12, 40e-12], rel=1e-9, abs=1e-18)
    assert columns["v"] == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert columns["i"] == pytest.approx([-2e-3, -4e-3, -6e-3, -8e-3])


def test_singlescale(cases):
    t, columns = wrdata.read(cases / "wrdata_singlescale.txt", ["v", "i", "w"])
    assert t == pytest.approx([0, 10e-12, 25e-12, 40e-12], rel=1e-9, abs=1e-18)
    assert columns["i"] == pytest.approx([-2e-3, -4e-3, -6e-3, -8e-3])
    assert columns["w"] == pytest.approx([5, 6, 7, 8])


def test_vector_names_line_is_skipped(cases):
    t, columns = wrdata.read(cases / "wrdata_header.txt", ["v", "i"])
    assert len(t) == 3
    assert columns["v"][-1] == pytest.approx(0.3)


def test_default_names(cases):
    _, columns = wrdata.read(cases / "wrdata_interleaved.txt")
    assert list(columns) == ["column0", "column1"]


def test_singlescale_round_trip(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    path = write_wrdata(tmp_path / "run.txt", t, np.sin(t * 1e9), np.cos(t * 1e9), singlescale=True)
    _, columns = wrdata.read(path, ["a", "b"])
    assert columns["b"] == pytest.approx(np.cos(t * 1e9), abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_ragged.txt", "columns"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_backwards.txt", "does not increase"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_files_fail(cases, name, message):
    with pytest.raises(InputError, match=message):
        wrdata.read(cases / name, ["v", "i"])


def test_wrong_vector_count_fails(cases):
    with pytest.raises(InputError, match="holds 2 vectors, expected 3"):
        wrdata.read(cases / "wrdata_interleaved.txt", ["v", "i", "x"])


def test_cli(cli, cases):
    result = cli("sacharvest.wrdata", cases / "wrdata_interleaved.txt", "--names", "v", "i")
    assert result.returncode == 0
    assert "points = 4" in result.stdout
    assert "t_stop = 4e-11" in result.stdout


def test_cli_bad_file(cli, cases):
    result = cli("sacharvest.wrdata", cases / "wrdata_garbled.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "not a number" in result.stderr
