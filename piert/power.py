"""Mean power delivered by the bench's supply sources."""

import numpy as np

from piert.waveform import WaveformError


def mean_power(time, volts, current, start, stop):
    """Mean power delivered by a source of fixed voltage over [start, stop].

    ngspice gives a source's branch current flowing into its positive node, so a
    source that delivers power has a negative current.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    charge = np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2
    return -volts * charge / (stop - start)


def analog_power(table, sources, start, stop):
    """Sum over sources {column: volts} of each source's mean power, a sink counted at its size.

    A source that takes charge back (VCM from the top plate) stands for a buffer
    that burns power to sink it, so its power adds to the total.
    """
    total = 0.0
    for column, volts in sources.items():
        if column not in table:
            raise WaveformError(f"column {column} missing")
        total += abs(mean_power(table["time"], volts, table[column], start, stop))
    return total
