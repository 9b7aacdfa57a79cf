import pathlib

import numpy as np
import pytest

from piert import codes, model
from piert.waveform import WaveformError

LSB = 1.2 / 256


def ideal_parameters(**changes):
    values = {
        "vref": 1.2,
        **{f"weight_b{bit}": 2**bit * LSB for bit in range(8)},
        "attenuation": 0.96,
        "offset0": 0.0, "offset0_temp": 27.0, "offset0_vdd": 1.8,
        "offset1": 0.0, "offset1_temp": -40.0, "offset1_vdd": 1.62,
        "offset2": 0.0, "offset2_temp": 85.0, "offset2_vdd": 1.8,
        **{f"trim_w{bit}": -1e-3 * 2**bit for bit in range(5)},
        **{f"gain_up{group}": 0.0009 * 2**group for group in range(5)},
        **{f"gain_down{group}": -0.0009 * 2**group for group in range(5)},
        "vref_error": 0.0,
        "bow": 0.0,
        "noise_rms": 0.0,
        "temp": 27.0,
        "vdd": 1.8,
        "seed": 1,
    }
    values.update(changes)
    return values


# PARAMETER FILE

def test_names_are_the_models_40_in_its_order():
    assert len(model.NAMES) == 40
    assert model.NAMES[:2] == ("vref", "weight_b0")
    assert model.NAMES[9:13] == ("attenuation", "offset0", "offset0_temp", "offset0_vdd")
    assert model.NAMES[23:25] == ("trim_w4", "gain_up0")
    assert model.NAMES[29:34] == tuple(f"gain_down{group}" for group in range(5))
    assert model.NAMES[-6:] == ("vref_error", "bow", "noise_rms", "temp", "vdd", "seed")


def test_names_agree_with_the_model_source():
    text = (pathlib.Path(__file__).parent.parent / "model" / "piert_analog_model.sv").read_text()
    assert f"localparam int NAMES = {len(model.NAMES)};" in text
    for index, name in ((24, "gain_up"), (29, "gain_down")):
        assert f'name_of = $sformatf("{name}%0d", index - {index});' in text
    for index, name in enumerate(model.NAMES[34:], start=34):
        assert f'{index}: name_of = "{name}";' in text


def test_parameters_round_trip_exactly(tmp_path):
    values = ideal_parameters(offset1=-4.399079951859064e-3, seed=12)
    path = tmp_path / "model.params"
    model.write_parameters(path, values)
    assert model.read_parameters(path) == values
    assert path.read_text().splitlines()[0] == "vref 1.2"
    assert "seed 12" in path.read_text().splitlines()


@pytest.mark.parametrize("change", [
    {"weight_b8": 1.0},
    {"vref": float("nan")},
    {"vref": "1.2"},
    {"seed": 1.5},
    {"attenuation": 1.2},
    {"noise_rms": -1e-4},
    {"gain_up2": -1e-3},
    {"gain_down0": 1e-3},
    {"vref_error": 0.2},
])
def test_bad_parameters_fail_on_writing(tmp_path, change):
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "model.params", ideal_parameters(**change))


def test_missing_parameter_fails_on_writing(tmp_path):
    values = ideal_parameters()
    del values["offset2_vdd"]
    with pytest.raises(model.ModelError, match="offset2_vdd"):
        model.write_parameters(tmp_path / "model.params", values)


def good_text(tmp_path):
    path = tmp_path / "good.params"
    model.write_parameters(path, ideal_parameters())
    return path.read_text()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("temp 27.0\n", ""),
    lambda text: text + "vdd 1.8\n",
    lambda text: text + "gain 1.0\n",
    lambda text: text.replace("vdd 1.8\n", "vdd 1.8 V\n"),
    lambda text: text.replace("vdd 1.8\n", "vdd one\n"),
    lambda text: text.replace("seed 1\n", "seed 1.0\n"),
])
def test_bad_file_fails_on_reading(tmp_path, edit):
    path = tmp_path / "bad.params"
    path.write_text(edit(good_text(tmp_path)))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "none.params")


# TESTBENCH OUTPUT

def transitions_log(levels):
    lines = [f"transition {code} {level:.9f}" for code, level in enumerate(levels, start=1)]
    return "\n".join(lines + ["tb_transitions summary: transitions 255 trim 16 gain 32 step_lsb 0.015625 conversions 17346 backward 0", ""])


def test_transitions_read_in_order():
    levels = [code * LSB for code in range(1, 256)]
    assert model.transitions_from(transitions_log(levels)) == pytest.approx(levels, abs=1e-9)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("transition 200 ", "transition 2000 "),
    lambda log: log.replace("transition 37 0.173437500\n", ""),
    lambda log: log.replace("transition 37 0.173437500\n", "transition 37 0.173437500\ntransition 37 0.173437500\n"),
    lambda log: log.replace("transition 37 0.173437500\n", "transition 37 0.17x\n"),
    lambda log: log.replace("transition 37 0.173437500\n", "transition 37 nan\n"),
    lambda log: log.replace("tb_transitions summary", "tb_transitions summery"),
])
def test_bad_transitions_fail(edit):
    log = transitions_log([code * LSB for code in range(1, 256)])
    assert "transition 37 0.173437500\n" in log
    with pytest.raises(model.ModelError):
        model.transitions_from(edit(log))


def levels_log(found, count=None, gain=32):
    lines = [f"level {index} {codes.level_volts(code):.9f} code {code}" for index, code in enumerate(found)]
    return "\n".join(lines + [f"tb_levels summary: levels {len(found) if count is None else count} trim 16 gain {gain}", ""])


def test_level_codes_read_in_order():
    assert model.codes_from(levels_log([2, 37, 64]), 3) == [2, 37, 64]
    assert model.codes_from(levels_log([2, 37, 64], gain=41), 3, 41) == [2, 37, 64]


@pytest.mark.parametrize("log", [
    levels_log([2, 37]),
    levels_log([2, 37, 64], count=2),
    levels_log([2, 37, 64]).replace("code 64", "code 256"),
    levels_log([2, 37, 64]).replace("code 64", "code x"),
    levels_log([2, 37, 64]).replace("level 1 ", "level 2 "),
    levels_log([2, 37, 64]).replace("tb_levels summary: levels 3 trim 16 gain 32\n", ""),
    levels_log([2, 37, 64], gain=33),
    levels_log([2, 37, 64]).replace(" gain 32", ""),
])
def test_bad_level_codes_fail(log):
    with pytest.raises(model.ModelError):
        model.codes_from(log, 3)


# DAC WEIGHTS FROM THE TRANSIENT

SHARES = [2**bit * 0.0036 for bit in range(8)]
DUMMY = 0.0039
SAMPLED = 0.6
HIGH = 1.19


def weights_table(shares=SHARES, dummy=DUMMY, high=HIGH, drift=0.0):
    """Top plate and bit lines through the schedule, each bit moving the top plate by its share."""
    time = np.arange(0, model.weights_stop() + 1e-9, 1e-9)
    lines = {f"b{bit}": np.full_like(time, SAMPLED) for bit in range(8)}
    lines["bd"] = np.full_like(time, SAMPLED)
    after = time >= model.CONVERT_RISE
    for bit in range(7):
        lines[f"b{bit}"][after] = 0.0
    lines["b7"][after] = high
    lines["bd"][after] = 0.0
    for instant, bit, level in model.toggle_edges():
        lines[f"b{bit}"][time >= instant] = high if level else 0.0
    top = 0.9 + drift * time
    for bit, share in enumerate(shares):
        top = top + share * (lines[f"b{bit}"] - SAMPLED)
    top = top + dummy * (lines["bd"] - SAMPLED)
    table = {"time": time, "v(xadc.top)": top}
    table.update({f"v(xadc.{name})": values for name, values in lines.items()})
    return table


def test_weights_and_attenuation_from_shares():
    result = model.weights_from(weights_table())
    attenuation = sum(SHARES) + DUMMY
    assert result.attenuation == pytest.approx(attenuation, rel=1e-9)
    assert result.weights == pytest.approx([share * HIGH / attenuation for share in SHARES], rel=1e-9)
    assert result.steps == pytest.approx([share * HIGH for share in SHARES], rel=1e-9)


def test_heavy_msb_and_slow_drift():
    # An MSB twice its value, and the top plate drifting 1 mV/us. The two edges of each toggle
    # cancel the drift in the steps. The dummy, read on the convert edge alone, takes 0.4 mV of
    # it, which moves the attenuation by under 0.1%.
    shares = [2**bit * 0.0025 for bit in range(7)] + [2 * 128 * 0.0025]
    result = model.weights_from(weights_table(shares=shares, drift=1e3))
    assert result.steps == pytest.approx([share * HIGH for share in shares], rel=1e-6)
    assert result.weights[7] / result.weights[6] == pytest.approx(4.0, rel=1e-6)
    assert result.attenuation == pytest.approx(sum(shares) + DUMMY, rel=1e-3)


def test_a_bit_pulled_to_the_wrong_side_fails():
    shares = list(SHARES)
    shares[3] = -shares[3]
    with pytest.raises(WaveformError):
        model.weights_from(weights_table(shares=shares))


def test_a_dead_driver_fails():
    with pytest.raises(WaveformError):
        model.weights_from(weights_table(high=0.2))


def test_missing_column_fails():
    table = weights_table()
    del table["v(xadc.b3)"]
    with pytest.raises(KeyError):
        model.weights_from(table)


def test_short_record_fails():
    table = weights_table()
    keep = table["time"] < model.weights_stop() - 100e-9
    with pytest.raises(WaveformError):
        model.weights_from({name: values[keep] for name, values in table.items()})


def test_schedule_reads_every_bit_on_both_edges():
    edges = model.toggle_edges()
    assert [(bit, level) for _, bit, level in edges[:4]] == [(0, 1), (0, 0), (1, 1), (1, 0)]
    assert [(bit, level) for _, bit, level in edges[-2:]] == [(7, 0), (7, 1)]
    assert all(later - earlier == pytest.approx(model.HOLD) for (earlier, _, _), (later, _, _) in zip(edges, edges[1:]))


# NOISE AND OFFSETS

HEADER = """* tt_27C_1v80 sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=3
"""


def test_nominal_header_switches_mismatch_off():
    text = model.nominal_header(HEADER)
    assert ".param MC_MM_SWITCH=0\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert "MC_MM_SWITCH=1" not in text


@pytest.mark.parametrize("header", [HEADER.replace(".param MC_MM_SWITCH=1\n", ""), HEADER + ".param MC_MM_SWITCH=1\n"])
def test_header_without_one_switch_fails(header):
    with pytest.raises(model.ModelError):
        model.nominal_header(header)


def test_noise_read_in_volts():
    assert model.noise_from("integration time 3.1 ns\nnoise_mv = 1.872911e-01\n") == pytest.approx(1.872911e-4)


@pytest.mark.parametrize("log", ["", "noise_mv = nan\n", "noise_mv = 0.18x\n", "noise_mv = 0.18\nnoise_mv = 0.19\n", "noise_mv = 0\n"])
def test_bad_noise_fails(log):
    with pytest.raises(model.ModelError):
        model.noise_from(log)


POINTS = ((27.0, 1.8), (-40.0, 1.62), (85.0, 1.8))


def test_offset_is_the_trip_less_the_msb_weight():
    values = model.offset_parameters(1.2, 0.5999147, POINTS, [-4.406, -4.484, 1.25], [-1.0, -2.0, -4.1, -8.0, -16.2])
    assert values["offset0"] == pytest.approx(-4.3207e-3, abs=1e-9)
    assert values["offset1"] == pytest.approx(-4.3987e-3, abs=1e-9)
    assert values["offset2"] == pytest.approx(1.3353e-3, abs=1e-9)
    assert (values["offset1_temp"], values["offset1_vdd"]) == (-40.0, 1.62)
    assert values["trim_w2"] == pytest.approx(-4.1e-3)
    assert values["trim_w4"] == pytest.approx(-16.2e-3)


@pytest.mark.parametrize("trips, bank", [([0.0, 0.0], [0.0] * 5), ([0.0] * 3, [0.0] * 4)])
def test_offsets_need_three_points_and_five_bits(trips, bank):
    with pytest.raises(model.ModelError):
        model.offset_parameters(1.2, 0.6, POINTS[:len(trips)], trips, bank)


# ICARUS

def test_ideal_model_transitions(tmp_path):
    levels = model.static_transitions(tmp_path, ideal_parameters(), 16)
    # each level is the first ramp step at or past k LSB, read in 1/64 LSB steps
    expected = np.arange(1, 256) * LSB
    assert np.all(np.array(levels) > expected - 1e-9)
    assert np.all(np.array(levels) < expected + LSB / 64 + 1e-9)


def test_offset_and_trim_move_every_transition(tmp_path):
    # +2 mV offset, and trim code 20 adds bank bit 2 (-4 mV): every transition 2 mV lower
    values = ideal_parameters(offset0=2e-3, offset1=2e-3, offset2=2e-3)
    levels = np.array(model.static_transitions(tmp_path, values, 20))
    shift = levels - np.arange(1, 256) * LSB
    assert np.all((shift > -2e-3 - 1e-9) & (shift < -2e-3 + LSB / 64 + 1e-9))


def test_bow_keeps_its_ends_and_lifts_mid_scale(tmp_path):
    # an input read 0.6 LSB high at mid-scale reaches each transition 0.6 LSB x 4 x (1 - x) x early
    levels = np.array(model.static_transitions(tmp_path, ideal_parameters(bow=0.6 * LSB), 16))
    inl = levels / LSB - np.arange(1, 256)
    assert inl[127] == pytest.approx(-0.6, abs=1 / 64)
    assert inl[63] == pytest.approx(-0.45, abs=1 / 64)
    assert abs(inl[0]) < 1 / 32 and abs(inl[-1]) < 1 / 32
    assert np.max(np.abs(np.diff(inl))) < 0.05


def test_gain_code_scales_every_transition(tmp_path):
    # code 36 selects group 2 on the top plate, 0.36% more gain
    levels = np.array(model.static_transitions(tmp_path, ideal_parameters(), 16, 36))
    expected = np.arange(1, 256) * LSB / 1.0036
    assert np.all((levels > expected - 1e-9) & (levels < expected + LSB / 64 + 1e-9))


def test_group_selected_without_a_weight_stops_the_model(tmp_path):
    with pytest.raises(model.ModelError):
        model.static_transitions(tmp_path, ideal_parameters(gain_down3=0.0), 16, 24)
    assert len(model.static_transitions(tmp_path, ideal_parameters(gain_down3=0.0), 16, 40)) == 255


def test_noisy_model_is_refused_for_transitions(tmp_path):
    with pytest.raises(model.ModelError):
        model.static_transitions(tmp_path, ideal_parameters(noise_rms=1e-4), 16)


def test_ideal_model_reads_the_bench_levels(tmp_path):
    levels = [codes.level_volts(code) for code in codes.LEVEL_CODES]
    assert model.level_codes(tmp_path, ideal_parameters(), levels, 16) == list(codes.LEVEL_CODES)


def test_model_fatal_fails_the_run(tmp_path):
    # a parameter file of one name, which the model refuses
    path = tmp_path / "levels.params"
    path.write_text("vref 1.2\n")
    (tmp_path / "levels.txt").write_text("0.3\n")
    with pytest.raises(model.ModelError):
        model.run_testbench(tmp_path, "tb_levels", [f"+model={path.name}", "+levels=levels.txt", "+trim=16"])


def test_noise_deck_moves_to_the_point_before_its_analyses():
    method = "vdd supply 0 {vdd}\n.control\nlet a = 1\ntran 0.05n 200n\n.endc\n"
    moved = model.at_point(method, (27.0, 1.8)).splitlines()
    assert moved[1:5] == [".control", "alterparam vdd=1.8", "reset", "option temp=27"]
    assert moved[5:] == ["let a = 1", "tran 0.05n 200n", ".endc"]
    with pytest.raises(model.ModelError):
        model.at_point("vdd supply 0 {vdd}\n", (27.0, 1.8))


def test_parameters_at_a_point(tmp_path):
    class Run:
        vref, temp, vdd, seed = 1.2, -40.0, 1.62, "7"

    dac = model.DacWeights([2**bit * LSB for bit in range(8)], 0.95, [0.0] * 8)
    offsets = {name: value for name, value in ideal_parameters().items() if name.startswith(("offset", "trim_w"))}
    at_corner = model.parameters(Run, dac, offsets, 2e-4)
    at_point = model.parameters(Run, dac, offsets, 2e-4, (27.0, 1.8))
    assert (at_corner["temp"], at_corner["vdd"], at_corner["seed"]) == (-40.0, 1.62, 7)
    assert (at_point["temp"], at_point["vdd"]) == (27.0, 1.8)
    assert model.write_parameters(tmp_path / "model.params", at_point)["weight_b7"] == pytest.approx(0.6)
    # without gain weights every group weighs nothing, which serves only at unity
    assert at_point["gain_up4"] == 0.0 and at_point["vref_error"] == 0.0 and at_point["bow"] == 0.0
    up, down = [0.001, 0.002, 0.004, 0.008, 0.016], [-0.0011, -0.0021, -0.0041, -0.0081, -0.0161]
    gained = model.parameters(Run, dac, offsets, 2e-4, gain=(up, down), vref_error=0.012)
    assert (gained["gain_up1"], gained["gain_down4"], gained["vref_error"]) == (0.002, -0.0161, 0.012)


@pytest.mark.parametrize("up, down", [
    ([0.001] * 4, [-0.001] * 5), ([0.001] * 5, [-0.001] * 6), ([-0.001] * 5, [-0.001] * 5), ([0.001] * 5, [0.001] * 5),
    ([0.001] * 5, None),
])
def test_gain_weights_need_five_groups_of_the_right_sign(up, down):
    with pytest.raises(model.ModelError):
        model.gain_parameters(up, down)
