import pathlib
import re
from fractions import Fraction

import pytest

from piert import model
from trim import production, ramps, search
from trim.ramps import Ramp, RampError, RampResult

LSB_MV = 1200 / 256
BANK_MV = [-1.0, -2.0, -4.0, -8.0, -16.0]
SATURATED = 63


def shift_mv(code, weights=BANK_MV):
    return sum((((code >> bit) & 1) - ((16 >> bit) & 1)) * weight for bit, weight in enumerate(weights))


class FakeConverter:
    """Noise-free part whose first transition lies offset_of(code) mV above 1 LSB."""

    def __init__(self, offset_of):
        self.offset_of = offset_of
        self.runs = 0
        self.ramps = 0

    def position(self, ramp):
        transition = 1 + self.offset_of(ramp.code) / LSB_MV
        for index in range(SATURATED):
            # the model keeps a bit only when the input lies above its trial level
            if ramps.SHORT_START + (index + ramp.stagger) * ramps.STEP > transition:
                return index
        return SATURATED

    def __call__(self, plan):
        self.runs += 1
        self.ramps += len(plan)
        results = []
        for ramp in plan:
            offset = self.offset_of(ramp.code) / LSB_MV
            flags = {"ifo": abs(offset) >= 0.5, "transition": False, "inl": abs(offset) >= 0.5, "dnl": False}
            results.append(RampResult(ramp, self.position(ramp), flags))
        return results


def part(offset_mv):
    return FakeConverter(lambda code: offset_mv + shift_mv(code))


# IDEAL READING

def test_ideal_position_from_the_ramp_start():
    assert ramps.ideal_position(Fraction(0)) == 16
    assert ramps.ideal_position(Fraction(7, 8)) == 16
    assert ramps.ideal_position(Fraction(0), start=-2) == 12
    assert ramps.ideal_mean() == 16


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
    assert result.test.ramp == Ramp(code, "full")


def test_search_ends_below_the_nearest_code_and_the_check_moves_it():
    result = search.production_trim(part(5.7))
    assert result.searched == 21
    assert result.code == 22
    assert sorted(result.neighbours) == [20, 21, 22]


def test_neighbour_below_wins_when_nearer():
    # a bank whose bit 0 is dead and bit 1 short leaves code 17 late and 16 nearer than 18
    offsets = {code: 0.0 for code in range(32)}
    offsets.update({15: 3.0, 16: 0.1, 17: 0.6, 18: -0.9})
    result = search.production_trim(FakeConverter(lambda code: offsets[code] if code in (15, 16, 17, 18) else
                                                   (5.0 if code < 16 else -5.0)))
    assert result.searched == 17
    assert result.code == 16
    offsets_swapped = {15: 3.0, 16: 0.9, 17: 0.6, 18: -0.1}
    result = search.production_trim(FakeConverter(lambda code: offsets_swapped[code] if code in (15, 16, 17, 18) else
                                                   (5.0 if code < 16 else -5.0)))
    assert result.code == 18


def test_search_takes_six_runs_and_few_ramps():
    converter = part(3.0)
    search.production_trim(converter)
    assert converter.runs == 6
    assert converter.ramps <= 4 * 8 + 4 * 8 + 1


def test_end_codes_read_only_codes_in_range():
    for offset_mv in (20.0, -20.0):
        converter = part(offset_mv)
        result = search.production_trim(converter)
        assert set(result.neighbours) <= set(range(32))
        assert len(result.neighbours) == 2


def test_full_test_verdicts_reported():
    result = search.production_trim(part(20.0))
    assert result.test.flags["ifo"]
    assert "flag_ifo = 1" in result.figures()
    assert "trim_code = 31" in result.figures()
    assert search.production_trim(part(1.0)).figures()[1] == "flag_ifo = 0"


def test_runner_returning_wrong_codes_fails():
    def confused(plan):
        return part(0.0)([Ramp((ramp.code + 1) % 32, ramp.kind, ramp.stagger) for ramp in plan])
    with pytest.raises(RampError):
        search.production_trim(confused)


def test_runner_returning_too_few_ramps_fails():
    def short(plan):
        return part(0.0)(plan[:-1])
    with pytest.raises(RampError):
        search.production_trim(short)


# RUNNER OUTPUT

CASES = pathlib.Path(__file__).parent / "cases"
THREE = [Ramp(16, "short", Fraction(0)), Ramp(16, "short", Fraction(1, 8)), Ramp(21, "full")]


def test_ramp_lines_read():
    results = ramps.parse_results((CASES / "trim_ramps_three.log").read_text(), THREE)
    assert [result.position for result in results] == [16, 17, 18]
    assert results[2].flags == {"ifo": True, "transition": False, "inl": True, "dnl": False}
    assert not results[0].failed and results[2].failed


@pytest.mark.parametrize("name", ["trim_ramps_garbled.log", "trim_ramps_missing.log", "trim_ramps_no_summary.log", "trim_ramps_wrong_code.log"])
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
    assert ramps.plan_text(THREE) == "16 short 0.000000\n16 short 0.125000\n21 full 0.000000\n"


@pytest.mark.parametrize("code, kind, stagger", [(32, "short", 0), (-1, "short", 0), (3, "long", 0), (3, "short", 1)])
def test_bad_ramp_refused(code, kind, stagger):
    with pytest.raises(RampError):
        Ramp(code, kind, Fraction(stagger))


# ON THE MODEL

@pytest.mark.parametrize("offset_mv, code, passed", [(2.3, 18, True), (-2.3, 14, True), (20.0, 31, False), (-20.0, 0, False)])
def test_production_trim_on_the_noise_free_model(tmp_path, offset_mv, code, passed):
    values = model.read_parameters(CASES / "model_offset_2mv.params")
    values["offset0"] = offset_mv * 1e-3
    result = production.trim_part(tmp_path, values)
    assert result.code == code
    assert result.test.failed != passed
    assert result.test.flags["ifo"] != passed


def test_ramp_geometry_agrees_with_the_ramp_runner():
    text = (pathlib.Path(__file__).parent.parent / "model" / "tb_ramp.sv").read_text()

    def localparam(name):
        match = re.search(rf"localparam \w+ {name} = ([-\d.]+);", text)
        assert match, name
        return Fraction(match.group(1))

    assert localparam("START_LSB") == ramps.SHORT_START
    assert localparam("SHORT_SAMPLES") == ramps.SHORT_SAMPLES
    assert 1 / localparam("STEPS_PER_LSB") == ramps.STEP
