import numpy as np
import pytest

from benches import trim as bench_trim
from piert import bench
from piert.waveform import WaveformError


def line(name, low, high, floor, ceiling):
    return f"search {name} {low} {high} {floor} {ceiling}\n"


def test_trip_in_millivolts_with_sign():
    log = line("trim", -2.40625, -2.390625, -16, 16) + line("drift0", 3.09375, 3.109375, -0.4, 3.6)
    trips = bench_trim.searches_from(log, ["trim", "drift0"])
    assert trips["trim"] == pytest.approx(-2.3984375)
    assert trips["drift0"] == pytest.approx(3.1015625)


def test_trip_at_either_bound_fails():
    with pytest.raises(WaveformError):
        bench_trim.searches_from(line("trim", -16, -15.984375, -16, 16), ["trim"])
    with pytest.raises(WaveformError):
        bench_trim.searches_from(line("trim", 15.984375, 16, -16, 16), ["trim"])


def test_widened_search_counts_and_must_hold_its_trip():
    first = line("drift1", 1.984375, 2, -2, 2)
    assert bench_trim.searches_from(first + line("drift1", 2.5, 2.515625, -8, 8), ["drift1"]) == {"drift1": pytest.approx(2.5078125)}
    with pytest.raises(WaveformError):
        bench_trim.searches_from(first, ["drift1"])
    with pytest.raises(WaveformError):
        bench_trim.searches_from(first + line("drift1", 7.984375, 8, -8, 8), ["drift1"])


def test_missing_or_garbled_result_fails():
    with pytest.raises(WaveformError):
        bench_trim.searches_from(line("trim", -0.5, -0.48, -16, 16), ["trim", "drift0"])
    with pytest.raises(WaveformError):
        bench_trim.searches_from("search trim -0.5 -0.48 -16\n", ["trim"])
    with pytest.raises(WaveformError):
        bench_trim.searches_from("search trim -0.5 nan? -16 16\n", ["trim"])
    with pytest.raises(WaveformError):
        bench_trim.searches_from("", ["trim"])


def test_undecided_comparator_fails():
    with pytest.raises(WaveformError):
        bench_trim.searches_from("undecided trim 0.5999\n" + line("trim", -0.5, -0.48, -16, 16), ["trim"])


def test_trial_levels():
    # the MSB trial is half of VREF, and the second decision after a dropped MSB a quarter
    assert bench_trim.trial(1.2, 1) == pytest.approx(0.6)
    assert bench_trim.trial(1.2, 2) == pytest.approx(0.3)


def steps_at(nodes, node, time):
    level = 0
    for start, value in nodes.get(node, []):
        if start <= time:
            level = value
    return level


def test_second_decision_follows_a_dropped_msb():
    nodes = bench_trim.conversion(31, 2)
    first = bench_trim.DECIDE + 1e-9
    second = bench_trim.DECIDE + bench.CLOCK_PERIOD + 1e-9
    assert [steps_at(nodes, node, first) for node in ("d7", "d6", "cmp_clk")] == [1, 0, 1]
    assert [steps_at(nodes, node, second) for node in ("d7", "d6", "cmp_clk")] == [0, 1, 1]
    assert steps_at(nodes, "cmp_clk", first + bench.HALF_CYCLE) == 0
    # the bank sits at mid-code while sampling and moves to the code with convert
    assert [steps_at(nodes, f"t{bit}", 0.0) for bit in range(5)] == [0, 0, 0, 0, 1]
    assert [steps_at(nodes, f"t{bit}", first) for bit in range(5)] == [1, 1, 1, 1, 1]


def test_first_decision_has_one_clock():
    nodes = bench_trim.conversion(0, 1)
    assert [level for _, level in nodes["cmp_clk"]] == [0, 1, 0]
    assert "d6" not in nodes
    assert [steps_at(nodes, f"t{bit}", bench_trim.DECIDE) for bit in range(5)] == [0, 0, 0, 0, 0]


def test_drive_scales_to_the_supply_and_holds_the_rest_low():
    lines = bench_trim.drive({"sample": [(0.0, 1), (bench_trim.SAMPLE_FALL, 0)]}, 1.62)
    assert len(lines) == len(bench.ANALOG_INPUTS)
    assert lines[0].startswith("alter @vsample[pwl] = [ 0 1.62 ")
    assert "alter @vd0[pwl] = [ 0 0 ]" in lines


def test_weights_read_at_the_schedule():
    # top plate steps at each toggle as a bank of known weights would move it
    weights = [0.8, 1.6, 3.2, 6.4, 12.8]
    gain = 0.96
    time = np.arange(0, bench_trim.WEIGHTS_STOP + 1e-9, 1e-9)
    top = np.full_like(time, 1.48)
    for start, code in bench_trim.toggle_schedule():
        shift = sum(weights[bit] for bit in range(5) if (code >> bit) & 1) - weights[4]
        top[time >= start] = 1.48 + shift * 1e-3 * gain
    top[time >= bench_trim.MSB_FALL] -= 0.6 * gain
    assert bench_trim.weights_from({"time": time, "v(xadc.top)": top}, 0.6) == pytest.approx(weights, rel=1e-3)


def test_pattern_trial_holds_its_bits_from_convert():
    nodes = bench_trim.pattern_trial(0b01000011, 3)
    decide = bench_trim.DECIDE + 1e-9
    assert [steps_at(nodes, f"d{bit}", decide) for bit in range(8)] == [1, 1, 0, 0, 0, 0, 1, 0]
    assert [steps_at(nodes, f"d{bit}", bench_trim.SAMPLE_FALL) for bit in range(8)] == [0] * 8
    assert [level for _, level in nodes["cmp_clk"]] == [0, 1, 0]
    assert [steps_at(nodes, f"t{bit}", decide) for bit in range(5)] == [1, 1, 0, 0, 0]


def test_pattern_search_is_referred_to_its_own_level():
    lines = bench_trim.search("pattern255", (27.0, 1.8), 16, 1, "0.6", 1.2, pattern=255)
    assert any(line.startswith("let low_mv = (low - 1.1953125) * 1e3") for line in lines)
    assert "alter @vd7[pwl]" in " ".join(lines)


def test_offset_plan_searches_the_trim_point_then_each_drift_point():
    plan = bench_trim.offset_plan(1.2)
    assert tuple(plan) == bench_trim.OFFSET_SEARCHES == ("trim", "drift0", "drift1")
    assert bench_trim.offset_points() == ((27.0, 1.8), (-40.0, 1.62), (85.0, 1.8))
    assert "option temp=27" in plan["trim"] and "let center = 0.6" in plan["trim"]
    assert "option temp=-40" in plan["drift0"] and "let center = trip_trim" in plan["drift0"]
    assert "alter vvdda dc = 1.8" in plan["drift1"] and "option temp=85" in plan["drift1"]
