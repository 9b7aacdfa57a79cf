import os

from piert.bench import BenchError
from piert.trim import MID
from trim import offsets
from trim.oneoff import TEMP_RANGE, VARIABLE
from trim.runner import RampRunner
from trim.search import production_trim

TRIM_POINT = offsets.TRIM_POINT


def one_off_temperature(environ=None):
    """The die temperature of a one-off production trim, or None for a sign-off run."""
    text = (os.environ if environ is None else environ).get(VARIABLE, "").strip()
    if not text:
        return None
    try:
        temp = float(text)
    except ValueError:
        raise BenchError(f"{VARIABLE} is not a temperature: {text!r}") from None
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise BenchError(f"{VARIABLE} {temp:g} C lies outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    return temp


def trim_part(folder, values, point=TRIM_POINT):
    """The production trim on the model with its noise, at an operating point (temp, vdd)."""
    return production_trim(RampRunner(folder, {**values, "temp": point[0], "vdd": point[1]}))


def offset_lines(folder, values, code):
    """Noise-free offset over the supply and temperature box at mid-code and at the trimmed code."""
    bench = offsets.FirstTransition(folder)
    lines = []
    worst = {}
    for name, at in (("untrimmed", MID), ("trimmed", code)):
        found = bench.over_box(values, at)
        for (temp, vdd), value in found.items():
            lines.append(f"offset at code {at}, {temp:g} C, {vdd:g} V: {value:+.4f} LSB")
        worst[name] = offsets.worst(found)
    for name in ("untrimmed", "trimmed"):
        (temp, vdd), value = worst[name]
        lines.append(f"{name} offset worst at {temp:g} C, {vdd:g} V: {value:+.4f} LSB")
    lines += [f"offset_untrimmed_lsb = {abs(worst['untrimmed'][1]):.4f}",
              f"offset_trimmed_lsb = {abs(worst['trimmed'][1]):.4f}"]
    return lines
