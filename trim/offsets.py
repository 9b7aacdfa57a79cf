import pathlib
import re

from piert import model
from piert.trim import TRIM_POINT
from trim.ramps import RampError
from trim.runner import call, compile_bench

PROBES = 30

# SUPPLY AND TEMPERATURE BOX
# The model's offset is a plane in temperature and supply, so its extremes lie
# at the four corners of the box. The trim point is read too.
BOX = (TRIM_POINT, (-40.0, 1.62), (-40.0, 1.98), (85.0, 1.62), (85.0, 1.98))

LINE = re.compile(r"first_transition (\S+)")
SUMMARY = re.compile(r"tb_first_transition summary: trim (\d+) vref (\S+) temp (\S+) vdd (\S+) conversions (\d+)")


def parse_first_transition(log, code, point):
    """First transition level in volts and VREF from the bench's output, checked against its run."""
    lines = [line.strip() for line in log.splitlines()]
    levels = [LINE.fullmatch(line) for line in lines if line.startswith("first_transition")]
    summaries = [SUMMARY.fullmatch(line) for line in lines if line.startswith("tb_first_transition summary")]
    if len(levels) != 1 or levels[0] is None or len(summaries) != 1 or summaries[0] is None:
        raise RampError("the first-transition bench printed no single readable result")
    try:
        level = float(levels[0].group(1))
        vref, temp, vdd = (float(field) for field in summaries[0].group(2, 3, 4))
    except ValueError:
        raise RampError("garbled first-transition result") from None
    if int(summaries[0].group(1)) != code or abs(temp - point[0]) > 1e-3 or abs(vdd - point[1]) > 1e-3:
        raise RampError(f"first-transition run at code {summaries[0].group(1)}, {temp} C, {vdd} V, "
                        f"not code {code}, {point[0]} C, {point[1]} V")
    if int(summaries[0].group(5)) != PROBES + 2:
        raise RampError(f"first-transition run took {summaries[0].group(5)} conversions, not {PROBES + 2}")
    if not vref > 0:
        raise RampError(f"VREF {vref} V")
    return level, vref


def offset_lsb(level, vref):
    """First transition less 1 LSB, in LSB of VREF/256."""
    return level / (vref / 256) - 1


def worst(offsets):
    """The offset of largest magnitude and where it lies."""
    if not offsets:
        raise RampError("no offsets to compare")
    point = max(offsets, key=lambda key: abs(offsets[key]))
    return point, offsets[point]


class FirstTransition:
    """The bisection bench compiled once into a folder, run once a point and code."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.program = compile_bench(self.folder, "tb_first_transition", "trim/tb_first_transition.sv")

    def offset(self, values, point, code):
        """Noise-free offset in LSB at a point (temp, vdd) and trim code, from model parameters."""
        name = f"first{self.runs}"
        self.runs += 1
        path = self.folder / f"{name}.params"
        model.write_parameters(path, {**values, "temp": point[0], "vdd": point[1], "noise_rms": 0.0})
        log = call(self.folder, ["vvp", "-n", self.program.name, f"+model={path.name}", f"+trim={code}"], name)
        return offset_lsb(*parse_first_transition(log, code, point))

    def over_box(self, values, code):
        return {point: self.offset(values, point, code) for point in BOX}
