import pathlib
import shutil

import pytest

from piert import model, ramp

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_ramps_read():
    first, second = ramp.parse_ramps(case("ramp_pass.log"))
    assert (first.index, first.trim, first.gain, first.kind, first.stagger, first.start) == (0, 16, 32, "short", 0.0, -3.0)
    assert (first.position, first.last) == (17, 32)
    assert first.flags() == {"ifo": 0, "transition": 0, "inl": 0, "dnl": 0}
    assert (second.trim, second.gain, second.kind, second.stagger, second.position, second.last) == (0, 40, "full", 0.5, 30, 63)
    assert second.flags() == {"ifo": 1, "transition": 0, "inl": 1, "dnl": 0}


@pytest.mark.parametrize("name", ["ramp_garbled.log", "ramp_no_summary.log", "ramp_count_short.log"])
def test_bad_report_fails(name):
    with pytest.raises(ramp.RampError):
        ramp.parse_ramps(case(name))


def test_repeated_summary_fails():
    with pytest.raises(ramp.RampError):
        ramp.parse_ramps(case("ramp_pass.log") + "tb_ramp summary: ramps 2\n")


def test_garbled_second_summary_fails():
    with pytest.raises(ramp.RampError):
        ramp.parse_ramps(case("ramp_pass.log") + "tb_ramp summary ramps 2\n")


def test_ramps_out_of_order_fail():
    lines = case("ramp_pass.log").splitlines()
    with pytest.raises(ramp.RampError):
        ramp.parse_ramps("\n".join([lines[1], lines[0], *lines[2:]]))


def test_misses_name_each_wrong_figure():
    found = ramp.parse_ramps(case("ramp_pass.log"))[1]
    assert ramp.misses(found, {"ifo": 1, "inl": 1, "position": 30}) == []
    assert ramp.misses(found, {"ifo": 0, "dnl": 0, "position": 29}) == ["ifo 1, expected 0", "position 30, expected 29"]
    assert ramp.misses(found, {"last": 63}) == []
    assert ramp.misses(found, {"last": 16}) == ["last 63, expected 16"]


def test_misses_refuse_an_unknown_figure():
    found = ramp.parse_ramps(case("ramp_pass.log"))[0]
    with pytest.raises(ramp.RampError):
        ramp.misses(found, {"gain": 0})


def test_model_file_known_answer(tmp_path):
    path = tmp_path / "instance.model"
    model.write_parameters(path, ramp.model_parameters(offset=-0.002, errors={7: 0.5, 0: -0.25}))
    values = dict(line.split() for line in path.read_text().splitlines())
    assert list(values) == list(model.NAMES)
    assert len(values) == 40
    assert float(values["weight_b7"]) == pytest.approx(128.5 * 1.2 / 256)
    assert float(values["weight_b0"]) == pytest.approx(0.75 * 1.2 / 256)
    assert float(values["weight_b3"]) == pytest.approx(8 * 1.2 / 256)
    assert float(values["offset1"]) == pytest.approx(-0.002)
    assert (values["offset0_temp"], values["offset0_vdd"]) == ("27.0", "1.8")
    assert float(values["trim_w4"]) == pytest.approx(-0.016)
    assert values["seed"] == "1"
    assert float(values["gain_up3"]) == pytest.approx(8 * ramp.GAIN_UNIT)
    assert float(values["gain_down0"]) == pytest.approx(-ramp.GAIN_UNIT)
    assert float(values["vref_error"]) == 0.0


def test_model_file_needs_every_name(tmp_path):
    parameters = ramp.model_parameters()
    del parameters["noise_rms"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "missing.model", parameters)
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "unknown.model", {**ramp.model_parameters(), "gain": 1.0})
    with pytest.raises(ramp.RampError):
        ramp.model_parameters(errors={8: 0.1})


def test_plan_known_answer_and_bad_ramps():
    assert ramp.plan_text([(16, "short", 0.0), (31, "full", 0.25)]) == "16 short 0 32 -3\n31 full 0.25 32 -3\n"
    assert ramp.plan_text([(16, "short", 0.5, 45, 251.0)]) == "16 short 0.5 45 251\n"
    for bad in [(32, "short", 0.0), (16, "long", 0.0), (16, "short", 1.0), (-1, "full", 0.0), (16, "short", 0.0, 64, -3.0),
                (16, "short", 0.0, 32, 300.0), (16, "short", 0.0, 32)]:
        with pytest.raises(ramp.RampError):
            ramp.plan_text([bad])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_runner_on_the_model(tmp_path):
    """Known answer of the RTL on the model: transition 1 at 1.1 LSB shows on sample 17,
    on sample 16 with half a step of stagger, and on sample 19 at 1.6 LSB."""
    from benches import logic

    cases = [
        logic.Case("0.1 LSB", (logic.short(logic.failing(position=17)), logic.short(logic.failing(position=16), stagger=0.5)),
                   offset=0.1 * ramp.LSB),
        logic.Case("0.6 LSB", (logic.short(logic.failing("ifo", "inl", position=19)),), offset=0.6 * ramp.LSB),
    ]
    assert logic.run_cases(tmp_path, cases) == []
    wrong = [logic.Case("0.6 LSB read as good", (logic.short(logic.failing(position=19)),), offset=0.6 * ramp.LSB)]
    assert logic.run_cases(tmp_path, wrong) == [
        "miss: 0.6 LSB read as good, ramp 0 (short, trim 16): ifo 1, expected 0; inl 1, expected 0"
    ]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_runner_refuses_a_garbled_plan(tmp_path):
    from benches import logic

    program, _ = logic.compile_testbench("tb_ramp", tmp_path, logic.RTL + logic.MODEL + ["model/tb_ramp.sv"])
    model.write_parameters(tmp_path / "ideal.model", ramp.model_parameters())
    (tmp_path / "bad.plan").write_text("16 short 0 extra\n")
    with pytest.raises(logic.LogicBenchError):
        logic.run(["vvp", "-n", program.name, "+model=ideal.model", "+plan=bad.plan"], tmp_path, tmp_path / "bad.log")
