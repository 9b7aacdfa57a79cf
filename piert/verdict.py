import math
from dataclasses import dataclass

from piert.linearity import CODES, LinearityError, dnl

LIMIT = 0.5  # LSB, the self-test's tolerance either way


@dataclass
class Linearity:
    inl: list            # LSB, codes 1 to 255
    dnl: list            # LSB, codes 1 to 254
    first_code: bool     # code 0 appears above 0 V
    last_code: bool      # code 255 appears below VREF

    @staticmethod
    def worst(values, first):
        index = max(range(len(values)), key=lambda position: abs(values[position]))
        return first + index, values[index]

    @property
    def inl_worst(self):
        return self.worst(self.inl, 1)

    @property
    def dnl_worst(self):
        return self.worst(self.dnl, 1)

    @property
    def passed(self):
        return (self.first_code and self.last_code
                and abs(self.inl_worst[1]) < LIMIT and abs(self.dnl_worst[1]) < LIMIT)


def direct(levels, vref):
    """INL(k) = T(k) - k LSB and DNL(k) = T(k+1) - T(k) - 1 LSB. A missing code
    carries the next code's level, so its DNL is -1 LSB."""
    if not (math.isfinite(vref) and vref > 0):
        raise LinearityError(f"VREF {vref!r} is not a positive number")
    lsb = vref / CODES
    widths = [float(value) for value in dnl(levels, lsb)]
    inl = [level / lsb - code for code, level in enumerate(levels, start=1)]
    return Linearity(inl, widths, levels[0] > 0, levels[-1] < vref)
