import math

import numpy as np
import pytest

from meas.trim import choose_code

TARGET = 2.0e6


class Bank:
    """Trim law C(code) = 0.76 + 0.08 code, so fc(code) = fc3 / C(code)."""

    def __init__(self, fc3):
        self.fc3 = fc3
        self.calls = []

    def corner(self, code):
        return self.fc3 / (0.76 + 0.08 * code)

    def __call__(self, code):
        self.calls.append(code)
        return self.corner(code)


def nearest_by_sweep(bank, target=TARGET):
    return min(range(8), key=lambda code: abs(math.log(bank.corner(code) / target)))


# KNOWN LAW
@pytest.mark.parametrize(
    "fc3",
    [1.4e6, 0.76 * TARGET, 1.6e6, 1.8e6, 1.95e6, TARGET, 2.05e6, 2.2e6, 2.4e6, 2.6e6, 1.32 * TARGET, 3.0e6],
)
def test_law(fc3):
    bank = Bank(fc3)
    code, corners = choose_code(bank)
    assert code == nearest_by_sweep(bank)
    assert len(bank.calls) == len(set(bank.calls)) <= 4
    assert corners == {code: bank.corner(code) for code in bank.calls}


@pytest.mark.parametrize("fc3", np.linspace(1.3e6, 3.0e6, 69))
def test_law_sweep(fc3):
    bank = Bank(fc3)
    assert choose_code(bank)[0] == nearest_by_sweep(bank)


def test_exact_codes():
    for expected in range(8):
        bank = Bank(TARGET * (0.76 + 0.08 * expected))
        assert choose_code(bank)[0] == expected


def test_low_end():
    bank = Bank(1.4e6)
    code, corners = choose_code(bank)
    assert code == 0
    assert sorted(corners) == [0, 1, 2, 4]


def test_high_end():
    bank = Bank(3.0e6)
    code, corners = choose_code(bank)
    assert code == 7
    assert bank.calls == [4, 6, 7]


# NEAREST IN RATIO
MIDPOINT = TARGET / math.sqrt(1.0 * 1.08)  # between codes 3 and 4 at fc3 = 2 MHz
ARITHMETIC_MIDPOINT = (TARGET + TARGET / 1.08) / 2


@pytest.mark.parametrize(
    "target, expected",
    [
        (MIDPOINT * (1 + 1e-4), 3),
        (MIDPOINT * (1 - 1e-4), 4),
        ((MIDPOINT + ARITHMETIC_MIDPOINT) / 2, 3),
    ],
)
def test_nearest_around_midpoint(target, expected):
    assert choose_code(Bank(TARGET), target=target)[0] == expected


def test_five_bits():
    def corner(code):
        return TARGET / (0.52 + 0.03 * code)

    code, corners = choose_code(corner, bits=5)
    assert code == 16
    assert len(corners) <= 6


# BAD CALLBACKS
@pytest.mark.parametrize("corner", [math.nan, 0.0, -2.0e6, math.inf, None, "2e6x"])
def test_bad_corner(corner):
    with pytest.raises(ValueError, match="code 4"):
        choose_code(lambda code: corner)


def test_corner_rising_with_code():
    with pytest.raises(ValueError, match="does not fall"):
        choose_code(lambda code: 2.0e6 * (0.76 + 0.08 * code))


def test_corner_flat_between_codes():
    table = [2.6e6, 2.4e6, 2.1e6, 2.1e6, 1.9e6, 1.8e6, 1.7e6, 1.6e6]
    with pytest.raises(ValueError, match="does not fall"):
        choose_code(table.__getitem__)
