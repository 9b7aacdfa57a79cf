import pytest

from piert import trim

BINARY = [0.8, 1.6, 3.2, 6.4, 12.8]


def test_binary_bank_has_equal_steps():
    assert trim.steps(BINARY) == pytest.approx([0.8] * 31)
    assert trim.step_max(BINARY) == pytest.approx(0.8)


def test_short_msb_gives_a_large_step_at_mid_code():
    # w4 one LSB group short: the step from 15 to 16 is zero, and a wide MSB doubles it
    assert trim.steps([0.8, 1.6, 3.2, 6.4, 12.0])[15] == pytest.approx(0.0)
    assert trim.step_max([0.8, 1.6, 3.2, 6.4, 13.6]) == pytest.approx(1.6)


def test_worst_step_found_at_either_end():
    low_heavy = [1.5, 1.6, 3.2, 6.4, 12.8]
    high_heavy = [0.8, 1.6, 3.2, 6.4, 14.1]
    assert trim.step_max(low_heavy) == pytest.approx(1.5)
    assert trim.step_max(high_heavy) == pytest.approx(14.1 - 12.0)


def test_ideal_code_known_answer_and_sign():
    # a higher code raises the offset by 0.8 mV a step
    assert trim.ideal_code(2.4, BINARY) == pytest.approx(13.0)
    assert trim.ideal_code(-2.4, BINARY) == pytest.approx(19.0)
    assert trim.ideal_code(2.0, [-w for w in BINARY]) == pytest.approx(18.5)


def test_ideal_code_outside_the_range_is_extended():
    assert trim.ideal_code(16.0, BINARY) == pytest.approx(-4.0)
    assert trim.ideal_code(-16.0, BINARY) == pytest.approx(36.0)


def test_dead_bank_fails():
    with pytest.raises(ValueError):
        trim.ideal_code(1.0, [0.0] * 5)


def top_levels(weights_mv, gain, base=1.48):
    """Top-plate levels along TOGGLES for a bank whose bits shift the trip by weights_mv."""
    levels = []
    for code in trim.TOGGLES:
        shift = sum(weights_mv[bit] for bit in range(5) if (code >> bit) & 1)
        levels.append(base + shift * 1e-3 * gain)
    return levels


def test_bank_weights_known_answer():
    weights = [0.8, 1.7, 3.1, 6.5, 12.6]
    levels = top_levels(weights, 0.965)
    assert trim.bank_weights(levels, -0.6 * 0.965, 0.6) == pytest.approx(weights)


def test_bank_weights_follow_the_gain_and_sign():
    weights = [0.8, 1.6, 3.2, 6.4, 12.8]
    # a bank that lifts the top plate raises the trip point, and the gain divides out
    assert trim.bank_weights(top_levels(weights, 0.7), -0.6 * 0.7, 0.6) == pytest.approx(weights)
    flipped = [-weight for weight in weights]
    assert trim.bank_weights(top_levels(flipped, 0.9), -0.6 * 0.9, 0.6) == pytest.approx(flipped)
    # a gain read twice too large halves every weight
    assert trim.bank_weights(top_levels(weights, 0.45), -0.6 * 0.9, 0.6)[0] == pytest.approx(0.4)


def test_bank_weights_reject_bad_input():
    levels = top_levels([0.8, 1.6, 3.2, 6.4, 12.8], 0.965)
    with pytest.raises(ValueError):
        trim.bank_weights(levels[:-1], -0.58, 0.6)
    with pytest.raises(ValueError):
        trim.bank_weights(levels, 0.58, 0.6)


def test_drift_is_the_worst_absolute_change():
    assert trim.drift(-0.5, [-0.9, -0.3]) == pytest.approx(0.4)
    assert trim.drift(-0.5, [-0.3, -0.9]) == pytest.approx(0.4)
    assert trim.drift(1.0, [1.7, 0.5]) == pytest.approx(0.7)
    assert trim.drift(1.0, [0.5, 1.7]) == pytest.approx(0.7)


def test_drift_needs_offsets():
    with pytest.raises(ValueError):
        trim.drift(0.0, [])


def test_spread_of_trip_points():
    assert trim.spread([0.2, -0.1, 0.4]) == pytest.approx(0.5)
    assert trim.spread([0.4, -0.1, 0.2]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        trim.spread([])
