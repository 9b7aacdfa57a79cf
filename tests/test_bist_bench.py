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
    "noise_rms": 3e-4, "temp": 27.0, "vdd": 1.8, "seed": 1,
}
SEEDS = range(1, 401)


def transitions(values, code):
    """Noise-free transition levels of a monotonic model, T(k) = trial(k) + offset + trim shift."""
    shift = sum((((code >> bit) & 1) - ((16 >> bit) & 1)) * values[f"trim_w{bit}"] for bit in range(5))
    weights = [values[f"weight_b{bit}"] for bit in range(8)]
    return [sum(weight for bit, weight in enumerate(weights) if (k >> bit) & 1) + values["offset0"] + shift
            for k in range(1, 256)]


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


def test_drawn_gain_instance_gives_its_inl_at_the_top():
    instance = next(bist.draw(seed) for seed in SEEDS if bist.draw(seed).kind == "inl")
    values = bist.instance_parameters(instance, NOMINAL, 1)
    result = verdict.direct(transitions(values, 16), VREF)
    assert result.inl[-1] - result.inl[0] == pytest.approx(instance.size, abs=0.1)
    assert max(abs(value) for value in result.dnl) < 0.15


@pytest.mark.parametrize("size, end", [(0.8, 31), (-0.8, 0), (0.2, 31), (-0.2, 0)])
def test_offset_instance_lands_beyond_the_trim_range(size, end):
    instance = bist.Instance(5, "offset", size)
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
