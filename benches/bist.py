import math
from dataclasses import dataclass, field

import numpy as np

from piert import trim as bank

BITS = 8
CODES = 256

# INSTANCE ERRORS
# About half the instances carry one error, of offset, INL or DNL, drawn on either
# side of the 0.5 LSB limit. The rest carry small unit mismatch and an offset that
# the trim cancels.
ERROR_SHARE = 0.5
KINDS = ("offset", "inl", "dnl")
UNIT_SIGMA = 0.002          # relative error of one array unit, a tenth of a LSB of DNL at 3 sigma
OFFSET_SIGMA = 3e-3         # V before trim
OFFSET_CLIP = 10e-3         # V, well inside the trim range of about -16 to +15 mV
DNL_CARRIES = (5, 6, 7)

# Sizes in LSB, one range below the limit and one above. DNL sizes keep clear of
# 0.25 to 0.75 LSB, where at four samples an LSB the sampling phase decides the DNL
# detector's verdict. Offset and INL sizes keep 0.25 LSB from the limit, room for
# the trimmed offset (up to half a trim step, 0.1 LSB) and the comparator's noise.
SIZES = {
    "offset": ((0.05, 0.25), (0.75, 0.95)),
    "inl": ((0.05, 0.25), (0.75, 0.95)),
    "dnl": ((0.05, 0.2), (0.8, 0.95)),
}


@dataclass
class Instance:
    seed: object = None
    kind: str = "nominal"
    size: float = 0.0                # LSB, signed
    carry: int = 0                   # bit whose carry takes the DNL step
    weight_errors: list = field(default_factory=lambda: [0.0] * BITS)  # LSB
    offset_shift: float = 0.0        # V, before trim

    def describe(self):
        name = "nominal instance" if self.seed is None else f"instance seed {self.seed}"
        if self.kind == "offset":
            end = bank.TOP if self.size > 0 else 0
            error = f"offset {self.size:+.3f} LSB left at trim code {end}, beyond the trim range"
        elif self.kind == "inl":
            error = f"gain error, INL {self.size:+.3f} LSB at code 255"
        elif self.kind == "dnl":
            error = f"DNL {self.size:+.3f} LSB at code {2**self.carry - 1}, the carry into bit {self.carry}"
        else:
            error = f"no drawn error, offset {self.offset_shift * 1e3:+.3f} mV before trim"
        return f"{name}: {self.kind}, {error}"


def draw(seed):
    """The errors of one instance from its seed; None is the nominal instance."""
    if seed is None:
        return Instance()
    rng = np.random.default_rng(seed)
    errors = [UNIT_SIGMA * math.sqrt(2**bit) * rng.standard_normal() for bit in range(BITS)]
    offset = float(np.clip(rng.normal(0, OFFSET_SIGMA), -OFFSET_CLIP, OFFSET_CLIP))
    if rng.random() >= ERROR_SHARE:
        return Instance(seed, "clean", 0.0, 0, errors, offset)

    kind = KINDS[rng.integers(len(KINDS))]
    low, high = SIZES[kind][rng.integers(2)]
    size = float(rng.uniform(low, high) * rng.choice((-1, 1)))
    carry = 0
    if kind == "inl":
        errors = [error + size * 2**bit / (CODES - 1) for bit, error in enumerate(errors)]
    elif kind == "dnl":
        # half the step on the carrying bit, the other half spread over the bits below
        # it by weight, so the INL stays within half the step
        carry = DNL_CARRIES[rng.integers(len(DNL_CARRIES))]
        errors[carry] += size / 2
        for bit in range(carry):
            errors[bit] -= size / 2 * 2**bit / (2**carry - 1)
    return Instance(seed, kind, size, carry, errors, offset)


def trim_weights(values):
    return [values[f"trim_w{bit}"] for bit in range(bank.BITS)]


def instance_parameters(instance, nominal, noise_seed):
    """Model parameters of the instance, from the nominal instance's block runs."""
    values = dict(nominal)
    lsb = values["vref"] / CODES
    for bit, error in enumerate(instance.weight_errors):
        values[f"weight_b{bit}"] += error * lsb
    shift = instance.offset_shift
    if instance.kind == "offset":
        # the first transition lands size LSB late at code 31, or early at code 0
        end = bank.TOP if instance.size > 0 else 0
        first = values["weight_b0"] + bank.offset_at(end, values["offset0"], trim_weights(values))
        shift = (1 + instance.size) * lsb - first
    for point in range(3):
        values[f"offset{point}"] += shift
    values["seed"] = noise_seed
    return values
