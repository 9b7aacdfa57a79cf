"""Sampled error after an input step, from the settling bench's table."""

import itertools
import pathlib

from piert import bench
from piert.waveform import WaveformError, crossings, read_table, value_at

LSB = 1.2 / 256
HALF_CYCLE = 1 / 2.4e6
WINDOW = 4 * HALF_CYCLE          # the sampling window, h0 to h3
REFERENCE_TRACK = 2 * WINDOW     # least tracking time of a reference
READ_BEFORE_END = 10e-9          # the top plate is read this long before convert falls
LEVEL_TOLERANCE = 1e-3           # V, on the ideal source ahead of the 1 kohm
EDGE = 2e-9

COLUMNS = ("time", "v(vin_source)", "v(sample)", "v(convert)", "v(xdut.top)")
# gain codes run by the bench, the whole top-plate bank and then the whole held-plate bank on vs
GAIN_CODES = (63, 1)


def table_name(code):
    return f"settling_code{code}.txt"


class SettlingError(ValueError):
    pass


def level_key(volts):
    return round(volts / LEVEL_TOLERANCE)


def read_events(table):
    """One event a sampling instant after the first: levels before and at the sample, the step's lead and the reads."""
    time = table["time"]
    source = table["v(vin_source)"]
    sample = table["v(sample)"]
    convert = table["v(convert)"]
    top = table["v(xdut.top)"]

    high = max(sample.max(), convert.max())
    if high < 0.5:
        raise SettlingError("sample and convert never rise")
    sample_rises = crossings(time, sample, high / 2, "rise")
    sample_falls = crossings(time, sample, high / 2, "fall")
    convert_rises = crossings(time, convert, high / 2, "rise")
    convert_falls = crossings(time, convert, high / 2, "fall")

    events = []
    for fall in sample_falls:
        # The first sample tracks from the operating point and has no read before it.
        starts = [edge for edge in sample_rises if edge < fall]
        if not starts:
            continue
        start = starts[-1]

        opens = [edge for edge in convert_rises if edge > fall]
        if not opens:
            raise SettlingError(f"no convert edge after the sample at {fall:.4g} s")
        read_start = opens[0]
        closes = [edge for edge in convert_falls if edge > read_start]
        if not closes:
            raise SettlingError(f"convert never falls after {read_start:.4g} s")
        read_end = closes[0]
        if read_end - read_start < HALF_CYCLE + READ_BEFORE_END:
            raise SettlingError(f"the read at {read_start:.4g} s lasts only {read_end - read_start:.3g} s")
        if any(fall < edge < read_end for edge in sample_rises):
            raise SettlingError(f"sample rises while the sample at {fall:.4g} s is read")

        before = value_at(time, source, start)
        level = value_at(time, source, fall)
        lead = None
        if abs(level - before) > LEVEL_TOLERANCE:
            middle = (before + level) / 2
            edges = [edge for edge in crossings(time, source, middle, "rise" if level > before else "fall")
                     if start <= edge <= fall]
            if len(edges) != 1:
                raise SettlingError(f"{len(edges)} input steps before the sample at {fall:.4g} s")
            lead = fall - edges[0]
            after = (time > edges[0] + EDGE) & (time <= fall)
            if not after.any() or abs(source[after] - level).max() > LEVEL_TOLERANCE:
                raise SettlingError(f"the input moves again before the sample at {fall:.4g} s")
        elif fall - start < REFERENCE_TRACK:
            raise SettlingError(f"the reference at {fall:.4g} s tracked only {fall - start:.3g} s")

        events.append({
            "before": before,
            "level": level,
            "lead": lead,
            "trial": value_at(time, top, read_start + HALF_CYCLE),
            "top": value_at(time, top, read_end - READ_BEFORE_END),
        })
    return events


def references_and_gain(events):
    """The reference read at each level, and the top plate's fall per volt of input between the outer ones."""
    references = {}
    for event in events:
        if event["lead"] is None:
            key = level_key(event["level"])
            if key in references:
                raise SettlingError(f"two references at {event['level']:.3f} V")
            references[key] = event
    if len(references) < 2:
        raise SettlingError(f"{len(references)} reference levels; the gain needs two")
    lowest = references[min(references)]
    highest = references[max(references)]
    span = highest["level"] - lowest["level"]
    gain = (lowest["top"] - highest["top"]) / span
    if span < 0.5 or gain <= 0:
        raise SettlingError(f"gain {gain:.4g} over {span:.3g} V of references; the top plate must fall as vin rises")
    return references, gain


def step_errors(events):
    """Input-referred error of every step in LSB as (from, to, error), and the gain used."""
    references, gain = references_and_gain(events)
    steps = [event for event in events if event["lead"] is not None]

    for event in steps:
        if event["lead"] > WINDOW + EDGE:
            raise SettlingError(f"the step to {event['level']:.3f} V led its sample by {event['lead']:.4g} s,"
                                f" more than the {WINDOW:.4g} s window")
    wanted = set(itertools.permutations(sorted(references), 2))
    found = {(level_key(event["before"]), level_key(event["level"])) for event in steps}
    if wanted - found:
        names = ", ".join(f"{a * LEVEL_TOLERANCE:g} V to {b * LEVEL_TOLERANCE:g} V" for a, b in sorted(wanted - found))
        raise SettlingError(f"steps missing: {names}")
    if found - wanted:
        raise SettlingError("a step ends at a level with no reference")

    errors = []
    for event in steps:
        reference = references[level_key(event["level"])]
        errors.append((event["before"], event["level"], -(event["top"] - reference["top"]) / gain / LSB))
    return errors, gain


def worst(errors):
    if not errors:
        raise SettlingError("no steps")
    return max(abs(error) for _, _, error in errors)


def trial_settling(events, gain):
    """How far the first trial's top plate still is from its final value one half cycle in, in LSB."""
    return max(abs(event["trial"] - event["top"]) / gain / LSB for event in events)


def main(folder=None):
    folder = pathlib.Path(folder or bench.run_folder())
    worst_of_code = {}
    for code in GAIN_CODES:
        events = read_events(read_table(folder / table_name(code), required=COLUMNS))
        errors, gain = step_errors(events)
        print(f"gain code {code}: top-plate gain {gain:.4f} V/V")
        print(f"gain code {code}: first trial, worst distance from final after one half cycle:"
              f" {trial_settling(events, gain):.4f} LSB")
        for before, level, error in errors:
            print(f"gain code {code}: step from {before:.2f} V to {level:.2f} V: {error:+.4f} LSB")
        worst_of_code[code] = worst(errors)
    code = max(worst_of_code, key=worst_of_code.get)
    print(f"worst at gain code {code}")
    print(f"error_lsb = {worst_of_code[code]:.4f}")


if __name__ == "__main__":
    bench.script(main, "settling")
