import pathlib
import re

from piert import model
from piert.trim import TRIM_POINT
from trim.ramps import GAIN_UNITY, RampError
from trim.runner import call, compile_bench

PROBES = 30
TOP = 255

# SUPPLY AND TEMPERATURE BOX
# The model's offset is a plane in temperature and supply, so its extremes lie
# at the four corners of the box. The trim point is read too.
BOX = (TRIM_POINT, (-40.0, 1.62), (-40.0, 1.98), (85.0, 1.62), (85.0, 1.98))

LINE = re.compile(r"transition (\S+)")
SUMMARY = re.compile(r"tb_transition summary: code (\d+) trim (\d+) gain (\d+) vref (\S+) temp (\S+) vdd (\S+) "
                     r"conversions (\d+)")


def parse_transition(log, target, code, gain, point):
    """Transition level in volts and VREF from the bench's output, checked against its run."""
    lines = [line.strip() for line in log.splitlines()]
    levels = [LINE.fullmatch(line) for line in lines if line.startswith("transition")]
    summaries = [SUMMARY.fullmatch(line) for line in lines if line.startswith("tb_transition summary")]
    if len(levels) != 1 or levels[0] is None or len(summaries) != 1 or summaries[0] is None:
        raise RampError("the transition bench printed no single readable result")
    found = summaries[0]
    try:
        level = float(levels[0].group(1))
        vref, temp, vdd = (float(field) for field in found.group(4, 5, 6))
    except ValueError:
        raise RampError("garbled transition result") from None
    ran = tuple(int(field) for field in found.group(1, 2, 3))
    if ran != (target, code, gain) or abs(temp - point[0]) > 1e-3 or abs(vdd - point[1]) > 1e-3:
        raise RampError(f"transition {ran[0]} found at trim code {ran[1]}, gain code {ran[2]}, {temp} C, {vdd} V, "
                        f"not transition {target} at {code}, {gain}, {point[0]} C, {point[1]} V")
    if int(found.group(7)) != PROBES + 2:
        raise RampError(f"transition run took {found.group(7)} conversions, not {PROBES + 2}")
    if not vref > 0:
        raise RampError(f"VREF {vref} V")
    return level, vref


def offset_lsb(level, vref):
    """First transition less 1 LSB, in LSB of VREF/256."""
    return level / (vref / 256) - 1


def full_scale_lsb(level, vref):
    """Full-scale error at code 255 in LSB of VREF/256: 255 LSB less the last transition, so a
    gain that is too high reads positive."""
    return TOP - level / (vref / 256)


def worst(offsets):
    """The figure of largest magnitude and where it lies."""
    if not offsets:
        raise RampError("no figures to compare")
    point = max(offsets, key=lambda key: abs(offsets[key]))
    return point, offsets[point]


class Transitions:
    """The bisection bench compiled once into a folder, run once a point, code and transition."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.program = compile_bench(self.folder, "tb_transition", "trim/tb_transition.sv")

    def level(self, values, point, target, code, gain):
        name = f"transition{self.runs}"
        self.runs += 1
        path = self.folder / f"{name}.params"
        model.write_parameters(path, {**values, "temp": point[0], "vdd": point[1], "noise_rms": 0.0})
        log = call(self.folder, ["vvp", "-n", self.program.name, f"+model={path.name}", f"+trim={code}",
                                 f"+gain={gain}", f"+code={target}"], name)
        return parse_transition(log, target, code, gain, point)

    def offset(self, values, point, code, gain=GAIN_UNITY):
        """Noise-free offset in LSB at a point (temp, vdd) and codes, from model parameters."""
        return offset_lsb(*self.level(values, point, 1, code, gain))

    def full_scale(self, values, point, code, gain=GAIN_UNITY):
        """Noise-free full-scale error in LSB at a point (temp, vdd) and codes."""
        return full_scale_lsb(*self.level(values, point, TOP, code, gain))

    def over_box(self, values, code, gain=GAIN_UNITY):
        return {point: self.offset(values, point, code, gain) for point in BOX}

    def full_scale_over_box(self, values, code, gain=GAIN_UNITY):
        return {point: self.full_scale(values, point, code, gain) for point in BOX}
