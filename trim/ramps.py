import math
from dataclasses import dataclass
from fractions import Fraction

from piert.ramp import KINDS, RampError, parse_ramps

# SHORT RAMP
# Levels in LSB of VREF/256. The ramp starts four LSB below the ideal first
# transition and moves one step after each sampling instant.
STEP = Fraction(1, 4)
FIRST_TRANSITION = Fraction(1)
SHORT_START = FIRST_TRANSITION - 4
SHORT_SAMPLES = 32
STAGGERS = tuple(Fraction(index, 8) for index in range(8))

@dataclass(frozen=True)
class Ramp:
    code: int
    kind: str
    stagger: Fraction = Fraction(0)

    def __post_init__(self):
        if not 0 <= self.code <= 31:
            raise RampError(f"trim code {self.code} lies outside 0 to 31")
        if self.kind not in KINDS:
            raise RampError(f"unknown ramp kind {self.kind!r}")
        if not 0 <= self.stagger < 1:
            raise RampError(f"stagger {self.stagger} lies outside 0 to 1")


@dataclass(frozen=True)
class RampResult:
    ramp: Ramp
    position: int
    flags: dict

    @property
    def failed(self):
        return any(self.flags.values())


def ideal_position(stagger, start=SHORT_START, transition=FIRST_TRANSITION):
    """Sample index at which an offset-free converter first reaches the transition level."""
    return math.ceil((Fraction(transition) - Fraction(start)) / STEP - Fraction(stagger))


def ideal_mean(staggers=STAGGERS):
    return sum(Fraction(ideal_position(stagger)) for stagger in staggers) / len(staggers)


def short_ramps(code, staggers=STAGGERS):
    return [Ramp(code, "short", stagger) for stagger in staggers]


def plan_text(ramps):
    return "".join(f"{ramp.code} {ramp.kind} {float(ramp.stagger):.6f}\n" for ramp in ramps)


def parse_results(log, ramps):
    """Each ramp's line from the runner's output, checked against the plan."""
    reported = parse_ramps(log)
    if len(reported) != len(ramps):
        raise RampError(f"{len(reported)} ramp lines for a plan of {len(ramps)}")
    results = []
    for found, ramp in zip(reported, ramps):
        if found.trim != ramp.code or found.kind != ramp.kind or abs(found.stagger - float(ramp.stagger)) > 1e-6:
            raise RampError(f"ramp line {found.index} reads code {found.trim}, {found.kind}, stagger {found.stagger}, "
                            f"not the plan's {ramp}")
        results.append(RampResult(ramp, found.position, {flag: value == 1 for flag, value in found.flags().items()}))
    return results


def mean_position(results):
    if not results:
        raise RampError("no ramps to average")
    return Fraction(sum(result.position for result in results), len(results))
