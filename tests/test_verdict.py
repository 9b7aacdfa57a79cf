import pytest

from piert import verdict
from piert.linearity import LinearityError

VREF = 1.2
LSB = VREF / 256


def ideal(offset_lsb=0.0):
    return [(code + offset_lsb) * LSB for code in range(1, 256)]


def test_ideal_levels_pass_with_zero_errors():
    result = verdict.direct(ideal(), VREF)
    assert max(map(abs, result.inl)) == pytest.approx(0, abs=1e-9)
    assert max(map(abs, result.dnl)) == pytest.approx(0, abs=1e-9)
    assert result.passed


def test_offset_moves_every_inl_and_no_dnl():
    result = verdict.direct(ideal(0.3), VREF)
    assert result.inl_worst[1] == pytest.approx(0.3)
    assert max(map(abs, result.dnl)) == pytest.approx(0, abs=1e-9)
    assert result.passed
    late = verdict.direct(ideal(0.6), VREF)
    assert late.inl_worst[1] == pytest.approx(0.6)
    assert not late.passed
    early = verdict.direct(ideal(-0.6), VREF)
    assert early.inl_worst[1] == pytest.approx(-0.6)
    assert not early.passed


def test_wide_code_gives_dnl_on_that_code():
    # code 127 is 0.8 LSB wide too many: T(128) onwards 0.8 LSB late, split about the middle
    levels = [level - 0.4 * LSB if code < 128 else level + 0.4 * LSB for code, level in enumerate(ideal(), start=1)]
    result = verdict.direct(levels, VREF)
    assert result.dnl_worst == (127, pytest.approx(0.8))
    assert result.inl_worst[1] == pytest.approx(0.4) or result.inl_worst[1] == pytest.approx(-0.4)
    assert not result.passed


def test_narrow_code_gives_negative_dnl():
    levels = ideal()
    levels[64] -= 0.3 * LSB  # T(65) early: code 64 narrow, code 65 wide
    result = verdict.direct(levels, VREF)
    assert result.dnl[63] == pytest.approx(-0.3)
    assert result.dnl[64] == pytest.approx(0.3)
    assert result.passed


def test_worst_picked_in_either_order():
    levels = ideal()
    levels[9] += 0.2 * LSB
    levels[199] -= 0.45 * LSB
    assert verdict.direct(levels, VREF).inl_worst == (200, pytest.approx(-0.45))
    levels = ideal()
    levels[9] -= 0.45 * LSB
    levels[199] += 0.2 * LSB
    assert verdict.direct(levels, VREF).inl_worst == (10, pytest.approx(-0.45))


def test_missing_code_fails_on_dnl():
    levels = ideal()
    levels[99] = levels[100]  # code 100 never appears and takes code 101's level
    result = verdict.direct(levels, VREF)
    assert result.dnl[99] == pytest.approx(-1)
    assert not result.passed


def test_first_and_last_codes_must_appear():
    assert not verdict.direct(ideal(-1.2), VREF).first_code
    assert verdict.direct(ideal(-0.2), VREF).first_code
    assert not verdict.direct(ideal(1.1), VREF).last_code
    assert verdict.direct(ideal(0.4), VREF).last_code


def test_wrong_count_or_reference_fails():
    with pytest.raises(LinearityError):
        verdict.direct(ideal()[:200], VREF)
    with pytest.raises(LinearityError):
        verdict.direct(ideal(), 0.0)


def test_level_not_a_number_fails():
    levels = ideal()
    levels[17] = float("nan")
    with pytest.raises(LinearityError):
        verdict.direct(levels, VREF)
