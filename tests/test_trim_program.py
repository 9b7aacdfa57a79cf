import pathlib
import re
from fractions import Fraction

import pytest

from piert import model, ramp
from trim import offsets, production, ramps, search
from trim.ramps import Ramp, RampError, RampResult

LSB_MV = 1200 / 256
BANK_MV = [-1.0, -2.0, -4.0, -8.0, -16.0]
GAIN_UNIT = 0.0009
SATURATED = 63
CASES = pathlib.Path(__file__).parent / "cases"


def shift_mv(code, weights=BANK_MV):
    return sum((((code >> bit) & 1) - ((16 >> bit) & 1)) * weight for bit, weight in enumerate(weights))


def gain_of(code, unit=GAIN_UNIT):
    """Relative gain of a gain code: units on the top plate above 32, on the held plate below, 0 as 1."""
    return (code - 32) * unit if code >= 32 else -(32 - max(code, 1)) * unit


class FakeConverter:
    """Noise-free part whose first transition lies offset_of(code) mV above 1 LSB, and whose last
    lies at 255 LSB times (1 + gain_error) over the gain code's gain, plus the same offset."""

    def __init__(self, offset_of, gain_error=0.0, gain_at=gain_of):
        self.offset_of = offset_of
        self.gain_error = gain_error
        self.gain_at = gain_at
        self.runs = 0
        self.ramps = 0

    def transitions(self, ramp):
        offset = self.offset_of(ramp.code) / LSB_MV
        return 1 + offset, 255 * (1 + self.gain_error) / (1 + self.gain_at(ramp.gain)) + offset

    def position(self, ramp, transition):
        for index in range(SATURATED):
            # the model keeps a bit only when the input lies above its trial level
            if ramp.start + (index + ramp.stagger) * ramps.STEP > transition:
                return index
        return SATURATED

    def __call__(self, plan):
        self.runs += 1
        self.ramps += len(plan)
        results = []
        for ramp_planned in plan:
            first, last = self.transitions(ramp_planned)
            offset = first - 1
            flags = {"ifo": abs(offset) >= 0.5 or abs(last - 255) >= 0.5, "transition": False,
                     "inl": abs(offset) >= 0.5, "dnl": False}
            results.append(RampResult(ramp_planned, self.position(ramp_planned, first), flags,
                                      self.position(ramp_planned, last)))
        return results


def part(offset_mv, gain_error=0.0):
    return FakeConverter(lambda code: offset_mv + shift_mv(code), gain_error)


# IDEAL READING

def test_ideal_position_from_the_ramp_start():
    assert ramps.ideal_position(Fraction(0)) == 16
    assert ramps.ideal_position(Fraction(7, 8)) == 16
    assert ramps.ideal_position(Fraction(0), start=-2) == 12
    assert ramps.ideal_mean() == 16
    assert ramps.ideal_position(Fraction(0), ramps.GAIN_START, ramps.LAST_TRANSITION) == 16
    assert ramps.ideal_mean(start=ramps.GAIN_START, transition=ramps.LAST_TRANSITION) == 16
    assert ramps.GAIN_START == 251


def test_part_at_the_ideal_transition_reads_the_ideal_mean():
    # a hair early reads exactly the ideal mean, a hair late one stagger step more
    assert ramps.mean_position(part(-0.01)(ramps.short_ramps(16))) == ramps.ideal_mean()
    assert ramps.mean_position(part(0.01)(ramps.short_ramps(16))) == ramps.ideal_mean() + Fraction(1, 8)


def test_mean_position_resolves_an_eighth_of_a_step():
    # 0.3 LSB late is 1.2 steps, which the staggers read as 1.25
    converter = part(0.3 * LSB_MV)
    assert ramps.mean_position(converter(ramps.short_ramps(16))) == Fraction(16) + Fraction(5, 4)


# SEARCH

@pytest.mark.parametrize("offset_mv, code", [
    (5.3, 21),     # late: a higher code lowers the trip point
    (5.7, 22),     # the search ends at 21 and the neighbour above is nearer
    (-5.3, 11),    # early
    (-5.7, 10),
    (0.2, 16),
    (-0.2, 16),
    (20.0, 31),    # beyond the range either way: the end codes
    (-20.0, 0),
    (14.9, 31),
    (-15.9, 0),
])
def test_known_offset_gives_known_code(offset_mv, code):
    result = search.production_trim(part(offset_mv))
    assert result.code == code
    assert result.test.ramp == Ramp(code, "full", gain=result.gain_code)


def test_search_ends_below_the_nearest_code_and_the_check_moves_it():
    result = search.production_trim(part(5.7))
    assert result.offset.searched == 21
    assert result.code == 22
    assert sorted(result.offset.neighbours) == [20, 21, 22]


# GAIN SEARCH
# A part whose gain is low reads its last transition late and needs a higher code.
# Each code below leaves the last transition nearest 255 LSB, 0.04 LSB late with the
# part's 0.2 mV offset: at 38, 255 x 1.005 / 1.0054 + 0.04 is 0.06 LSB early, and
# 37 is 0.17 LSB late.

@pytest.mark.parametrize("gain_error, code", [
    (0.0, 32),
    (0.005, 38),
    (-0.005, 27),
    (0.014, 48),      # the search ends at 47 and the neighbour above is nearer
    (-0.014, 17),
    (0.0279, 63),     # 31 units, the top of the range
    (-0.0279, 1),     # 31 units on the held plate
    (0.05, 63),       # beyond the range either way: the end codes
    (-0.05, 1),
])
def test_known_gain_error_gives_known_code(gain_error, code):
    result = search.production_trim(part(0.2, gain_error))
    assert result.gain_code == code or (code == 1 and result.gain_code == 0)
    assert result.test.ramp == Ramp(result.code, "full", gain=result.gain_code)


def test_gain_search_runs_at_the_offset_code_and_the_offset_at_unity():
    seen = []
    converter = part(5.3, 0.005)

    def run(plan):
        seen.extend(plan)
        return converter(plan)

    result = search.production_trim(run)
    assert result.code == 21
    offset_ramps = [planned for planned in seen if planned.start == ramps.SHORT_START and planned.kind == "short"]
    gain_ramps = [planned for planned in seen if planned.start == ramps.GAIN_START]
    assert offset_ramps and all(planned.gain == 32 for planned in offset_ramps)
    assert gain_ramps and all(planned.code == 21 for planned in gain_ramps)
    assert seen[-1] == Ramp(21, "full", gain=result.gain_code)


def test_gain_neighbour_check_in_both_orders():
    # group 0 dead: codes 33 and 32 read alike, and the neighbour check keeps the nearer of 32 and 34
    def dead_unit(code):
        return gain_of(code) - (GAIN_UNIT if code >= 33 and code & 1 else 0.0)
    late = FakeConverter(lambda code: shift_mv(code), 0.0015, dead_unit)
    early = FakeConverter(lambda code: shift_mv(code), 0.0005, dead_unit)
    assert search.production_trim(late).gain_code == 34
    assert search.production_trim(early).gain_code in (32, 33)


def test_trim_result_lines_and_figures():
    result = search.production_trim(part(0.2, 0.005))
    assert result.figures()[:2] == ["trim_code = 16", "gain_code = 38"]
    lines = result.lines()
    assert lines[0].startswith("offset: ideal mean first-transition position 16.000")
    assert any(line.startswith("gain: ideal mean last-transition position 16.000") for line in lines)
    assert any(line.startswith("gain trial code 32: ") and line.endswith("bit 5 kept") for line in lines)
    assert lines[-1].startswith("full self-test at trim code 16, gain code 38")


def test_neighbour_below_wins_when_nearer():
    # a bank whose bit 0 is dead and bit 1 short leaves code 17 late and 16 nearer than 18
    offsets = {code: 0.0 for code in range(32)}
    offsets.update({15: 3.0, 16: 0.1, 17: 0.6, 18: -0.9})
    result = search.production_trim(FakeConverter(lambda code: offsets[code] if code in (15, 16, 17, 18) else
                                                   (5.0 if code < 16 else -5.0)))
    assert result.offset.searched == 17
    assert result.code == 16
    offsets_swapped = {15: 3.0, 16: 0.9, 17: 0.6, 18: -0.1}
    result = search.production_trim(FakeConverter(lambda code: offsets_swapped[code] if code in (15, 16, 17, 18) else
                                                   (5.0 if code < 16 else -5.0)))
    assert result.code == 18


def test_search_takes_twelve_runs_and_few_ramps():
    converter = part(3.0)
    search.production_trim(converter)
    assert converter.runs == 5 + 6 + 1
    assert converter.ramps <= (4 * 8 + 4 * 8) + (5 * 8 + 4 * 8) + 1


def test_end_codes_read_only_codes_in_range():
    for offset_mv in (20.0, -20.0):
        converter = part(offset_mv)
        result = search.production_trim(converter)
        assert set(result.offset.neighbours) <= set(range(32))
        assert len(result.offset.neighbours) == 2
    for gain_error in (0.05, -0.05):
        result = search.production_trim(part(0.0, gain_error))
        assert set(result.gain.neighbours) <= set(range(64))


def test_full_test_verdicts_reported():
    result = search.production_trim(part(20.0))
    assert result.test.flags["ifo"]
    assert "flag_ifo = 1" in result.figures()
    assert "trim_code = 31" in result.figures()
    assert search.production_trim(part(1.0)).figures()[2] == "flag_ifo = 0"
    assert "flag_ifo = 1" in search.production_trim(part(0.0, 0.05)).figures()


def test_runner_returning_wrong_codes_fails():
    def confused(plan):
        return part(0.0)([Ramp((ramp.code + 1) % 32, ramp.kind, ramp.stagger, ramp.gain, ramp.start) for ramp in plan])
    with pytest.raises(RampError):
        search.production_trim(confused)


def test_runner_returning_wrong_gain_codes_fails():
    def confused(plan):
        return part(0.0)([Ramp(ramp.code, ramp.kind, ramp.stagger, (ramp.gain + 1) % 64 if ramp.start == ramps.GAIN_START
                               else ramp.gain, ramp.start) for ramp in plan])
    with pytest.raises(RampError):
        search.production_trim(confused)


def test_runner_returning_too_few_ramps_fails():
    def short(plan):
        return part(0.0)(plan[:-1])
    with pytest.raises(RampError):
        search.production_trim(short)


# RUNNER OUTPUT

THREE = [Ramp(16, "short", Fraction(0)), Ramp(16, "short", Fraction(1, 8), 40, ramps.GAIN_START), Ramp(21, "full", gain=40)]


def test_ramp_lines_read():
    results = ramps.parse_results((CASES / "trim_ramps_three.log").read_text(), THREE)
    assert [result.position for result in results] == [16, 0, 18]
    assert [result.last for result in results] == [32, 17, 63]
    assert results[2].flags == {"ifo": True, "transition": False, "inl": True, "dnl": False}
    assert not results[0].failed and results[2].failed
    assert ramps.mean_position(results[:2], last=True) == Fraction(49, 2)
    assert ramps.mean_position(results[:2]) == 8


@pytest.mark.parametrize("name", ["trim_ramps_garbled.log", "trim_ramps_missing.log", "trim_ramps_no_summary.log",
                                  "trim_ramps_wrong_code.log", "trim_ramps_wrong_gain.log", "trim_ramps_wrong_start.log"])
def test_bad_runner_output_fails(name):
    with pytest.raises(RampError):
        ramps.parse_results((CASES / name).read_text(), THREE)


def test_summary_count_must_match_the_plan():
    text = (CASES / "trim_ramps_three.log").read_text()
    with pytest.raises(RampError):
        ramps.parse_results(text, THREE + [Ramp(5, "short")])
    with pytest.raises(RampError):
        ramps.parse_results(text.replace("ramps 3", "ramps 4"), THREE)
    with pytest.raises(RampError):
        ramps.parse_results(text + "tb_ramp summary: ramps 3\n", THREE)


def test_plan_lines():
    assert ramps.plan_text(THREE) == "16 short 0.000000 32 -3\n16 short 0.125000 40 251\n21 full 0.000000 40 -3\n"


@pytest.mark.parametrize("code, kind, stagger, gain, start", [
    (32, "short", 0, 32, -3), (-1, "short", 0, 32, -3), (3, "long", 0, 32, -3), (3, "short", 1, 32, -3),
    (3, "short", 0, 64, -3), (3, "short", 0, -1, -3), (3, "short", 0, 32, 250), (3, "full", 0, 32, 251),
])
def test_bad_ramp_refused(code, kind, stagger, gain, start):
    with pytest.raises(RampError):
        Ramp(code, kind, Fraction(stagger), gain, Fraction(start))


# ON THE MODEL

@pytest.mark.parametrize("offset_mv, code, passed", [(2.3, 18, True), (-2.3, 14, True), (20.0, 31, False), (-20.0, 0, False)])
def test_production_trim_on_the_noise_free_model(tmp_path, offset_mv, code, passed):
    values = model.read_parameters(CASES / "model_offset_2mv.params")
    values["offset0"] = offset_mv * 1e-3
    result = production.trim_part(tmp_path, values)
    assert result.code == code
    # an offset left beyond the trim range moves the last transition too, and the gain code takes it up
    assert (result.gain_code == 32) == passed
    assert result.test.failed != passed
    assert result.test.flags["ifo"] != passed


# A reference off by e moves the last transition by 255 e LSB. Units of 0.089% cover
# 2.76% either way, so the ends of the range hold parts 2.6% off, and 3.2% off is beyond.
@pytest.mark.parametrize("vref_error, noise_rms", [
    (0.005, 0.0), (-0.005, 0.0), (0.014, 0.0), (-0.014, 0.0), (0.026, 0.0), (-0.026, 0.0), (0.014, 1.9e-4),
])
def test_gain_trim_on_the_model_meets_the_full_scale_row(tmp_path, vref_error, noise_rms):
    values = ramp.model_parameters(offset=0.4e-3, vref_error=vref_error, noise_rms=noise_rms)
    result = production.trim_part(tmp_path / "trim", values)
    bench = offsets.Transitions(tmp_path / "transitions")
    untrimmed = bench.full_scale(values, (27.0, 1.8), result.code)
    trimmed = bench.full_scale(values, (27.0, 1.8), result.code, result.gain_code)
    # the last transition moves with the first, which carries one LSB's share of the reference's error
    assert untrimmed == pytest.approx(-254 * vref_error - bench.offset(values, (27.0, 1.8), result.code), abs=0.005)
    # half a step of 0.23 LSB and an eighth of a reading step
    assert abs(trimmed) < 0.15
    assert (result.gain_code > 32) == (vref_error > 0)
    assert not result.test.failed


@pytest.mark.parametrize("vref_error, end", [(0.032, 63), (-0.032, 1)])
def test_gain_beyond_the_range_ends_at_an_end_code_and_fails(tmp_path, vref_error, end):
    values = ramp.model_parameters(offset=0.4e-3, vref_error=vref_error)
    result = production.trim_part(tmp_path, values)
    assert result.gain_code == end or (end == 1 and result.gain_code == 0)
    assert result.test.flags["ifo"]


def test_ramp_geometry_agrees_with_the_ramp_runner():
    text = (pathlib.Path(__file__).parent.parent / "model" / "tb_ramp.sv").read_text()

    def localparam(name):
        match = re.search(rf"localparam \w+ {name} = ([-\d.]+);", text)
        assert match, name
        return Fraction(match.group(1))

    assert localparam("SHORT_SAMPLES") == ramps.SHORT_SAMPLES
    assert 1 / localparam("STEPS_PER_LSB") == ramps.STEP
    assert ramp.START == ramps.SHORT_START
    selftest = (pathlib.Path(__file__).parent.parent / "rtl" / "piert_selftest.sv").read_text()
    assert "11'd31;      // 4.75 LSB" in selftest
