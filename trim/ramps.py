import math
from dataclasses import dataclass
from fractions import Fraction

from piert.ramp import KINDS, RampError, parse_ramps

# SHORT RAMPS
# Levels in LSB of VREF/256. The offset ramp starts four LSB below the ideal first
# transition and the gain ramp four LSB below the ideal last one, so both put
# their ideal transition on sample 16. Each moves one step after each sampling
# instant.
STEP = Fraction(1, 4)
FIRST_TRANSITION = Fraction(1)
LAST_TRANSITION = Fraction(255)
SHORT_START = FIRST_TRANSITION - 4
GAIN_START = LAST_TRANSITION - 4
SHORT_SAMPLES = 32
STAGGERS = tuple(Fraction(index, 8) for index in range(8))

GAIN_BITS = 6
GAIN_UNITY = 32
GAIN_TOP = (1 << GAIN_BITS) - 1


@dataclass(frozen=True)
class Ramp:
    code: int
    kind: str
    stagger: Fraction = Fraction(0)
    gain: int = GAIN_UNITY
    start: Fraction = SHORT_START

    def __post_init__(self):
        if not 0 <= self.code <= 31:
            raise RampError(f"trim code {self.code} lies outside 0 to 31")
        if self.kind not in KINDS:
            raise RampError(f"unknown ramp kind {self.kind!r}")
        if not 0 <= self.stagger < 1:
            raise RampError(f"stagger {self.stagger} lies outside 0 to 1")
        if not 0 <= self.gain <= GAIN_TOP:
            raise RampError(f"gain code {self.gain} lies outside 0 to {GAIN_TOP}")
        if self.start not in (SHORT_START, GAIN_START) or (self.kind == "full" and self.start != SHORT_START):
            raise RampError(f"a {self.kind} ramp does not start at {self.start} LSB")


@dataclass(frozen=True)
class RampResult:
    ramp: Ramp
    position: int
    flags: dict
    last: int = 0  # first sample of code 255

    @property
    def failed(self):
        return any(self.flags.values())


def ideal_position(stagger, start=SHORT_START, transition=FIRST_TRANSITION):
    """Sample index at which an offset-free converter first reaches the transition level."""
    return math.ceil((Fraction(transition) - Fraction(start)) / STEP - Fraction(stagger))


def ideal_mean(staggers=STAGGERS, start=SHORT_START, transition=FIRST_TRANSITION):
    return sum(Fraction(ideal_position(stagger, start, transition)) for stagger in staggers) / len(staggers)


def short_ramps(code, staggers=STAGGERS, gain=GAIN_UNITY):
    return [Ramp(code, "short", stagger, gain) for stagger in staggers]


def gain_ramps(code, gain, staggers=STAGGERS):
    """Short ramps around the last transition, at trim code and gain code."""
    return [Ramp(code, "short", stagger, gain, GAIN_START) for stagger in staggers]


def plan_text(ramps):
    return "".join(f"{ramp.code} {ramp.kind} {float(ramp.stagger):.6f} {ramp.gain} {float(ramp.start):g}\n"
                   for ramp in ramps)


def parse_results(log, ramps):
    """Each ramp's line from the runner's output, checked against the plan."""
    reported = parse_ramps(log)
    if len(reported) != len(ramps):
        raise RampError(f"{len(reported)} ramp lines for a plan of {len(ramps)}")
    results = []
    for found, ramp in zip(reported, ramps):
        if (found.trim != ramp.code or found.kind != ramp.kind or abs(found.stagger - float(ramp.stagger)) > 1e-6
                or found.gain != ramp.gain or found.start != float(ramp.start)):
            raise RampError(f"ramp line {found.index} reads code {found.trim}, gain {found.gain}, {found.kind}, "
                            f"stagger {found.stagger}, start {found.start}, not the plan's {ramp}")
        results.append(RampResult(ramp, found.position, {flag: value == 1 for flag, value in found.flags().items()},
                                  found.last))
    return results


def mean_position(results, last=False):
    """Mean of the first-transition positions, or of the last transition's with last."""
    if not results:
        raise RampError("no ramps to average")
    return Fraction(sum(result.last if last else result.position for result in results), len(results))
