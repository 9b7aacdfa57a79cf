import os
import pathlib
import subprocess
import sys

import pytest

from benches import bist
from piert import bench, verdict

ROOT = pathlib.Path(__file__).parent.parent

VREF = 1.2
LSB = VREF / 256
NOMINAL = {
    "vref": VREF,
    **{f"weight_b{bit}": 2**bit * LSB for bit in range(8)},
    "attenuation": 0.96,
    "offset0": 2e-3, "offset0_temp": 27.0, "offset0_vdd": 1.8,
    "offset1": 2.5e-3, "offset1_temp": -40.0, "offset1_vdd": 1.62,
    "offset2": 1.5e-3, "offset2_temp": 85.0, "offset2_vdd": 1.8,
    **{f"trim_w{bit}": -1e-3 * 2**bit for bit in range(5)},
    **{f"gain_up{group}": 0.0009 * 2**group for group in range(5)},
    **{f"gain_down{group}": -0.00088 * 2**group for group in range(5)},
    "vref_error": 0.0, "bow": 0.0,
    "noise_rms": 3e-4, "temp": 27.0, "vdd": 1.8, "seed": 1,
}
SEEDS = range(1, 401)
TOP_GAIN = 31 * 0.0009
BOTTOM_GAIN = -31 * 0.00088


def gain_of(values, code):
    side, units = ("up", code - 32) if code >= 32 else ("down", 32 - max(code, 1))
    return sum(values[f"gain_{side}{group}"] for group in range(5) if (units >> group) & 1)


def transitions(values, code, gain_code=32):
    """Noise-free transition levels of a monotonic model: the input at which the held level,
    bowed and scaled by the gain code, meets the trial and the offset, the trial and the trim
    shift on the true reference. The bow is taken to first order."""
    shift = sum((((code >> bit) & 1) - ((16 >> bit) & 1)) * values[f"trim_w{bit}"] for bit in range(5))
    weights = [values[f"weight_b{bit}"] for bit in range(8)]
    scale = 1 + values["vref_error"]
    levels = []
    for k in range(1, 256):
        held = (scale * (sum(weight for bit, weight in enumerate(weights) if (k >> bit) & 1) + shift)
                + values["offset0"]) / (1 + gain_of(values, gain_code))
        share = held / VREF
        levels.append(held - 4 * values["bow"] * share * (1 - share))
    return levels


def test_nominal_instance_is_the_block_runs_own():
    instance = bist.draw(None)
    assert instance.kind == "nominal"
    values = bist.instance_parameters(instance, NOMINAL, 1)
    assert values == NOMINAL


def test_same_seed_same_instance_and_seeds_differ():
    assert bist.draw(7) == bist.draw(7)
    assert bist.draw(7) != bist.draw(8)


def test_about_half_carry_an_error_of_every_kind_on_both_sides():
    instances = [bist.draw(seed) for seed in SEEDS]
    carrying = [instance for instance in instances if instance.kind in bist.KINDS]
    assert 0.4 < len(carrying) / len(instances) < 0.6
    for kind in bist.KINDS:
        sizes = [abs(instance.size) for instance in carrying if instance.kind == kind]
        assert any(size < 0.5 for size in sizes) and any(size > 0.5 for size in sizes)
        signed = [instance.size for instance in carrying if instance.kind == kind]
        assert min(signed) < 0 < max(signed)
    # gain errors at both ends of the range, inside it and beyond it
    gains = [(instance.end, instance.size > 0) for instance in carrying if instance.kind == "gain"]
    assert set(gains) == {(1, True), (1, False), (-1, True), (-1, False)}


def test_every_instance_sees_a_reference_error_within_the_range():
    errors = [bist.draw(seed).reference_error for seed in SEEDS]
    assert max(errors) > 0.012 and min(errors) < -0.012
    assert all(abs(error) <= bist.REFERENCE_ERROR for error in errors)


def test_dnl_sizes_keep_clear_of_the_ambiguous_band():
    sizes = [abs(bist.draw(seed).size) for seed in SEEDS if bist.draw(seed).kind == "dnl"]
    assert sizes and not any(0.25 <= size <= 0.75 for size in sizes)


@pytest.mark.parametrize("size", [0.85, -0.85, 0.15])
def test_dnl_instance_known_answer(size):
    errors = [-size / 2 * 2**bit / 63 for bit in range(6)] + [size / 2, 0.0]
    values = bist.instance_parameters(bist.Instance(3, "dnl", size, 6, errors), NOMINAL, 3)
    result = verdict.direct(transitions(values, 16), VREF)
    assert result.dnl[62] == pytest.approx(size)  # code 63, the carry into bit 6
    assert result.dnl[190] == pytest.approx(size)
    # the INL swings by the step, half of it either side of the offset
    offset = NOMINAL["offset0"] / LSB
    assert max(result.inl) - min(result.inl) == pytest.approx(abs(size), rel=0.02)
    assert max(abs(value - offset) for value in result.inl) == pytest.approx(abs(size) / 2, rel=0.02)


def test_drawn_dnl_instance_gives_its_step():
    instance = next(bist.draw(seed) for seed in SEEDS if bist.draw(seed).kind == "dnl")
    values = bist.instance_parameters(instance, NOMINAL, 1)
    result = verdict.direct(transitions(values, 16), VREF)
    code, value = result.dnl_worst
    assert code % 2**instance.carry == 2**instance.carry - 1
    assert value == pytest.approx(instance.size, abs=0.1)


@pytest.mark.parametrize("size", [0.85, -0.85, 0.15])
def test_bow_instance_known_answer(size):
    instance = bist.Instance(4, "inl", size, 0, [0.0] * 8, 0.0, 0.01)
    values = bist.instance_parameters(instance, {**NOMINAL, "offset0": 0.0}, 4)
    assert values["bow"] == pytest.approx(-size * LSB)
    result = verdict.direct(transitions(values, 16), VREF)
    # the reference error tilts the line by 1% and the bow lifts its middle
    tilt = [0.01 * code for code in range(1, 256)]
    bowed = [value - slope for value, slope in zip(result.inl, tilt)]
    assert bowed[127] == pytest.approx(size, abs=0.02)
    # the ends lie one LSB in from 0 and from VREF, where the bow is 4 / 256 of its middle
    assert abs(bowed[0]) < 0.03 and abs(bowed[-1]) < 0.03
    assert max(abs(value) for value in result.dnl) < 0.05


def test_drawn_bow_instance_gives_its_inl_in_the_middle():
    instance = next(bist.draw(seed) for seed in SEEDS if bist.draw(seed).kind == "inl")
    values = bist.instance_parameters(instance, {**NOMINAL, "offset0": 0.0}, 1)
    result = verdict.direct(transitions(values, 16, 32), VREF)
    middle = result.inl[127] - (result.inl[0] + result.inl[-1]) / 2
    assert middle == pytest.approx(instance.size, abs=0.1)
    assert max(abs(value) for value in result.dnl) < 0.15


@pytest.mark.parametrize("size, end, code", [(0.85, 1, 63), (-0.3, 1, 63), (0.85, -1, 1), (-0.3, -1, 1), (0.8, -1, 0)])
def test_gain_instance_leaves_its_size_at_the_end_code(size, end, code):
    instance = bist.Instance(6, "gain", size, 0, [0.0] * 8, 0.0, 0.0, end)
    values = bist.instance_parameters(instance, {**NOMINAL, "offset0": 0.0}, 6)
    # The size is taken with the offset trimmed at unity gain, which here leaves the first
    # transition a few hundredths of an LSB off, and the end code scales that too.
    last = transitions(values, 16, code)[-1] / LSB - 255
    first = transitions(values, 16, 32)[0] / LSB - 1
    end_gain = TOP_GAIN if end > 0 else BOTTOM_GAIN
    assert last == pytest.approx(end * size + first / (1 + end_gain), abs=1e-6)
    assert values["vref_error"] == pytest.approx(((255 + end * size) * (1 + end_gain) - 1) / 254 - 1, abs=1e-9)


def test_gain_instance_inside_the_range_has_a_nearer_code():
    instance = bist.Instance(6, "gain", -0.45, 0, [0.0] * 8, 0.0, 0.0, 1)
    values = bist.instance_parameters(instance, {**NOMINAL, "offset0": 0.0}, 6)
    errors = {code: transitions(values, 16, code)[-1] / LSB - 255 for code in range(33, 64)}
    best = min(errors, key=lambda code: abs(errors[code]))
    assert best in (61, 62) and abs(errors[best]) < 0.15


@pytest.mark.parametrize("size, end, reference", [(0.8, 31, 0.0), (-0.8, 0, 0.0), (0.2, 31, 0.014), (-0.2, 0, -0.014)])
def test_offset_instance_lands_beyond_the_trim_range(size, end, reference):
    instance = bist.Instance(5, "offset", size, reference_error=reference)
    values = bist.instance_parameters(instance, NOMINAL, 5)
    assert verdict.direct(transitions(values, end), VREF).inl[0] == pytest.approx(size)
    # one code further in, the offset is a whole trim step nearer the other side
    inward = 30 if end == 31 else 1
    assert abs(verdict.direct(transitions(values, inward), VREF).inl[0]) > abs(size) + 0.1
    assert values["offset1"] - values["offset0"] == pytest.approx(NOMINAL["offset1"] - NOMINAL["offset0"])


def test_instance_carries_its_noise_seed():
    assert bist.instance_parameters(bist.draw(9), NOMINAL, 9)["seed"] == 9


def test_seed_read_and_garbled_seed_fails():
    class Run:
        seed = ""
    assert bist.seed_of(Run()) is None
    Run.seed = "17"
    assert bist.seed_of(Run()) == 17
    Run.seed = "17a"
    with pytest.raises(bench.BenchError):
        bist.seed_of(Run())


def test_bench_without_run_folder_exits_nonzero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "benches.bist"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_offset_search_is_close_at_the_trim_point():
    lines = bist.offset_plan(1.2)["trim"]
    assert "option temp=27" in lines and "alter vvdda dc = 1.8" in lines
    assert "let center = 0.6" in lines
    # the close plan: first step 0.1 mV, span 4 mV, at most 8 points
    assert any(line.strip() == "let next = vin + 0.0001" for line in lines)
    assert any("abs(next - center) > 0.004" in line for line in lines)
    assert any("(count < 8)" in line for line in lines)


@pytest.mark.parametrize("given, expected", [(None, "1"), ("3", "3")])
def test_piert_holds_openblas_to_one_thread_unless_told(given, expected):
    environment = {key: value for key, value in os.environ.items() if key != "OPENBLAS_NUM_THREADS"}
    if given:
        environment["OPENBLAS_NUM_THREADS"] = given
    done = subprocess.run([sys.executable, "-c", "import benches.bist, os; print(os.environ['OPENBLAS_NUM_THREADS'])"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == expected
