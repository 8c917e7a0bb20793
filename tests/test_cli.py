import pytest

from sacharvest.cli import parse_complex, parse_number
from sacharvest.errors import InputError


@pytest.mark.parametrize("text, value", [("5.5k", 5500.0), ("915meg", 915e6), ("1e-12", 1e-12),
                                         ("0.1p", 0.1e-12), ("-3", -3.0)])
def test_numbers(text, value):
    assert parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["5k5x", "5k5", "", "nan", "inf", "1e", "--1"])
def test_garbled_numbers_fail(text):
    with pytest.raises(InputError):
        parse_number(text)


def test_complex_numbers():
    assert parse_complex("40-20j") == 40 - 20j
    assert parse_complex("5.5k") == 5500
    with pytest.raises(InputError):
        parse_complex("40-20x")
