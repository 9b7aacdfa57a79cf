from types import SimpleNamespace

import numpy as np
import pytest

from piert import bench, search
from piert.waveform import WaveformError


def test_trial_levels():
    # the MSB trial is half of VREF, and the second decision after a dropped MSB a quarter
    assert search.trial(1.2, 1) == pytest.approx(0.6)
    assert search.trial(1.2, 2) == pytest.approx(0.3)


def steps_at(nodes, node, time):
    level = 0
    for start, value in nodes.get(node, []):
        if start <= time:
            level = value
    return level


def test_second_decision_follows_a_dropped_msb():
    nodes = search.conversion(31, 2)
    first = search.DECIDE + 1e-9
    second = search.DECIDE + bench.CLOCK_PERIOD + 1e-9
    assert [steps_at(nodes, node, first) for node in ("d7", "d6", "cmp_clk")] == [1, 0, 1]
    assert [steps_at(nodes, node, second) for node in ("d7", "d6", "cmp_clk")] == [0, 1, 1]
    assert steps_at(nodes, "cmp_clk", first + bench.HALF_CYCLE) == 0
    # the bank sits at mid-code while sampling and moves to the code with convert
    assert [steps_at(nodes, f"t{bit}", 0.0) for bit in range(5)] == [0, 0, 0, 0, 1]
    assert [steps_at(nodes, f"t{bit}", first) for bit in range(5)] == [1, 1, 1, 1, 1]


def test_first_decision_has_one_clock():
    nodes = search.conversion(0, 1)
    assert [level for _, level in nodes["cmp_clk"]] == [0, 1, 0]
    assert "d6" not in nodes
    assert [steps_at(nodes, f"t{bit}", search.DECIDE) for bit in range(5)] == [0, 0, 0, 0, 0]


def test_drive_scales_to_the_supply_and_holds_the_rest_low():
    lines = search.drive({"sample": [(0.0, 1), (search.SAMPLE_FALL, 0)]}, 1.62)
    assert len(lines) == len(bench.ANALOG_INPUTS)
    assert lines[0].startswith("alter @vsample[pwl] = [ 0 1.62 ")
    assert "alter @vd0[pwl] = [ 0 0 ]" in lines


def test_weights_read_at_the_schedule():
    # top plate steps at each toggle as a bank of known weights would move it
    weights = [0.8, 1.6, 3.2, 6.4, 12.8]
    gain = 0.96
    time = np.arange(0, search.WEIGHTS_STOP + 1e-9, 1e-9)
    top = np.full_like(time, 1.48)
    for start, code in search.toggle_schedule():
        shift = sum(weights[bit] for bit in range(5) if (code >> bit) & 1) - weights[4]
        top[time >= start] = 1.48 + shift * 1e-3 * gain
    top[time >= search.MSB_FALL] -= 0.6 * gain
    assert search.weights_from({"time": time, "v(xadc.top)": top}, 0.6) == pytest.approx(weights, rel=1e-3)


def test_pattern_trial_holds_its_bits_from_convert():
    nodes = search.pattern_trial(0b01000011, 3)
    decide = search.DECIDE + 1e-9
    assert [steps_at(nodes, f"d{bit}", decide) for bit in range(8)] == [1, 1, 0, 0, 0, 0, 1, 0]
    assert [steps_at(nodes, f"d{bit}", search.SAMPLE_FALL) for bit in range(8)] == [0] * 8
    assert [level for _, level in nodes["cmp_clk"]] == [0, 1, 0]
    assert [steps_at(nodes, f"t{bit}", decide) for bit in range(5)] == [1, 1, 0, 0, 0]


def test_pattern_search_is_referred_to_its_own_level():
    lines = search.search("pattern255", (27.0, 1.8), 16, 1, "0.6", 1.2, pattern=255)
    assert any(line.strip() == "let offset_mv = (vin - 1.1953125) * 1e3" for line in lines)
    assert "alter @vd7[pwl]" in " ".join(lines)


def test_offset_plan_searches_the_trim_point_then_each_drift_point():
    plan = search.offset_plan(1.2)
    assert tuple(plan) == search.OFFSET_SEARCHES == ("trim", "drift0", "drift1")
    assert search.offset_points() == ((27.0, 1.8), (-40.0, 1.62), (85.0, 1.62))
    assert "option temp=27" in plan["trim"] and "let center = 0.6" in plan["trim"]
    assert "option temp=-40" in plan["drift0"] and "let center = trip_trim" in plan["drift0"]
    assert "alter vvdda dc = 1.62" in plan["drift1"] and "option temp=85" in plan["drift1"]


# INTERPOLATED SEARCH

def readings(offset, zero, bias=None):
    """Readings in mV of a point offset mV from the level: a drive that grows 1.5 times a read from
    20 mV/mV, clipped at 1.2 V, whose zero sits at zero + bias[read]."""
    bias = bias or [0.0] * len(search.READS)
    values = []
    for index in range(len(search.READS)):
        value = 20 * 1.5**index * (offset - zero - bias[index])
        values.append(max(-1200.0, min(1200.0, value)))
    return values


def point(offset, zero, bias=None):
    return (offset, int(offset > zero), readings(offset, zero, bias))


def test_zero_of_a_known_trip():
    points = [point(-0.05, 0.0372), point(0.09, 0.0372)]
    assert search.zero_from(points) == pytest.approx(0.0372, abs=1e-9)


def test_zero_in_either_order_and_from_the_nearest_bracket():
    points = [point(4.0, -1.2345), point(-4.0, -1.2345), point(-1.1, -1.2345), point(-1.3, -1.2345)]
    assert search.zero_from(points) == pytest.approx(-1.2345, abs=1e-9)
    assert search.zero_from(points[::-1]) == pytest.approx(-1.2345, abs=1e-9)


def test_zero_taken_at_the_latest_linear_read():
    # the zero settles over the reads, and the last read where both points are linear counts
    bias = [-0.2 * 0.6**index for index in range(len(search.READS))]
    points = [point(0.02, 0.1), point(0.18, 0.1)]
    points = [(offset, decision, readings(offset, 0.1, bias)) for offset, decision, _ in points]
    linear = [index for index in range(len(search.READS))
              if all(abs(values[index]) < search.LINEAR * 1e3 for _, _, values in points)]
    assert search.zero_from(points) == pytest.approx(0.1 + bias[max(linear)], abs=1e-9)
    assert max(linear) < len(search.READS) - 1


def test_points_on_one_side_fail():
    with pytest.raises(WaveformError):
        search.zero_from([point(0.05, 0.0), point(0.12, 0.0)])
    with pytest.raises(WaveformError):
        search.zero_from([point(-0.05, 0.0), point(-0.12, 0.0)])
    with pytest.raises(WaveformError):
        search.zero_from([point(0.05, 0.0)])


def test_crossed_decisions_fail():
    below, above = point(-0.05, 0.0), point(0.06, 0.0)
    with pytest.raises(WaveformError):
        search.zero_from([(below[0], 1, below[2]), (above[0], 0, above[2])])


def test_a_wide_bracket_fails():
    with pytest.raises(WaveformError):
        search.zero_from([point(-0.01, 0.0), point(0.2, 0.0)])


def test_saturated_or_falling_readings_fail():
    saturated = [1200.0] * len(search.READS)
    with pytest.raises(WaveformError):
        search.zero_from([(-0.05, 0, [-1200.0] * len(search.READS)), (0.05, 1, saturated)])
    below, above = point(-0.05, 0.0), point(0.05, 0.0)
    with pytest.raises(WaveformError):
        search.zero_from([(below[0], 0, above[2]), (above[0], 1, below[2])])


def test_readings_that_disagree_with_the_decisions_fail():
    # both readings put the zero below the lower point, which decided 0
    with pytest.raises(WaveformError):
        search.zero_from([(-0.05, 0, readings(-0.05, -0.08)), (0.05, 1, readings(0.05, -0.08))])


def log_of(name, points, flag=1):
    lines = [f"point {name} {offset!r} {decision} " + " ".join(f"{value:g}" for value in values)
             for offset, decision, values in points]
    return "\n".join(lines + [f"ended {name} {flag} {len(points)}"]) + "\n"


def test_trips_from_the_log():
    log = log_of("trim", [point(0.0, -2.31), point(-4.0, -2.31), point(-2.2, -2.31), point(-2.4, -2.31)])
    log += log_of("drift0", [point(-2.31, -2.25), point(-2.2, -2.25)])
    trips = search.trips_from(log, ["trim", "drift0"])
    assert trips == {"trim": pytest.approx(-2.31, abs=1e-5), "drift0": pytest.approx(-2.25, abs=1e-5)}
    assert search.point_count(log) == 6


def test_missing_garbled_or_unfinished_search_fails():
    good = [point(-0.05, 0.01), point(0.1, 0.01)]
    with pytest.raises(WaveformError):
        search.trips_from(log_of("trim", good), ["trim", "drift0"])
    with pytest.raises(WaveformError):
        search.trips_from(log_of("trim", good).replace("ended trim 1 2", "ended trim 1"), ["trim"])
    with pytest.raises(WaveformError):
        search.trips_from(log_of("trim", good).replace("0.1 1 ", "0.1 x "), ["trim"])
    with pytest.raises(WaveformError):
        search.trips_from(log_of("trim", good).replace("-0.05 0 ", "-0.05 0.5 "), ["trim"])
    short = log_of("trim", good).splitlines()
    short[0] = short[0].rsplit(" ", 1)[0]
    with pytest.raises(WaveformError):
        search.trips_from("\n".join(short) + "\n", ["trim"])
    with pytest.raises(WaveformError):
        search.trips_from(log_of("trim", good).replace("ended trim 1 2", "ended trim 1 3"), ["trim"])
    with pytest.raises(WaveformError):
        search.trips_from(log_of("trim", good, flag=0), ["trim"])
    with pytest.raises(WaveformError):
        search.trips_from(log_of("trim", good, flag=2), ["trim"])


def test_unmeasured_reading_fails():
    values = readings(0.1, 0.01)
    values[5] = search.SATURATED * 1e3
    with pytest.raises(WaveformError):
        search.trips_from(log_of("trim", [point(-0.05, 0.01), (0.1, 1, values)]), ["trim"])


def test_undecided_point_fails():
    log = "undecided trim 0.0100\n" + log_of("trim", [point(-0.05, 0.01), point(0.1, 0.01)])
    with pytest.raises(WaveformError):
        search.trips_from(log, ["trim"])


def test_every_read_is_a_breakpoint_of_the_deciding_clock():
    nodes = search.with_reads(search.conversion(16, 2), 2)
    edge = search.DECIDE + bench.CLOCK_PERIOD
    times = [time for time, _ in nodes["cmp_clk"]]
    assert all(edge + read in times for read in search.READS)
    assert [steps_at(nodes, "cmp_clk", edge + read) for read in search.READS] == [1] * len(search.READS)
    # the first clock is left as it was
    assert steps_at(nodes, "cmp_clk", search.DECIDE + 20e-9) == 1
    assert steps_at(nodes, "cmp_clk", search.DECIDE + bench.HALF_CYCLE + 20e-9) == 0


def test_search_prints_one_point_a_transient():
    lines = search.search("drift1", (85.0, 1.62), 16, 1, "trip_trim", 1.2)
    text = "\n".join(lines)
    assert len([line for line in lines if line.strip().startswith("tran ")]) == 1
    assert "alter vvin dc = vin" in text
    assert text.count("meas tran reading find drive at=") == len(search.READS)
    assert "echo point drift1 $&offset_mv $&dec $&cur" in text
    assert "echo ended drift1 $&done $&count" in text
    assert "while (done = 0) & (count < 8)" in text
    # a > outside an if redirects the output, so comparisons stay in if and while lines
    assert not [line for line in lines if ">" in line and not line.strip().startswith(("if", "while"))]


def test_in_situ_plan_centres_each_search_on_its_prediction():
    env = SimpleNamespace(vref=1.2, temp=-40.0, vdd=1.62)
    plan = search.in_situ_plan(env)
    assert list(plan) == ["mid16", "mid0", "mid31", "quarter16", "quarter0", "quarter31",
                          "pattern255", "pattern127", "after_one"]
    assert "let center = trip_mid16 + shift_zero" in plan["mid0"]
    assert "let center = trip_mid16 - 0.3" in plan["quarter16"]
    assert "let center = trip_mid0 + trip_quarter16 - trip_mid16" in plan["quarter0"]
    # ss sits at the first drift point, which predicts mid16; ff does not
    assert "let center = trip_drift0" in plan["mid16"]
    assert "let center = trip_trim" in search.in_situ_plan(SimpleNamespace(vref=1.2, temp=85.0, vdd=1.98))["mid16"]
    assert plan["after_one"][:2] == ["alterparam prior_q=1.5", "reset"]
    # predictions good to a few tens of uV take the small first step
    assert any(line.strip() == "let next = vin - 0.0001" for line in plan["mid31"])
    assert any(line.strip() == "let next = vin - 0.0005" for line in plan["pattern127"])
    assert "option temp=-40" in plan["quarter31"] and "alter vvdda dc = 1.62" in plan["quarter31"]
