"""DAC and trim bank weights from the capacitances of the run's own netlist, read by one AC run."""

from dataclasses import dataclass

from piert import bench, ngspice, trim
from piert.model import BITS, LINES, DacWeights
from piert.waveform import read_table

FAR_PLATES = tuple(f"far{bit}" for bit in range(trim.BITS))
GAIN_GROUPS = 5
UPPER = tuple(f"upper{group}" for group in range(GAIN_GROUPS))
LOWER = tuple(f"lower{group}" for group in range(GAIN_GROUPS))
COLUMNS = ("c_top", *(f"c_{line}" for line in LINES), *(f"c_{plate}" for plate in FAR_PLATES),
           *(f"c_{node}" for node in UPPER + LOWER), "c_held")
TABLE = "capacitance.txt"
# The held plate's bit lines reach AC ground through the driver copies' channels, a few kohm,
# which at 1 MHz read ref's load 0.5% low.
FREQUENCY = 1e5


class CapacitanceError(ValueError):
    pass


@dataclass
class Capacitances:
    bits: list  # F, each bit line to the top plate, bit 0 first
    dummy: float  # F, bd to the top plate
    bank: list  # F, each trim bank bit's far plates to the top plate, bit 0 first
    top: float  # F, the top plate's whole load
    gain_up: list  # F, each top-plate gain group's bottom node to the top plate, group 0 first
    gain_down: list  # F, each held-plate gain group's bottom node to ref, group 0 first
    held: float  # F, ref's whole load

    @property
    def array(self):
        """Everything that samples the input: the bits and the dummy."""
        return sum(self.bits) + self.dummy


# DECK
# The run's own piert_analog is loaded whole, exactly as the transients load it, because the
# kit draws each device's mismatch as the netlist is expanded, in order. Sources named by
# the plates' hierarchical nodes hold every bit line, far plate and gain group at AC ground.
# The top plate carries 1 V and ref 1 V at 90 degrees, so in one run the imaginary part of a
# source's current is its node's capacitance to the top plate and the real part its
# capacitance to ref. A conductance shows in the other part, so neither reading takes it in.

def logic_levels(vdd):
    """Sampling off, drivers off and the comparator in reset; every bank input high, so the
    far plates' own drivers pull them to ground, where the sources hold them."""
    levels = {node: 0.0 for node in bench.ANALOG_INPUTS}
    levels.update({f"t{bit}": vdd for bit in range(trim.BITS)})
    return [f"v{node} {node} 0 {levels[node]:g}" for node in bench.ANALOG_INPUTS]


def deck(env, point=None):
    """The AC run at the run's corner, or at point (temperature, supply) on the corner's process."""
    temp, vdd = (env.temp, env.vdd) if point is None else point
    plates = [f"vc_{line} xadc.{line} 0 0" for line in LINES]
    plates += [f"vc_{plate} xadc.xcomparator.{plate} 0 0" for plate in FAR_PLATES]
    plates += [f"vc_{node} xadc.xgain.{node} 0 0" for node in UPPER + LOWER]
    names = ("top", *LINES, *FAR_PLATES, *UPPER, *LOWER, "held")
    # The driven plates' sources deliver the current that the others take in. A current
    # drawn from ref's 90 degree drive is j times one drawn from the top plate's.
    reads = ["let top = -imag(i(vc_top)) / omega"]
    reads += [f"let {name} = imag(i(vc_{name})) / omega" for name in (*LINES, *FAR_PLATES, *UPPER)]
    reads += [f"let {name} = -real(i(vc_{name})) / omega" for name in LOWER]
    reads += ["let held = real(i(vc_ref)) / omega"]
    # real copies in a plot of their own, since wrdata writes an AC vector as two columns
    copies = [f"let c_{name} = real(ac1.{name})" for name in names]
    return "\n".join([
        "* PIERT array and trim bank capacitances",
        bench.includes(env),
        "",
        "* BENCH SOURCES",
        bench.supplies(vdd, env.vref),
        *logic_levels(vdd),
        *bench.analog_at_mid(env.vref),
        "",
        "* PLATES",
        f"vc_top xadc.top 0 dc {bench.VCM:g} ac 1",
        f"vc_ref xadc.ref 0 dc {bench.VCM:g} ac 1 90",
        *plates,
        "",
        ".control",
        f"option temp={temp:g}",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let omega = 2 * pi * frequency",
        *reads,
        "setplot new",
        "let frequency = real(ac1.frequency)",
        "setscale frequency",
        *copies,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {TABLE} {' '.join(COLUMNS)}",
        ".endc",
        ".end",
        "",
    ])


# TABLE

def read(path):
    """The capacitances of one AC run's table; a missing, garbled or non-positive value fails."""
    table = read_table(path, required=COLUMNS)
    values = {}
    for column in COLUMNS:
        if len(table[column]) != 1:
            raise CapacitanceError(f"{path}: {len(table[column])} rows, expected one")
        values[column[2:]] = float(table[column][0])
        if not values[column[2:]] > 0:
            raise CapacitanceError(f"{path}: {column[2:]} reads {values[column[2:]]:.4g} F")
    found = Capacitances([values[f"b{bit}"] for bit in range(BITS)], values["bd"],
                         [values[plate] for plate in FAR_PLATES], values["top"],
                         [values[node] for node in UPPER], [values[node] for node in LOWER], values["held"])
    if found.top <= found.array + sum(found.bank) + sum(found.gain_up):
        raise CapacitanceError(f"{path}: the top plate's load {found.top:.4g} F is not above the sum of its plates")
    if found.held <= sum(found.gain_down):
        raise CapacitanceError(f"{path}: ref's load {found.held:.4g} F is not above the sum of its gain groups")
    return found


def measure(env, point=None):
    ngspice.run(env.folder, "capacitance", deck(env, point))
    return read(env.folder / TABLE)


# WEIGHTS
# A bit that moves its bottom plate by VREF moves the top plate by VREF C(bit) / C(top),
# and the input must move the same charge over C(array), so C(top) drops out of the
# input-referred weights and only the attenuation carries it.

def dac_from(capacitances, vref):
    """Input-referred bit weights, the attenuation C(array) / C(top) and each bit's top-plate step."""
    array = capacitances.array
    weights = [vref * value / array for value in capacitances.bits]
    attenuation = array / capacitances.top
    return DacWeights(weights, attenuation, [weight * attenuation for weight in weights])


def bank_from(capacitances, vref):
    """Bank weights in mV, negative as the trim bench reads them: setting a bit drops its far
    plates from VREF to ground, which takes charge off the top plate."""
    return [-vref * value / capacitances.array * 1e3 for value in capacitances.bank]


def gain_from(capacitances):
    """Each gain group's relative change of the gain, group 0 first, as (up, down). A held group
    moves ref by the input times its share of ref's load, against the top plate's move by the
    input times the array's share of its own, hence the ratio of the two loads."""
    array = capacitances.array
    up = [value / array for value in capacitances.gain_up]
    down = [-value / array * capacitances.top / capacitances.held for value in capacitances.gain_down]
    return up, down


def describe(capacitances):
    return [
        "capacitance to the top plate: " + ", ".join(f"b{bit} {value * 1e15:.3f}" for bit, value in enumerate(capacitances.bits))
        + f", bd {capacitances.dummy * 1e15:.3f} fF",
        "trim bank to the top plate: " + ", ".join(f"{value * 1e15:.3f}" for value in capacitances.bank)
        + f" fF; the top plate's whole load {capacitances.top * 1e15:.2f} fF",
        "gain groups to the top plate: " + ", ".join(f"{value * 1e15:.3f}" for value in capacitances.gain_up)
        + " fF; to ref: " + ", ".join(f"{value * 1e15:.3f}" for value in capacitances.gain_down)
        + f" fF; ref's whole load {capacitances.held * 1e15:.2f} fF",
    ]

