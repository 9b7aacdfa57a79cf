"""Model instances, plans and reports of the ramp runner."""

import dataclasses
import re

from piert.bench import BenchError
from piert.search import offset_points

VREF = 1.2
LSB = VREF / 256
TRIM_WEIGHTS = (-1e-3, -2e-3, -4e-3, -8e-3, -16e-3)  # V, a higher code lowers the trip point
ATTENUATION = 0.96
GAIN_UNIT = 0.00089  # relative gain of one bank unit, the vpp against the array at tt
GAIN_UNITY = 32
START = -3.0  # LSB, both ramps of the self-test

# trim point first, then the two points that bound the drift
OFFSET_POINTS = offset_points()

FLAGS = ("ifo", "transition", "inl", "dnl")
KINDS = ("short", "full")

RAMP = re.compile(
    r"ramp (\d+) trim (\d+) gain (\d+) kind (short|full) stagger (\S+) start (\S+) position (\d+) last (\d+)"
    r" ifo ([01]) transition ([01]) inl ([01]) dnl ([01])"
)
SUMMARY = re.compile(r"tb_ramp summary: ramps (\d+)")


class RampError(BenchError):
    pass


def model_parameters(offset=0.0, errors=None, noise_rms=0.0, seed=1, vref_error=0.0, bow=0.0):
    """An instance with binary weights, each off by errors[bit] LSB, a flat offset in V, binary
    gain groups of GAIN_UNIT, and the reference off by vref_error."""
    errors = errors or {}
    unknown = set(errors) - set(range(8))
    if unknown:
        raise RampError(f"no DAC bit {sorted(unknown)}")
    parameters = {"vref": VREF, "attenuation": ATTENUATION, "noise_rms": noise_rms, "seed": seed,
                  "vref_error": vref_error, "bow": bow}
    for group in range(5):
        parameters[f"gain_up{group}"] = GAIN_UNIT * 2**group
        parameters[f"gain_down{group}"] = -GAIN_UNIT * 2**group
    for bit in range(8):
        parameters[f"weight_b{bit}"] = (2**bit + errors.get(bit, 0.0)) * LSB
    for point, (temp, vdd) in enumerate(OFFSET_POINTS):
        parameters[f"offset{point}"] = offset
        parameters[f"offset{point}_temp"] = temp
        parameters[f"offset{point}_vdd"] = vdd
    for bit, weight in enumerate(TRIM_WEIGHTS):
        parameters[f"trim_w{bit}"] = weight
    parameters["temp"], parameters["vdd"] = OFFSET_POINTS[0]
    return parameters


def plan_text(ramps):
    """A plan for tb_ramp from (trim code, kind, stagger) triples, or with the gain code and
    the start in LSB after them; a triple runs at unity gain from START."""
    lines = []
    for ramp in ramps:
        if len(ramp) not in (3, 5):
            raise RampError(f"not a ramp: {ramp}")
        code, kind, stagger, gain, start = (*ramp, GAIN_UNITY, START) if len(ramp) == 3 else ramp
        if (not 0 <= code <= 31 or kind not in KINDS or not 0.0 <= stagger < 1.0 or not 0 <= gain <= 63
                or not -16 <= start <= 256):
            raise RampError(f"not a ramp: trim {code} kind {kind} stagger {stagger} gain {gain} start {start}")
        lines.append(f"{code} {kind} {stagger:g} {gain} {start:g}")
    return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class Ramp:
    index: int
    trim: int
    gain: int
    kind: str
    stagger: float
    start: float
    position: int
    last: int
    ifo: int
    transition: int
    inl: int
    dnl: int

    def flags(self):
        return {flag: getattr(self, flag) for flag in FLAGS}


def parse_ramps(log):
    """Every ramp line of a tb_ramp run, in order and checked against its one summary."""
    ramps = []
    summaries = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("ramp "):
            match = RAMP.fullmatch(line)
            if not match:
                raise RampError(f"garbled ramp line: {line!r}")
            index, trim, gain, kind, stagger, start, position, last, *flags = match.groups()
            try:
                stagger, start = float(stagger), float(start)
            except ValueError:
                raise RampError(f"garbled stagger or start: {line!r}") from None
            ramps.append(Ramp(int(index), int(trim), int(gain), kind, stagger, start, int(position), int(last),
                              *(int(flag) for flag in flags)))
        elif line.startswith("tb_ramp summary"):
            match = SUMMARY.fullmatch(line)
            if not match:
                raise RampError(f"garbled summary: {line!r}")
            summaries.append(int(match.group(1)))
    if not summaries:
        raise RampError("no tb_ramp summary: the runner did not finish")
    if len(summaries) > 1:
        raise RampError(f"{len(summaries)} tb_ramp summaries, expected one")
    if summaries[0] != len(ramps):
        raise RampError(f"summary counts {summaries[0]} ramps, {len(ramps)} reported")
    if [ramp.index for ramp in ramps] != list(range(len(ramps))):
        raise RampError("ramps reported out of order")
    return ramps


def misses(ramp, expected):
    """Each expected figure that the ramp missed, as text; a figure not named is not judged."""
    unknown = set(expected) - set(FLAGS) - {"position", "last"}
    if unknown:
        raise RampError(f"nothing to judge as {sorted(unknown)}")
    found = {"position": ramp.position, "last": ramp.last, **ramp.flags()}
    return [f"{name} {found[name]}, expected {want}" for name, want in expected.items() if found[name] != want]
