"""Gain trim codes, the groups that each selects, and the steps and range of the gain."""

BITS = 6
UNITY = 1 << (BITS - 1)
TOP = (1 << BITS) - 1
GROUPS = 5
LARGEST = (1 << GROUPS) - 1
FULL_SCALE = 255  # steps are given as the move of this code's transition, in LSB


def selection(code):
    """Groups selected on the top plate (u) and on the held plate (d) by a gain code."""
    if not 0 <= code <= TOP:
        raise ValueError(f"gain code {code} lies outside 0 to {TOP}")
    if code >= UNITY:
        return code - UNITY, 0
    return 0, min(UNITY - code, LARGEST)


def check(up, down):
    if len(up) != GROUPS or len(down) != GROUPS:
        raise ValueError(f"{len(up)} top and {len(down)} held groups, expected {GROUPS} of each")
    if not all(value > 0 for value in up):
        raise ValueError(f"a top-plate group does not raise the gain: {up}")
    if not all(value < 0 for value in down):
        raise ValueError(f"a held-plate group does not lower the gain: {down}")


def relative_gain(code, up, down):
    """Gain at a code against unity, less one, from each group's relative change."""
    check(up, down)
    upper, lower = selection(code)
    return (sum(value for group, value in enumerate(up) if upper >> group & 1)
            + sum(value for group, value in enumerate(down) if lower >> group & 1))


def steps_lsb(up, down):
    """The step from each code to the next, 0 to 62, as the move of code 255 in LSB."""
    gains = [relative_gain(code, up, down) for code in range(TOP + 1)]
    return [(after - before) * FULL_SCALE for before, after in zip(gains, gains[1:])]


def largest_step(steps):
    """(size, code) of the largest step, a step that falls counted by its size."""
    if not steps:
        raise ValueError("no steps")
    code = max(range(len(steps)), key=lambda index: abs(steps[index]))
    return abs(steps[code]), code


def ranges_pct(up, down):
    """Gain range above and below unity in percent."""
    return relative_gain(TOP, up, down) * 100, -relative_gain(0, up, down) * 100
