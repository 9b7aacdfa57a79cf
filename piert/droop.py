"""Droop of the top plate against the held plate while converting, from the top_junction bench's table."""

from piert import bench
from piert.waveform import WaveformError, crossings, read_table, value_at

LSB = 1.2 / 256
TRIAL_LEVEL = 0.6       # dac = 10000000 against 1.2 V
# after convert rises, just before the first decision at h6, so the MSB step has settled
SETTLE = 400e-9
READ_BEFORE_END = 10e-9

COLUMNS = ("time", "v(vin_source)", "v(sample)", "v(convert)", "v(xdut.top)", "v(xdut.ref)")
GAIN_CODES = (1, 32, 63)


def table_name(code):
    return f"top_junction_code{code}.txt"


def droops(table):
    """Drift of v(top) - v(ref) over each convert window, referred to the input in LSB.

    The gain from input to top plate is taken from the first trial itself: with the
    input sampled at vin, the top plate moves from its tracking level by
    (0.6 V - vin) x gain. The floating top plate follows the bottom switches'
    charge injection between sample and convert, so the level just before convert
    would not do.
    """
    time = table["time"]
    convert = table["v(convert)"]
    top = table["v(xdut.top)"]
    held = table["v(xdut.ref)"]
    high = convert.max()
    if high < 0.5:
        raise WaveformError("convert never rises")
    rises = crossings(time, convert, high / 2, "rise")
    falls = crossings(time, convert, high / 2, "fall")
    samples = crossings(time, table["v(sample)"], high / 2, "fall")
    if not rises:
        raise WaveformError("no convert window")

    result = []
    for rise in rises:
        ends = [fall for fall in falls if fall > rise]
        sampled = [fall for fall in samples if fall < rise]
        if not ends or not sampled:
            raise WaveformError(f"the convert window at {rise:.4g} s has no sample before it or no end")
        start, stop = rise + SETTLE, ends[0] - READ_BEFORE_END
        if stop <= start:
            raise WaveformError(f"the convert window at {rise:.4g} s is too short")
        level = value_at(time, table["v(vin_source)"], sampled[-1])
        if abs(TRIAL_LEVEL - level) < 0.1:
            raise WaveformError(f"input {level:.3f} V too near the trial level to give the gain")
        tracking = value_at(time, top, sampled[-1] - 2e-9)
        gain = (value_at(time, top, start) - tracking) / (TRIAL_LEVEL - level)
        if not 0.5 < gain < 1.0:
            raise WaveformError(f"gain {gain:.3f} from input to top plate is not a capacitor ratio")
        drift = (value_at(time, top, stop) - value_at(time, held, stop)) - (
            value_at(time, top, start) - value_at(time, held, start))
        result.append(drift / gain / LSB)
    return result


def worst(values):
    if not values:
        raise WaveformError("no droop measured")
    return max(abs(value) for value in values)


def main():
    folder = bench.run_folder()
    worst_of_code = {}
    for code in GAIN_CODES:
        values = droops(read_table(folder / table_name(code), COLUMNS))
        for index, value in enumerate(values):
            print(f"gain code {code}, window {index}: {value:+.5f} LSB")
        worst_of_code[code] = worst(values)
    code = max(worst_of_code, key=worst_of_code.get)
    print(f"worst at gain code {code}")
    print(f"droop_lsb = {worst_of_code[code]:.5f}")


if __name__ == "__main__":
    bench.script(main, "droop")
