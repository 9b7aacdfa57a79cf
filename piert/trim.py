"""Trim step and ideal trim code from the five bit weights of the trim bank.

Offsets are input-referred trip-point shifts in mV. The bank's effect is taken as
the sum of its bit weights, each measured by moving one bit away from mid-code.
"""

import numpy as np

BITS = 5
MID = 1 << (BITS - 1)
TOP = (1 << BITS) - 1

TRIM_POINT = (27.0, 1.8)  # production trims at this temperature (C) and supply (V)

# the bank's codes in turn while the top plate floats, each low bit set and
# cleared from mid-code, then the MSB cleared and set
TOGGLES = (MID, MID + 1, MID, MID + 2, MID, MID + 4, MID, MID + 8, MID, 0, MID)


def bank_weights(levels, msb_step, msb_trial):
    """Weights w0..w4 in mV from the floating top plate's level at each code of TOGGLES.

    The gain from input to top plate comes from the DAC's own MSB: dropping its
    bottom plate from VREF to ground moves the top plate by -msb_trial x gain,
    msb_trial being the MSB trial level (half of VREF). The top plate sits at
    VCM + (VDAC - vin) x gain, so a bank bit that lifts it by d must be met by an
    input d / gain higher before the decision flips.
    """
    if len(levels) != len(TOGGLES):
        raise ValueError(f"{len(levels)} top-plate levels for {len(TOGGLES)} codes")
    gain = -msb_step / msb_trial
    if not 0.5 < gain < 1.0:
        raise ValueError(f"gain {gain:.3f} from input to top plate is not a capacitor ratio")
    weights = [(levels[2 * bit + 1] - levels[2 * bit]) / gain * 1e3 for bit in range(BITS - 1)]
    weights.append((levels[10] - levels[9]) / gain * 1e3)
    return weights


def offset_at(code, offset_mid, weights):
    return offset_mid + sum(
        (((code >> bit) & 1) - ((MID >> bit) & 1)) * weight for bit, weight in enumerate(weights)
    )


def steps(weights):
    """Offset change from each code to the next, codes 0 to 31."""
    offsets = [offset_at(code, 0.0, weights) for code in range(TOP + 1)]
    return list(np.diff(offsets))


def step_max(weights):
    return float(np.max(np.abs(steps(weights))))


def ideal_code(offset_mid, weights):
    """Real-valued code at which the offset crosses zero.

    Between codes the offset is taken as linear. Where the zero lies outside 0 to 31,
    the mean step extends the line, so a range miss still gives a number.
    """
    offsets = np.array([offset_at(code, offset_mid, weights) for code in range(TOP + 1)])
    mean_step = (offsets[-1] - offsets[0]) / TOP
    if mean_step == 0:
        raise ValueError("the trim bank moves nothing")

    roots = []
    for code in range(TOP):
        low, high = offsets[code], offsets[code + 1]
        if low == 0:
            roots.append(float(code))
        elif low * high < 0:
            roots.append(code + low / (low - high))
    if offsets[-1] == 0:
        roots.append(float(TOP))
    if roots:
        return min(roots, key=lambda root: abs(root - MID))

    if abs(offsets[0]) < abs(offsets[-1]):
        return float(-offsets[0] / mean_step)
    return float(TOP - offsets[-1] / mean_step)


def drift(reference, offsets):
    """Largest absolute change of the offset from its value at the trim point."""
    if not offsets:
        raise ValueError("no offsets to compare with the trim point's")
    return max(abs(offset - reference) for offset in offsets)


def spread(trips):
    """Largest less smallest of trip points taken at different DAC patterns."""
    if not trips:
        raise ValueError("no trip points to compare")
    return max(trips) - min(trips)
