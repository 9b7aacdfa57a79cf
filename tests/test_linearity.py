import math

import numpy as np
import pytest

from piert.linearity import LinearityError, dnl, worst_dnl

LSB = 1.2 / 256


def ideal(lsb=LSB):
    return [code * lsb for code in range(1, 256)]


def widened(changes, lsb=LSB):
    """Ideal transitions with code k made wider by change LSB, for each (k, change)."""
    levels = np.array(ideal(lsb))
    for code, change in changes:
        levels[code:] += change * lsb  # transition code + 1 and above move
    return list(levels)


def test_ideal_transitions_have_no_dnl():
    assert np.allclose(dnl(ideal(), LSB), 0, atol=1e-9)
    assert worst_dnl(ideal(), LSB)[0] == pytest.approx(0, abs=1e-9)


def test_a_wide_code_is_positive_and_a_narrow_one_negative():
    values = dnl(widened([(50, 0.4), (200, -0.25)]), LSB)
    assert values[50 - 1] == pytest.approx(0.4, abs=1e-9)
    assert values[200 - 1] == pytest.approx(-0.25, abs=1e-9)


@pytest.mark.parametrize("changes, expected", [
    ([(50, 0.4), (200, -0.25)], (0.4, 50)),
    ([(50, 0.25), (200, -0.4)], (-0.4, 200)),
])
def test_worst_in_either_order(changes, expected):
    value, code = worst_dnl(widened(changes), LSB)
    assert value == pytest.approx(expected[0], abs=1e-9)
    assert code == expected[1]


def test_dnl_is_in_lsb_of_the_given_reference():
    # the same half-LSB-wide code at 1 V full scale
    lsb = 1.0 / 256
    value, code = worst_dnl(widened([(127, 0.5)], lsb), lsb)
    assert (value, code) == (pytest.approx(0.5, abs=1e-9), 127)


def test_missing_code_reads_minus_one():
    levels = ideal()
    levels[99] = levels[100]  # transition 100 taken at transition 101's level: code 100 never appears
    assert worst_dnl(levels, LSB) == (pytest.approx(-1.0, abs=1e-9), 100)


@pytest.mark.parametrize("levels", [ideal()[:-1], ideal() + [1.2], [], ideal()[:100] + [math.nan] + ideal()[101:]])
def test_wrong_or_garbled_levels_fail(levels):
    with pytest.raises(LinearityError):
        dnl(levels, LSB)


@pytest.mark.parametrize("lsb", [0.0, -LSB, math.inf, math.nan])
def test_bad_lsb_fails(lsb):
    with pytest.raises(LinearityError):
        dnl(ideal(), lsb)
