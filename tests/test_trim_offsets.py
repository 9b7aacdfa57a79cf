import pathlib

import pytest

from piert import model
from trim import offsets, production
from trim.ramps import RampError

CASES = pathlib.Path(__file__).parent / "cases"
LSB_MV = 1200 / 256
RESULT = ("transition 0.006687500048\n"
          "tb_transition summary: code 1 trim 16 gain 32 vref 1.200000000 temp 27.000 vdd 1.800 conversions 32\n")
TOP_RESULT = ("transition 1.207968750000\n"
              "tb_transition summary: code 255 trim 16 gain 40 vref 1.200000000 temp 27.000 vdd 1.800 conversions 32\n")


def test_result_read_and_scaled_to_lsb():
    level, vref = offsets.parse_transition(RESULT, 1, 16, 32, (27.0, 1.8))
    assert level == pytest.approx(0.0066875)
    assert offsets.offset_lsb(level, vref) == pytest.approx(2.0 / LSB_MV)


def test_full_scale_sign_and_size():
    # the last transition 2.7 LSB late is a gain 1% low
    level, vref = offsets.parse_transition(TOP_RESULT, 255, 16, 40, (27.0, 1.8))
    assert offsets.full_scale_lsb(level, vref) == pytest.approx(-2.7)
    assert offsets.full_scale_lsb(252.3 * vref / 256, vref) == pytest.approx(2.7)


@pytest.mark.parametrize("text", [
    "",
    RESULT.splitlines()[0],
    RESULT.splitlines()[1],
    RESULT.replace("0.006687500048", "0.0066x"),
    RESULT + RESULT.splitlines()[0] + "\n",
    RESULT.replace("conversions 32", "conversions 12"),
    RESULT.replace("trim 16", "trim 17"),
    RESULT.replace("gain 32", "gain 33"),
    RESULT.replace("code 1 ", "code 255 "),
    RESULT.replace("temp 27.000", "temp 85.000"),
])
def test_missing_garbled_or_foreign_result_fails(text):
    with pytest.raises(RampError):
        offsets.parse_transition(text, 1, 16, 32, (27.0, 1.8))


def test_worst_is_the_largest_magnitude_in_either_order():
    assert offsets.worst({(27, 1.8): 0.1, (-40, 1.62): -0.4, (85, 1.98): 0.3}) == ((-40, 1.62), -0.4)
    assert offsets.worst({(85, 1.98): 0.3, (-40, 1.62): -0.4, (27, 1.8): 0.1}) == ((-40, 1.62), -0.4)
    assert offsets.worst({(27, 1.8): -0.1, (85, 1.98): 0.45}) == ((85, 1.98), 0.45)
    with pytest.raises(RampError):
        offsets.worst({})


def test_box_holds_its_four_corners_and_the_trim_point():
    assert set(offsets.BOX) == {(27.0, 1.8), (-40.0, 1.62), (-40.0, 1.98), (85.0, 1.62), (85.0, 1.98)}


def test_model_offset_plane_and_trim_shift(tmp_path):
    # offset 2 mV at 27 C, 2.5 mV at -40 C 1.62 V, 1.5 mV at 85 C 1.8 V, bank -1, -2, -4, -8, -16 mV
    params = model.read_parameters(CASES / "model_offset_2mv.params")
    bench = offsets.Transitions(tmp_path)
    assert bench.offset(params, (27.0, 1.8), 16) == pytest.approx(2.0 / LSB_MV, abs=1e-6)
    assert bench.offset(params, (27.0, 1.8), 21) == pytest.approx(-3.0 / LSB_MV, abs=1e-6)
    assert bench.offset(params, (27.0, 1.8), 0) == pytest.approx(18.0 / LSB_MV, abs=1e-6)
    assert bench.offset(params, (-40.0, 1.62), 16) == pytest.approx(2.5 / LSB_MV, abs=1e-6)
    assert bench.offset(params, (85.0, 1.8), 16) == pytest.approx(1.5 / LSB_MV, abs=1e-6)


def test_model_full_scale_follows_the_reference_and_the_gain_code(tmp_path):
    # units of 0.089%: code 43 selects 11 on the top plate, code 21 11 on the held plate
    params = {**model.read_parameters(CASES / "model_offset_2mv.params"), "offset0": 0.0}
    bench = offsets.Transitions(tmp_path)
    assert bench.full_scale(params, (27.0, 1.8), 16) == pytest.approx(0.0, abs=1e-6)
    assert bench.full_scale({**params, "vref_error": 0.01}, (27.0, 1.8), 16) == pytest.approx(-2.55, abs=1e-6)
    assert bench.full_scale({**params, "vref_error": -0.01}, (27.0, 1.8), 16) == pytest.approx(2.55, abs=1e-6)
    assert bench.full_scale(params, (27.0, 1.8), 16, 43) == pytest.approx(255 - 255 / 1.00979, abs=1e-6)
    assert bench.full_scale(params, (27.0, 1.8), 16, 21) == pytest.approx(255 - 255 / 0.99021, abs=1e-6)
    # code 0 acts as 1
    assert bench.full_scale(params, (27.0, 1.8), 16, 0) == pytest.approx(bench.full_scale(params, (27.0, 1.8), 16, 1))
    # the gain leaves the first transition within 0.03 LSB over the whole range
    assert abs(bench.offset(params, (27.0, 1.8), 16, 63)) < 0.03


UP = [0.0009, 0.0019, 0.0035, 0.0073, 0.0141]
DOWN = [-0.0008, -0.0018, -0.0037, -0.0071, -0.0145]


@pytest.mark.parametrize("group", range(5))
def test_each_gain_group_moves_the_full_scale_by_its_weight(tmp_path, group):
    # unequal weights, so a swapped or misplaced group shows
    params = {**model.read_parameters(CASES / "model_offset_2mv.params"), "offset0": 0.0,
              **{f"gain_up{index}": value for index, value in enumerate(UP)},
              **{f"gain_down{index}": value for index, value in enumerate(DOWN)}}
    bench = offsets.Transitions(tmp_path)
    up = bench.full_scale(params, (27.0, 1.8), 16, 32 + 2**group)
    down = bench.full_scale(params, (27.0, 1.8), 16, 32 - 2**group)
    assert up == pytest.approx(255 - 255 / (1 + UP[group]), abs=1e-6)
    assert down == pytest.approx(255 - 255 / (1 + DOWN[group]), abs=1e-6)
    assert up == pytest.approx(255 * UP[group], rel=0.02)


def test_noise_switched_off_and_missing_parameter_fails(tmp_path):
    params = model.read_parameters(CASES / "model_offset_2mv.params")
    bench = offsets.Transitions(tmp_path)
    assert bench.offset({**params, "noise_rms": 3e-4}, (27.0, 1.8), 16) == pytest.approx(2.0 / LSB_MV, abs=1e-6)
    del params["seed"]
    with pytest.raises(model.ModelError):
        bench.offset(params, (27.0, 1.8), 16)


def test_offset_rows_worst_over_the_box(tmp_path):
    # the plane through the three points reaches 2.655 mV at -40 C, 1.98 V; code 18 takes 2 mV off
    params = model.read_parameters(CASES / "model_offset_2mv.params")
    lines = production.offset_lines(tmp_path, params, 18)
    assert f"offset_untrimmed_lsb = {2.6552 / LSB_MV:.4f}" in lines
    assert f"offset_trimmed_lsb = {0.6552 / LSB_MV:.4f}" in lines
    assert "trimmed offset worst at -40 C, 1.98 V: +0.1398 LSB" in lines


def plane(point):
    """The model's offset in mV at (temp, vdd) through the case's three points."""
    (temp, vdd) = point
    # 2 mV at 27 C and 1.8 V, 2.5 mV at -40 C and 1.62 V, 1.5 mV at 85 C and 1.8 V
    per_degree = -0.5 / 58
    per_volt = (0.5 - per_degree * -67) / -0.18
    return 2.0 + per_degree * (temp - 27) + per_volt * (vdd - 1.8)


def test_full_scale_rows_worst_over_the_box(tmp_path):
    # A reference 1% low leaves the gain 1% high, and code 21 takes 11 units of 0.089% off it.
    # The offset plane moves the last transition as it moves the first.
    params = {**model.read_parameters(CASES / "model_offset_2mv.params"), "vref_error": -0.01}
    lines = production.full_scale_lines(tmp_path, params, 18, 21)

    def full_scale(point, shift_mv, gain):
        return 255 - (0.99 * (255 + shift_mv / LSB_MV) + plane(point) / LSB_MV) / (1 + gain)

    untrimmed = {point: full_scale(point, 0.0, 0.0) for point in offsets.BOX}
    trimmed = {point: full_scale(point, -2.0, -11 * 0.00089) for point in offsets.BOX}
    assert f"full_scale_untrimmed_lsb = {max(abs(value) for value in untrimmed.values()):.4f}" in lines
    assert f"full_scale_trimmed_lsb = {max(abs(value) for value in trimmed.values()):.4f}" in lines
    worst = max(trimmed, key=lambda point: abs(trimmed[point]))
    assert f"trimmed full-scale error worst at {worst[0]:g} C, {worst[1]:g} V: {trimmed[worst]:+.4f} LSB" in lines
