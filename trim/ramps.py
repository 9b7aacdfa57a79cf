import math
import re
from dataclasses import dataclass
from fractions import Fraction

from piert.bench import BenchError

# SHORT RAMP
# Levels in LSB of VREF/256. The ramp starts four LSB below the ideal first
# transition and moves one step after each sampling instant.
STEP = Fraction(1, 4)
FIRST_TRANSITION = Fraction(1)
SHORT_START = FIRST_TRANSITION - 4
SHORT_SAMPLES = 32
STAGGERS = tuple(Fraction(index, 8) for index in range(8))

KINDS = ("short", "full")
FLAGS = ("ifo", "transition", "inl", "dnl")

LINE = re.compile(
    r"ramp (\d+) trim (\d+) kind (short|full) stagger (\S+) position (\d+)"
    r" ifo ([01]) transition ([01]) inl ([01]) dnl ([01])"
)
SUMMARY = re.compile(r"tb_ramp summary: ramps (\d+)")


class RampError(BenchError):
    pass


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
    """Each ramp's line from the runner's output, checked against the plan, then the summary."""
    results = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("ramp "):
            match = LINE.fullmatch(line)
            if not match:
                raise RampError(f"garbled ramp line: {line!r}")
            results.append(match.groups())
    summaries = [SUMMARY.fullmatch(line.strip()) for line in log.splitlines() if line.strip().startswith("tb_ramp summary")]
    if len(summaries) != 1 or summaries[0] is None:
        raise RampError("the ramp runner printed no single readable summary: it did not finish")
    if int(summaries[0].group(1)) != len(ramps) or len(results) != len(ramps):
        raise RampError(f"{len(results)} ramp lines and a summary of {summaries[0].group(1)} for a plan of {len(ramps)}")

    read = []
    for number, (fields, ramp) in enumerate(zip(results, ramps)):
        index, code, kind, stagger, position, *flags = fields
        try:
            stagger = float(stagger)
        except ValueError:
            raise RampError(f"ramp {index}: garbled stagger {stagger!r}") from None
        if int(index) != number or int(code) != ramp.code or kind != ramp.kind or abs(stagger - float(ramp.stagger)) > 1e-6:
            raise RampError(f"ramp line {number} reads ramp {index}, code {code}, {kind}, stagger {stagger}, not the plan's {ramp}")
        read.append(RampResult(ramp, int(position), dict(zip(FLAGS, (flag == "1" for flag in flags)))))
    return read


def mean_position(results):
    if not results:
        raise RampError("no ramps to average")
    return Fraction(sum(result.position for result in results), len(results))
