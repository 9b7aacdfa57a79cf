"""Model instances, plans and reports of the ramp runner."""

import dataclasses
import re

from piert.bench import BenchError
from piert.search import offset_points

VREF = 1.2
LSB = VREF / 256
TRIM_WEIGHTS = (-1e-3, -2e-3, -4e-3, -8e-3, -16e-3)  # V, a higher code lowers the trip point
ATTENUATION = 0.96

# trim point first, then the two points that bound the drift
OFFSET_POINTS = offset_points()

FLAGS = ("ifo", "transition", "inl", "dnl")
KINDS = ("short", "full")

RAMP = re.compile(
    r"ramp (\d+) trim (\d+) kind (short|full) stagger (\S+) position (\d+)"
    r" ifo ([01]) transition ([01]) inl ([01]) dnl ([01])"
)
SUMMARY = re.compile(r"tb_ramp summary: ramps (\d+)")


class RampError(BenchError):
    pass


def model_parameters(offset=0.0, errors=None, noise_rms=0.0, seed=1):
    """An instance with binary weights, each off by errors[bit] LSB, and a flat offset in V."""
    errors = errors or {}
    unknown = set(errors) - set(range(8))
    if unknown:
        raise RampError(f"no DAC bit {sorted(unknown)}")
    parameters = {"vref": VREF, "attenuation": ATTENUATION, "noise_rms": noise_rms, "seed": seed}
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
    """A plan for tb_ramp from (trim code, kind, stagger) triples."""
    lines = []
    for code, kind, stagger in ramps:
        if not 0 <= code <= 31 or kind not in KINDS or not 0.0 <= stagger < 1.0:
            raise RampError(f"not a ramp: trim {code} kind {kind} stagger {stagger}")
        lines.append(f"{code} {kind} {stagger:g}")
    return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class Ramp:
    index: int
    trim: int
    kind: str
    stagger: float
    position: int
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
            index, trim, kind, stagger, position, *flags = match.groups()
            try:
                stagger = float(stagger)
            except ValueError:
                raise RampError(f"garbled stagger: {line!r}") from None
            ramps.append(Ramp(int(index), int(trim), kind, stagger, int(position), *(int(flag) for flag in flags)))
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
    unknown = set(expected) - set(FLAGS) - {"position"}
    if unknown:
        raise RampError(f"nothing to judge as {sorted(unknown)}")
    found = {"position": ramp.position, **ramp.flags()}
    return [f"{name} {found[name]}, expected {want}" for name, want in expected.items() if found[name] != want]
