"""Bit weights of the capacitor array from the array bench's table: DNL, weight errors and unit sigma."""

import math
import pathlib

import numpy as np

from piert import bench
from piert.waveform import read_table

UNITS = {"b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "b5": 32, "b6": 64, "b7": 128, "bd": 1}
CODE_BITS = ("b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7")
COLUMNS = ("c_top",) + tuple(f"c_{name}" for name in UNITS)

# Mismatch of one 4 x 4 um cap_mim_m3_1 in the kit's two model sets, in %. The continuous models
# (libs.tech/combined), which signoff simulates, give 0.47% um over the square root of the area
# with 0.15 um of bias on each side; the ngspice library gives 2.8% over the square root of the area.
CONTINUOUS_SIGMA_PCT = 0.47 / (4 + 0.15)
LIBRARY_SIGMA_PCT = 2.8 / 4


class ArrayError(ValueError):
    pass


def read_capacitances(path):
    """Capacitance to the top plate of every bit line, and the top plate's whole load, in fF."""
    table = read_table(path, required=COLUMNS)
    values = {}
    for column in COLUMNS:
        if len(table[column]) != 1:
            raise ArrayError(f"{path}: {len(table[column])} rows, expected one")
        values[column[2:]] = float(table[column][0]) * 1e15
    for name in UNITS:
        if values[name] <= 0:
            raise ArrayError(f"{name} has {values[name]:.4g} fF to the top plate")
    if values["top"] <= sum(values[name] for name in UNITS):
        raise ArrayError(f"the top plate's load {values['top']:.4g} fF is not above the sum of its bit lines")
    return values


def unit_mean(weights):
    return sum(weights[name] for name in UNITS) / sum(UNITS.values())


def weight_errors(weights):
    """Each bit's departure from its count of mean units, in LSB (one mean unit)."""
    unit = unit_mean(weights)
    return {name: (weights[name] - count * unit) / unit for name, count in UNITS.items()}


def dnl(weights):
    """DNL of every code step from the bit weights, with the average step as the LSB.

    Returns the DNL array (step from code k to k + 1 at index k).
    """
    codes = np.arange(2 ** len(CODE_BITS))
    levels = np.zeros(len(codes))
    for position, name in enumerate(CODE_BITS):
        levels += ((codes >> position) & 1) * weights[name]
    steps = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (len(codes) - 1)
    return steps / lsb - 1


def worst_dnl(weights):
    """Largest DNL magnitude, with its sign, and the code the step leaves."""
    values = dnl(weights)
    code = int(np.argmax(np.abs(values)))
    return float(values[code]), code


def unit_sigma(weights):
    """Standard deviation of one unit, relative to the mean unit, estimated from the nine group sums.

    A group of n independent units departs from n mean units by sqrt(n) sigma, and the group
    sums share one mean, so sum(error^2 / n) over the nine groups has eight degrees of freedom.
    """
    unit = unit_mean(weights)
    total = sum((weights[name] - count * unit) ** 2 / count for name, count in UNITS.items())
    return math.sqrt(total / (len(UNITS) - 1)) / unit


def main(folder=None):
    folder = pathlib.Path(folder or bench.run_folder())
    weights = read_capacitances(folder / "array.txt")
    unit = unit_mean(weights)
    parasitic = weights["top"] - sum(weights[name] for name in UNITS)
    value, code = worst_dnl(weights)

    for name, error in weight_errors(weights).items():
        print(f"{name}: {weights[name]:.3f} fF, {weights[name] / UNITS[name]:.4f} fF a unit")
        print(f"weight_error_{name}_lsb = {error:+.4f}")
    print(f"worst step: code {code} to {code + 1}")
    print(f"unit_ff = {unit:.4f}")
    print(f"top_parasitic_ff = {parasitic:.3f}")
    print(f"unit_sigma_pct = {100 * unit_sigma(weights):.4f}")
    print(f"kit mismatch of one unit: {CONTINUOUS_SIGMA_PCT:.3f}% in the continuous models,"
          f" {LIBRARY_SIGMA_PCT:.2f}% in the ngspice library")
    print(f"dnl_max_lsb = {abs(value):.4f}")


if __name__ == "__main__":
    bench.script(main, "array")
