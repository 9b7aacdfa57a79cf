import math
from dataclasses import dataclass, field

from piert import bench, capacitance, model, ngspice, search, trim as bank, verdict
from piert.ramp import FLAGS
from trim.ramps import GAIN_TOP, GAIN_UNITY, Ramp
from trim.runner import RampRunner
from trim.search import production_trim

# after piert, which holds OpenBLAS to one thread
import numpy as np  # noqa: E402

BITS = 8
CODES = 256

# INSTANCE ERRORS
# About half the instances carry one error, of offset, INL, DNL or gain, drawn on
# either side of the 0.5 LSB limit. The rest carry small unit mismatch and an offset
# that the trim cancels. Every instance sees a reference off by up to the 1.5% that
# the gain trim is there for.
ERROR_SHARE = 0.5
KINDS = ("offset", "inl", "dnl", "gain")
UNIT_SIGMA = 0.002          # relative error of one array unit, a tenth of an LSB of DNL at 3 sigma
OFFSET_SIGMA = 3e-3         # V before trim
OFFSET_CLIP = 10e-3         # V, well inside the trim range of about -16 to +15 mV
REFERENCE_ERROR = 0.015     # either way
DNL_CARRIES = (5, 6, 7)

# Sizes in LSB, one range below the limit and one above. DNL sizes keep clear of
# 0.25 to 0.75 LSB, where at four samples an LSB the sampling phase and the noise
# decide the DNL detector's verdict (a code 1.3 LSB wide can read 6 samples
# and fail). Offset and INL sizes keep 0.25 LSB from the limit, room for the trimmed
# offset (up to half a trim step, 0.1 LSB) and the comparator's noise. A gain size
# is the full-scale error that the end code of the gain trim leaves: up to half an
# LSB inside the range, which the trim takes out, or beyond it.
SIZES = {
    "offset": ((0.05, 0.25), (0.75, 0.95)),
    "inl": ((0.05, 0.25), (0.75, 0.95)),
    "dnl": ((0.05, 0.2), (0.8, 0.95)),
    "gain": ((-0.5, -0.05), (0.75, 0.95)),
}


@dataclass
class Instance:
    seed: object = None
    kind: str = "nominal"
    size: float = 0.0                # LSB, signed
    carry: int = 0                   # bit whose carry takes the DNL step
    weight_errors: list = field(default_factory=lambda: [0.0] * BITS)  # LSB
    offset_shift: float = 0.0        # V, before trim
    reference_error: float = 0.0     # relative, replaced for a gain error
    end: int = 0                     # +1 for the top end of the gain range, -1 for the bottom

    def describe(self):
        name = "nominal instance" if self.seed is None else f"instance seed {self.seed}"
        if self.kind == "offset":
            end = bank.TOP if self.size > 0 else 0
            error = f"offset {self.size:+.3f} LSB left at trim code {end}, beyond the trim range"
        elif self.kind == "inl":
            error = f"bow, INL {self.size:+.3f} LSB at mid-scale with the end points fixed"
        elif self.kind == "dnl":
            error = f"DNL {self.size:+.3f} LSB at code {2**self.carry - 1}, the carry into bit {self.carry}"
        elif self.kind == "gain":
            place = "beyond" if self.size > 0 else "inside"
            error = (f"gain error, full scale {abs(self.size):.3f} LSB {place} the gain code "
                     f"{GAIN_TOP if self.end > 0 else 1} can reach")
        else:
            error = f"no drawn error, offset {self.offset_shift * 1e3:+.3f} mV before trim"
        return f"{name}: {self.kind}, {error}, reference error {self.reference_error * 100:+.3f} %"


def draw(seed):
    """The errors of one instance from its seed; None is the nominal instance."""
    if seed is None:
        return Instance()
    rng = np.random.default_rng(seed)
    errors = [UNIT_SIGMA * math.sqrt(2**bit) * rng.standard_normal() for bit in range(BITS)]
    offset = float(np.clip(rng.normal(0, OFFSET_SIGMA), -OFFSET_CLIP, OFFSET_CLIP))
    reference = float(rng.uniform(-REFERENCE_ERROR, REFERENCE_ERROR))
    if rng.random() >= ERROR_SHARE:
        return Instance(seed, "clean", 0.0, 0, errors, offset, reference)

    kind = KINDS[rng.integers(len(KINDS))]
    low, high = SIZES[kind][rng.integers(2)]
    sign = float(rng.choice((-1, 1)))
    size = float(rng.uniform(low, high)) * (1 if kind == "gain" else sign)
    carry = 0
    if kind == "dnl":
        # half the step on the carrying bit, the other half spread over the bits below
        # it by weight, so the INL stays within half the step
        carry = DNL_CARRIES[rng.integers(len(DNL_CARRIES))]
        errors[carry] += size / 2
        for bit in range(carry):
            errors[bit] -= size / 2 * 2**bit / (2**carry - 1)
    return Instance(seed, kind, size, carry, errors, offset, reference, int(sign) if kind == "gain" else 0)


def trim_weights(values):
    return [values[f"trim_w{bit}"] for bit in range(bank.BITS)]


def end_gain(values, end):
    """Relative gain at the top end of the gain range (every top-plate group) or at the bottom (every held one)."""
    side = "up" if end > 0 else "down"
    return sum(values[f"gain_{side}{group}"] for group in range(model.GAIN_GROUPS))


def instance_parameters(instance, nominal, noise_seed):
    """Model parameters of the instance, from the nominal instance's block runs."""
    values = dict(nominal)
    lsb = values["vref"] / CODES
    for bit, error in enumerate(instance.weight_errors):
        values[f"weight_b{bit}"] += error * lsb
    scale = 1 + instance.reference_error
    if instance.kind == "gain":
        # The last transition lands size LSB late at the top gain code, or early at the bottom.
        # With the first transition trimmed to 1 LSB at unity it sits at (scale x (W - w0) + 1 LSB) / (1 + G).
        above_first = sum(values[f"weight_b{bit}"] for bit in range(1, BITS))
        target = (CODES - 1 + instance.end * instance.size) * lsb
        scale = (target * (1 + end_gain(values, instance.end)) - lsb) / above_first
    values["vref_error"] = scale - 1
    shift = instance.offset_shift
    if instance.kind == "offset":
        # the first transition lands size LSB late at code 31, or early at code 0
        end = bank.TOP if instance.size > 0 else 0
        first = scale * (values["weight_b0"] + bank.offset_at(end, 0.0, trim_weights(values))) + values["offset0"]
        shift = (1 + instance.size) * lsb - first
    if instance.kind == "inl":
        # an input read high bows every transition down, so the bow is the INL's negative
        values["bow"] = -instance.size * lsb
    for point in range(3):
        values[f"offset{point}"] += shift
    values["seed"] = noise_seed
    return values


# BLOCK RUNS
# The nominal offset only centres the drawn offsets, which the trim then cancels, so
# its search starts at the MSB trial with the close plan and not the trim bench's full
# search. The nominal trip sits within about 0.1 mV of the MSB trial at tt, so two points
# usually end it, and a trip farther off takes more points.

def offset_plan(vref):
    mid = search.trial(vref, 1)
    return {"trim": search.search("trim", bank.TRIM_POINT, bank.MID, 1, f"{mid:.9g}", vref, search.CLOSE)}


def offsets(env, weight_msb, bank_mv):
    """Mid-code offset at the trim point in the model's terms, with the bank's weights. The
    bench runs at 27 C and 1.8 V only, so the offset's drift is not searched and the
    model's offset plane is flat."""
    plan = offset_plan(env.vref)
    log = ngspice.run(env.folder, "offsets", search.deck(env, "* PIERT offset for the bist bench", search.control(plan)))
    trip = search.trips_from(log, plan)["trim"]
    return model.offset_parameters(env.vref, weight_msb, search.offset_points(), [trip] * 3, bank_mv)


def block_runs(env):
    """Model parameters of the nominal instance at the run's process, 27 C and 1.8 V: the DAC
    and bank weights from the netlist's capacitances, the offset search and the noise, each
    one ngspice run."""
    nominal = model.nominal_environment(env)
    spent = [bench.cpu_seconds()]
    found = capacitance.measure(nominal, bank.TRIM_POINT)
    print("\n".join(capacitance.describe(found)))
    dac = capacitance.dac_from(found, env.vref)
    gain = capacitance.gain_from(found)
    spent.append(bench.cpu_seconds())
    offset_values = offsets(nominal, dac.weights[-1], capacitance.bank_from(found, env.vref))
    spent.append(bench.cpu_seconds())
    noise = model.comparator_noise(env, bank.TRIM_POINT)
    spent.append(bench.cpu_seconds())
    print("block runs: " + ", ".join(f"{name} {later - earlier:.1f} s" for name, earlier, later in
                                     zip(("capacitances", "offset search", "noise"), spent, spent[1:])) + " of CPU")
    return model.parameters(env, dac, offset_values, noise, bank.TRIM_POINT, gain=gain)


# JUDGING

def direct_at(folder, values, code, gain_code):
    """Direct INL and DNL from the noise-free static transitions at a trim code and a gain code,
    against the bench's volts."""
    folder.mkdir(parents=True, exist_ok=True)
    levels = model.static_transitions(folder, {**values, "noise_rms": 0.0}, code, gain_code)
    return verdict.direct(levels, values["vref"])


def direct_lines(name, codes, found):
    inl_code, inl = found.inl_worst
    dnl_code, dnl = found.dnl_worst
    appear = "first and last codes appear" if found.first_code and found.last_code else (
        "first code missing" if not found.first_code else "last code missing")
    return [f"direct at trim code {codes[0]}, gain code {codes[1]} ({name}): INL {inl:+.3f} LSB at code {inl_code}, "
            f"DNL {dnl:+.3f} LSB at code {dnl_code}, {appear}: {'pass' if found.passed else 'fail'}"]


def failed_flags(result):
    return " ".join(name for name in FLAGS if result.flags[name]) or "none"


def seed_of(env):
    if not env.seed:
        return None
    try:
        return int(env.seed)
    except ValueError:
        raise bench.BenchError(f"SIGNOFF_SEED is not a whole number: {env.seed!r}") from None


def main():
    env = bench.Environment()
    instance = draw(seed_of(env))
    print(instance.describe())

    nominal = block_runs(env)
    blocks_cpu = bench.cpu_seconds()
    values = instance_parameters(instance, nominal, model.noise_seed(env))
    model.write_parameters(env.folder / "instance.params", values)
    print(f"model: noise {values['noise_rms'] * 1e3:.4f} mV rms, offset {values['offset0'] * 1e3:+.3f} mV at mid-code, "
          f"bank " + ", ".join(f"{values[f'trim_w{bit}'] * 1e3:.3f}" for bit in range(bank.BITS)) + " mV, "
          f"gain groups up " + ", ".join(f"{values[f'gain_up{group}'] * 100:.4f}" for group in range(model.GAIN_GROUPS))
          + " %, down " + ", ".join(f"{values[f'gain_down{group}'] * 100:.4f}" for group in range(model.GAIN_GROUPS))
          + f" %, reference error {values['vref_error'] * 100:+.4f} %, bow {values['bow'] * 1e3:+.4f} mV")

    # PRODUCTION TRIM AND SELF-TEST
    runner = RampRunner(env.folder / "ramps", values)
    trimmed = production_trim(runner)
    print("\n".join(trimmed.lines()))
    print("\n".join(trimmed.figures()))
    found = direct_at(env.folder / "trimmed", values, trimmed.code, trimmed.gain_code)
    print("\n".join(direct_lines("trimmed", (trimmed.code, trimmed.gain_code), found)))
    selftest_pass = not trimmed.test.failed
    match = selftest_pass == found.passed
    print(f"direct_inl_max_lsb = {abs(found.inl_worst[1]):.4f}")
    print(f"direct_dnl_max_lsb = {abs(found.dnl_worst[1]):.4f}")
    print(f"verdict_match = {int(match)}")
    if not match:
        print(f"miss: {instance.describe()}; self-test {'pass' if selftest_pass else 'fail'} "
              f"(flags {failed_flags(trimmed.test)}), direct {'pass' if found.passed else 'fail'}")

    # UNTRIMMED, AS INFORMATION
    # Near the window edges noise decides the untrimmed verdicts, so they are printed and not judged.
    untrimmed = runner([Ramp(bank.MID, "full")])[0]
    found_mid = direct_at(env.folder / "untrimmed", values, bank.MID, GAIN_UNITY)
    print("\n".join(direct_lines("untrimmed", (bank.MID, GAIN_UNITY), found_mid)))
    print(f"untrimmed self-test at codes {bank.MID} and {GAIN_UNITY}: flags {failed_flags(untrimmed)}; "
          f"{'pass' if not untrimmed.failed else 'fail'} against direct {'pass' if found_mid.passed else 'fail'}")
    print(f"untrimmed_verdict_match = {int((not untrimmed.failed) == found_mid.passed)}")
    print(f"block_runs_cpu_s = {blocks_cpu:.1f}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    bench.script(main, "bist bench failed")
