import pytest

from piert import gain_trim

UP = 8.5e-4    # one top-plate unit against the array
DOWN = 9.0e-4  # one held-plate unit, scaled by the plates' loads


def binary(unit, heavy=None):
    """Five binary groups of unit, with heavy = (group, units) in place of one of them."""
    values = [unit * 2**group for group in range(5)]
    if heavy:
        values[heavy[0]] = unit * heavy[1]
    return values


# KNOWN ANSWERS

@pytest.mark.parametrize("code, selected", [(32, (0, 0)), (33, (1, 0)), (47, (15, 0)), (63, (31, 0)),
                                            (31, (0, 1)), (16, (0, 16)), (1, (0, 31)), (0, (0, 31))])
def test_selection_of_a_code(code, selected):
    assert gain_trim.selection(code) == selected


@pytest.mark.parametrize("code", [-1, 64])
def test_code_outside_six_bits_fails(code):
    with pytest.raises(ValueError):
        gain_trim.selection(code)


def test_gain_rises_with_the_code():
    up, down = binary(UP), binary(-DOWN)
    assert gain_trim.relative_gain(32, up, down) == 0
    assert gain_trim.relative_gain(33, up, down) == pytest.approx(UP)
    assert gain_trim.relative_gain(63, up, down) == pytest.approx(31 * UP)
    assert gain_trim.relative_gain(31, up, down) == pytest.approx(-DOWN)
    assert gain_trim.relative_gain(0, up, down) == gain_trim.relative_gain(1, up, down) == pytest.approx(-31 * DOWN)


def test_binary_banks_step_by_one_unit():
    steps = gain_trim.steps_lsb(binary(UP), binary(-DOWN))
    assert len(steps) == 63
    assert steps[0] == 0
    assert steps[1:32] == pytest.approx([DOWN * 255] * 31)
    assert steps[32:] == pytest.approx([UP * 255] * 31)
    assert gain_trim.largest_step(steps) == pytest.approx((DOWN * 255, 1))
    assert DOWN * 255 == pytest.approx(0.2295)


def test_ranges_each_way():
    assert gain_trim.ranges_pct(binary(UP), binary(-DOWN)) == pytest.approx((31 * UP * 100, 31 * DOWN * 100))
    assert gain_trim.ranges_pct(binary(DOWN), binary(-UP)) == pytest.approx((31 * DOWN * 100, 31 * UP * 100))


# WORST OF UNEQUAL STEPS, EITHER BANK

def test_heavy_top_group_gives_the_largest_step_at_its_carry():
    steps = gain_trim.steps_lsb(binary(UP, (4, 16.6)), binary(-UP))
    assert gain_trim.largest_step(steps) == pytest.approx((1.6 * UP * 255, 47))


def test_heavy_held_group_gives_the_largest_step_at_its_carry():
    # code 16 selects group 4 alone and code 17 groups 0 to 3
    steps = gain_trim.steps_lsb(binary(UP), binary(-UP, (4, 16.6)))
    assert gain_trim.largest_step(steps) == pytest.approx((1.6 * UP * 255, 16))


def test_light_group_steps_back_and_counts_by_size():
    steps = gain_trim.steps_lsb(binary(UP, (4, 13)), binary(-UP))
    assert steps[47] == pytest.approx(-2 * UP * 255)
    assert gain_trim.largest_step(steps) == pytest.approx((2 * UP * 255, 47))


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("up, down", [
    (binary(UP)[:4], binary(-DOWN)),
    (binary(UP), binary(-DOWN) + [-DOWN]),
    (binary(UP), binary(DOWN)),
    (binary(UP, (2, 0.0)), binary(-DOWN)),
    (binary(-UP), binary(-DOWN)),
])
def test_bad_group_values_fail(up, down):
    with pytest.raises(ValueError):
        gain_trim.steps_lsb(up, down)


def test_no_steps_fail():
    with pytest.raises(ValueError):
        gain_trim.largest_step([])
