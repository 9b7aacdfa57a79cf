"""DNL from static transition levels."""

import math

import numpy as np

CODES = 256


class LinearityError(ValueError):
    pass


def dnl(transitions, lsb):
    """DNL of codes 1 to 254 in LSB, from the levels of transitions 1 to 255 (V) and the LSB (V).

    DNL(k) = T(k + 1) - T(k) - 1 LSB, where T(k) is the transition from code k - 1 to k.
    """
    levels = np.asarray(transitions, dtype=float)
    if levels.shape != (CODES - 1,):
        raise LinearityError(f"{levels.size} transition levels, expected {CODES - 1}")
    if not np.all(np.isfinite(levels)):
        raise LinearityError("a transition level is not a number")
    if not (math.isfinite(lsb) and lsb > 0):
        raise LinearityError(f"LSB {lsb!r} is not a positive number")
    return np.diff(levels) / lsb - 1


def worst_dnl(transitions, lsb):
    """Largest DNL magnitude with its sign, and its code."""
    values = dnl(transitions, lsb)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index + 1
