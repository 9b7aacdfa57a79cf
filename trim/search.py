from dataclasses import dataclass

from piert.ramp import FLAGS
from piert.trim import BITS
from trim.ramps import (GAIN_BITS, GAIN_START, LAST_TRANSITION, STAGGERS, Ramp, RampError, gain_ramps, ideal_mean,
                        mean_position, short_ramps)


@dataclass
class Trial:
    code: int
    mean: object
    kept: bool


@dataclass
class Search:
    """One bitwise search: the code kept, the code the bits ended on, and what was read on the way."""
    name: str
    code: int
    searched: int
    ideal: object
    trials: list
    neighbours: dict

    def lines(self, transition):
        text = [f"{self.name}: ideal mean {transition}-transition position {float(self.ideal):.3f} "
                f"over {len(STAGGERS)} staggered short ramps"]
        bits = len(self.trials)
        for bit, trial in zip(range(bits - 1, -1, -1), self.trials):
            verdict = "kept" if trial.kept else "cleared"
            text.append(f"{self.name} trial code {trial.code:2d}: mean position {float(trial.mean):.3f}, "
                        f"bit {bit} {verdict}")
        text.append(f"{self.name} search ended at code {self.searched}; neighbours "
                    + ", ".join(f"code {code} at {float(mean):.3f}" for code, mean in sorted(self.neighbours.items())))
        return text


@dataclass
class TrimResult:
    offset: Search
    gain: Search
    test: object

    @property
    def code(self):
        return self.offset.code

    @property
    def gain_code(self):
        return self.gain.code

    def lines(self):
        flags = ", ".join(f"{name} {'fail' if self.test.flags[name] else 'pass'}" for name in FLAGS)
        return [*self.offset.lines("first"), *self.gain.lines("last"),
                f"full self-test at trim code {self.code}, gain code {self.gain_code}: first transition at sample "
                f"{self.test.position}; {flags}"]

    def figures(self):
        return [f"trim_code = {self.code}", f"gain_code = {self.gain_code}",
                *(f"flag_{name} = {int(self.test.flags[name])}" for name in FLAGS)]


def means_by_code(results, codes, code_of, last):
    count = len(STAGGERS)
    if len(results) != count * len(codes):
        raise RampError(f"{len(results)} ramp results for {len(codes)} codes")
    for index, result in enumerate(results):
        if code_of(result.ramp) != codes[index // count]:
            raise RampError(f"ramp result {index} is at code {code_of(result.ramp)}, not {codes[index // count]}")
    return {code: mean_position(results[index * count:(index + 1) * count], last) for index, code in enumerate(codes)}


def bitwise(run, name, bits, ramps_at, code_of, ideal, last):
    """Bits from the MSB down on the mean transition position, then the neighbour check.

    Both codes move their transition earlier as they rise, so a mean position after
    the ideal one means the part is still late, and the trial bit is kept.
    """
    top = (1 << bits) - 1
    code = 0
    trials = []
    for bit in range(bits - 1, 0, -1):
        trial = code | 1 << bit
        mean = means_by_code(run(ramps_at(trial)), [trial], code_of, last)[trial]
        trials.append(Trial(trial, mean, mean > ideal))
        if mean > ideal:
            code = trial

    # The last trial also reads every code that the neighbour check can need, so
    # the check costs no run of its own.
    around = [candidate for candidate in range(code - 1, code + 3) if 0 <= candidate <= top]
    means = means_by_code(run([ramp for candidate in around for ramp in ramps_at(candidate)]), around, code_of, last)
    trials.append(Trial(code + 1, means[code + 1], means[code + 1] > ideal))
    if means[code + 1] > ideal:
        code += 1

    # a tie keeps the searched code, then the lower neighbour
    neighbours = {candidate: means[candidate] for candidate in (code - 1, code, code + 1) if 0 <= candidate <= top}
    chosen = min(neighbours, key=lambda candidate: (abs(neighbours[candidate] - ideal), candidate != code, candidate))
    return Search(name, chosen, code, ideal, trials, neighbours)


def production_trim(run):
    """The offset on the first transition at unity gain, then the gain on the last transition at
    that offset code, then one full self-test at both codes.

    run takes a list of ramps and returns their results in order. The offset bank's
    weights are negative, so a higher trim code lowers the trip point, and a higher
    gain code raises the gain, which brings the last transition down.
    """
    offset = bitwise(run, "offset", BITS, short_ramps, lambda ramp: ramp.code, ideal_mean(), last=False)
    gain = bitwise(run, "gain", GAIN_BITS, lambda code: gain_ramps(offset.code, code), lambda ramp: ramp.gain,
                   ideal_mean(start=GAIN_START, transition=LAST_TRANSITION), last=True)

    full = run([Ramp(offset.code, "full", gain=gain.code)])
    if len(full) != 1 or full[0].ramp != Ramp(offset.code, "full", gain=gain.code):
        raise RampError(f"the full self-test at codes {offset.code} and {gain.code} returned {len(full)} results")
    return TrimResult(offset, gain, full[0])
