from dataclasses import dataclass

from piert.ramp import FLAGS
from piert.trim import BITS, TOP
from trim.ramps import Ramp, RampError, ideal_mean, mean_position, short_ramps, STAGGERS


@dataclass
class Trial:
    code: int
    mean: object
    kept: bool


@dataclass
class TrimResult:
    code: int
    searched: int
    ideal: object
    trials: list
    neighbours: dict
    test: object

    def lines(self):
        text = [f"ideal mean first-transition position {float(self.ideal):.3f} over {len(STAGGERS)} staggered short ramps"]
        for bit, trial in zip(range(BITS - 1, -1, -1), self.trials):
            verdict = "kept" if trial.kept else "cleared"
            text.append(f"trial code {trial.code:2d}: mean position {float(trial.mean):.3f}, bit {bit} {verdict}")
        text.append(f"search ended at code {self.searched}; neighbours "
                    + ", ".join(f"code {code} at {float(mean):.3f}" for code, mean in sorted(self.neighbours.items())))
        flags = ", ".join(f"{name} {'fail' if self.test.flags[name] else 'pass'}" for name in FLAGS)
        text.append(f"full self-test at code {self.code}: first transition at sample {self.test.position}; {flags}")
        return text

    def figures(self):
        return [f"trim_code = {self.code}", *(f"flag_{name} = {int(self.test.flags[name])}" for name in FLAGS)]


def means_by_code(results, codes):
    count = len(STAGGERS)
    if len(results) != count * len(codes):
        raise RampError(f"{len(results)} ramp results for {len(codes)} codes")
    for index, result in enumerate(results):
        if result.ramp.code != codes[index // count]:
            raise RampError(f"ramp result {index} is at code {result.ramp.code}, not {codes[index // count]}")
    return {code: mean_position(results[index * count:(index + 1) * count]) for index, code in enumerate(codes)}


def production_trim(run):
    """Bitwise search on the mean first-transition position, neighbour check, then one full self-test.

    run takes a list of ramps and returns their results in order. The bank's weights are
    negative, so a higher code lowers the trip point: a mean position after the ideal one
    means the part is still late, and the trial bit is kept.
    """
    ideal = ideal_mean()
    code = 0
    trials = []
    for bit in range(BITS - 1, 0, -1):
        trial = code | 1 << bit
        mean = means_by_code(run(short_ramps(trial)), [trial])[trial]
        trials.append(Trial(trial, mean, mean > ideal))
        if mean > ideal:
            code = trial

    # The last trial also reads every code that the neighbour check can need, so
    # the check costs no run of its own.
    around = [candidate for candidate in range(code - 1, code + 3) if 0 <= candidate <= TOP]
    means = means_by_code(run([ramp for candidate in around for ramp in short_ramps(candidate)]), around)
    trials.append(Trial(code + 1, means[code + 1], means[code + 1] > ideal))
    if means[code + 1] > ideal:
        code += 1

    # a tie keeps the searched code, then the lower neighbour
    neighbours = {candidate: means[candidate] for candidate in (code - 1, code, code + 1) if 0 <= candidate <= TOP}
    chosen = min(neighbours, key=lambda candidate: (abs(neighbours[candidate] - ideal), candidate != code, candidate))

    full = run([Ramp(chosen, "full")])
    if len(full) != 1 or full[0].ramp.code != chosen:
        raise RampError(f"the full self-test at code {chosen} returned {len(full)} results")
    return TrimResult(chosen, code, ideal, trials, neighbours, full[0])
