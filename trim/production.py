import os

from piert.bench import BenchError
from piert.trim import MID, TRIM_POINT
from trim import offsets
from trim.oneoff import TEMP_RANGE, VARIABLE
from trim.ramps import GAIN_UNITY
from trim.runner import RampRunner
from trim.search import production_trim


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


def box_lines(name, untrimmed, trimmed, codes):
    """Each point of the box before and after trim, where each is worst, and the two figures."""
    lines = [f"{name} at {temp:g} C, {vdd:g} V: untrimmed {untrimmed[temp, vdd]:+.4f} LSB, "
             f"trimmed at {codes} {trimmed[temp, vdd]:+.4f} LSB" for temp, vdd in offsets.BOX]
    worst = {"untrimmed": offsets.worst(untrimmed), "trimmed": offsets.worst(trimmed)}
    for state, ((temp, vdd), value) in worst.items():
        lines.append(f"{state} {name} worst at {temp:g} C, {vdd:g} V: {value:+.4f} LSB")
    figure = name.split()[0].replace("-", "_")
    return lines + [f"{figure}_{state}_lsb = {abs(value):.4f}" for state, (_, value) in worst.items()]


def offset_lines(folder, values, code, gain=GAIN_UNITY, bench=None):
    """Noise-free offset over the supply and temperature box at mid-code and unity, and at the trimmed codes."""
    bench = bench or offsets.Transitions(folder)
    untrimmed, trimmed = bench.over_box(values, MID), bench.over_box(values, code, gain)
    return box_lines("offset", untrimmed, trimmed, f"code {code}")


def full_scale_lines(folder, values, code, gain, bench=None):
    """Noise-free full-scale error over the box at mid-code and unity, and at the trimmed codes."""
    bench = bench or offsets.Transitions(folder)
    untrimmed, trimmed = bench.full_scale_over_box(values, MID), bench.full_scale_over_box(values, code, gain)
    return box_lines("full-scale error", untrimmed, trimmed, f"codes {code} and {gain}")
