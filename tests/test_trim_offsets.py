import pathlib

import pytest

from piert import model
from trim import offsets, production
from trim.ramps import RampError

CASES = pathlib.Path(__file__).parent / "cases"
LSB_MV = 1200 / 256
RESULT = ("first_transition 0.006687500048\n"
          "tb_first_transition summary: trim 16 vref 1.200000000 temp 27.000 vdd 1.800 conversions 32\n")


def test_result_read_and_scaled_to_lsb():
    level, vref = offsets.parse_first_transition(RESULT, 16, (27.0, 1.8))
    assert level == pytest.approx(0.0066875)
    assert offsets.offset_lsb(level, vref) == pytest.approx(2.0 / LSB_MV)


@pytest.mark.parametrize("text", [
    "",
    RESULT.splitlines()[0],
    RESULT.splitlines()[1],
    RESULT.replace("0.006687500048", "0.0066x"),
    RESULT + RESULT.splitlines()[0] + "\n",
    RESULT.replace("conversions 32", "conversions 12"),
    RESULT.replace("trim 16", "trim 17"),
    RESULT.replace("temp 27.000", "temp 85.000"),
])
def test_missing_garbled_or_foreign_result_fails(text):
    with pytest.raises(RampError):
        offsets.parse_first_transition(text, 16, (27.0, 1.8))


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
    bench = offsets.FirstTransition(tmp_path)
    assert bench.offset(params, (27.0, 1.8), 16) == pytest.approx(2.0 / LSB_MV, abs=1e-6)
    assert bench.offset(params, (27.0, 1.8), 21) == pytest.approx(-3.0 / LSB_MV, abs=1e-6)
    assert bench.offset(params, (27.0, 1.8), 0) == pytest.approx(18.0 / LSB_MV, abs=1e-6)
    assert bench.offset(params, (-40.0, 1.62), 16) == pytest.approx(2.5 / LSB_MV, abs=1e-6)
    assert bench.offset(params, (85.0, 1.8), 16) == pytest.approx(1.5 / LSB_MV, abs=1e-6)


def test_noise_switched_off_and_missing_parameter_fails(tmp_path):
    params = model.read_parameters(CASES / "model_offset_2mv.params")
    bench = offsets.FirstTransition(tmp_path)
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
